* Local clock gate, run retimed onto the driver's own edges
.subckt clock_gate run mid_a mid_b enable enable_n vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* clock gate
* While run is low, ck is held high and ckb low, the state in which the dividers hold. Run is
* retimed by two latches, the first open while mid_a is high and the second while mid_a is low, so
* the enables change early in the half cycle in which ck is high and ckb low anyway and settle
* before mid_a rises. The second latch takes the first one's inverter output, because its pass gate
* and the enable inverters behind it are too heavy a load for a keeper.
Nn_arm_pass run mid_a armed vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ run is slow and the node light
Np_arm_pass run mid_b armed vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_arm_inv armed_n armed vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ drives the second latch's pass gate and its load
Nn_arm_inv armed_n armed vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Np_arm_keep armed armed_n arm_keep_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ keeper only
Np_arm_keep_ck arm_keep_p mid_a vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_arm_keep armed armed_n arm_keep_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_arm_keep_ck arm_keep_n mid_b vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_gate_pass armed_n mid_b gate_n vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ settles gate_n early in the half cycle at ss_hot
Np_gate_pass armed_n mid_a gate_n vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Np_gate_inv gate gate_n vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ also the keeper's inverter, drives the enable_n inverter
Nn_gate_inv gate gate_n vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Np_gate_keep gate_n gate keep_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ keeper only
Np_gate_keep_ck keep_p mid_b vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_gate_keep gate_n gate keep_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_gate_keep_ck keep_n mid_a vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* clear
* A stale latch state must never open the gate when run rises, so run low clears both latches. The
* second latch's clear takes run through two local inverters, so run carries the same load per bit
* as the clock spine's run wire assumes.
Np_run_n run_n run vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ run is slow
Nn_run_n run_n run vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_run_local run_local run_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_run_local run_local run_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_clear_armed armed run_n vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}   $ overrides the 1-fin keepers
Np_clear gate_n run_local vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}

* enables
Np_enable enable gate_n vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}   $ switches the 32-fin enable devices well inside the half cycle
Nn_enable enable gate_n vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
Np_enable_n enable_n gate vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
Nn_enable_n enable_n gate vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}

* wire loads
Cw_armed armed vss {cwire*cscale}
Cw_armed_n armed_n vss {cwire*cscale}
Cw_arm_keep_p arm_keep_p vss {cwire*cscale}
Cw_arm_keep_n arm_keep_n vss {cwire*cscale}
Cw_gate gate vss {cwire*cscale}
Cw_gate_n gate_n vss {cwire*cscale}
Cw_keep_p keep_p vss {cwire*cscale}
Cw_keep_n keep_n vss {cwire*cscale}
Cw_run_n run_n vss {cwire*cscale}
Cw_run_local run_local vss {cwire*cscale}
Cw_enable_n enable_n vss {cwire*cscale}
Cw_enable enable vss {cwire*cscale}
.ends clock_gate
