* Divide-by-2 clock divider, static master-slave toggle
.subckt divider ck ckb out outb vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* master latch, open while ck is low
Nn_master_pass out ckb master vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ 2 fins, so ck and ckb each see only 6 fins of this divider
Np_master_pass out ck master vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_master_inv master_n master vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ drives 16 fins of gate on slave through the pass gate
Np_master_inv master_n master vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_master_hold master_hold_p master_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ keeper only, never fights the pass gate
Np_master_hold_ck master ckb master_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_master_hold_ck master ck master_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_master_hold master_hold_n master_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* slave latch, open while ck is high
Nn_slave_pass master_n ck slave vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ same as the master, so ck and ckb carry equal load
Np_slave_pass master_n ckb slave vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_slave_inv slave_n slave vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ drives the 12-fin out driver and its own keeper
Np_slave_inv slave_n slave vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_slave_hold slave_hold_p slave_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ keeper only, minimum size as in the master
Np_slave_hold_ck slave ck slave_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_slave_hold_ck slave ckb slave_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_slave_hold slave_hold_n slave_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* output drivers
Nn_out out slave_n vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}   $ up to 40 fins of latch clock gate and the logic clock buffer on each phase
Np_out out slave_n vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
Nn_outb outb slave vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
Np_outb outb slave vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}

* wire loads
Cw_master master vss {cwire*cscale}
Cw_master_n master_n vss {cwire*cscale}
Cw_master_hold_p master_hold_p vss {cwire*cscale}
Cw_master_hold_n master_hold_n vss {cwire*cscale}
Cw_slave slave vss {cwire*cscale}
Cw_slave_n slave_n vss {cwire*cscale}
Cw_slave_hold_p slave_hold_p vss {cwire*cscale}
Cw_slave_hold_n slave_hold_n vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
Cw_outb outb vss {cwire*cscale}
.ends divider
