* Predriver for the SST driver, slice b inverted while mid is high
.subckt predriver d mid up_a dn_a up_b dn_b vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* select inverse
Npmid midb mid vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ mid only moves for the hold, so a small inverter will do
Nnmid midb mid vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* true and complement of d
Npt1 split_t d vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}  $ light load on d, fanout 1.5 into the 6-fin stage
Nnt1 split_t d vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Npt2 data_t split_t vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}  $ drives two 16-fin buffer inputs through the muxes
Nnt2 data_t split_t vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
Npc1 d vss split_c vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}  $ always-on pass gate, stands in for the first inverter of the true path
Nnc1 d vdd split_c vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Npc2 data_c split_c vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}  $ same as the true path so data_t and data_c stay aligned
Nnc2 data_c split_c vss vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}

* edge alignment
* A weak cross-coupled pair pulls the two edges together, so up and dn of a slice cross near mid-rail.
Npx1 data_t data_c vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}  $ weak against the 6-fin inverters, so it only nudges the edges
Nnx1 data_t data_c vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Npx2 data_c data_t vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nnx2 data_c data_t vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* slice a muxes, select tied so that every path sees the same pass gates
Nnsa1 data_t vdd sel_up_a vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}  $ 4 fins each side into the 16-fin buffer, wider loads data_t and data_c
Npsa1 data_t vss sel_up_a vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nnsa2 data_c vss sel_up_a vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Npsa2 data_c vdd sel_up_a vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nnsa3 data_c vdd sel_dn_a vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Npsa3 data_c vss sel_dn_a vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nnsa4 data_t vss sel_dn_a vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Npsa4 data_t vdd sel_dn_a vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* slice b muxes
Nnsb1 data_t midb sel_up_b vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}  $ same as slice a so both half slices switch together
Npsb1 data_t mid sel_up_b vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nnsb2 data_c mid sel_up_b vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Npsb2 data_c midb sel_up_b vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nnsb3 data_c midb sel_dn_b vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Npsb3 data_c mid sel_dn_b vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nnsb4 data_t mid sel_dn_b vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Npsb4 data_t midb sel_dn_b vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* output buffers
Npua1 buf_up_a sel_up_a vdd vdd pmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}  $ fanout 4 into the 32-fin output stage
Nnua1 buf_up_a sel_up_a vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Npua2 up_a buf_up_a vdd vdd pmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}  $ about 30 fF of driver gate on each output
Nnua2 up_a buf_up_a vss vss nmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Npda1 buf_dn_a sel_dn_a vdd vdd pmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Nnda1 buf_dn_a sel_dn_a vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Npda2 dn_a buf_dn_a vdd vdd pmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Nnda2 dn_a buf_dn_a vss vss nmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Npub1 buf_up_b sel_up_b vdd vdd pmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Nnub1 buf_up_b sel_up_b vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Npub2 up_b buf_up_b vdd vdd pmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Nnub2 up_b buf_up_b vss vss nmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Npdb1 buf_dn_b sel_dn_b vdd vdd pmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Nndb1 buf_dn_b sel_dn_b vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Npdb2 dn_b buf_dn_b vdd vdd pmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}
Nndb2 dn_b buf_dn_b vss vss nmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}

* wire loads
Cw_midb midb vss {cwire*cscale}
Cw_split_t split_t vss {cwire*cscale}
Cw_split_c split_c vss {cwire*cscale}
Cw_data_t data_t vss {cwire*cscale}
Cw_data_c data_c vss {cwire*cscale}
Cw_sel_up_a sel_up_a vss {cwire*cscale}
Cw_sel_dn_a sel_dn_a vss {cwire*cscale}
Cw_sel_up_b sel_up_b vss {cwire*cscale}
Cw_sel_dn_b sel_dn_b vss {cwire*cscale}
Cw_buf_up_a buf_up_a vss {cwire*cscale}
Cw_buf_dn_a buf_dn_a vss {cwire*cscale}
Cw_buf_up_b buf_up_b vss {cwire*cscale}
Cw_buf_dn_b buf_dn_b vss {cwire*cscale}
Cw_up_a up_a vss {cwire*cscale}
Cw_dn_a dn_a vss {cwire*cscale}
Cw_up_b up_b vss {cwire*cscale}
Cw_dn_b dn_b vss {cwire*cscale}
.ends predriver
