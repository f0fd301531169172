* Receiver termination to ground
.subckt termination pad vss
Rterm pad vss {50*rscale}
.ends termination
