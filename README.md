# bowtrim

bowtrim is a 16 Gb/s single-ended die-to-die data lane for chiplets on an organic package, built as hard IP on the ASAP7 predictive FinFET kit. A half-rate 8 GHz clock is forwarded beside the data, and the receive amplifier's offset is trimmed in mixed signal: a chopped comparator behind an anti-aliasing filter, a digital integrator, and coarse and fine current DACs into the amplifier's reference input. The core runs at 0.7 V and the line driver at 0.4 V.

This is a pre-layout design. Every block of the data and clock path is a hand-written SPICE subcircuit on the kit's BSIM-CMG devices, simulated in ngspice 45 with source and drain junctions on every device (one rule of fin count, in doc/design_notes.rst), ideal resistors and capacitors that follow the corner's spread, and 0.15 fF of wire load on every net. The longer wires (the clock spine, its run wire, the local buffers' stubs and the data delay's copy of the spine) are capacitors of their own that scale with the same wire factor, cwire over 0.15 fF, and `tests/test_capacitors.py` fails on a capacitor that is marked neither wire nor device.

## Block diagram

```
Transmitter
  d0..d7 (2 GHz) -> 4 x ser_stage (2 GHz) -> 2 x ser_stage (4 GHz) -> ser_final (8 GHz) -> predriver -> sst_driver -> pad
  ckf (8 GHz)    -> tx_clock_buffer -> ser_final (d0 = 1, d1 = 0) -> 2 x predriver -> 2 x sst_driver -> pad pair

Package: 12 mm coupled stripline, 4 dB at 8 GHz, a neighbour line on each side of the data line

Receiver
  pad -> termination (50 ohm)
      -> rx_amplifier (against ref) -> data_delay -> slicer on ck falling -> demux -> q0 q2 q4 q6
                                                  -> slicer on ck rising  -> demux -> q1 q3 q5 q7
                                                  -> aaf -> chopper -> cal_comparator (500 MHz) -> logic
  ref <- reference (0.2175 vddio, the far hold level) + coarse_dac + fine_dac (offset trim currents)

  pad pair -> terminations -> clock_coupling (AC, biased from ref_fc and a fixed quarter)
           -> replica rx_amplifier (own DACs and trim path) -> rx_clock_buffer (shared by 16 bits)
           -> clock_fanout (spine to 16 bits) -> local_clock_buffer (clock_driver + clock_gate) -> ck/ckb
           ck/ckb -> divider (4 GHz) -> divider (2 GHz, word clock)
  replica output -> clock_detect -> clock_present (logic), run (every clock_gate)

  data_delay copies the clock path after the replica amplifier: the shared buffer's first stage at
  half size, a limiting stage, the spine driver and spine at an eighth, and a clock_driver
  (preamplifier, input stage, inverters) with its enables tied on, so the slicers see the data
  limited to full swing as late as they see ck. The limiting stage lifts the data near full swing
  ahead of the spine copy, whose RC then delays a clean step as the spine delays the clock.
```

The neighbouring lines of the channel carry their own PRBS patterns in every lane run. The logic (rtl/) brings the link up and trims the 17 channels, and the Python model (bowtrim/model.py) stands in for the receive path while the logic runs in Icarus, so the trim codes of every lane run are those the logic finds on the model at the lane's corner. The IBIS-AMI view gives the lane to channel simulators, and `make datasheet` gathers every figure of a sign-off run into doc/datasheet.md.

## Results

The clean-clone run of `bash .ci/run` on commit fed6381 ended SIGNOFF PASS: every row of the specification met (49 of 49 items), and the four planted faults each caught. The table gives the specification's rows with their source (schematic: transistors with junctions and estimated wire loads, no layout; model: the Python model with parameters from block simulations at the same corner; RTL: the logic in Icarus; layout: the routed logic).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7 bits compared, with neighbours active | 127 or more | 128 | 128 | 128 | 128 | schematic |
| Bit errors | 0 | 0 | 0 | 0 | 0 | schematic |
| Eye height at the slicer input (mV) | 80 or more at ss | | 1292 | 1309 | | schematic |
| Eye width at the slicer input (UI) | 0.55 or more at ss | | 0.784 | 0.824 | | schematic |
| Lane energy (pJ/bit) | 0.7 or less at tt (stretch 0.45) | 0.334 | | | | schematic |
| Input-referred offset after trim, 17 seeds (mV) | 8 or less | 0.940 | 0.908 | 0.753 | 0.902 | schematic, codes from the logic on the model |
| Untrimmed and slicer offsets, 17 seeds (mV) | reported | 21.0, 15.0 | 19.2, 16.4 | 18.3, 10.7 | 24.3, 12.8 | schematic |
| Calibration done after reset (us) | 40 or less | 31.48 | 31.48 | 31.48 | 31.48 | model |
| Tracking-loop corner on PRBS31 at 16 Gb/s (kHz) | 55 or less | 11.73 | 15.71 | 13.83 | 10.37 | model |
| Wander corner, PRBS31 at 20 and 16 Gb/s (kHz) | 118 and 94.6 | 118.22, 94.57 | | | | model |
| Timing margin at 1e-12, 1 ps rms jitter and 1 mV rms noise (UI) | 0.3 or more (stretch) | 0.576 | 0.504 | 0.400 | 0.640 | model estimate at the tap |
| Model eye height against the transistor eye (%) | 20 or less at tt | 4.60 | | | | model and schematic |
| IBIS-AMI eye height against the transistor eye (%) | 20 or less at tt | 7.56 | | | | IBIS-AMI and schematic |
| Logic bench: cases, failures, unknown outputs after reset | 8 or more, 0, 0 | 19, 0, 0 | | | | RTL |
| Flow: setup and hold slack at the slow library (ns) | 0 or more | 0.0855, 0.0353 | | | | layout (logic) |
| Flow: setup and hold slack at the fast library (ns) | 0 or more | 0.2145, 0.0051 | | | | layout (logic) |
| Flow: route violations, derate (%) | 0, 5 or more | 0, 5.0 | | | | layout (logic) |

The eye rows are held at the slow corners and the energy and the eye agreement at tt, as the specification sets them. The flow rows name the one-lane build of the logic (Logic flow below). The timing margin is the model's, at the data delay's tap about its tap eye centre, because the model has no sampling instants of its own yet; the lane bench gives the margin about each slicer's measured instant (Lane on transistors below).

### Lane on transistors

