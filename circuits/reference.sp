* Receiver reference at a quarter of the local vddio, with the trim DACs as part of its divider
.subckt reference vddio ref vss

* divider
* The DACs add about 270 of the node's 980 units of conductance (one unit is the fine LSB's
* 2 Mohm), half of it tied high at mid-scale, so the divider alone is not a quarter of vddio.
* Both resistors are sized with the DACs' conductance at tt, switch on-resistance included, so the
* fine LSB is vddio/1000 and ref is vddio/4 between the middle codes at tt.
Rtop vddio ref {17.94k*rscale}
Rbottom ref vss {3.319k*rscale}   $ 2 kohm Thevenin resistance with the DACs

* decoupling
Cdecouple ref vss {1p*cscale}   $ 2 ns with the Thevenin resistance, a 30 LSB step settles to 0.1 LSB in 17 ns at ss

* wire loads
Cw_ref ref vss {cwire*cscale}
.ends reference
