* Receive clock buffer, replica-amplifier output to full-swing slicer clocks
.subckt rx_clock_buffer inp inn ck ckb vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* input coupling
* Each input is AC coupled and the first inverter is biased at its own trip point through
* its feedback resistor, so the duty cycle does not depend on the amplifier's common mode.
Ccn inn gn {20f*cscale}  $ 20 fF, large against the first stage's gate so little swing is lost
Ccp inp gp {20f*cscale}
Rfn gn an {100k*rscale}  $ keeps the coupling corner near 0.5 GHz, so its phase lead at 8 GHz stays near 1 ps
Rfp gp ap {100k*rscale}

* ck path, three inversions of inn
Npa1 an gn vdd vdd pmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}  $ equal fins put the trip point near vdd/2, and every stage uses the same ratio
Nna1 an gn vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Npa2 bn an vdd vdd pmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}  $ 10 fins, drives the 32-fin last stage and overrides the cross coupling
Nna2 bn an vss vss nmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}
Npa3 ck bn vdd vdd pmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}  $ one slicer clock and one divider input
Nna3 ck bn vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}

* ckb path, three inversions of inp
Npb1 ap gp vdd vdd pmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}  $ mirrors Npa1, so ck and ckb see the same delay
Nnb1 ap gp vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Npb2 bp ap vdd vdd pmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}  $ same as Npa2, to keep the two paths matched
Nnb2 bp ap vss vss nmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)}
Npb3 ckb bp vdd vdd pmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}  $ same as Npa3, one slicer clock and one divider input
Nnb3 ckb bp vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}

* cross coupling
Npx1 bp bn vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ weak against the 10-fin stage, aligns the crossings without a latching delay
Nnx1 bp bn vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Npx2 bn bp vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nnx2 bn bp vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* wire loads
Cw_gn gn vss {cwire*cscale}
Cw_gp gp vss {cwire*cscale}
Cw_an an vss {cwire*cscale}
Cw_ap ap vss {cwire*cscale}
Cw_bn bn vss {cwire*cscale}
Cw_bp bp vss {cwire*cscale}
Cw_ck ck vss {cwire*cscale}
Cw_ckb ckb vss {cwire*cscale}
.ends rx_clock_buffer
