* Chopper ahead of the calibration comparator
.subckt chopper inp inn chop outp outn vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* chop inverter
Np0 chopb chop vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ only switches once per 1024 samples, so minimum size
Nn0 chopb chop vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

* straight pair, on while chop is low
Nn1 inp chopb outp vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ NMOS conducts well at a 0.2 to 0.3 V common mode, and a few kohm is enough into the comparator gates
Np1 inp chop outp vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}    $ same fins as the NMOS so the two injections roughly cancel
Nn2 inn chopb outn vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np2 inn chop outn vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* crossed pair, on while chop is high
Nn3 inp chop outn vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}   $ same as the straight pair, so both chop phases match
Np3 inp chopb outn vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nn4 inn chop outp vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Np4 inn chopb outp vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}

* wire loads
Cw_chopb chopb vss {cwire*cscale}   $ pre-layout wire estimate per driven net, cwire from the bench
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
.ends chopper
