* Coarse offset DAC, 12 mV steps on the receiver reference
.subckt coarse_dac c0 c1 c2 ref vddio vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* weighted resistors, always connected
Rbit0 ref switch0 {66.67k*rscale}   $ 30 fine LSB
Rbit1 ref switch1 {33.33k*rscale}
Rbit2 ref switch2 {16.67k*rscale}

* switches on the vddio rail
* A high code bit pulls its resistor to vss, so a higher code lowers ref and the slicers see a
* higher pad. The PMOS has only vddio of gate drive and gets about 2.5 times the NMOS fins.
Np_switch0 switch0 c0 vddio vddio pmos_slvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}   $ same on-resistance share as the fine DAC's top bit, so the coarse step stays 30 LSB
Nn_switch0 switch0 c0 vss vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Np_switch1 switch1 c1 vddio vddio pmos_slvt l=20n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perimeter(20)} pdej={sd_perimeter(20)}   $ fins scale with the bit
Nn_switch1 switch1 c1 vss vss nmos_slvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Np_switch2 switch2 c2 vddio vddio pmos_slvt l=20n nfin=40 asej={sd_area(40)} adej={sd_area(40)} psej={sd_perimeter(40)} pdej={sd_perimeter(40)}
Nn_switch2 switch2 c2 vss vss nmos_slvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}

* wire loads
Cw_switch0 switch0 vss {cwire*cscale}
Cw_switch1 switch1 vss {cwire*cscale}
Cw_switch2 switch2 vss {cwire*cscale}
.ends coarse_dac