Figures from the transistor lane, one data bit and the forwarded clock, PRBS7 at 16 Gb/s through pads and the coupled channel with both neighbours active. A short run proves no low error rate: the error count is over the bits simulated, and ngspice's devices are silent in transient.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bits compared (prbs_bits) | 127 or more | 128 | 128 | 128 | 128 |
| Bit errors (prbs_errors) | 0 | 0 | 0 | 0 | 0 |
| Eye height at the slicer input, differential (mV) | 80 or more at ss | 1385 | 1292 | 1309 | 1478 |
| Eye width at the slicer input (UI) | 0.55 or more at ss | 0.880 | 0.784 | 0.824 | 0.896 |
| Eye height at the data delay's tap, differential (mV) | 80 or more at ss (own row) | 782.6 | 394.8 | 662.8 | 890.3 |
| Eye width at the data delay's tap (UI) | 0.55 or more at ss (own row) | 0.864 | 0.728 | 0.776 | 0.896 |
| Eye height at the amplifier outputs, differential (mV) | reported | 245.6 | 166.6 | 222.2 | 265.1 |
| Eye width at the amplifier outputs (UI) | reported | 0.872 | 0.776 | 0.808 | 0.904 |
| Lane energy (pJ/bit) | 0.7 or less at tt | 0.334 | 0.247 | 0.240 | 0.472 |
| Sampling offset, slicer on the falling edge of ck (UI) | none | +0.039 | -0.003 | +0.001 | +0.054 |
| Sampling offset, slicer on the rising edge of ck (UI) | none | +0.058 | +0.049 | +0.041 | +0.063 |
| Sampling offset, the worse slicer (UI) | within 0.1 (own row) | +0.058 | +0.049 | +0.041 | +0.063 |
| Slicer aperture after its own clock's crossing, falling / rising edge (ps) | none | 5.43 / 5.34 | 5.30 / 6.20 | 6.38 / 7.06 | 4.24 / 4.05 |
| Timing margin at the tap about each slicer's instant, model / transistors (UI) | none | 0.508 / 0.508 | 0.405 / 0.373 | 0.366 / 0.374 | 0.514 / 0.554 |
| Hold level minus data mid-swing at the receive pad (mV) | none | +1.37 | +1.64 | +1.75 | +1.30 |
| IBIS-AMI eye at the amplifier outputs (mV) | none | 264.2 | 175.8 | 233.8 | 291.7 |
| IBIS-AMI eye error against the transistor eye (%) | 20 or less at tt | 7.56 | 5.52 | 5.21 | 10.02 |

The lane figures are schematic (no layout), from the lane bench in the clean-clone run of `bash .ci/run` on commit fed6381, with the trim codes that the logic found on the model at each corner (model table below). The slicers see the data limited to full swing by the data delay's copy of the clock driver, so the eye at the slicer input is that driver's swing. The lane decides at the copy's input, the data delay's tap, which is held to the specification's slicer-input limits as the project's own rows. The data delay's limiting stage (doc/design_notes.rst, data delay bandwidth) lifts the data near full swing ahead of its spine copy, so the tap eye at ss_hot is 394.8 mV and 0.728 UI, against 251.9 mV and 0.696 UI before it, and it keeps 0.576 UI with every wire doubled (Wire load below). The energy at tt rose from 0.308 to 0.334 pJ/bit with the new stage, inside the 0.36 pJ/bit that the plan's slice budget allows. Each node's eye is measured over the same 128 compared bits, aligned by its own latency found from the waveforms.

Each slicer is measured on its own clock's crossings at vdd/2 (ck falling for the slicer on the falling edge, ckb falling for the one on the rising edge) plus its own aperture, which the lane bench measures at its own corner with the same driver and load feeding the slicers, against the centre of the eye of the bits that slicer decides. The worse of the two is held to the own row of 0.1 UI. The plan's target of 0.06 UI is met at tt, ss_hot and ss_cold and missed at ff_cold by the slicer on the rising edge of ck (+0.063 UI), which stands in the pending list. The tap margins take the model's bathtub and one on the transistor tap waveform, both with 1 ps rms of random jitter and 1 mV rms of input noise referred to the tap, with the trimmed threshold, each as twice the shorter side of the 1e-12 opening about the worse slicer's instant. The energy counts the core and driver rails of both ends and the forwarded-clock rails at one sixteenth, over 127 bits. The lane deck sets ngspice's rshunt to 10 Mohm for its operating point at the 0 C corners. Against the same deck with 1 Gohm at tt (`time ngspice -b` on the deck that `benches/lane.py` wrote, commit c4e6f58, before the preamplifier) it added 0.0032 pJ/bit (1.1%), 0.3 mV of eye height, 0.008 UI of eye width and 0.0016 UI of sampling offset. On the first cut the deck found no operating point at the 0 C corners with 1 Gohm; that was not tried again, so the effect there is not measured.

![Eyes at tt](doc/eye_tt.png)

![Eyes at ss_hot](doc/eye_ss_hot.png)

![Channel loss](doc/channel_loss.png)

`doc/plot_eye.py` drew the eye plots from the lane bench's waveforms at tt and ss_hot in the clean-clone run on commit d5a90af, whose lane figures the run on fed6381 repeats exactly.

The trim codes of the lane runs are found by the logic on the model at the lane's own corner (model table below), applied to the data channel (c0 to c2, f0 to f5) and the clock replica (cc0 to cc2, cf0 to cf5).

### Calibration on the model

The lane bench and the model bench first measure the model's parameters at their corner by block simulations (the far hold level, the path's trip point, gain and hysteresis on slow triangles, every DAC bit by operating points for the nominal devices and the 17 named seeds, the filter, the comparator, the amplifier's gain and bandwidth, the driver's levels and edges, the channel's pulse response, a transistor transient of the data path at two offsets for the tracking gain, and the data delay's transfer to its tap). d2d_logic then runs in Icarus with its 17 offset_cal channels closed around the model's plant, one comparator decision every 2 ns with 1 mV rms of input noise, and the codes it finds go to the transistor lane.

| Figure (model) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Codes found, data / clock replica (coarse, fine) | none | 3, 44 / 3, 46 | 3, 42 / 3, 46 | 3, 40 / 3, 46 | 4, 22 / 3, 46 |
| Calibration done after reset (us) | 40 or less | 31.48 | 31.48 | 31.48 | 31.48 |
| Data channel residual at its codes (mV) | none | -0.352 | 0.287 | -0.032 | 0.154 |
| Fine LSB, nominal devices (mV) | none | 0.400 | 0.379 | 0.380 | 0.421 |
| Data gain into the filter, transistor transient / DC transfer (V/V) | none | 3.10 / 2.32 | 4.07 / 3.21 | 3.66 / 2.76 | 2.71 / 2.39 |
| Tracking-loop K (per mV) and K LSB | none | 0.686, 0.274 | 0.922, 0.349 | 0.829, 0.315 | 0.587, 0.247 |
| Tracking corner, a step every two decisions (kHz) | 55 or less | 11.73 | 15.71 | 13.83 | 10.37 |
| Tracking corner had every decision stepped (kHz) | none | 23.46 | 31.43 | 27.66 | 20.73 |
| Wander corner at 20 / 16 Gb/s (kHz) | 117.5 to 118.5 / 94.55 to 94.65 at tt | 118.22 / 94.57 | 118.22 / 94.57 | 118.22 / 94.57 | 118.22 / 94.57 |
| Timing margin at 1e-12 at the tap, about the tap eye centre (UI) | 0.3 or more (reported) | 0.576 | 0.504 | 0.400 | 0.640 |
| Model eye at the amplifier output (mV) | none | 256.9 | 172.1 | 227.2 | 284.2 |
| Transistor eye at the amplifier output (mV) | none | 245.6 | 166.6 | 222.2 | 265.1 |
| Model eye error (%) | 20 or less at tt | 4.60 | 3.33 | 2.25 | 7.21 |

