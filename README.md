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
  ref <- reference (vddio/4) + coarse_dac + fine_dac (offset trim currents)

  pad pair -> terminations -> clock_coupling (AC, biased from ref_fc and a fixed quarter)
           -> replica rx_amplifier (own DACs and trim path) -> rx_clock_buffer (shared, held by clock_detect)
           -> clock_fanout (spine of 16 lanes) -> local_clock_buffer -> ck/ckb
           ck/ckb -> divider (4 GHz) -> divider (2 GHz, word clock)
  clock_detect -> clock_present to the logic, clock_enable from the logic
```

The neighbouring lines of the channel carry their own PRBS patterns in every lane run. The logic, the Python model and the IBIS-AMI view are not built yet (see Open items).

## Results

Figures from the transistor lane, one data bit and the forwarded clock, PRBS7 at 16 Gb/s through pads and the coupled channel with both neighbours active. Each names the run that made it. A short run proves no low error rate: the error count is over the bits simulated, and ngspice's devices are silent in transient.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bits compared (prbs_bits) | 127 or more | 128 | 128 | 128 | 128 |
| Bit errors (prbs_errors) | 0 | 0 | 0 | 0 | 0 |
| Eye height at the slicer input, differential (mV) | 80 or more at ss | 190.3 | 116.9 | 154.0 | 220.8 |
| Eye width at the slicer input (UI) | 0.55 or more at ss | 0.776 | 0.704 | 0.712 | 0.816 |
| Lane energy (pJ/bit) | 0.7 or less at tt | 0.126 | 0.098 | 0.095 | 0.171 |
| Sampling offset from the eye centre (UI) | within 0.1 (own row) | +0.124 | +0.209 | +0.169 | +0.084 |
| Hold level minus data mid-swing at the receive pad (mV) | none | +0.62 | +0.71 | +0.97 | +0.62 |

Every figure is schematic (no layout), from the lane bench `benches/lane.py`: the tt column from `make lane CORNER=tt`, the others from `signoff run signoff/lane.toml` (run by `make test`), which runs the same bench at each corner. The eye is measured over the 128 compared bits, and the sampling offset is the crossing of the slicer clock at vdd/2 against the centre of the open eye, without the slicer's own aperture delay of 1 to 3 ps. The energy counts the core and driver rails of both ends and the forwarded-clock rails at one sixteenth, over 127 bits. The lane deck sets ngspice's rshunt to 10 Mohm for its operating point, which adds about 0.003 pJ/bit at tt.

![Slicer input eye at tt](doc/eye_tt.png)

![Channel loss](doc/channel_loss.png)

The trim codes in these runs are static bench codes (coarse 4, fine 31), not codes found by the logic.

## Getting started

```
make lane CORNER=tt    # one bit and the clock on transistors at one corner
make test              # channel netlists, unit tests, then signoff run signoff/lane.toml
```

`make lane` writes its deck, log and waveforms in `build/lane/CORNER/` and prints the bit count, errors, eye, energy, sampling offset and hold error. A corner takes about 10 to 15 CPU minutes. Block benches run one at a time with `python3 benches/sim.py benches/BENCH.sp --corner CORNER` from the project's root, with the Python of the venv that the Makefile makes (`.venv/bin/python`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. `make test` ends with `signoff run signoff/lane.toml`, which runs the lane bench at the four corners and holds each figure to the specification's limits in `signoff/lane.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which CI prints. That list also names every part of the specification that is not built yet.

| Corner | Process | vdd | vddio | Temperature | R and C scale |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 0.40 V | 25 C | 1.0 |
| ss_hot | ss | 0.665 V | 0.38 V | 100 C | 1.2 |
| ss_cold | ss | 0.665 V | 0.38 V | 0 C | 1.2 |
| ff_cold | ff | 0.735 V | 0.42 V | 0 C | 0.8 |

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
| circuits/ | one subcircuit per block, and the parents transmitter.sp and receiver.sp |
| channel/ | the channel generator and the netlists it writes |
| benches/ | the lane bench (lane.py), block benches and the runner sim.py |
| bowtrim/ | measurement code, corner headers and kit-cell conversion |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
| tests/ | unit tests, with their written inputs in tests/cases/ |

## Open items

Everything not met or not built stands in `signoff/pending`, with its reason. The main ones are the logic and its bench, the Python model, the offset bench, the IBIS-AMI view, the flow, and the sampling offset, which misses the project's own 0.1 UI row at three corners because nothing in the data path matches the receive clock buffer.
