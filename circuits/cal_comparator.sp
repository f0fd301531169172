* Calibration comparator, PMOS-input StrongARM with NAND set-reset latch
.subckt cal_comparator inp inn clk out vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* clock inverter
Npc clkb clk vdd vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}     $ drives the tail and four reset gates
Nnc clkb clk vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* tail and input pair
Npt tail clkb vdd vdd pmos_lvt l=20n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)}   $ modest current, since a 2 ns cycle leaves ample time to regenerate
Np1 x1 inp tail vdd pmos_lvt l=20n nfin=384 asej={sd_area(384)} adej={sd_area(384)} psej={sd_perimeter(384)} pdej={sd_perimeter(384)}   $ 30 mV*sqrt(2/384) = 2.17 mV sigma, most of the 3 mV budget
Np2 x2 inn tail vdd pmos_lvt l=20n nfin=384 asej={sd_area(384)} adej={sd_area(384)} psej={sd_perimeter(384)} pdej={sd_perimeter(384)}

* regenerative pair
Np3 outa outb x1 vdd pmos_lvt l=20n nfin=128 asej={sd_area(128)} adej={sd_area(128)} psej={sd_perimeter(128)} pdej={sd_perimeter(128)}   $ about 0.33 of its threshold shift reaches the input
Np4 outb outa x2 vdd pmos_lvt l=20n nfin=128 asej={sd_area(128)} adej={sd_area(128)} psej={sd_perimeter(128)} pdej={sd_perimeter(128)}
Nn3 outa outb vss vss nmos_lvt l=20n nfin=128 asej={sd_area(128)} adej={sd_area(128)} psej={sd_perimeter(128)} pdej={sd_perimeter(128)}   $ about 0.45 of its threshold shift reaches the input
Nn4 outb outa vss vss nmos_lvt l=20n nfin=128 asej={sd_area(128)} adej={sd_area(128)} psej={sd_perimeter(128)} pdej={sd_perimeter(128)}

* reset to ground while clk is low
Nr1 x1 clkb vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}   $ 8 fins keep its share of the offset near 0.4 mV
Nr2 x2 clkb vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Nr3 outa clkb vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Nr4 outb clkb vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}

* equal buffers on both outputs, so the latch state cannot load one side more than the other
Np5 sa outa vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ small, so the regeneration nodes see little load
Nn5 sa outa vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np6 sb outb vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn6 sb outb vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* set-reset latch, sb low sets
Np7 q sb vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ minimum size, the latch only flips when the decision changes
Np8 q qb vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn7 q sb q1 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn8 q1 qb vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np9 qb sa vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np10 qb q vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn9 qb sa qb1 vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn10 qb1 q vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* output buffer
Npo out qb vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ drives a flip-flop input and the route to the logic
Nno out qb vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* wire loads
Cw_clkb clkb vss {cwire*cscale}   $ pre-layout wire estimate per driven net, cwire from the bench
Cw_tail tail vss {cwire*cscale}
Cw_x1 x1 vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_outa outa vss {cwire*cscale}
Cw_outb outb vss {cwire*cscale}
Cw_sa sa vss {cwire*cscale}
Cw_sb sb vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb1 qb1 vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
.ends cal_comparator
