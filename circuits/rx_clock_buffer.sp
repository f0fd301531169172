* Shared receive clock buffer, replica-amplifier output to the small-swing clock distribution
.subckt rx_clock_buffer inp inn outp outn vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* first stage
Rtail_first vdd tail_first {125*rscale}   $ drops about 0.13 V, so the pair runs near 1.0 mA at tt
Np_first_p first_n inp tail_first vdd pmos_slvt l=20n nfin=96 asej={sd_area(96)} adej={sd_area(96)} psej={sd_perimeter(96)} pdej={sd_perimeter(96)}   $ wide for a low Vsg, so the resistors pass twice a narrow pair's current and the stage gains about 1.8 at ss_hot; the data delay's first stage has half of it and a capacitor for the rest, so both amplifiers carry the same load
Np_first_n first_p inn tail_first vdd pmos_slvt l=20n nfin=96 asej={sd_area(96)} adej={sd_area(96)} psej={sd_perimeter(96)} pdej={sd_perimeter(96)}
Rload_first_p first_p vss {500*rscale}   $ about 11 ps into the driver's 512 fins
Rload_first_n first_n vss {500*rscale}

* spine driver
Rtail_drive vdd tail_drive {30*rscale}   $ about 4.9 mA, 3.4 mW on vdd_fc at tt
Np_drive_p outn first_p tail_drive vdd pmos_slvt l=20n nfin=16 m=32 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}   $ drives 100 fF of spine and 16 local buffers; 512 fins at the first stage's output level give a gain of about 1.6 at ss_hot
Np_drive_n outp first_n tail_drive vdd pmos_slvt l=20n nfin=16 m=32 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Rload_drive_p outp vss {75*rscale}   $ 9 ps into the spine at tt
Rload_drive_n outn vss {75*rscale}

* wire loads
Cw_tail_first tail_first vss {cwire*cscale}
Cw_first_p first_p vss {cwire*cscale}
Cw_first_n first_n vss {cwire*cscale}
Cw_tail_drive tail_drive vss {cwire*cscale}
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
.ends rx_clock_buffer
