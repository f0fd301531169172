* Coarse offset DAC of the receive amplifier, 12 mV steps at its input
.subckt coarse_dac c0 c1 c2 outp outn vbias vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* code complements
Np_inv0 c0_bar c0 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ static code, smallest device
Nn_inv0 c0_bar c0 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_inv1 c1_bar c1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_inv1 c1_bar c1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_inv2 c2_bar c2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_inv2 c2_bar c2 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* weighted sinks, stacked like the bias diode
* A coarse unit is 31 fine units rather than 30, because its tails sit lower behind the switches and
* lose about 5% of current. This keeps the step near 29.5 fine LSBs at every corner.
Nn_sink0 tail0 vbias stack0 vss nmos_lvt l=20n nfin=1 m=31 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ about 7.5 uA at tt, 6 mV times the amplifier's gm
Nn_sink0_low stack0 vbias vss vss nmos_lvt l=20n nfin=1 m=31 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_sink1 tail1 vbias stack1 vss nmos_lvt l=20n nfin=1 m=62 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ binary weight, two coarse units, about 15 uA at tt
Nn_sink1_low stack1 vbias vss vss nmos_lvt l=20n nfin=1 m=62 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_sink2 tail2 vbias stack2 vss nmos_lvt l=20n nfin=1 m=124 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ binary weight, four coarse units, about 30 uA at tt
Nn_sink2_low stack2 vbias vss vss nmos_lvt l=20n nfin=1 m=124 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* steering switches
Nn_to_n0 outn c0 tail0 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ kept small, every switch fin loads the amplifier output
Nn_to_p0 outp c0_bar tail0 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_n1 outn c1 tail1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_p1 outp c1_bar tail1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_n2 outn c2 tail2 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ two fins for its 30 uA at tt
Nn_to_p2 outp c2_bar tail2 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* wire loads
Cw_c0_bar c0_bar vss {cwire*cscale}   $ pre-layout wire estimate per driven net, cwire from the bench
Cw_tail0 tail0 vss {cwire*cscale}
Cw_stack0 stack0 vss {cwire*cscale}
Cw_c1_bar c1_bar vss {cwire*cscale}
Cw_tail1 tail1 vss {cwire*cscale}
Cw_stack1 stack1 vss {cwire*cscale}
Cw_c2_bar c2_bar vss {cwire*cscale}
Cw_tail2 tail2 vss {cwire*cscale}
Cw_stack2 stack2 vss {cwire*cscale}
.ends coarse_dac
