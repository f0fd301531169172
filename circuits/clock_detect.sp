* Forwarded-clock presence with hysteresis for the logic, and the run level of the local clock buffers
.subckt clock_detect inp inn enable present run vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* comparator with hysteresis and a built-in offset
* The cross pair is stronger than the diodes, which gives the hysteresis, and the wider inn device
* shifts both thresholds negative, to about -76 and -34 mV at tt and -84 and -48 mV at ss_hot. With
* the clock stopped the comparator therefore rests with open low, and noise and a short blip on the
* stopped clock pads do not reach the open threshold. The pair is lvt and the loads are wide, so the
* high node stays near 0.47 V at the hot corners and the pair stays in saturation. That holds the
* hysteresis above 25 mV there, where an slvt pair on small loads lost it. Over the 17 named seeds
* the open threshold spreads by about 14 mV (one sigma), 9 mV of it from the pair and 12 mV from
* the loads.
Np_hyst_p hyst_n inp vdd vdd pmos_lvt l=20n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)}   $ 18 against 27 fins gives the offset, their area the mismatch; data_delay copies this gate load
Np_hyst_n hyst_p inn vdd vdd pmos_lvt l=20n nfin=27 asej={sd_area(27)} adej={sd_area(27)} psej={sd_perimeter(27)} pdej={sd_perimeter(27)}
Nn_diode_p hyst_p hyst_p vss vss nmos_lvt l=20n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)}   $ 18 diode fins against 26 cross fins set the hysteresis, large for mismatch
Nn_diode_n hyst_n hyst_n vss vss nmos_lvt l=20n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)}
Nn_cross_p hyst_p hyst_n vss vss nmos_lvt l=20n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)}
Nn_cross_n hyst_n hyst_p vss vss nmos_lvt l=20n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)}

* detector clock, open is high while inp is below inn
Np_open_b open_b hyst_n vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ small, to load the comparator little
Nn_open_b open_b hyst_n vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_open open open_b vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ drives both pumps
Nn_open open open_b vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Np_dummy_p dummy hyst_p vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ same inverter on hyst_p as on hyst_n, its output unused
Nn_dummy_p dummy hyst_p vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* running, a fast pump on a small integrator
* It rises within a few cycles of open and falls a few ns after the last one, so the local clock
* buffers stop their clocks soon after the forwarded clock stops, whatever the logic does. One flip
* of open, as from a blip, shares at most 8 of 28 fF, which leaves running near 0.19 V, about 100 mV
* under the trip point of the run gate at every corner. Two flips reach it.
Np_fast_charge fast_pump open vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ recharges the pump within the low half of a cycle
Np_fast_share running open_b fast_pump vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ strong, so the short open pulses at ss_hot still share most of the pump
Cfast_pump fast_pump vss {8f*cscale}   $ device: pump capacitor, 29% of the way to vdd per full share
Crunning running vss {20f*cscale}   $ device: hold capacitor of running
Rrunning running vss {150k*rscale}   $ 3 ns, and the bleed current dwarfs any switch leakage
Np_run_enable run_n enable vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ NAND of enable and running, the ripple is far from its trip point
Np_run_running run_n running vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_run_enable run_n enable run_stack vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_run_running run_stack running vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_run run run_n vdd vdd pmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}   $ drives the run wire along the spine to 16 bits
Nn_run run run_n vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}

* presence, a slow pump on a large integrator
* Both switch paths are stacks of two rvt devices, so their leakage stays far under the bleed at 100 C.
Np_charge_top charge_mid open vdd vdd pmos_rvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ about 40 ps with the pump capacitor
Np_charge_bottom pump open charge_mid vdd pmos_rvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_share_top share_mid open_b pump vdd pmos_rvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_share_bottom integrator open_b share_mid vdd pmos_rvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Cpump pump vss {4f*cscale}   $ device: pump capacitor, 2% of the integrator per cycle, present within about 35 ns
Cintegrator integrator vss {200f*cscale}   $ device: integrator capacitor
Rbleed integrator vss {2.5meg*rscale}   $ 0.5 us with the integrator, absent within 1 us at every corner

* Schmitt trigger
Np_schmitt_top schmitt_p integrator vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ equal stacks, the feedback pair sets the two thresholds
Np_schmitt_bottom absent integrator schmitt_p vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_schmitt_feedback schmitt_p absent vss vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_schmitt_top absent integrator schmitt_n vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_schmitt_bottom schmitt_n integrator vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_schmitt_feedback schmitt_n absent vdd vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* output
Np_present present absent vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ drives a logic input
Nn_present present absent vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* wire loads
Cw_hyst_p hyst_p vss {cwire*cscale}
Cw_hyst_n hyst_n vss {cwire*cscale}
Cw_open_b open_b vss {cwire*cscale}
Cw_open open vss {cwire*cscale}
Cw_dummy dummy vss {cwire*cscale}
Cw_run_n run_n vss {cwire*cscale}
Cw_run_stack run_stack vss {cwire*cscale}
Cw_charge_mid charge_mid vss {cwire*cscale}
Cw_share_mid share_mid vss {cwire*cscale}
Cw_schmitt_p schmitt_p vss {cwire*cscale}
Cw_schmitt_n schmitt_n vss {cwire*cscale}
Cw_absent absent vss {cwire*cscale}
Cw_present present vss {cwire*cscale}
Cw_run run vss {cwire*cscale}
.ends clock_detect
