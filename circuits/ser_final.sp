* Half-rate 2:1 serializer mux with complementary outputs, d0 sent while ck is low
.subckt ser_final d0 d1 ck ckb q qb vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* Every latch has clocked feedback. Without it the held nodes float at the
* operating point and ngspice does not converge.

* d0 latch, open while ck is high
Np1 a_p d0 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ light load on the 3-fin ser_stage output
Np2 a_n ckb a_p vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn2 a_n ck a_s vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn1 a_s d0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np3 a a_n vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ drives the 9-fin mux input and the keeper, fanout under 3
Nn3 a a_n vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np4 af_p a vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}   $ feedback only holds the node, so minimum size
Np5 a_n ck af_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn5 a_n ckb af_s vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn4 af_s a vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* d1 latch, open while ck is high
Np6 b_p d1 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ same as the d0 latch so even and odd see equal loads
Np7 b_n ckb b_p vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn7 b_n ck b_s vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn6 b_s d1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np8 bi b_n vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}  $ only drives the 1-fin feedback, so minimum size
Nn8 bi b_n vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Np9 bf_p bi vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}  $ feedback only holds the node, so minimum size
Np10 b_n ck bf_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn10 b_n ckb bf_s vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn9 bf_s bi vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* d1 delay latch, open while ck is low
Np11 c_p b_n vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ b has the whole ck low phase to settle, so 2 fins
Np12 b ck c_p vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn12 b ckb c_s vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn11 c_s b_n vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np13 bx b vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ also drives the complement mux
Nn13 bx b vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np14 cf_p bx vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}  $ feedback only holds the node, so minimum size
Np15 b ckb cf_p vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn15 b ck cf_s vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nn14 cf_s bx vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* true mux, a while ck is low, b while ck is high
Np16 m_pa a vdd vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}   $ 5 PMOS fins against 4 NMOS match the rise and fall delays within 0.2 ps at tt
Np17 m_n ck m_pa vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}
Nn17 m_n ckb m_sa vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nn16 m_sa a vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Np18 m_pb b vdd vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}
Np19 m_n ckb m_pb vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}
Nn19 m_n ck m_sb vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nn18 m_sb b vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* complement mux, built like the true one so that q and qb cross together
Np21 k_pa a_n vdd vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}  $ 5 P over 4 N fins, the same as the true mux
Np22 m ck k_pa vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}
Nn22 m ckb k_sa vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nn21 k_sa a_n vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Np23 k_pb bx vdd vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}
Np24 m ckb k_pb vdd pmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)}
Nn24 m ck k_sb vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nn23 k_sb bx vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* outputs
Np20 q m_n vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}   $ about fanout 4 into the predriver input
Nn20 q m_n vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
Np25 qb m vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
Nn25 qb m vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}

* wire loads
Cw_a_p a_p vss {cwire*cscale}
Cw_a_s a_s vss {cwire*cscale}
Cw_a_n a_n vss {cwire*cscale}
Cw_a a vss {cwire*cscale}
Cw_af_p af_p vss {cwire*cscale}
Cw_af_s af_s vss {cwire*cscale}
Cw_b_p b_p vss {cwire*cscale}
Cw_b_s b_s vss {cwire*cscale}
Cw_b_n b_n vss {cwire*cscale}
Cw_bi bi vss {cwire*cscale}
Cw_bf_p bf_p vss {cwire*cscale}
Cw_bf_s bf_s vss {cwire*cscale}
Cw_c_p c_p vss {cwire*cscale}
Cw_c_s c_s vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_bx bx vss {cwire*cscale}
Cw_cf_p cf_p vss {cwire*cscale}
Cw_cf_s cf_s vss {cwire*cscale}
Cw_m_pa m_pa vss {cwire*cscale}
Cw_m_sa m_sa vss {cwire*cscale}
Cw_m_pb m_pb vss {cwire*cscale}
Cw_m_sb m_sb vss {cwire*cscale}
Cw_m_n m_n vss {cwire*cscale}
Cw_k_pa k_pa vss {cwire*cscale}
Cw_k_sa k_sa vss {cwire*cscale}
Cw_k_pb k_pb vss {cwire*cscale}
Cw_k_sb k_sb vss {cwire*cscale}
Cw_m m vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
.ends ser_final
