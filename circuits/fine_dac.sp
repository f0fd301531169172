* Fine offset DAC, 0.4 mV steps on the receiver reference
.subckt fine_dac f0 f1 f2 f3 f4 f5 ref vddio vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* weighted resistors, always connected
Rbit0 ref switch0 {2meg*rscale}   $ about 1/1000 of the reference node's conductance, one LSB of vddio/1000
Rbit1 ref switch1 {1meg*rscale}
Rbit2 ref switch2 {500k*rscale}
Rbit3 ref switch3 {250k*rscale}
Rbit4 ref switch4 {125k*rscale}
Rbit5 ref switch5 {62.5k*rscale}   $ binary weights, 32 LSB

* switches on the vddio rail
* A high code bit pulls its resistor to vss, so a higher code lowers ref and the slicers see a
* higher pad. The PMOS has only vddio of gate drive and gets about 2.5 times the NMOS fins.
Np_switch0 switch0 f0 vddio vddio pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ one fin for the three low bits, whose on-resistance is 1 to 3.5% of their resistors at ss_hot
Nn_switch0 switch0 f0 vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_switch1 switch1 f1 vddio vddio pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_switch1 switch1 f1 vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_switch2 switch2 f2 vddio vddio pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_switch2 switch2 f2 vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_switch3 switch3 f3 vddio vddio pmos_slvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}   $ fins scale with the bit from here, on-resistance near 3% of the resistor at ss_hot
Nn_switch3 switch3 f3 vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_switch4 switch4 f4 vddio vddio pmos_slvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}
Nn_switch4 switch4 f4 vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_switch5 switch5 f5 vddio vddio pmos_slvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}   $ 10 fins hold the mid-scale step's mismatch near 0.03 LSB (1 sigma)
Nn_switch5 switch5 f5 vss vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* wire loads
Cw_switch0 switch0 vss {cwire*cscale}
Cw_switch1 switch1 vss {cwire*cscale}
Cw_switch2 switch2 vss {cwire*cscale}
Cw_switch3 switch3 vss {cwire*cscale}
Cw_switch4 switch4 vss {cwire*cscale}
Cw_switch5 switch5 vss {cwire*cscale}
.ends fine_dac