The figures come from the model bench, and the two eyes and their error from the lane bench, in the clean-clone run of `bash .ci/run` on commit fed6381.

The tracking corner is that of the sampled first-order loop, f = -ln(1 - K·LSB)/(2π·Ts), held at the Nyquist rate 1/(2·Ts) of the steps, with K the slope of the mean window decision against the residual offset on PRBS31 data through the model (with its comparator noise), LSB the fine step at the corner, and Ts the time between tracking steps. offset_cal steps only when both decisions of a non-overlapping pair agree, so Ts is two decisions (2176 core cycles, 4.352 us) and the expected step a pair is K·LSB times the residual. The model's data gain and ripple come from a short transistor transient of the path (amplifier, data delay, both slicers and the filter) on the model's pad waveform at two offsets 4 mV apart, which moves the filtered mean 1.13 to 1.34 times as far as the path's DC transfer did. The wander corner is f = P·DR/(2π·n·20·log10 e) for PRBS31 (n = 31) at a penalty of 0.01 dB. The model eye is the eye at the amplifier output built from the model's pulse response over the same compared bits as the lane's, and its error is taken against the transistor eye at the amplifier output. The timing margin is twice the shorter side of the statistical eye's 1e-12 opening at the data delay's tap (a static curve and fitted poles from the delay's block simulations), with 1 ps rms random jitter, 1 mV rms noise referred to the tap and the trimmed threshold.

![Bathtub at tt](doc/bathtub_tt.png)

![Bathtub at ss_hot](doc/bathtub_ss_hot.png)

The lane bench writes each bathtub in its run folder (bathtub.png, beside the rates in bathtub.dat), at the tap with the model's and the transistors' curves and each slicer's measured instant marked. These two are copied from the lane bench's folders at tt and ss_hot in the clean-clone run on commit d5a90af.

### Offset after trim over the named seeds

The offset bench gives every device of the amplifier, the reference, both DACs, the data delay and its clock driver copy, the chopper, the comparator and both slicers a threshold offset of σ = 30 mV/√(fins × m), for each of the 17 named seeds. For each seed it measures on transistors the path's trip point against the far hold level on slow triangles both ways, the comparator's and both slicers' offsets by binary searches of single decisions, and its own DAC bit steps by operating points. The 17 seeds then calibrate at once as the 17 channels of d2d_logic on the model, each channel carrying its seed's figures, and each seed's trip point is measured again on transistors at the codes found.

| Figure (schematic, 17 seeds) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Largest trimmed offset (mV) | 8 or less | 0.940 | 0.908 | 0.753 | 0.902 |
| Worst trimmed seed (mV) | none | +0.940 (quartz) | +0.908 (quartz) | +0.753 (quartz) | +0.902 (quartz) |
| Largest untrimmed offset (mV) | reported | 21.00 | 19.22 | 18.34 | 24.35 |
| Largest slicer offset, 34 slicers (mV) | reported | 14.95 | 16.36 | 10.73 | 12.80 |
| Largest comparator offset at its input (mV) | none | 15.50 | 12.75 | 19.25 | 15.25 |
| Largest path hysteresis (mV) | none | 0.114 | 0.529 | 0.114 | 0.081 |
| Channels flagged | none | 0 | 0 | 0 | 0 |

The figures come from the offset bench in the clean-clone run of `bash .ci/run` on commit fed6381. The slicer offset bench (`benches/slicer_offset.py`, outside CI) gives 16.07, 17.88, 15.70 and 16.35 mV at 3 sigma at tt, ss_hot, ss_cold and ff_cold (doc/open_items.rst), on the circuits before the data delay's limiting stage; it was not rerun.

The comparator's offset is referred to the pad through the whole path's gain, so it moves the trimmed offset by microvolts. The worst trimmed seed sits where the model's sum of single-bit steps misses the transistor DAC's coarse nonlinearity. Before the limiting stage that was harbor on coarse code 5 at ff_cold, which the model put at +0.29 mV and the transistors at +1.47 mV; with it, quartz is the worst seed at every corner, at 0.75 to 0.94 mV.

![Training trace](doc/training_trace.png)

The trace shows the 17 seeds' codes at each window of the search at tt, drawn by `doc/plot_training.py` from the offset bench's calibration results in the clean-clone run on commit bbe50dd. Both chopper phases ramp the coarse code from 0 with the fine code held at 47, then run the fine SAR on their own codes, and at the end the two phases are averaged into the codes kept.

### Logic bench

`make cal` (or `signoff sim signoff/lane.toml logic`) runs the logic's self-checking cases in Icarus with cocotb, around the model's plant with channels that each case sets (tests/cases/logic_cases.toml). A case that fails stays in as a listed miss with its reason (tests/cases/logic_misses.toml, empty now), and is not counted in failures.

