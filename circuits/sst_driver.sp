* Source-series-terminated driver, two NMOS-over-NMOS half slices from vddio
.subckt sst_driver up_a dn_a up_b dn_b pad vddio vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* We put the pull-up resistor on the rail side so that the follower's source is the pad.
* At a one at ss this leaves it about 0.48 V of Vgs rather than about 0.33 V, and the
* resistors also limit the crowbar current while up and dn overlap.

* slice a
Rup_a vddio pullup_a {89*rscale}  $ centres the slice between the ff_cold and ss_hot impedance limits
Nup_a pullup_a up_a pad vss nmos_slvt l=20n nfin=4 m=140 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}  $ 560 fins, 15 ohm at ss_hot, where the follower is weakest
Rdn_a pad pulldown_a {86*rscale}  $ with 12 ohm of device, matches the pull-up slice at tt within 1 ohm
Ndn_a pulldown_a dn_a vss vss nmos_slvt l=20n nfin=4 m=105 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}  $ 420 fins, full gate drive

* slice b
Rup_b vddio pullup_b {89*rscale}  $ same as Rup_a, equal halves hold the pad at vddio/4
Nup_b pullup_b up_b pad vss nmos_slvt l=20n nfin=4 m=140 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}  $ 560 fins like Nup_a, sized at ss_hot
Rdn_b pad pulldown_b {86*rscale}  $ same as Rdn_a, the two halves in parallel make 50 ohm
Ndn_b pulldown_b dn_b vss vss nmos_slvt l=20n nfin=4 m=105 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}  $ 420 fins like Ndn_a, full gate drive

* wire loads
Cw_pullup_a pullup_a vss {cwire*cscale}  $ pre-layout wire estimate per driven net, cwire from the bench
Cw_pulldown_a pulldown_a vss {cwire*cscale}
Cw_pullup_b pullup_b vss {cwire*cscale}
Cw_pulldown_b pulldown_b vss {cwire*cscale}
Cw_pad pad vss {cwire*cscale}
.ends sst_driver
