* Local clock buffer of one bit, small-swing spine to gated full-swing slicer clocks
.subckt local_clock_buffer inp inn run ck ckb vdd vss

Xdriver inp inn enable enable_n ck ckb mid_a mid_b vdd vss clock_driver
Xgate run mid_a mid_b enable enable_n vdd vss clock_gate
.ends local_clock_buffer
