* 1:4 demultiplexer with phase and retime latches
.subckt demux d phase_ck phase_ckb ck8 ck8b ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* phase latch, open while phase_ck is high
* Both slicer outputs must reach the first rank on the same edge. The slicer that decides after
* ck falls gets this latch clocked (phase_ck = ck), which adds the missing half cycle. The other
* slicer holds it open (phase_ck = vdd, phase_ckb = vss).
Nn_phase_pass d phase_ck phase vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ 2 fins, 8 Gb/s data passes the open latch
Np_phase_pass d phase_ckb phase vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_phase_inv phase_n phase vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ carries the 8 Gb/s stream into the retime latch
Np_phase_inv phase_n phase vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_phase_hold phase_hold_p phase_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ keepers are clocked, so 1 fin is enough
Np_phase_hold_ck phase phase_ck phase_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_phase_hold_ck phase phase_ckb phase_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_phase_hold phase_hold_n phase_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* retime latch, open while ck8 is low
* Both demultiplexers take ck8 = ck, the clock of the first divider, so that the first rank
* samples half a cycle after this latch opens.
Nn_retime_pass phase_n ck8b retime vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ 2 fins, open for only 62.5 ps of each 8 GHz cycle
Np_retime_pass phase_n ck8 retime vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_retime_inv retime_n retime vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ drives both first-rank paths
Np_retime_inv retime_n retime vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_retime_hold retime_hold_p retime_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ clocked keeper, minimum size like the phase latch
Np_retime_hold_ck retime ck8b retime_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_retime_hold_ck retime ck8 retime_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_retime_hold retime_hold_n retime_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* first rank, bit captured on ck4 rising
Nn_early1_pass retime_n ck4b early1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ 1 fin keeps the rank at 10 fins on each ck4 phase
Np_early1_pass retime_n ck4 early1 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early1_inv early1_n early1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, drives only the next latch of the rank
Np_early1_inv early1_n early1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_early1_hold early1_hold_p early1_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, only holds the node
Np_early1_hold_ck early1 ck4b early1_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early1_hold_ck early1 ck4 early1_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early1_hold early1_hold_n early1_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early2_pass early1_n ck4 early2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_early2_pass early1_n ck4b early2 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early2_inv early2_n early2 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_early2_inv early2_n early2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_early2_hold early2_hold_p early2_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_early2_hold_ck early2 ck4 early2_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early2_hold_ck early2 ck4b early2_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early2_hold early2_hold_n early2_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early3_pass early2_n ck4b early3 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_early3_pass early2_n ck4 early3 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early3_inv early3_n early3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ drives two second-rank latches
Np_early3_inv early3_n early3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_early3_hold early3_hold_p early3_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_early3_hold_ck early3 ck4b early3_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early3_hold_ck early3 ck4 early3_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_early3_hold early3_hold_n early3_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* first rank, bit captured on ck4 falling
Nn_late1_pass retime_n ck4 late1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ 1 fin, the latch is open 125 ps at 4 GHz
Np_late1_pass retime_n ck4b late1 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_late1_inv late1_n late1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, drives only late2 and its own keeper
Np_late1_inv late1_n late1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_late1_hold late1_hold_p late1_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, only holds the node
Np_late1_hold_ck late1 ck4 late1_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_late1_hold_ck late1 ck4b late1_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_late1_hold late1_hold_n late1_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_late2_pass late1_n ck4b late2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_late2_pass late1_n ck4 late2 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_late2_inv late2_n late2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ drives two second-rank latches
Np_late2_inv late2_n late2 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_late2_hold late2_hold_p late2_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_late2_hold_ck late2 ck4b late2_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_late2_hold_ck late2 ck4 late2_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_late2_hold late2_hold_n late2_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* second rank, q0
Nn_bit0_1_pass early3_n ck2b bit0_1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ 1 fin, so ten latches put only 20 fins on each ck2 phase
Np_bit0_1_pass early3_n ck2 bit0_1 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_1_inv bit0_1_n bit0_1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, drives only the next latch
Np_bit0_1_inv bit0_1_n bit0_1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit0_1_hold bit0_1_hold_p bit0_1_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ clocked keeper, only holds the node
Np_bit0_1_hold_ck bit0_1 ck2b bit0_1_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_1_hold_ck bit0_1 ck2 bit0_1_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_1_hold bit0_1_hold_n bit0_1_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_2_pass bit0_1_n ck2 bit0_2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit0_2_pass bit0_1_n ck2b bit0_2 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_2_inv bit0_2_n bit0_2 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit0_2_inv bit0_2_n bit0_2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit0_2_hold bit0_2_hold_p bit0_2_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit0_2_hold_ck bit0_2 ck2 bit0_2_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_2_hold_ck bit0_2 ck2b bit0_2_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_2_hold bit0_2_hold_n bit0_2_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_3_pass bit0_2_n ck2b bit0_3 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit0_3_pass bit0_2_n ck2 bit0_3 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_3_inv q0 bit0_3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ drives a logic flip-flop
Np_bit0_3_inv q0 bit0_3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_bit0_3_hold bit0_3_hold_p q0 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit0_3_hold_ck bit0_3 ck2b bit0_3_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_3_hold_ck bit0_3 ck2 bit0_3_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit0_3_hold bit0_3_hold_n q0 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* second rank, q1
Nn_bit1_1_pass late2_n ck2b bit1_1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ 1 fin, the latch is open 250 ps at 2 GHz
Np_bit1_1_pass late2_n ck2 bit1_1 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_1_inv bit1_1_n bit1_1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, each drives one latch or the q1 output inverter
Np_bit1_1_inv bit1_1_n bit1_1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_1_hold bit1_1_hold_p bit1_1_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, only holds the node
Np_bit1_1_hold_ck bit1_1 ck2b bit1_1_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_1_hold_ck bit1_1 ck2 bit1_1_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_1_hold bit1_1_hold_n bit1_1_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_2_pass bit1_1_n ck2 bit1_2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_2_pass bit1_1_n ck2b bit1_2 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_2_inv bit1_2_n bit1_2 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_2_inv bit1_2_n bit1_2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_2_hold bit1_2_hold_p bit1_2_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_2_hold_ck bit1_2 ck2 bit1_2_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_2_hold_ck bit1_2 ck2b bit1_2_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_2_hold bit1_2_hold_n bit1_2_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_3_pass bit1_2_n ck2b bit1_3 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_3_pass bit1_2_n ck2 bit1_3 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_3_inv bit1_3_n bit1_3 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_3_inv bit1_3_n bit1_3 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_3_hold bit1_3_hold_p bit1_3_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit1_3_hold_ck bit1_3 ck2b bit1_3_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_3_hold_ck bit1_3 ck2 bit1_3_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit1_3_hold bit1_3_hold_n bit1_3_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* second rank, q2
Nn_bit2_1_pass early3_n ck2 bit2_1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ 1 fin like q0 and q1, keeping ck2 light
Np_bit2_1_pass early3_n ck2b bit2_1 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit2_1_inv bit2_1_n bit2_1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, drives the next latch or the q2 output inverter
Np_bit2_1_inv bit2_1_n bit2_1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit2_1_hold bit2_1_hold_p bit2_1_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, only holds the node
Np_bit2_1_hold_ck bit2_1 ck2 bit2_1_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit2_1_hold_ck bit2_1 ck2b bit2_1_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit2_1_hold bit2_1_hold_n bit2_1_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit2_2_pass bit2_1_n ck2b bit2_2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit2_2_pass bit2_1_n ck2 bit2_2 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit2_2_inv bit2_2_n bit2_2 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit2_2_inv bit2_2_n bit2_2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit2_2_hold bit2_2_hold_p bit2_2_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit2_2_hold_ck bit2_2 ck2b bit2_2_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit2_2_hold_ck bit2_2 ck2 bit2_2_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit2_2_hold bit2_2_hold_n bit2_2_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* second rank, q3
Nn_bit3_1_pass late2_n ck2 bit3_1 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ 1 fin, as in every second-rank latch
Np_bit3_1_pass late2_n ck2b bit3_1 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit3_1_inv bit3_1_n bit3_1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, drives only the next latch
Np_bit3_1_inv bit3_1_n bit3_1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit3_1_hold bit3_1_hold_p bit3_1_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ minimum size, only holds the node
Np_bit3_1_hold_ck bit3_1 ck2 bit3_1_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit3_1_hold_ck bit3_1 ck2b bit3_1_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit3_1_hold bit3_1_hold_n bit3_1_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit3_2_pass bit3_1_n ck2b bit3_2 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit3_2_pass bit3_1_n ck2 bit3_2 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit3_2_inv q3 bit3_2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ drives a logic flip-flop
Np_bit3_2_inv q3 bit3_2 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_bit3_2_hold bit3_2_hold_p q3 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np_bit3_2_hold_ck bit3_2 ck2b bit3_2_hold_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit3_2_hold_ck bit3_2 ck2 bit3_2_hold_n vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn_bit3_2_hold bit3_2_hold_n q3 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* output inverters
* q1 and q2 pass an odd number of latches, so only they get an inverter.
Nn_q1 q1 bit1_3_n vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ 2 fins like q0 and q3, each drives a logic flip-flop
Np_q1 q1 bit1_3_n vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn_q2 q2 bit2_2_n vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np_q2 q2 bit2_2_n vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* wire loads
Cw_phase phase vss {cwire*cscale}
Cw_phase_n phase_n vss {cwire*cscale}
Cw_phase_hold_p phase_hold_p vss {cwire*cscale}
Cw_phase_hold_n phase_hold_n vss {cwire*cscale}
Cw_retime retime vss {cwire*cscale}
Cw_retime_n retime_n vss {cwire*cscale}
Cw_retime_hold_p retime_hold_p vss {cwire*cscale}
Cw_retime_hold_n retime_hold_n vss {cwire*cscale}
Cw_early1 early1 vss {cwire*cscale}
Cw_early1_n early1_n vss {cwire*cscale}
Cw_early1_hold_p early1_hold_p vss {cwire*cscale}
Cw_early1_hold_n early1_hold_n vss {cwire*cscale}
Cw_early2 early2 vss {cwire*cscale}
Cw_early2_n early2_n vss {cwire*cscale}
Cw_early2_hold_p early2_hold_p vss {cwire*cscale}
Cw_early2_hold_n early2_hold_n vss {cwire*cscale}
Cw_early3 early3 vss {cwire*cscale}
Cw_early3_n early3_n vss {cwire*cscale}
Cw_early3_hold_p early3_hold_p vss {cwire*cscale}
Cw_early3_hold_n early3_hold_n vss {cwire*cscale}
Cw_late1 late1 vss {cwire*cscale}
Cw_late1_n late1_n vss {cwire*cscale}
Cw_late1_hold_p late1_hold_p vss {cwire*cscale}
Cw_late1_hold_n late1_hold_n vss {cwire*cscale}
Cw_late2 late2 vss {cwire*cscale}
Cw_late2_n late2_n vss {cwire*cscale}
Cw_late2_hold_p late2_hold_p vss {cwire*cscale}
Cw_late2_hold_n late2_hold_n vss {cwire*cscale}
Cw_bit0_1 bit0_1 vss {cwire*cscale}
Cw_bit0_1_n bit0_1_n vss {cwire*cscale}
Cw_bit0_1_hold_p bit0_1_hold_p vss {cwire*cscale}
Cw_bit0_1_hold_n bit0_1_hold_n vss {cwire*cscale}
Cw_bit0_2 bit0_2 vss {cwire*cscale}
Cw_bit0_2_n bit0_2_n vss {cwire*cscale}
Cw_bit0_2_hold_p bit0_2_hold_p vss {cwire*cscale}
Cw_bit0_2_hold_n bit0_2_hold_n vss {cwire*cscale}
Cw_bit0_3 bit0_3 vss {cwire*cscale}
Cw_q0 q0 vss {cwire*cscale}
Cw_bit0_3_hold_p bit0_3_hold_p vss {cwire*cscale}
Cw_bit0_3_hold_n bit0_3_hold_n vss {cwire*cscale}
Cw_bit1_1 bit1_1 vss {cwire*cscale}
Cw_bit1_1_n bit1_1_n vss {cwire*cscale}
Cw_bit1_1_hold_p bit1_1_hold_p vss {cwire*cscale}
Cw_bit1_1_hold_n bit1_1_hold_n vss {cwire*cscale}
Cw_bit1_2 bit1_2 vss {cwire*cscale}
Cw_bit1_2_n bit1_2_n vss {cwire*cscale}
Cw_bit1_2_hold_p bit1_2_hold_p vss {cwire*cscale}
Cw_bit1_2_hold_n bit1_2_hold_n vss {cwire*cscale}
Cw_bit1_3 bit1_3 vss {cwire*cscale}
Cw_bit1_3_n bit1_3_n vss {cwire*cscale}
Cw_bit1_3_hold_p bit1_3_hold_p vss {cwire*cscale}
Cw_bit1_3_hold_n bit1_3_hold_n vss {cwire*cscale}
Cw_bit2_1 bit2_1 vss {cwire*cscale}
Cw_bit2_1_n bit2_1_n vss {cwire*cscale}
Cw_bit2_1_hold_p bit2_1_hold_p vss {cwire*cscale}
Cw_bit2_1_hold_n bit2_1_hold_n vss {cwire*cscale}
Cw_bit2_2 bit2_2 vss {cwire*cscale}
Cw_bit2_2_n bit2_2_n vss {cwire*cscale}
Cw_bit2_2_hold_p bit2_2_hold_p vss {cwire*cscale}
Cw_bit2_2_hold_n bit2_2_hold_n vss {cwire*cscale}
Cw_bit3_1 bit3_1 vss {cwire*cscale}
Cw_bit3_1_n bit3_1_n vss {cwire*cscale}
Cw_bit3_1_hold_p bit3_1_hold_p vss {cwire*cscale}
Cw_bit3_1_hold_n bit3_1_hold_n vss {cwire*cscale}
Cw_bit3_2 bit3_2 vss {cwire*cscale}
Cw_q3 q3 vss {cwire*cscale}
Cw_bit3_2_hold_p bit3_2_hold_p vss {cwire*cscale}
Cw_bit3_2_hold_n bit3_2_hold_n vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_q2 q2 vss {cwire*cscale}
.ends demux
