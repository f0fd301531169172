* Pad with its ESD capacitance
.subckt pad pad vss
Cpad pad vss {150f*cscale}
.ends pad
