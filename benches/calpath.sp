* Calibration path: filter, chopper and comparator at +-0.2 mV

.include circuits/aaf.sp
.include circuits/chopper.sp
.include circuits/cal_comparator.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4
.param vcm=0.25 rout=500 tchop=5.1n

* supplies, path a on its own for power
Vdd vdd 0 {vdd}
Vdda vdd_a 0 {vdd}

* amplifier outputs as ideal levels behind its output resistance
Vpa src_a 0 {vcm+0.1m}
Vpp src_pp 0 {vcm+0.1m}
Vpn src_pn 0 {vcm-0.1m}
Vmp src_mp 0 {vcm+0.025m}
Vmn src_mn 0 {vcm-0.025m}

* 500 MHz clock through a two-inverter buffer, rising edges near 1 ns + k*2 ns
Vclk clk_src 0 pulse(0 {vdd} 0.99n 20p 20p 980p 2n)
Np_c1 clk_mid clk_src vdd vdd pmos_rvt l=20n nfin=2
Nn_c1 clk_mid clk_src 0 0 nmos_rvt l=20n nfin=2
Np_c2 clk clk_mid vdd vdd pmos_rvt l=20n nfin=6   $ six comparators of clock load
Nn_c2 clk clk_mid 0 0 nmos_rvt l=20n nfin=6

* chop rises 100 ps after the clock edge at 5 ns, as from a flip-flop
Vchop chop_src 0 pwl(0 0 {tchop} 0 {tchop+20p} {vdd})
Np_t1 chop_mid chop_src vdd vdd pmos_rvt l=20n nfin=2
Nn_t1 chop_mid chop_src 0 0 nmos_rvt l=20n nfin=2
Np_t2 chop_toggle chop_mid vdd vdd pmos_rvt l=20n nfin=2
Nn_t2 chop_toggle chop_mid 0 0 nmos_rvt l=20n nfin=2

* static chop levels from driven inverters
Np_l chop_low vdd vdd vdd pmos_rvt l=20n nfin=2
Nn_l chop_low vdd 0 0 nmos_rvt l=20n nfin=2
Np_h chop_high 0 vdd vdd pmos_rvt l=20n nfin=2
Nn_h chop_high 0 0 0 nmos_rvt l=20n nfin=2

* a: +0.2 mV, chop low
Rap src_a ip_a {rout}
Ran src_pn in_a {rout}
Xfa ip_a in_a fp_a fn_a 0 aaf
Xsa fp_a fn_a chop_low cp_a cn_a vdd_a 0 chopper
Xca cp_a cn_a clk out_a vdd_a 0 cal_comparator
Npla next_a out_a vdd vdd pmos_rvt l=20n nfin=1   $ inverter as stand-in for a flip-flop D input
Nnla next_a out_a 0 0 nmos_rvt l=20n nfin=1

* b: -0.2 mV, chop low
Rbp src_pn ip_b {rout}
Rbn src_pp in_b {rout}
Xfb ip_b in_b fp_b fn_b 0 aaf
Xsb fp_b fn_b chop_low cp_b cn_b vdd 0 chopper
Xcb cp_b cn_b clk out_b vdd 0 cal_comparator
Nplb next_b out_b vdd vdd pmos_rvt l=20n nfin=1   $ inverter as stand-in for a flip-flop D input
Nnlb next_b out_b 0 0 nmos_rvt l=20n nfin=1

* c: +0.2 mV, chop high
Rcp src_pp ip_c {rout}
Rcn src_pn in_c {rout}
Xfc ip_c in_c fp_c fn_c 0 aaf
Xsc fp_c fn_c chop_high cp_c cn_c vdd 0 chopper
Xcc cp_c cn_c clk out_c vdd 0 cal_comparator
Nplc next_c out_c vdd vdd pmos_rvt l=20n nfin=1   $ inverter as stand-in for a flip-flop D input
Nnlc next_c out_c 0 0 nmos_rvt l=20n nfin=1

* d: -0.2 mV, chop high
Rdp src_pn ip_d {rout}
Rdn src_pp in_d {rout}
Xfd ip_d in_d fp_d fn_d 0 aaf
Xsd fp_d fn_d chop_high cp_d cn_d vdd 0 chopper
Xcd cp_d cn_d clk out_d vdd 0 cal_comparator
Npld next_d out_d vdd vdd pmos_rvt l=20n nfin=1   $ inverter as stand-in for a flip-flop D input
Nnld next_d out_d 0 0 nmos_rvt l=20n nfin=1

* e: +0.2 mV, chop toggled
Rep src_pp ip_e {rout}
Ren src_pn in_e {rout}
Xfe ip_e in_e fp_e fn_e 0 aaf
Xse fp_e fn_e chop_toggle cp_e cn_e vdd 0 chopper
Xce cp_e cn_e clk out_e vdd 0 cal_comparator
Nple next_e out_e vdd vdd pmos_rvt l=20n nfin=1   $ inverter as stand-in for a flip-flop D input
Nnle next_e out_e 0 0 nmos_rvt l=20n nfin=1

