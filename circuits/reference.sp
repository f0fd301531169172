* Receiver reference at a quarter of the local vddio
.subckt reference vddio ref vss

* divider
Rtop vddio ref {6k*rscale}
Rbottom ref vss {2k*rscale}

* decoupling
Cdecouple ref vss {1p*cscale}  $ 1.5 ns with the divider, to filter what the amplifier input couples back

* wire loads
Cw_ref ref vss {cwire*cscale}
.ends reference
