# bowtrim

bowtrim is a 16 Gb/s single-ended die-to-die data lane for chiplets on an organic package, built as hard IP on the ASAP7 predictive FinFET kit. A half-rate 8 GHz clock is forwarded beside the data, and the receive amplifier's offset is trimmed in mixed signal: a chopped comparator behind an anti-aliasing filter, a digital integrator, and coarse and fine current DACs into the amplifier's reference input. The core runs at 0.7 V and the line driver at 0.4 V.

This is a pre-layout design. Every block of the data and clock path is a hand-written SPICE subcircuit on the kit's BSIM-CMG devices, simulated in ngspice 45 with source and drain junctions on every device (one rule of fin count, in doc/design_notes.rst), ideal resistors and capacitors that follow the corner's spread, and 0.15 fF of wire load on every net.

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
  half size, the spine driver and spine at an eighth, and a clock_driver (preamplifier, input stage,
  inverters) with its enables tied on, so the slicers see the data limited to full swing as late as
  they see ck.
```

The neighbouring lines of the channel carry their own PRBS patterns in every lane run. The logic, the Python model and the IBIS-AMI view are not built yet (see Open items).

## Results

Figures from the transistor lane, one data bit and the forwarded clock, PRBS7 at 16 Gb/s through pads and the coupled channel with both neighbours active. Each names the run that made it. A short run proves no low error rate: the error count is over the bits simulated, and ngspice's devices are silent in transient.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bits compared (prbs_bits) | 127 or more | 128 | 128 | 128 | 128 |
| Bit errors (prbs_errors) | 0 | 0 | 0 | 0 | 0 |
| Eye height at the slicer input, differential (mV) | 80 or more at ss | 1386 | 1292 | 1303 | 1480 |
| Eye width at the slicer input (UI) | 0.55 or more at ss | 0.840 | 0.800 | 0.768 | 0.896 |
| Eye height at the data delay's tap, differential (mV) | 80 or more at ss (own row) | 634.5 | 254.6 | 484.7 | 791.6 |
| Eye width at the data delay's tap (UI) | 0.55 or more at ss (own row) | 0.840 | 0.704 | 0.736 | 0.880 |
| Eye height at the amplifier outputs, differential (mV) | reported | 249.4 | 166.0 | 223.1 | 269.2 |
| Eye width at the amplifier outputs (UI) | reported | 0.872 | 0.800 | 0.816 | 0.888 |
| Lane energy (pJ/bit) | 0.7 or less at tt | 0.308 | 0.227 | 0.221 | 0.435 |
| Sampling offset from the eye centre, aperture included (UI) | within 0.1 (own row) | +0.021 | -0.054 | -0.023 | +0.057 |
| Slicer aperture after the ck crossing (ps) | none | 4.43 | 4.67 | 5.45 | 3.30 |
| Hold level minus data mid-swing at the receive pad (mV) | none | +1.18 | +1.64 | +1.77 | +1.18 |

The lane figures are schematic (no layout), from the lane bench, `.venv/bin/python benches/lane.py --corner C` on commit 6071d3d, and the clean-clone run of `bash .ci/run` on commit 5258506 gave the same figures. The slicers see the data limited to full swing by the data delay's copy of the clock driver, so the eye at the slicer input is that driver's swing. The lane decides at the copy's input, the data delay's tap, which is held to the specification's slicer-input limits as the project's own rows. The amplifier outputs are the last linear node, where the model and the IBIS-AMI view will be compared. Each node's eye is measured over the same 128 compared bits, aligned by its own latency found from the waveforms. The data delay's first stage and spine driver gain about 1.8 and 1.6 at ss_hot, so the tap's eye is taller than the amplifier's. The sampling offset is the crossing of the slicer clock at vdd/2 plus the slicer's aperture, which the lane bench measures at its own corner with the same driver feeding the slicers, against the centre of the open eye. The energy counts the core and driver rails of both ends and the forwarded-clock rails at one sixteenth, over 127 bits. It rose from 0.167 to 0.302 pJ/bit at tt with the clock path's fanout, the data delay and the clock driver's preamplifier, and to 0.308 with the wider stages of the offset mend. The lane deck sets ngspice's rshunt to 10 Mohm for its operating point at the 0 C corners. Against the same deck with 1 Gohm at tt (`time ngspice -b` on the deck that `benches/lane.py` wrote, commit c4e6f58, before the preamplifier) it added 0.0032 pJ/bit (1.1%), 0.3 mV of eye height, 0.008 UI of eye width and 0.0016 UI of sampling offset. On the first cut the deck found no operating point at the 0 C corners with 1 Gohm; that was not tried again, so the effect there is not measured.

![Eyes at tt](doc/eye_tt.png)

![Eyes at ss_hot](doc/eye_ss_hot.png)

![Channel loss](doc/channel_loss.png)

The trim codes in these runs are static bench codes (coarse 4 and fine 16 on both channels, within 0.2 mV of the trim range's centre), not codes found by the logic.

The trim must reach the untrimmed offset of the whole path, from the pad to the slicer input, at the far hold level where calibration runs. The DAC bench measures it over the 17 named seeds, with threshold mismatch on every device of the amplifier, the data delay, its clock driver copy, the reference and both DACs, and finds each trip point on a slow triangle up and down.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Path trip point, sigma over 17 seeds (mV) | none | 8.58 | 9.40 | 8.18 | 8.70 |
| Worst seed's trip point (mV) | none | +21.6 (quartz) | +22.0 (quartz) | +20.7 (quartz) | +22.1 (quartz) |
| Amplifier alone, sigma over 17 seeds (mV) | none | 7.58 | 7.42 | 7.29 | 7.77 |
| Largest hysteresis of the path (mV) | none | 0.17 | 0.78 | 0.14 | 0.16 |
| Far hold level (mV) | none | 87.6 | 84.5 | 85.0 | 89.3 |
| Far hold level minus the trim range's centre (mV) | none | +0.64 | +1.99 | +2.44 | -2.17 |
| Shortest trim reach from the centre (mV) | none | 54.6 | 51.7 | 51.8 | 57.4 |
| Trim margin after 4 sigma and the move onto the hold level (mV) | 0 or more (own row) | 19.6 | 12.1 | 16.7 | 20.5 |

These are schematic figures from `.venv/bin/python benches/dac.py --corner C` on the circuits of commit 88b552b, and the clean-clone run on commit 5258506 gave the same. Before the mend, on commit 8fe6e10, the path spread by 11.2 mV at tt and 16.5 mV at ss_hot (worst -44.2 mV, seed lumen) and the margin was negative at every corner (design notes, data delay offset).

## Getting started

```
make lane CORNER=tt    # one bit and the clock on transistors; CORNER=ss runs ss_hot and ss_cold, CORNER=ff runs ff_cold
make test              # channel netlists, unit tests, then signoff run signoff/lane.toml
```

`make lane` writes its deck, log and waveforms in `build/lane/CORNER/` and prints the bit count, errors, eye, energy, sampling offset, hold error and its own CPU time. Block benches run one at a time with `.venv/bin/python benches/sim.py benches/BENCH.sp --corner CORNER` from the project's root, with the Python of the venv that the Makefile makes. `--corner` also takes the crossings of the specification's ranges that `bowtrim/crossings.toml` defines, and `doc/crossed_corners.rst` holds their results.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make test` ends with `signoff run signoff/lane.toml`, which runs the benches below at the four corners and holds each figure to the specification's limits in `signoff/lane.limits.toml` and to the project's own rows in `signoff/lane.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints. That list also names every part of the specification that is not built yet.

| Bench | Kind | Rows |
|---|---|---|
| lane | `benches/lane.py`, the transistor lane | prbs_bits, prbs_errors, eye_height, eye_width, energy (specification), sampling_offset, tap_eye_height, tap_eye_width (own), amp_eye_height, amp_eye_width (own, reported) |
| driver | `benches/driver.sp`, predriver and driver into pad and termination | driver_one_level, driver_impedance, driver_pullup (own, from the plan) |
| amplifier | `benches/amplifier.sp`, amplifier loaded by the data delay with both slicers and the filter behind it | amplifier_gain, amplifier_bandwidth (own, from the plan) |
| dac | `benches/dac.py`, both trim DACs at every code, the trip point of the path from pad to slicer input (amplifier, data delay and its clock driver copy, slicers and filter as load) on a slow triangle up and down, and the far transmitter's hold level through the channel, over the nominal devices and 17 named seeds | fine_lsb, coarse_step_low, coarse_step_high, dac_dnl, trim_margin (own, from the plan) |
| clock_hold | `benches/clock_hold.py`, the receiver with 1 mV rms seeded noise and a 10 mV blip on the stopped clock pads, then the clock start | clock_hold_ck, clock_hold_ckb, clock_hold_ck4, clock_hold_ck2, clock_hold_present, clock_start_runts, clock_start_ck2_runts, clock_start_word_period (own) |
| clock_presence | `benches/clock_presence.py`, the clock detector behind the replica amplifier, then the detector alone over 17 named seeds | clock_present_fall, clock_detect_hysteresis, clock_present_hysteresis, clock_detect_open_seeds, clock_detect_hysteresis_seeds (own) |

One planted fault, `tests/faults/driver_pullup_at_typical.patch`, sizes the driver's pull-up at the typical corner. The run applies it to a copy and expects driver_one_level to fail at the slow corners.

| Corner | Process | vdd | vddio | Temperature | R and C scale |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 0.40 V | 25 C | 1.0 |
| ss_hot | ss | 0.665 V | 0.38 V | 100 C | 1.2 |
| ss_cold | ss | 0.665 V | 0.38 V | 0 C | 1.2 |
| ff_cold | ff | 0.735 V | 0.42 V | 0 C | 0.8 |

## CPU time

CI has 120 minutes on a machine that may have only 2 cores, so the whole run, faults included, must stay under 160 CPU minutes. The table gives the clean-clone run of `bash .ci/run` on commit 5258506, on 8 cores with nothing else running. The lane, the DAC bench and the two clock benches print their own CPU time; signoff runs each bench only at the corners its rows name. The driver and amplifier rows are the wall time of each single-threaded run, which bounds its CPU time, read from the times of its run folder's files.

| Bench | tt | ss_hot | ss_cold | ff_cold | Time-out |
|---|---|---|---|---|---|
| lane (CPU minutes, the aperture bench included) | 13.8 | 12.9 | 13.6 | 14.3 | 40 |
| driver (minutes) | 2.0 | 1.5 | 2.3 | 4.3 | 20 |
| amplifier (minutes) | under 0.1 | under 0.1 | under 0.1 | under 0.1 | 10 |
| dac (CPU minutes, the path over 17 seeds included) | 2.13 | 1.92 | 2.28 | 2.05 | 15 |
| clock_hold (CPU minutes) | | 3.02 | | 3.70 | 10 |
| clock_presence (CPU minutes, the 17 seeds included) | 5.40 | 5.10 | 4.88 | 4.97 | 15 |
| driver fault, driver_one_level at the slow corners (minutes, both corners) | | 2.5 | | | 20 |

The unit tests (247) take about two thirds of a minute and the venv about a minute, so the whole run took 106 CPU minutes (the user and system time of `bash .ci/run`) and 18 minutes of wall time on 8 cores. A 2-core machine would need about 53 minutes at that CPU count. The benches run side by side under signoff, so each one's CPU time is higher than when it runs alone: the lane took 10.4 to 11.0 CPU minutes a corner when its four corners ran beside two other runs on commit 6071d3d.

One lane corner took 27.9 CPU minutes at tt on the first cut (`time .venv/bin/python benches/lane.py --corner tt`, commit 132cf64). On commit 4331b55 the lane deck alone takes 7.16 CPU minutes at tt with a 3 ps step cap, reltol 3e-3, trtol 10 and the KLU solver, against 16.3 for the same deck at the first settings, a 1 ps cap, default tolerances and the default solver, each from `/usr/bin/time ngspice -b lane.sp` on the deck that `benches/lane.py` wrote. That is 44% of the like-for-like run and 26% of the first cut's. The faster deck's figures lie within 1.6 mV (0.12%, smaller) of eye height, 0 UI of eye width, 0.004 UI of sampling offset and 0.06% of energy of the slower run at tt. KLU takes the same time points as the default solver and moved no figure by more than 1e-5 in its own runs at tt and ss_cold. The lane bench also runs the slicer's aperture bench at its corner, about 2.5 CPU minutes.

## Interface

The transmitter takes an 8-bit word at 2 GHz and the receiver hands one back at 2 GHz. Bit 0 of a word leaves first.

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

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, and the parents transmitter.sp, receiver.sp and lane.sp |
| channel/ | the channel generator and the netlists it writes |
| benches/ | the lane bench (lane.py), the DAC bench (dac.py), block benches and the runner sim.py |
| bowtrim/ | lane figures, measurements, the junction rule, mismatch and named seeds, DAC figures, corner headers, crossings and kit-cell conversion |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and failures, crossed corners, plots |
| tests/ | unit tests, with their written inputs in tests/cases/ and planted faults in tests/faults/ |

## Open items

Everything not met or not built stands in `signoff/pending`, with its reason. The lane meets its rows at the four corners and makes no errors at the crossing of ss_hot devices with the passives 20% low (doc/crossed_corners.rst), and the trim reaches 4 sigma of the whole path's offset with 12 mV or more to spare. The data delay's copy of the clock driver still latches slightly at ss_hot (0.8 mV of hysteresis at most over the seeds). The clock gate's start, an unannounced clock stop at a fast crossing and the clock detector's margin to a pad blip in its worst seed are listed too. The logic and its bench, the Python model, the offset bench, the IBIS-AMI view and the flow follow in later work.