* m: +0.05 mV, chop low
Rmp src_mp ip_m {rout}
Rmn src_mn in_m {rout}
Xfm ip_m in_m fp_m fn_m 0 aaf
Xsm fp_m fn_m chop_low cp_m cn_m vdd 0 chopper
Xcm cp_m cn_m clk out_m vdd 0 cal_comparator
Nplm next_m out_m vdd vdd pmos_rvt l=20n nfin=1   $ inverter as stand-in for a flip-flop D input
Nnlm next_m out_m 0 0 nmos_rvt l=20n nfin=1

* start the output latches on one side, so the operating point is not metastable
.nodeset v(xca.q)=0.7 v(xca.qb)=0 v(xcb.q)=0.7 v(xcb.qb)=0 v(xcc.q)=0.7 v(xcc.qb)=0 v(xcd.q)=0.7 v(xcd.qb)=0 v(xce.q)=0.7 v(xce.qb)=0 v(xcm.q)=0.7 v(xcm.qb)=0

* At ss_cold the operating point fails (every node NaN) without a small conductance on every node,
* because the off devices of the 384-fin comparators leak too little to fix their tails.
.option rshunt=1e9

.tran 1p 70n

* share of cycles with out high, 1 or 0 when every decision agrees
.meas tran high_a avg v(out_a) from=3n to=70n
.meas tran high_b avg v(out_b) from=3n to=70n
.meas tran high_c avg v(out_c) from=3n to=70n
.meas tran high_d avg v(out_d) from=3n to=70n
.meas tran high_m avg v(out_m) from=3n to=70n
.meas tran high_e_pre avg v(out_e) from=3n to=5n
.meas tran high_e_post avg v(out_e) from=9n to=70n
.meas tran decision_pos_chop0 param='high_a/vdd'
.meas tran decision_neg_chop0 param='high_b/vdd'
.meas tran decision_pos_chop1 param='high_c/vdd'
.meas tran decision_neg_chop1 param='high_d/vdd'
.meas tran decision_0p05_chop0 param='high_m/vdd'
.meas tran decision_toggle_before param='high_e_pre/vdd'
.meas tran decision_toggle_after param='high_e_post/vdd'

* clk to out where the decision flips after the chop toggle
.meas tran t_edge1 when v(clk)={vdd/2} rise=1
.meas tran t_flip when v(out_e)={vdd/2} fall=1
.meas tran clk_to_out_ps param='(t_flip-t_edge1-2n*floor((t_flip-t_edge1)/2n))*1e12'

* regeneration time of the StrongARM at 0.2 and 0.05 mV
.meas tran resolve_0p2_ps trig v(clk) val={vdd/2} rise=10 targ v(xca.outb) val={vdd/2} rise=10
.meas tran resolve_0p05_ps_raw trig v(clk) val={vdd/2} rise=10 targ v(xcm.outb) val={vdd/2} rise=10
.meas tran resolve_0p05_ps param='resolve_0p05_ps_raw*1e12'
.meas tran resolve_0p2_ps_out param='resolve_0p2_ps*1e12'

* filter output at the decision instants around the chop toggle
.meas tran vp_pre find v(fp_e) at=4.99n
.meas tran vn_pre find v(fn_e) at=4.99n
.meas tran dv_pre param='vp_pre-vn_pre'
.meas tran vp_1 find v(fp_e) at=6.99n
.meas tran vn_1 find v(fn_e) at=6.99n
.meas tran dv_1 param='vp_1-vn_1'
.meas tran vp_8 find v(fp_e) at=20.99n
.meas tran vn_8 find v(fn_e) at=20.99n
.meas tran dv_8 param='vp_8-vn_8'
.meas tran vp_16 find v(fp_e) at=36.99n
.meas tran vn_16 find v(fn_e) at=36.99n
.meas tran dv_16 param='vp_16-vn_16'
.meas tran vp_32 find v(fp_e) at=68.99n
.meas tran vn_32 find v(fn_e) at=68.99n
.meas tran dv_32 param='vp_32-vn_32'
.meas tran input_mv param='dv_pre*1e3'
.meas tran chop_kick_uv param='(dv_1-dv_pre)*1e6'
.meas tran chop_error_8_uv param='(dv_8-dv_pre)*1e6'
.meas tran chop_error_16_uv param='(dv_16-dv_pre)*1e6'
.meas tran chop_error_32_uv param='(dv_32-dv_pre)*1e6'
.meas tran chop_settle_cycles param='1+7*ln(abs(dv_1-dv_pre)/0.1m)/ln(abs(dv_1-dv_pre)/abs(dv_8-dv_pre))'

* filter common mode after the comparator has run a while
.meas tran filter_cm_mv find v(fp_e) at=68.99n
.meas tran filter_cm_mv_out param='filter_cm_mv*1e3'

* chopper and comparator of path a, whole cycles
.meas tran idd_a avg i(Vdda) from=11n to=69n
.meas tran power_uw param='-idd_a*vdd*1e6'