| Case | What it checks | Result |
|---|---|---|
| normal_calibration | 17 channels with offsets over the trim range end within 1 LSB | pass: 17 channels, 0 missed, cal_done 31.5 us; amber -0.40 LSB at (3, 44); basalt +0.15 LSB at (3, 32) |
| no_convergence_flag | offsets past the range raise the channel flag | pass: 2 channels, 0 missed, cal_done 31.5 us; past_high flagged at (7, 63); past_low flagged at (0, 0) |
| calibration_timeout | a search cut short by CAL_TIMEOUT ends in fault | pass: fault after 8600 cycles, time-out event 1, receive state 9, link_up 0 |
| chopped_comparator_offset | finding 1: comparator +-9 mV, path +-5 mV, within 1 LSB | pass: 4 channels, 0 missed, cal_done 31.5 us; plus_plus -0.50 LSB at (4, 28), phases apart; plus_minus -0.50 LSB at (4, 28), phases apart |
| coarse_residual_sweep | findings 2 and 18: coarse step 27 and 33 LSB, LSB +-10%, residual over two coarse steps | pass: 36 channels, 0 missed, cal_done 31.5 us; step27_lsb0.36_0 +1.00 LSB at (2, 44); step27_lsb0.36_1 -0.75 LSB at (3, 22) |
| trim_range_edges | +-45 and +-41.9 mV unflagged, +-60 mV flagged | pass: 6 channels, 0 missed, cal_done 31.5 us; plus_45 -0.50 LSB at (7, 38); minus_45 +0.50 LSB at (0, 24) |
| coarse_decision_offset | second review case 4: comparator offset moving the coarse decision | pass: 4 channels, 0 missed, cal_done 31.5 us; plus_low +0.50 LSB at (4, 24), phases apart; plus_high +0.25 LSB at (4, 40), phases apart |
| white_noise_gain | finding 6: K per window pair on 5 mV rms white noise, p² - q² = 4.00 per mV within 5% | pass: K 3.929 per mV against 4.002 (-1.8%), 1440 window pairs, 1246 moves agreed, 7 not, 187 held |
| tracking_corner | finding 6: sampled-loop tracking corner at both ends of the LSB tolerance, a step every two windows | pass: K 0.818 per mV from 408 window pairs, steps every 2176 cycles, sampled-loop corner 12.8 kHz at 0.36 mV, 16.3 kHz at 0.44 mV |
| tracking_pairs | findings 32 and 47: window votes through the comparator step only on agreeing non-overlapping pairs (single votes and sliding pairs give other answers) | pass: up_pair uuduu moved +1 in 1 steps, down_pair ddudd moved -1 in 1 steps, tie_holds tuutu moved +0 in 0 steps |
| tracking_pair_restart | the pairing starts afresh in each burst and after a thrown window | pass: burst_up uuu\|uuu moved +2 in 2 steps, burst_down ddd\|ddd moved -2 in 2 steps, thrown_up uuu\|uxu moved +1 in 1 steps, thrown_mixed uxu\|udd moved +0 in 0 steps |
| divider_phase_latency | finding 7: 4 divider phases by latencies of 0 to 31 bits | pass: 128 settings in 16 runs in mission, every word as sent, 676 words or more each |
| word_clock_phase | finding 17: word clock phase over a core period in 100 ps steps | pass: 20 settings in 2 runs in mission, every word as sent, 677 words or more each |
| staggered_resets | finding 8: resets 8.2 us apart, a reset at sample 700 of a window | pass: reference pair up; die 2 up, coarse as reference, fine within 0; die 3 up, coarse as reference, fine within 0; die 4 up, coarse as reference, fine within 0; ... |
| clock_never_quiet | second review case 2: a clock that never goes quiet | pass: fault after 4100 cycles, quiet time-out event 1, channels busy or done [], cal_done 0 |
| codes_outside_bursts | second review case 3: no code moves outside bursts or on zero data (bursts of 3600 words, two whole windows after lock, the least that can take a step) | pass: 5 code moves in all, 2 of them while the payload was zero, 0 outside a burst; lines seen hold, prbs, zero |
| kept_codes | CONTROL.keep_codes: a restart keeps the codes and runs no search | pass: 1 searches, codes (2, 40), (2, 42) kept through the restart, up again after 2000 cycles, 671 words as sent, 0 not |
| chop_kick_measured | the chop kick measured on the calibration path at ff_cold (1.545 mV, 5.7 ns) on every channel | pass: worst +0.92 LSB after the search; the kick turned 436 blanked and 0 counted decisions and changed 0 of 748 votes, against 3 had no cycle been blanked |
| chop_kick_large | the same kick 30 times larger | pass: worst +0.92 LSB; 2764 blanked and 0 counted decisions turned, 0 of 748 votes changed, against 19 had no cycle been blanked |

The results come from the logic bench in the clean-clone run of `bash .ci/run` on commit fed6381.

The reset test holds d2d_logic (16 lanes) in reset with every input driven and counts the output bits that are unknown after reset: 0 of 836 bits unknown, in the clean-clone run on commit fed6381.

The trim must reach the untrimmed offset of the whole path, from the pad to the slicer input, at the far hold level where calibration runs. The DAC bench measures it over the 17 named seeds, with threshold mismatch on every device of the amplifier, the data delay, its clock driver copy, the reference and both DACs, and finds each trip point on a slow triangle up and down.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Path trip point, sigma over 17 seeds (mV) | none | 8.44 | 8.81 | 8.06 | 8.62 |
| Worst seed's trip point (mV) | none | +21.4 (quartz) | +21.0 (quartz) | +20.6 (quartz) | +22.0 (quartz) |
| Amplifier alone, sigma over 17 seeds (mV) | none | 7.58 | 7.42 | 7.29 | 7.77 |
| Largest hysteresis of the path (mV) | none | 0.11 | 0.53 | 0.11 | 0.08 |
| Far hold level (mV) | none | 87.6 | 84.5 | 85.0 | 89.3 |
| Far hold level minus the trim range's centre (mV) | none | +0.64 | +1.99 | +2.44 | -2.17 |
| Shortest trim reach from the centre (mV) | none | 54.6 | 51.7 | 51.8 | 57.4 |
| Trim margin after 4 sigma and the move onto the hold level (mV) | 0 or more (own row) | 20.2 | 14.5 | 17.1 | 20.8 |

These are schematic figures from the DAC bench in the clean-clone run of `bash .ci/run` on commit fed6381. The data delay's limiting stage divides the offsets of the stages behind it by its gain, so the path's sigma at ss_hot fell from 9.40 to 8.81 mV and the trim margin there rose from 12.1 to 14.5 mV. Before the first offset mend, on commit 8fe6e10, the path spread by 11.2 mV at tt and 16.5 mV at ss_hot (worst -44.2 mV, seed lumen) and the margin was negative at every corner (design notes, data delay offset).

### IBIS-AMI view

