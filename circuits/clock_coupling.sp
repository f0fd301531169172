* Input coupling of the clock replica amplifier, both pads through series capacitors
.subckt clock_coupling pad_p pad_n ref inp inn vddio vss

* series capacitors
Cseries_p pad_p inp {250f*cscale}   $ device: coupling capacitor, about 80 times the amplifier's input, so under 2% of the 8 GHz swing is lost
Cseries_n pad_n inn {250f*cscale}   $ device: coupling capacitor

* bias from the references
* The trimmed reference sits on inn, the side that the data amplifier's reference takes, so a code
* moves both amplifiers the same way.
Rbias_p fixed inp {64k*rscale}   $ 10 MHz high-pass corner at tt, 7 to 15 MHz over the corners
Rbias_n ref inn {64k*rscale}

* fixed level for inp
* The trimmed reference sits at 0.2175 vddio between its middle codes, and this divider has the same
* ratio, so both replica inputs rest at one level. Only the bias resistor hangs on it, which draws
* no DC current.
Rfixed_top vddio fixed {25.04k*rscale}
Rfixed_bottom fixed vss {6.96k*rscale}
Cfixed fixed vss {1p*cscale}   $ device: decoupling of the fixed bias

* wire loads
Cw_inp inp vss {cwire*cscale}
Cw_inn inn vss {cwire*cscale}
Cw_fixed fixed vss {cwire*cscale}
.ends clock_coupling
