* Transmit clock buffer, bench clock to complementary stage clocks
.subckt tx_clock_buffer in out outb vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* inverting branch
Np1 a in vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}  $ drives 22 fins of driver and cross-pair gate, about fanout 4
Nn1 a in vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}

* pass-gate branch, always on, stands in for the inverter delay
Np2 b vss in vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ 2 fins matches the inverter delay best, outb within 1 ps of out at tt
Nn2 b vdd in vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* output drivers
Np3 out a vdd vdd pmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}   $ 40 fins of latch and mux clock gates in the 2 GHz tree
Nn3 out a vss vss nmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}
Np4 outb b vdd vdd pmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}
Nn4 outb b vss vss nmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}

* cross-coupled pairs pull the two branches into step
Np5 a b vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}  $ minimum size, must lose to the inverter and the pass gate
Nn5 a b vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np6 b a vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn6 b a vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np7 out outb vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ weak against the 10-fin drivers, only pulls the edges into step
Nn7 out outb vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np8 outb out vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn8 outb out vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* wire loads
Cw_a a vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
Cw_outb outb vss {cwire*cscale}
.ends tx_clock_buffer