`make ibis` builds the lane's IBIS-AMI view in build/ibis: one .ibs file (IBIS 5.1) with a transmitter model (the driver's Pullup and Pulldown I-V tables, its rising and falling waveforms into 50 ohm, C_comp from the pad) and a receiver model (the 50 ohm termination as a GND clamp and the pad's C_comp), each with an [Algorithmic Model] whose executable is compiled from ami/ with g++. The typ, min and max columns come from transistor runs at tt, ss_hot and ff_cold. The transmitter has no equalisation and passes its signal through. The receiver is the amplifier as its gain and one pole, taken from the same block simulations as the model. The forwarded clock is not carried through GetWave's clock times: the clock pins use the same two models, and a simulator samples at the eye centre, where the lane's data delay puts the slicers' clock (doc/ibis_ami.rst).

The lane bench runs the view at its own corner on the same bits and channel as the transistor lane, the neighbours' crosstalk included, and compares the AMI eye at the amplifier output with the transistor eye there. `make ami-check CORNER=tt` does the same from the files that `make ibis` wrote, loaded with pyibis-ami, against a lane run.

| Run (tt) | Transistor eye (mV) | AMI eye (mV) | Error (%) | CPU (minutes) |
|---|---|---|---|---|
| lane bench, clean-clone CI run on fed6381 | 245.6 | 264.2 | 7.56 | in the lane's 18.4 |
| `make ibis` and `make ami-check CORNER=tt` in the clone of the CI run on 172476c, on that lane's log | 244.0 | 265.0 | 8.60 | 3.5 and 0.34 |

The AMI eye reads taller than the transistor eye because the receiver model is linear and the amplifier compresses (doc/ibis_ami.rst). In the CI run on fed6381 the error was 5.52, 5.21 and 10.02% at ss_hot, ss_cold and ff_cold, where no row holds it. `make ibis` and `make ami-check` were not rerun on the circuits with the data delay's limiting stage; the view's receiver ends at the amplifier, which the stage does not change.

### Logic flow

CI takes d2d_logic built for one lane and the clock channel (LANES = 1, so two offset_cal channels) through the kit's stock OpenROAD flow scripts on the asap7 platform, by `flow/flow.py` with `flow/config.mk` and the project's SDC (`flow/d2d_logic.sdc`, in ps). Synthesis maps on the slow library, and placement, clock tree and routing repair both the slow and the fast one. The core clock runs at 500 MHz and the transmit and receive word clocks at 2 GHz, with 20 ps of uncertainty and a 5% derate (0.95 early, 1.05 late) at both corners. After the flow the script opens the routed design once per library corner, extracts its wires and times it with the derate in force, and it reads the derate back from that session. The whole 16-lane logic needs far more memory and time than CI has, so `make flow` runs it outside CI (doc/flow.rst records how far it got).

| Figure (one-lane build, routed) | Limit | Result |
|---|---|---|
| Worst setup slack, slow library (ns) | 0 or more | 0.0855 |
| Worst hold slack, slow library (ns) | 0 or more | 0.0353 |
| Worst setup slack, fast library (ns) | 0 or more | 0.2145 |
| Worst hold slack, fast library (ns) | 0 or more | 0.0051 |
| Detailed-routing violations | 0 | 0 |
| Derate in force, read back (%) | 5 or more | 5.0 |
| Standard cells (tie cells included; 16,617 fill, decap and tap cells left out) | reported | 7,288 |
| CPU time on 2 threads / wall time (minutes) | reported | 39.4 / 24.3 |

The figures are layout figures of the logic (a routed block with extracted wires; the lane's analog blocks have no layout) from the flow bench in the clean-clone run of `bash .ci/run` on commit fed6381. The register block and the sequencer's timers are now sized to their use (16-bit times and time-outs, a 20-bit burst period), which takes the one-lane build from 6,685 to 6,391 cells after synthesis, still against the 2,000 to 3,000 the plan counted on. The flow took 39.4 CPU minutes in that run, against 30.2 on commit 172476c, because this machine runs slower: the flow of 172476c, unchanged, took 46.4 CPU minutes here (doc/flow.rst). It stays past the plan's 25 CPU minutes, which stands in the pending list.

### Wire load

On ASAP7 nothing analog is drawn, so there is no extraction to check the 0.15 fF of wire load on every net. `make wireload` doubles it (BOWTRIM_CWIRE=0.30f, which every Python bench and the model's block simulations read), and with it every longer wire through the wire factor, and runs the lane at ss_hot and ss_cold and the offset bench at every corner, each at both loads, into doc/wireload.rst and doc/wireload.csv.

| Figure (schematic) | ss_hot, 0.15 / 0.30 fF | ss_cold, 0.15 / 0.30 fF |
|---|---|---|
| Bit errors in 128 | 0 / 0 | 0 / 0 |
| Eye at the data delay's tap (mV, UI) | 394.8, 0.728 / 247.3, 0.576 | 662.8, 0.776 / 484.5, 0.680 |
| Eye at the slicer input (mV, UI) | 1292, 0.784 / 1278, 0.696 | 1309, 0.824 / 1297, 0.744 |
| Eye at the amplifier outputs (mV, UI) | 166.6, 0.776 / 157.6, 0.720 | 222.2, 0.808 / 214.1, 0.752 |
| Sampling offset, worse slicer (UI) | +0.049 / +0.064 | +0.041 / +0.027 |
| Energy (pJ/bit) | 0.2473 / 0.2511 | 0.2398 / 0.2442 |

The table comes from `make wireload JOBS=4` on commit d829876 (2026-12-21). Every row that applies holds at both loads, and the tap keeps 0.576 UI at ss_hot against the 0.55 UI held there. Before the data delay's limiting stage, doubling the spine's wire took that eye to 107.4 mV and 0.448 UI. The worse slicer's instant moves by 0.008 UI from ss_cold to ss_hot at the normal load and by 0.037 UI at the doubled one, inside the 0.05 UI that the matched delay must hold. The offset bench found the same codes for every seed at both loads at all four corners, and its trimmed offsets moved by under 0.1 uV.

## Getting started

```
make lane CORNER=tt      # one bit and the clock on transistors; CORNER=ss runs ss_hot and ss_cold, CORNER=ff runs ff_cold
make test                # channel netlists, RTL lint, unit tests, then signoff run signoff/lane.toml
make cal                 # the logic's self-checking cocotb bench in Icarus around the model
make rtl-lint            # Verilator and Yosys read the logic
make ibis                # the IBIS-AMI view in build/ibis, from transistor runs at tt, ss_hot and ff_cold
make ami-check CORNER=tt # the AMI eye against a lane run's transistor eye (LANE_LOG=... reuses a lane log)
make wireload            # every wire load doubled; the lane at ss_hot and ss_cold, the offset bench at every corner
make datasheet           # doc/datasheet.md from the last sign-off run, which it runs first in a clean clone
make flow                # the whole 16-lane logic through the stock OpenROAD flow, outside CI
```

The first make target builds the venv (`.venv`) from PyPI with the packages in requirements.txt, so a fresh clone needs nothing else from the user, and an empty HOME is enough. `make test` is what CI runs.

In a clean clone of commit c6bee6a with an empty HOME, `make lane CORNER=tt` took 16.3 minutes of wall time (15.1 CPU minutes, 0 errors in 128 bits), and `make datasheet` found no sign-off tables, said so, ran `signoff run signoff/lane.toml` first (SIGNOFF PASS) and wrote the datasheet, in 34 minutes of wall time on 8 cores with that lane run beside it. In the clone of the CI run, `make ibis` took 3.5 CPU minutes and `make ami-check CORNER=tt` on the CI lane's log 0.34. doc/datasheet.md in the repository is generated from the CI run's tables on 172476c.

`make lane` writes its deck, log and waveforms in `build/lane/CORNER/` and prints the bit count, errors, eye, energy, sampling offset, hold error and its own CPU time. Block benches run one at a time with `.venv/bin/python benches/sim.py benches/BENCH.sp --corner CORNER` from the project's root, with the Python of the venv that the Makefile makes. `--corner` also takes the crossings of the specification's ranges that `bowtrim/crossings.toml` defines, and `doc/crossed_corners.rst` holds their results.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make test` ends with `signoff run signoff/lane.toml`, which runs the benches below at the four corners and holds each figure to the specification's limits in `signoff/lane.limits.toml` and to the project's own rows in `signoff/lane.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints. That list also names every part of the specification that is not built yet.

| Bench | Kind | Rows |
|---|---|---|
| lane | `benches/lane.py`, the transistor lane | prbs_bits, prbs_errors, eye_height, eye_width, energy (specification), sampling_offset (own, the worse of the two slicers, each on its own clock edge and aperture), tap_eye_height, tap_eye_width (own), amp_eye_height, amp_eye_width (own, reported) |
| driver | `benches/driver.sp`, predriver and driver into pad and termination | driver_one_level, driver_impedance, driver_pullup (own, from the plan) |
| amplifier | `benches/amplifier.sp`, amplifier loaded by the data delay with both slicers and the filter behind it | amplifier_gain, amplifier_bandwidth (own, from the plan) |
| dac | `benches/dac.py`, both trim DACs at every code, the trip point of the path from pad to slicer input (amplifier, data delay and its clock driver copy, slicers and filter as load) on a slow triangle up and down, and the far transmitter's hold level through the channel, over the nominal devices and 17 named seeds | fine_lsb, coarse_step_low, coarse_step_high, dac_dnl, trim_margin (own, from the plan) |
| clock_hold | `benches/clock_hold.py`, the receiver with 1 mV rms seeded noise and a 10 mV blip on the stopped clock pads, then the clock start | clock_hold_ck, clock_hold_ckb, clock_hold_ck4, clock_hold_ck2, clock_hold_present, clock_start_runts, clock_start_ck2_runts, clock_start_word_period (own) |
| clock_presence | `benches/clock_presence.py`, the clock detector behind the replica amplifier, then the detector alone over 17 named seeds at ss_hot and ss_cold, the corners that set the seed rows | clock_present_fall, clock_detect_hysteresis, clock_present_hysteresis, clock_detect_open_seeds, clock_detect_hysteresis_seeds (own) |
| model | `benches/lane.py --model`, the block simulations (a transistor transient of the data path for the tracking gain, the data delay's transfer to its tap), the model and the logic on the model, without the transistor lane | cal_done, tracking_corner, wander_20g, wander_16g (specification), timing_margin (reported, at the tap) |
| offset | `benches/offset.py`, 17 named seeds on transistors, calibrated at once by the logic on the model | offset_trimmed (specification), offset_untrimmed, offset_slicer (reported) |
| logic | `benches/logic.py`, the logic's cocotb cases in Icarus, run once | logic_failures, logic_cases, reset_unknown (specification) |
| flow | `flow/flow.py`, d2d_logic built for one lane and the clock channel through the stock asap7 flow, then timed at the slow and fast libraries, run once | flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations, flow_derate (specification) |

The lane bench runs the model, the logic and the IBIS-AMI view first, so it also prints model_eye_error_pct and ami_eye_error_pct for the rows model_eye and ami_eye at tt.

Four planted faults are applied to copies of the project. `tests/faults/driver_pullup_at_typical.patch` sizes the driver's pull-up at the typical corner and must fail driver_one_level at the slow corners. `tests/faults/fine_dac_unit.patch` draws every fine DAC resistor a decade low and must fail tracking_corner in the model bench. `tests/faults/offset_cal_no_invert.patch` leaves the comparator output uninverted in the second chopper phase, and the logic bench's calibration cases must fail on it. `tests/faults/flow_sdc_no_derate.patch` drops the 5% derate from the flow's SDC, and the flow bench must fail flow_derate; the bench reads the derate back right after the floorplan and stops there when it is missing, so the fault costs about a CPU minute and a half.

| Corner | Process | vdd | vddio | Temperature | R and C scale |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 0.40 V | 25 C | 1.0 |
| ss_hot | ss | 0.665 V | 0.38 V | 100 C | 1.2 |
| ss_cold | ss | 0.665 V | 0.38 V | 0 C | 1.2 |
| ff_cold | ff | 0.735 V | 0.42 V | 0 C | 0.8 |

## CPU time

CI has 120 minutes on a machine that may have only 2 cores, so the whole run, faults included, is budgeted at 160 CPU minutes. The table gives the clean-clone run of `bash .ci/run` on commit ad06cc0, on an 8-core machine. The lane, model, offset, logic, DAC, clock and flow benches print their own CPU time; signoff runs each bench only at the corners its rows name. The driver and amplifier rows are the wall time of each single-threaded run, which bounds its CPU time, read from the times of its run folder's files.

| Bench | tt | ss_hot | ss_cold | ff_cold | Time-out |
|---|---|---|---|---|---|
| lane (CPU minutes, the aperture bench, the model, the logic on the model and the IBIS-AMI eye included) | 18.8 | 17.6 | 18.5 | 19.3 | 40 |
| model (CPU minutes, the tracking transient and one 17-channel calibration in Icarus included) | 1.63 | 1.69 | 2.06 | 1.80 | 20 |
| offset (CPU minutes, 17 seeds and one calibration) | 8.58 | 8.42 | 10.1 | 10.2 | 20 |
| logic (CPU minutes, run once) | 11.3 | | | | 30 |
| flow (CPU minutes on 2 threads, run once) | 43.6 | | | | 60 |
| driver (minutes) | 1.8 | 1.5 | 1.5 | 1.9 | 20 |
| amplifier (minutes) | 0.1 | under 0.1 | 0.1 | 0.1 | 10 |
| dac (CPU minutes, the path over 17 seeds included) | 2.82 | 2.42 | 3.10 | 2.88 | 15 |
| clock_hold (CPU minutes) | | 4.28 | | 4.52 | 10 |
| clock_presence (CPU minutes, the 17 seeds at ss_hot and ss_cold) | 2.40 | 3.77 | 4.36 | 2.03 | 15 |
| driver fault, driver_one_level at the slow corners (minutes) | | 1.7 | 1.2 | | 20 |
| fine DAC fault, tracking_corner in the model bench (CPU minutes) | 2.60 | 2.53 | 2.66 | 2.63 | 20 |
| offset_cal fault, two logic cases on the clean and the patched copy (CPU minutes) | 1.27 | | | | 30 |
| layout fault, the flow on the patched copy up to the floorplan (CPU minutes) | 2.02 | | | | 60 |

The whole run took 235.1 CPU minutes (231.3 user and 3.8 system time of `bash .ci/run`) and 45.3 minutes of wall time, so it misses the 160 CPU-minute budget, which stands in the pending list. A 2-core machine would need about 118 minutes at that count, at the edge of CI's 120. The code that the benches run is the same as in the clean-clone run on 758f1af, earlier the same day on the same machine, which took 217.0 CPU minutes and 42.8 minutes of wall time, so runs of one commit here differ by about 8%. Against the 166.2 CPU minutes of the run on 172476c, part of the rise is this machine: the logic bench of that commit, unchanged, took 9.10 CPU minutes here against 4.23 there, and its flow 46.4 against 30.2. The rest is the lane's data delay and the model's new block simulations (the tracking transient and the tap transfer, about 0.5 CPU minutes a model run). The aperture sweep takes a coarse pass and a fine pass across the flip (3.8 against 5.5 CPU minutes at ss_hot on the same machine), the clock presence bench runs its seeds only at ss_hot and ss_cold, and the one-lane logic is 6,391 cells after synthesis against 6,685. The lane, the flow and the offset bench take 74, 44 and 37 CPU minutes of the whole.

The clock presence run stops once present has fallen after the burst, each of its seeded ramps once open has fallen on the rising leg, and each DAC triangle once the path has flipped back on the way down. ngspice sets a breakpoint at the time of a stop condition, so each condition's time is placed on a corner of the bench's own PWL source, and every step up to the stop is the same as in a whole run. KLU gave nothing on the clock presence deck and made the DAC triangle slower, because device evaluation takes about 90% of those runs and their matrices are small, so they keep the default solver.

## Interface

The transmitter takes an 8-bit word at 2 GHz and the receiver hands one back at 2 GHz. Bit 0 of a word leaves first.

The word bits change together at each word launch, and the serializer passes only inside a window of its clocks' phases against that launch. The benches place them as below, and the lane's figures are measured there. Times are taken at the middle of each 10 ps bench source edge, ahead of a kit inverter (INVx2 on every input of the serializer bench, INVx4 on the clocks and INVx2 on the bits of the lane bench). The windows come from serializer bench sweeps (design notes, Serializer phase margin), with the other clocks at their places in this table.

| Clock | First rising edge after the word launch | Then every | Passing window after the word launch |
|---|---|---|---|
| ck2 | 375 ps | 500 ps | 306.3 to 460.0 ps at ss_hot and ff_cold (303.1 to 432.1 ps with every wire load doubled); tt and ss_cold run at 375 ps only |
| ck4 | 75 ps | 250 ps | not measured; run at 75 ps only |
| ck8 | 117 ps | 125 ps | 76.4 to 157.5 ps at every corner (94.5 to 157.5 ps with every wire load doubled), set by the final stage's setup at ss_hot and its hold at ff_cold |
| ckf | 31.25 ps after ck8 | 125 ps | not measured; run only at 31.25 ps (half a UI) after ck8, so that the forwarded clock leaves in quadrature with the data |

| Bit | Transmit input | Serializer path |
|---|---|---|
| 0 | d0 | 2 GHz stage 0 d0, 4 GHz even d0, final d0 |
| 1 | d1 | 2 GHz stage 2 d0, 4 GHz odd d0, final d1 |
| 2 | d2 | 2 GHz stage 1 d0, 4 GHz even d1, final d0 |
| 3 | d3 | 2 GHz stage 3 d0, 4 GHz odd d1, final d1 |
| 4 | d4 | 2 GHz stage 0 d1, 4 GHz even d0, final d0 |
| 5 | d5 | 2 GHz stage 2 d1, 4 GHz odd d0, final d1 |
| 6 | d6 | 2 GHz stage 1 d1, 4 GHz even d1, final d0 |
| 7 | d7 | 2 GHz stage 3 d1, 4 GHz odd d1, final d1 |

| Receive output | Source |
|---|---|
| q0, q2, q4, q6 | demultiplexer of the slicer that decides on the falling edge of ck, earliest first |
| q1, q3, q5, q7 | demultiplexer of the slicer that decides on the rising edge of ck, earliest first |

q0 to q7 hold the received bits in time order, but the receive divider has no reset, so the word boundary is arbitrary: any bit can land in q0. The logic aligns words during training with an alignment word. The received word changes 5 to 27 ps after the falling edge of the receive word clock (ck2) and is read on its rising edge.

| Supply | Use |
|---|---|
| vdd | core, 0.70 V |
| vddio | driver rail and receive reference, 0.40 V |
| vdd_fc, vddio_fc | forwarded-clock path, counted at one sixteenth in the lane energy |

### Logic

d2d_logic is the logic's top, on a 500 MHz core clock with the 2 GHz transmit and receive word clocks. Its parameter LANES (16) sets the data lanes, and it carries LANES + 1 offset_cal channels, the last for the clock replica. Buses are packed by lane (lane l in bits 8l+7 to 8l of a byte bus, 32l+31 to 32l of a word bus) and by channel (coarse in 3k+2 to 3k, fine in 6k+5 to 6k).

| Port | Direction | Width | Use |
|---|---|---|---|
| clk, rst_n | in | 1 | 500 MHz core clock, asynchronous reset (active low) |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 12, 32 | APB register access |
| prdata, pready, pslverr | out | 32, 1, 1 | APB |
| tx_clk | in | 1 | 2 GHz transmit word clock from the core clock's reference |
| tx_data | out | 8 × LANES | transmit words (d0 to d7 of each lane), launched on the rising edge of tx_clk |
| tx_hold, tx_clock_run | out | 1 | transmitter at mid-level, forwarded clock running |
| rx_clk | in | 1 | receive word clock (ck2), any phase against clk |
| rx_data | in | 8 × LANES | q0 to q7 of each lane, read on the rising edge of rx_clk |
| clock_present | in | 1 | from the clock detector, asynchronous |
| clock_enable | out | 1 | to the receive clock path |
| comparator | in | LANES + 1 | calibration comparators (cmp of each lane, cmp_fc last) |
| chop | out | 1 | chopper control shared by the channels |
| coarse, fine | out | 3 × (LANES + 1), 6 × (LANES + 1) | trim codes |
| tx_payload, tx_ready | in, out | 32 × LANES, 1 | mission words from the core, taken when tx_ready is high |
| rx_payload, rx_valid | out | 32 × LANES, 1 | aligned mission words to the core |
| cal_done, link_up, fault | out | 1 | every channel trimmed, mission, any flag or time-out |

After reset the transmitter holds mid-level with its forwarded clock stopped (48 us by default). The receiver waits for 1 us of quiet forwarded clock, with the clock replica's coarse code forced to 7 meanwhile, and then all 17 channels search at once (14 windows of 1088 core cycles, 30.5 us). When the hold ends the transmitter starts the clock and sends the alignment word 0x0000FFFF, the receive gearbox slips one bit a word until every lane finds it, and a training burst of PRBS31 brings the checkers to lock with no error. In mission, retraining bursts framed by start and end marker words come every BURST_PERIOD, and inside them offset_cal takes one tracking decision from each non-overlapping pair of windows and moves the fine code by one LSB when both windows agree, while the checker stays locked on data that are not all zero. The pairing starts afresh in every burst, and a burst must hold two whole windows after lock for a step (doc/registers.rst, tracking). Every state has a time-out, and a time-out or a no-convergence flag raises fault.

| Offset | Register | Contents |
|---|---|---|
| 0x000 | CONTROL | start, retrain, clear_errors, burst_enable, prbs7, keep_codes (a bring-up that keeps the present codes and skips the search) |
| 0x004 | STATUS | transmit and receive states, link status |
| 0x008 | EVENTS | sticky time-outs and events (write 1 to clear) |
| 0x00C | FLAGS | no_converge of each channel |
| 0x010 to 0x020 | HOLD_CYCLES, ALIGN_CYCLES, TRAIN_CYCLES, BURST_LENGTH, BURST_PERIOD | sequence lengths in core cycles, 16 bits (BURST_PERIOD 20 bits) |
| 0x030 to 0x044 | QUIET_TIMEOUT, CAL_TIMEOUT, CLOCK_TIMEOUT, ALIGN_TIMEOUT, TRAIN_TIMEOUT, BURST_TIMEOUT | time-outs in core cycles, 16 bits |
| 0x100 + 4k | CODES[k] | channel k's coarse and fine codes, busy, done and no_converge |
| 0x200 + 4l | ERRORS[l] | lane l's PRBS error bits inside bursts |
| 0x300 + 4l | LANE_STATUS[l] | lane l's bit offset, aligned and locked |

doc/registers.rst gives every field, the reset values and the link sequence.

## Packages

The venv takes numpy, scipy, matplotlib, scikit-rf, pytest, cocotb 2.1.0 and PyIBIS-AMI 10.1.0 from PyPI (requirements.txt). Every package that the specification names was served, so none stands in for another. pyibis-ami's IBIS parser skips the contents of the waveform tables, so the project's own generator checks those (doc/ibis_ami.rst). The tools (ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts, KLayout, g++) and the ASAP7 kit come with the machine.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the parents transmitter.sp, receiver.sp and lane.sp |
| channel/ | the channel generator and the netlists it writes |
| rtl/ | the logic in SystemVerilog (files.f gives the compile order), with d2d_logic as its top |
| benches/ | the lane and model bench (lane.py), the DAC bench (dac.py), the offset bench (offset.py), the logic bench (logic.py), the wire-load sweep (wireload.py), the slicer offset bench (slicer_offset.py), the data delay's bench against the clock path (data_delay.py), block benches and the runner sim.py |
| bowtrim/ | the model (model.py) and its block simulations (characterise.py), the calibration runner around d2d_logic (calibrate.py), the IBIS-AMI view (ibis.py, ami.py), the datasheet generator (datasheet.py), lane figures, measurements, the junction rule, mismatch and named seeds, DAC and offset figures, corner headers, crossings and kit-cell conversion |
| ami/ | the IBIS-AMI executables' C++ sources (transmitter and receiver) |
| flow/ | the logic's flow script, its settings for the stock flow, the SDC and the final timing script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet (generated), design review, design notes and failures, open items with their attempts, crossed corners, the flow, the IBIS-AMI view, the wire-load table, registers, plots |
| tests/ | unit tests, the logic bench's cocotb cases and testbenches (tests/logic/), written inputs in tests/cases/ and planted faults in tests/faults/ |

## Open items

Every binding row of the specification is built and judged in CI, and every part of it (lane, model, logic, flow, IBIS-AMI view, wire-load step, datasheet) is built. `signoff/pending` holds only the project's own rows: targets of the plan and its reviews that the design misses, and the budgets. Each gives its best figure. doc/open_items.rst records three or more attempts on each of the first seven with their runs; the last four are new and have no recorded attempts yet.

| Row | Best figure | Why it stays |
|---|---|---|
| clock-gate-start | a clock started while its pads still carry a driven difference is released 4.4 ns late with runts at tt | the normal sequence holds mid-level for 48 us first; the best mend (4 kohm coupling bias) leaves runts at the slow corners |
| clock-detect-mismatch | worst seed opens at -50.39 mV against a -50.86 mV blip at the ff_hot_low_supply crossing | one comparator flip, the gate stays shut; three resizings each broke another corner |
| data-path-latch | 0.53 mV of pad-referred hysteresis at ss_hot over the seeds | the copy's input stage must match the clock path; seven attempts, and the limiting stage took it down from 0.8 mV |
| crossing-skew-operating-point | benches/clock_skew.sp finds no operating point | a bench limit; the lane itself runs at every corner |
| demux-retime-margin | 0.11 ps of setup at a crossing, 0.67 ps at tt in benches/demux.sp | every bit is captured; the mend breaks the bench's stand-in at ss_hot |
| slicer-common-mode | no decision at 450 mV of common mode at ss_cold | the slicers see full-swing data near vdd/2 |
| driver-power | 0.868 mW on the driver rail at tt against the plan's 0.8 mW | a 200 mV one into 50 ohm alone takes 0.806 mW |
| sampling-target | +0.063 UI at ff_cold and +0.075 UI at the ss_hot_passives_low crossing, both the slicer on the rising edge of ck, against the plan's 0.06 UI | met at tt, ss_hot and ss_cold; the own row of 0.1 UI holds everywhere |
| model-sampling-instant | the model bench takes its tap margin about its tap eye centre | the model has no clock path yet; its instants come with the per-bit deskew, and the lane bench holds the model's margin about the measured instants meanwhile |
| flow-cpu-minutes | 39.4 CPU minutes on 2 threads on this machine, about 28.8 by the routed cells on the machine of the run on 172476c, against the plan's 25 | the one-lane build is still 6,391 cells after synthesis |
| ci-cpu-minutes | 215.9 CPU minutes for the whole clean-clone run against 160 | the lane, flow and offset benches take most of it (CPU time above) |

The model carries the chop kick only in the logic bench's cases, because the characterisation does not measure it at each corner. The white-noise K of the logic bench now sits at -1.8% against its 5% tolerance, on the pair rule's own expected value.
