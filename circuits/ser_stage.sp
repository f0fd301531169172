* Latched 2:1 serializer stage, d0 sent while ck is low and d1 while ck is high
.subckt ser_stage d0 d1 ck ckb q vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* d1 latch, open while ck is low
Np1 b_p d1 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ light load on the previous stage, d1 has half a period to settle
Np2 b_n ck b_p vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn2 b_n ckb b_s vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn1 b_s d1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np3 b b_n vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ drives the 4-fin mux input and the keeper, fanout 1.5
Nn3 b b_n vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np4 f_p b vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ feedback only holds the node, so minimum size
Np5 b_n ckb f_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn5 b_n ck f_s vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn4 f_s b vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* clocked-inverter mux, d0 while ck is low, latched d1 while ck is high
* d0 is not latched, so it must stay steady while ck is low. The bench phases
* put every input change near the middle of ck high.
Np6 m_pa d0 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ equal halves so d0 and d1 bits see the same delay
Np7 m_n ck m_pa vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn7 m_n ckb m_sa vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn6 m_sa d0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np8 m_pb b vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np9 m_n ckb m_pb vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn9 m_n ck m_sb vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn8 m_sb b vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* output
Np10 q m_n vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}   $ drives two input gates of the next stage and its wire
Nn10 q m_n vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}

* wire loads
Cw_b_p b_p vss {cwire*cscale}
Cw_b_s b_s vss {cwire*cscale}
Cw_b_n b_n vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_f_p f_p vss {cwire*cscale}
Cw_f_s f_s vss {cwire*cscale}
Cw_m_pa m_pa vss {cwire*cscale}
Cw_m_sa m_sa vss {cwire*cscale}
Cw_m_pb m_pb vss {cwire*cscale}
Cw_m_sb m_sb vss {cwire*cscale}
Cw_m_n m_n vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
.ends ser_stage
