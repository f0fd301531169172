* Local clock driver, small-swing spine to full-swing complementary levels
.subckt clock_driver inp inn enable enable_n ck ckb mid_a mid_b vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* preamplifier
* The degeneration is bypassed above a few GHz, so the pair gives the data's transitions about 1.4
* times the gain of a long run. Without it the data copy's input stage saturated on long runs and
* missed the isolated bits after them at ss_hot. The clock and the data copy carry the same driver,
* so the peaking moves both delays alike.
Rtail_pre_p vdd tail_pre_p {3.2k*rscale}   $ 64 uA a side at ss_hot, 107 uA at ff_cold
Rtail_pre_n vdd tail_pre_n {3.2k*rscale}
Rdeg_pre tail_pre_p tail_pre_n {3.3k*rscale}   $ gain 1.2 to 1.5 on long runs
Cdeg_pre tail_pre_p tail_pre_n {16f*cscale}   $ device: degeneration capacitor, gain 1.6 to 2.0 at 8 GHz and above
Np_pre_p pre_n inp tail_pre_p vdd pmos_slvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}   $ low current density for gm, and 16 of these inputs hang on the spine
Np_pre_n pre_p inn tail_pre_n vdd pmos_slvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Rload_pre_p pre_p vss {3k*rscale}   $ output common mode 0.20 to 0.26 V, near the spine's
Rload_pre_n pre_n vss {3k*rscale}

* input stage
* The cross pair, 12 fins against the diodes' 8, raises the stage's gain on the preamplifier's swing.
* With its input balanced the stage still settles in the middle (the clock hold bench's unannounced
* stop), so it holds no state of its own and the gate must park ck.
Np_in_p stage_n pre_p vdd vdd pmos_slvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}   $ twice the diode fins, for the stage's swing
Np_in_n stage_p pre_n vdd vdd pmos_slvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Nn_diode_p stage_p stage_p vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}   $ 8 diode fins against 12 cross fins
Nn_diode_n stage_n stage_n vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Nn_cross_p stage_p stage_n vss vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perimeter(12)} pdej={sd_perimeter(12)}
Nn_cross_n stage_n stage_p vss vss nmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perimeter(12)} pdej={sd_perimeter(12)}

* first inverters
Np_first_a mid_a stage_n vdd vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perimeter(12)} pdej={sd_perimeter(12)}   $ 12 to 6 puts the trip point on the stage's common mode
Nn_first_a mid_a stage_n vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
Np_first_b mid_b stage_p vdd vdd pmos_lvt l=20n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perimeter(12)} pdej={sd_perimeter(12)}
Nn_first_b mid_b stage_p vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}

* ck, NAND of mid_a and enable
Np_ck ck mid_a vdd vdd pmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}   $ with the 32-fin stack, one slicer tail and its resets, a divider and the demultiplexer latches
Np_ck_enable ck enable vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ only holds ck high while stopped
Nn_ck ck mid_a ck_stack vss nmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Nn_ck_enable ck_stack enable vss vss nmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}

* ckb, NOR of mid_b and enable_n
Np_ckb ckb mid_b ckb_stack vdd pmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}   $ two 32-fin devices in series match the NAND's pull-down
Np_ckb_enable ckb_stack enable_n vdd vdd pmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Nn_ckb ckb mid_b vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Nn_ckb_enable ckb enable_n vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ only holds ckb low while stopped

* cross coupling
Np_cross_mid_a mid_a mid_b vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ weak, pulls the mid_a edges onto the mid_b edges
Nn_cross_mid_a mid_a mid_b vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_cross_mid_b mid_b mid_a vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_cross_mid_b mid_b mid_a vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_cross_ck ck ckb vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ a quarter of the driver, puts ck's edges on ckb's
Nn_cross_ck ck ckb vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Np_cross_ckb ckb ck vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nn_cross_ckb ckb ck vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* wire loads
Cw_tail_pre_p tail_pre_p vss {cwire*cscale}
Cw_tail_pre_n tail_pre_n vss {cwire*cscale}
Cw_pre_p pre_p vss {cwire*cscale}
Cw_pre_n pre_n vss {cwire*cscale}
Cw_stage_p stage_p vss {cwire*cscale}
Cw_stage_n stage_n vss {cwire*cscale}
Cw_mid_a mid_a vss {cwire*cscale}
Cw_mid_b mid_b vss {cwire*cscale}
Cw_ck_stack ck_stack vss {cwire*cscale}
Cw_ckb_stack ckb_stack vss {cwire*cscale}
Cw_ck ck vss {cwire*cscale}
Cw_ckb ckb vss {cwire*cscale}
.ends clock_driver
