* Pad with its ESD capacitance
.subckt pad pad vss
Cpad pad vss {150f*cscale}   $ device: pad, ESD and bond capacitance
.ends pad
