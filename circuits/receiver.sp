* bowtrim receiver: termination, amplifier, offset trim path, slicers, clock path and demultiplexers
.subckt receiver pad_d pad_cp pad_cn
+ c0 c1 c2 f0 f1 f2 f3 f4 f5 cc0 cc1 cc2 cf0 cf1 cf2 cf3 cf4 cf5 chop clk_cal cmp cmp_fc
+ clock_enable clock_present
+ q0 q1 q2 q3 q4 q5 q6 q7 ck2 ck2b vdd vddio vdd_fc vddio_fc vss

* pads, termination and reference
Xpad pad_d vss pad
Xterm pad_d vss termination
Xref vddio ref vss reference

* data amplifier, trimmed at its reference
Xamp pad_d ref outp outn vdd vss rx_amplifier
Xcoarse c0 c1 c2 ref vddio vss coarse_dac
Xfine f0 f1 f2 f3 f4 f5 ref vddio vss fine_dac
Xaaf slicep slicen filtp filtn vss aaf
Xchop filtp filtn chop chopp chopn vdd vss chopper
Xcmp chopp chopn clk_cal cmp vdd vss cal_comparator

* data delay and slicers, one deciding on each edge of ck
* The delay copies the clock path from the replica amplifier to ck, stage for stage, so the slicers
* see the data limited to full swing as late as they see ck. The offset filter senses the slicer
* input, so the trim nulls the whole path up to the slicers, the delay's offset included.
Xdelay outp outn slicep slicen vdd vss data_delay
Xslice_fall slicep slicen ck qf qfb vdd vss slicer
Xslice_rise slicep slicen ckb qr qrb vdd vss slicer

* clock pads and replica amplifier with its own trim, on the forwarded-clock rails
* Both pads carry the clock, so they are AC-coupled and the replica's reference is trimmed on the
* inn side only.
Xpad_cp pad_cp vss pad
Xterm_cp pad_cp vss termination
Xpad_cn pad_cn vss pad
Xterm_cn pad_cn vss termination
Xref_fc vddio_fc ref_fc vss reference
Xcoarse_fc cc0 cc1 cc2 ref_fc vddio_fc vss coarse_dac
Xfine_fc cf0 cf1 cf2 cf3 cf4 cf5 ref_fc vddio_fc vss fine_dac
Xcouple_fc pad_cp pad_cn ref_fc coupled_p coupled_n vddio_fc vss clock_coupling
Xamp_fc coupled_p coupled_n clkp clkn vdd_fc vss rx_amplifier
Xaaf_fc clkp clkn cfiltp cfiltn vss aaf
Xchop_fc cfiltp cfiltn chop cchopp cchopn vdd_fc vss chopper
Xcmp_fc cchopp cchopn clk_cal cmp_fc vdd_fc vss cal_comparator

* clock presence, shared clock buffer and spine, and this bit's local clock buffer
Xdetect clkp clkn clock_enable clock_present run vdd vss clock_detect
Xckbuf clkp clkn spine_p spine_n vdd_fc vss rx_clock_buffer
Xspine spine_p spine_n tap_p tap_n run vss clock_fanout
Xlocal tap_p tap_n run ck ckb vdd vss local_clock_buffer

* word clocks
Xdiv4 ck ckb ck4 ck4b vdd vss divider
Xdiv2 ck4 ck4b ck2 ck2b vdd vss divider

* 1:4 demultiplexers, word bits in time order q0 to q7
* The slicer that decides on the falling edge of ck goes through a phase latch on ck, so both
* streams change on the same edge before the first rank; its bit leads each pair.
Xdemux_fall qf ck ckb ck ckb ck4 ck4b ck2 ck2b q0 q2 q4 q6 vdd vss demux
Xdemux_rise qr vdd vss ck ckb ck4 ck4b ck2 ck2b q1 q3 q5 q7 vdd vss demux
.ends receiver
