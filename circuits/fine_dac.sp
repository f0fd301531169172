* Fine offset DAC of the receive amplifier, 0.4 mV steps at its input
.subckt fine_dac f0 f1 f2 f3 f4 f5 outp outn vbias vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* code complements
Np_inv0 f0_bar f0 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ static code, smallest device
Nn_inv0 f0_bar f0 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_inv1 f1_bar f1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_inv1 f1_bar f1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_inv2 f2_bar f2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_inv2 f2_bar f2 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_inv3 f3_bar f3 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_inv3 f3_bar f3 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_inv4 f4_bar f4 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_inv4 f4_bar f4 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_inv5 f5_bar f5 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_inv5 f5_bar f5 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* weighted sinks, stacked like the bias diode
Nn_sink0 tail0 vbias stack0 vss nmos_lvt l=20n nfin=1 m=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ one bias fin, about 0.25 uA at tt
Nn_sink0_low stack0 vbias vss vss nmos_lvt l=20n nfin=1 m=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_sink1 tail1 vbias stack1 vss nmos_lvt l=20n nfin=1 m=2 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ binary weight, two units, about 0.5 uA at tt
Nn_sink1_low stack1 vbias vss vss nmos_lvt l=20n nfin=1 m=2 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_sink2 tail2 vbias stack2 vss nmos_lvt l=20n nfin=1 m=4 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ binary weight, four units, about 1 uA at tt
Nn_sink2_low stack2 vbias vss vss nmos_lvt l=20n nfin=1 m=4 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_sink3 tail3 vbias stack3 vss nmos_lvt l=20n nfin=1 m=8 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ binary weight, eight units, about 2 uA at tt
Nn_sink3_low stack3 vbias vss vss nmos_lvt l=20n nfin=1 m=8 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_sink4 tail4 vbias stack4 vss nmos_lvt l=20n nfin=1 m=16 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ binary weight, 16 units, about 4 uA at tt
Nn_sink4_low stack4 vbias vss vss nmos_lvt l=20n nfin=1 m=16 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_sink5 tail5 vbias stack5 vss nmos_lvt l=20n nfin=1 m=32 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ binary weight, 32 units, about 8 uA at tt
Nn_sink5_low stack5 vbias vss vss nmos_lvt l=20n nfin=1 m=32 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* steering switches
Nn_to_n0 outn f0 tail0 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ kept small, every switch fin loads the amplifier output
Nn_to_p0 outp f0_bar tail0 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_n1 outn f1 tail1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_p1 outp f1_bar tail1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_n2 outn f2 tail2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_p2 outp f2_bar tail2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_n3 outn f3 tail3 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_p3 outp f3_bar tail3 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_to_n4 outn f4 tail4 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ wider for the top bits, so the mid-scale step stays within 0.1 LSB
Nn_to_p4 outp f4_bar tail4 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_to_n5 outn f5 tail5 vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ 4 fins keep 2 uA per fin, like bits 3 and 4, for equal switch drop
Nn_to_p5 outp f5_bar tail5 vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* wire loads
Cw_f0_bar f0_bar vss {cwire*cscale}   $ pre-layout wire estimate per driven net, cwire from the bench
Cw_tail0 tail0 vss {cwire*cscale}
Cw_stack0 stack0 vss {cwire*cscale}
Cw_f1_bar f1_bar vss {cwire*cscale}
Cw_tail1 tail1 vss {cwire*cscale}
Cw_stack1 stack1 vss {cwire*cscale}
Cw_f2_bar f2_bar vss {cwire*cscale}
Cw_tail2 tail2 vss {cwire*cscale}
Cw_stack2 stack2 vss {cwire*cscale}
Cw_f3_bar f3_bar vss {cwire*cscale}
Cw_tail3 tail3 vss {cwire*cscale}
Cw_stack3 stack3 vss {cwire*cscale}
Cw_f4_bar f4_bar vss {cwire*cscale}
Cw_tail4 tail4 vss {cwire*cscale}
Cw_stack4 stack4 vss {cwire*cscale}
Cw_f5_bar f5_bar vss {cwire*cscale}
Cw_tail5 tail5 vss {cwire*cscale}
Cw_stack5 stack5 vss {cwire*cscale}
.ends fine_dac
