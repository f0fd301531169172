* Receiver reference at the far hold level, 0.2175 of the local vddio, with the trim DACs in its divider
.subckt reference vddio ref vss

* divider
* The DACs add about 270 of the node's 980 units of conductance (one unit is the fine LSB's
* 2 Mohm), half of it tied high at mid-scale. Both resistors are sized with the DACs' conductance
* at tt, switch on-resistance included, so the fine LSB is vddio/1000 and ref is 0.2175 vddio between
* the middle codes at tt.
* The trim range is centred on the far hold level, where calibration runs, and not on vddio/4. The
* line's series resistance puts that level 2.6 to 3.7% of vddio below a quarter over the corners
* (10.0 mV at ss_cold to 15.7 mV at ff_cold), so a centred range leaves both sides the same reach.
Rtop vddio ref {25.16k*rscale}
Rbottom ref vss {3.152k*rscale}   $ 2 kohm Thevenin resistance with the DACs

* decoupling
Cdecouple ref vss {1p*cscale}   $ device: decoupling capacitor, 2 ns with the Thevenin resistance, a 30 LSB step settles to 0.1 LSB in 17 ns at ss

* wire loads
Cw_ref ref vss {cwire*cscale}
.ends reference
