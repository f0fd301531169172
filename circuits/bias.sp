* Bias of the receive amplifier's offset DACs, tracking the input pair's gm
.subckt bias vdd vbias vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* replica gate levels around the input common mode
Rtop vdd gate_b {56.95k*rscale}   $ 70 kohm string, 10 uA and 7 uW at tt
Rmid gate_b gate_a {6.05k*rscale}   $ gm times 60.5 mV, which centres the fine LSB between ss_cold (low) and ff_cold (high)
Rbot gate_a vss {7k*rscale}   $ centres gate_a and gate_b on the 0.1 V input level at tt

* replica input devices
Np_a vbias gate_a vdd vdd pmos_rvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ a seventh of an input device, about 75 uA for both replicas at tt
Np_b drain_b gate_b vdd vdd pmos_rvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* difference current
* Every NMOS here runs at the same current per fin, so drain_b and vbias sit at the same voltage and the
* two replicas see equal Vds. The replicas have a low output resistance, so a drain mismatch of tens of mV
* would move the difference current by over 10%.
Nn_b drain_b drain_b stack_b vss nmos_lvt l=20n nfin=1 m=130 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ 130:43 is the ratio of I_B to the difference current at tt
Nn_b_low stack_b drain_b vss vss nmos_lvt l=20n nfin=1 m=130 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_copy vbias drain_b stack_copy vss nmos_lvt l=20n nfin=1 m=130 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_copy_low stack_copy drain_b vss vss nmos_lvt l=20n nfin=1 m=130 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bias vbias vbias stack_bias vss nmos_lvt l=20n nfin=1 m=43 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ 43 fins set the fine DAC unit at 0.2 mV times the amplifier's gm
Nn_bias_low stack_bias vbias vss vss nmos_lvt l=20n nfin=1 m=43 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* decoupling
Cdecouple vbias vss {100f*cscale}   $ holds vbias against kickback from the DAC tails while the outputs swing

* wire loads
Cw_gate_a gate_a vss {cwire*cscale}   $ pre-layout wire estimate per driven net, cwire from the bench
Cw_gate_b gate_b vss {cwire*cscale}
Cw_drain_b drain_b vss {cwire*cscale}
Cw_vbias vbias vss {cwire*cscale}
Cw_stack_b stack_b vss {cwire*cscale}
Cw_stack_copy stack_copy vss {cwire*cscale}
Cw_stack_bias stack_bias vss {cwire*cscale}
.ends bias
