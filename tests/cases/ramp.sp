* Ramp and resistor load for the wrdata reader test
Vsrc a 0 pwl(0 0 1n 0.7)
R1 a 0 700
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1n
wrdata ramp.dat v(a) i(vsrc)
.endc
.end
