* Receive amplifier, PMOS-input pseudo-differential with loads to ground
.subckt rx_amplifier inp inn outp outn vbias vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* vbias stays open inside. The input pair runs from vdd with no tail, so its gm is set by the supply
* and the input level, and the bias block copies that gm for the DACs.

* input pair, one device per side and no tail
Np_inp outn inp vdd vdd pmos_rvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perimeter(14)} pdej={sd_perimeter(14)}   $ rvt for the best gm/I at 0.6 V of Vsg, gain 2.3 at tt and 1.9 at ss_hot
Np_inn outp inn vdd vdd pmos_rvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perimeter(14)} pdej={sd_perimeter(14)}

* loads
Rload_p outp vss {3500*rscale}   $ output pole near 17 GHz at tt with slicers, DACs and AAF
Rload_n outn vss {3500*rscale}

* common-mode sink
* The sinks see the resistive average of the outputs at their gates, so they hold the common mode near
* their own subthreshold Vgs without loading the differential signal. Each sink is a stack of two,
* because a single 20 nm device has enough DIBL to load the outputs and cost gain.
Rsense_p outp cm {40k*rscale}   $ 11 times the load, so sensing costs about 8% of gain
Rsense_n outn cm {40k*rscale}
Rshift vdd cm {400k*rscale}   $ lifts the sink gates by about 20 mV, so the common mode sits near 250 mV
Nn_cm_p outp cm stack_p vss nmos_slvt l=20n nfin=80 asej={sd_area(80)} adej={sd_area(80)} psej={sd_perimeter(80)} pdej={sd_perimeter(80)}   $ slvt keeps the common mode near 0.25 V at a few uA per fin
Nn_cm_p_low stack_p cm vss vss nmos_slvt l=20n nfin=80 asej={sd_area(80)} adej={sd_area(80)} psej={sd_perimeter(80)} pdej={sd_perimeter(80)}
Nn_cm_n outn cm stack_n vss nmos_slvt l=20n nfin=80 asej={sd_area(80)} adej={sd_area(80)} psej={sd_perimeter(80)} pdej={sd_perimeter(80)}
Nn_cm_n_low stack_n cm vss vss nmos_slvt l=20n nfin=80 asej={sd_area(80)} adej={sd_area(80)} psej={sd_perimeter(80)} pdej={sd_perimeter(80)}

* wire loads
Cw_outp outp vss {cwire*cscale}   $ pre-layout wire estimate per driven net, cwire from the bench
Cw_outn outn vss {cwire*cscale}
Cw_cm cm vss {cwire*cscale}
Cw_stack_p stack_p vss {cwire*cscale}
Cw_stack_n stack_n vss {cwire*cscale}
.ends rx_amplifier
