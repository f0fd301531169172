* Calibration filter corner behind the amplifier output resistance

.include circuits/aaf.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4
.param vcm=0.25 rout=500

* amplifier output behind its output resistance
Vp src_p 0 dc {vcm} ac 1
Vn src_n 0 {vcm}
Rp src_p ip {rout}
Rn src_n in {rout}

* The chopper and comparator are left off because the ac operating point does not converge with
* them attached. Their input capacitance is in the transient bench, which measures the settling.
Xf ip in fp fn 0 aaf

.save v(fp)
.ac dec 50 1meg 1g
.meas ac f3db when vdb(fp)=-3.0103 fall=1
.meas ac filter_corner_mhz param='f3db*1e-6'
