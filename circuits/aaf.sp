* Calibration anti-aliasing filter, one RC pole on each side
.subckt aaf inp inn outp outn vss

* 40 kohm loads the 600 ohm amplifier output by about 1.5%
Rp inp outp {40k*rscale}
Rn inn outn {40k*rscale}

* 199 fF with 40 kohm puts the pole at 20 MHz
Cp outp vss {199f*cscale}   $ device: filter capacitor
Cn outn vss {199f*cscale}   $ device: filter capacitor

* wire loads
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
.ends aaf
