* Slicer clock-to-q against input common mode at 5 mV

.include circuits/slicer.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4

* supplies
Vdd vdd 0 {vdd}
Vkit vkit 0 {vdd}

* 8 GHz clock, falling edge samples
* The clock starts high so that the operating point is found in reset. With ck low at t=0
* a latch with offset fails to converge.
Vck cksrc 0 pulse({vdd} 0 112.5p 15p 15p 47.5p 125p)
Xckdrv 0 vkit cksrc ck BUFx4_ASAP7_75t_R

* common mode 0.10 to 0.45 V in 50 mV steps, four bits of 0 1 0 1 at each
Vinp psrc 0 pwl(
+ 0p 0.1025 52.5p 0.1025 62.5p 0.0975 177.5p 0.0975 187.5p 0.1025 302.5p 0.1025 312.5p 0.0975
+ 427.5p 0.0975 437.5p 0.1025 552.5p 0.1025 562.5p 0.1475 677.5p 0.1475 687.5p 0.1525 802.5p 0.1525
+ 812.5p 0.1475 927.5p 0.1475 937.5p 0.1525 1052.5p 0.1525 1062.5p 0.1975 1177.5p 0.1975
+ 1187.5p 0.2025 1302.5p 0.2025 1312.5p 0.1975 1427.5p 0.1975 1437.5p 0.2025 1552.5p 0.2025
+ 1562.5p 0.2475 1677.5p 0.2475 1687.5p 0.2525 1802.5p 0.2525 1812.5p 0.2475 1927.5p 0.2475
+ 1937.5p 0.2525 2052.5p 0.2525 2062.5p 0.2975 2177.5p 0.2975 2187.5p 0.3025 2302.5p 0.3025
+ 2312.5p 0.2975 2427.5p 0.2975 2437.5p 0.3025 2552.5p 0.3025 2562.5p 0.3475 2677.5p 0.3475
+ 2687.5p 0.3525 2802.5p 0.3525 2812.5p 0.3475 2927.5p 0.3475 2937.5p 0.3525 3052.5p 0.3525
+ 3062.5p 0.3975 3177.5p 0.3975 3187.5p 0.4025 3302.5p 0.4025 3312.5p 0.3975 3427.5p 0.3975
+ 3437.5p 0.4025 3552.5p 0.4025 3562.5p 0.4475 3677.5p 0.4475 3687.5p 0.4525 3802.5p 0.4525
+ 3812.5p 0.4475 3927.5p 0.4475 3937.5p 0.4525)
Vinn nsrc 0 pwl(
+ 0p 0.0975 52.5p 0.0975 62.5p 0.1025 177.5p 0.1025 187.5p 0.0975 302.5p 0.0975 312.5p 0.1025
+ 427.5p 0.1025 437.5p 0.0975 552.5p 0.0975 562.5p 0.1525 677.5p 0.1525 687.5p 0.1475 802.5p 0.1475
+ 812.5p 0.1525 927.5p 0.1525 937.5p 0.1475 1052.5p 0.1475 1062.5p 0.2025 1177.5p 0.2025
+ 1187.5p 0.1975 1302.5p 0.1975 1312.5p 0.2025 1427.5p 0.2025 1437.5p 0.1975 1552.5p 0.1975
+ 1562.5p 0.2525 1677.5p 0.2525 1687.5p 0.2475 1802.5p 0.2475 1812.5p 0.2525 1927.5p 0.2525
+ 1937.5p 0.2475 2052.5p 0.2475 2062.5p 0.3025 2177.5p 0.3025 2187.5p 0.2975 2302.5p 0.2975
+ 2312.5p 0.3025 2427.5p 0.3025 2437.5p 0.2975 2552.5p 0.2975 2562.5p 0.3525 2677.5p 0.3525
+ 2687.5p 0.3475 2802.5p 0.3475 2812.5p 0.3525 2927.5p 0.3525 2937.5p 0.3475 3052.5p 0.3475
+ 3062.5p 0.4025 3177.5p 0.4025 3187.5p 0.3975 3302.5p 0.3975 3312.5p 0.4025 3427.5p 0.4025
+ 3437.5p 0.3975 3552.5p 0.3975 3562.5p 0.4525 3677.5p 0.4525 3687.5p 0.4475 3802.5p 0.4475
+ 3812.5p 0.4525 3927.5p 0.4525 3937.5p 0.4475)
Rinp psrc inp 600
Rinn nsrc inn 600

Xdut inp inn ck q qb vdd 0 slicer

* demux latch inputs as load
Xloadq 0 vkit q qload INVx2_ASAP7_75t_R
Xloadqb 0 vkit qb qbload INVx2_ASAP7_75t_R

.tran 0.5p 4160p

* rise on the second bit and fall on the third of each step, the worse one printed
.meas tran up100 trig v(ck) val={vdd/2} fall=1 td=225p targ v(q) val={vdd/2} rise=1 td=225p
.meas tran down100 trig v(ck) val={vdd/2} fall=1 td=350p targ v(q) val={vdd/2} fall=1 td=350p
.meas tran tcq_cm100_ps param='max(up100, down100)*1e12'
.meas tran up150 trig v(ck) val={vdd/2} fall=1 td=725p targ v(q) val={vdd/2} rise=1 td=725p
.meas tran down150 trig v(ck) val={vdd/2} fall=1 td=850p targ v(q) val={vdd/2} fall=1 td=850p
.meas tran tcq_cm150_ps param='max(up150, down150)*1e12'
.meas tran up200 trig v(ck) val={vdd/2} fall=1 td=1225p targ v(q) val={vdd/2} rise=1 td=1225p
.meas tran down200 trig v(ck) val={vdd/2} fall=1 td=1350p targ v(q) val={vdd/2} fall=1 td=1350p
.meas tran tcq_cm200_ps param='max(up200, down200)*1e12'
.meas tran up250 trig v(ck) val={vdd/2} fall=1 td=1725p targ v(q) val={vdd/2} rise=1 td=1725p
.meas tran down250 trig v(ck) val={vdd/2} fall=1 td=1850p targ v(q) val={vdd/2} fall=1 td=1850p
.meas tran tcq_cm250_ps param='max(up250, down250)*1e12'
.meas tran up300 trig v(ck) val={vdd/2} fall=1 td=2225p targ v(q) val={vdd/2} rise=1 td=2225p
.meas tran down300 trig v(ck) val={vdd/2} fall=1 td=2350p targ v(q) val={vdd/2} fall=1 td=2350p
.meas tran tcq_cm300_ps param='max(up300, down300)*1e12'
.meas tran up350 trig v(ck) val={vdd/2} fall=1 td=2725p targ v(q) val={vdd/2} rise=1 td=2725p
.meas tran down350 trig v(ck) val={vdd/2} fall=1 td=2850p targ v(q) val={vdd/2} fall=1 td=2850p
.meas tran tcq_cm350_ps param='max(up350, down350)*1e12'
.meas tran up400 trig v(ck) val={vdd/2} fall=1 td=3225p targ v(q) val={vdd/2} rise=1 td=3225p
.meas tran down400 trig v(ck) val={vdd/2} fall=1 td=3350p targ v(q) val={vdd/2} fall=1 td=3350p
.meas tran tcq_cm400_ps param='max(up400, down400)*1e12'
.meas tran up450 trig v(ck) val={vdd/2} fall=1 td=3725p targ v(q) val={vdd/2} rise=1 td=3725p
.meas tran down450 trig v(ck) val={vdd/2} fall=1 td=3850p targ v(q) val={vdd/2} fall=1 td=3850p
.meas tran tcq_cm450_ps param='max(up450, down450)*1e12'
.end
