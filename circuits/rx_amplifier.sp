* Receive amplifier, PMOS-input pseudo-differential with loads to ground
.subckt rx_amplifier inp inn outp outn vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* input pair, one device per side and no tail
Np_inp outn inp vdd vdd pmos_rvt l=20n nfin=35 asej={sd_area(35)} adej={sd_area(35)} psej={sd_perimeter(35)} pdej={sd_perimeter(35)}   $ 35 fins put the untrimmed offset near 7.5 mV (1 sigma) with the sinks; rvt for the best gm/I at 0.6 V of Vsg
Np_inn outp inn vdd vdd pmos_rvt l=20n nfin=35 asej={sd_area(35)} adej={sd_area(35)} psej={sd_perimeter(35)} pdej={sd_perimeter(35)}

* loads
Rload_p outp vss {1.6k*rscale}   $ gain 1.56 with the passives 20% low at ss and 100 C, and 12.9 GHz or more behind the data delay's 48-fin first stage
Rload_n outn vss {1.6k*rscale}

* common-mode sink
* The sinks see the resistive average of the outputs at their gates, so they hold the common mode near
* their own subthreshold Vgs without loading the differential signal. Each sink is a stack of two,
* because a single 20 nm device has enough DIBL to load the outputs and cost gain.
Rsense_p outp cm {16k*rscale}   $ 10 times the load, so sensing costs about 9% of gain
Rsense_n outn cm {16k*rscale}
Rshift vdd cm {160k*rscale}   $ lifts the sink gates by about 20 mV, so the common mode sits near 250 mV
Nn_cm_p outp cm stack_p vss nmos_slvt l=20n nfin=200 asej={sd_area(200)} adej={sd_area(200)} psej={sd_perimeter(200)} pdej={sd_perimeter(200)}   $ slvt keeps the common mode near 0.25 V at a few uA per fin; their mismatch adds about 2 mV to the offset
Nn_cm_p_low stack_p cm vss vss nmos_slvt l=20n nfin=200 asej={sd_area(200)} adej={sd_area(200)} psej={sd_perimeter(200)} pdej={sd_perimeter(200)}
Nn_cm_n outn cm stack_n vss nmos_slvt l=20n nfin=200 asej={sd_area(200)} adej={sd_area(200)} psej={sd_perimeter(200)} pdej={sd_perimeter(200)}
Nn_cm_n_low stack_n cm vss vss nmos_slvt l=20n nfin=200 asej={sd_area(200)} adej={sd_area(200)} psej={sd_perimeter(200)} pdej={sd_perimeter(200)}

* wire loads
Cw_outp outp vss {cwire*cscale}   $ pre-layout wire estimate per driven net, cwire from the bench
Cw_outn outn vss {cwire*cscale}
Cw_cm cm vss {cwire*cscale}
Cw_stack_p stack_p vss {cwire*cscale}
Cw_stack_n stack_n vss {cwire*cscale}
.ends rx_amplifier
