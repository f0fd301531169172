Design review
=============

The lane plan was reviewed before design work by readers who had only the requirements and the
plan. They worked concrete cases through it by arithmetic and reported faults they could show. A
second reading of the plan added four cases later. The plan was fixed as stated below, and each
finding names the bench or run that covers it. A figure names the command and corner that made it.
The logic bench's figures below come from its run in the clean-clone ``bash .ci/run`` on commit
bbe50dd.
Every part that a finding names is now built. The flow, the IBIS-AMI view, the wire-load step and the
datasheet findings give the runs of 2026-12-21, and the clean-clone ``bash .ci/run`` on commit
172476c ended SIGNOFF PASS.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a quiet input, chopping does not cancel the comparator offset. With 12 mV of comparator
       offset and a gain of 1.5, every residual within 8 mV counts exactly 512 of 1024, and the tie
       rule parks the trim at one edge of that dead zone.
     - blocks offset_trimmed
     - The logic finds both edges of the dead zone and keeps the midpoint. The comparator offset
       must stay within 6 mV (3 sigma) referred to the amplifier input, and 32 cycles after each
       code change are blanked.
     - The logic bench's case chopped_comparator_offset (comparator offset of +-9 mV at its input,
       path offset of +-5 mV, gain 1.5, no noise) ends within 0.5 LSB with the two chopper phases on
       different coarse codes. The offset bench measures the comparator on transistors over the 17
       named seeds: up to 19.4 mV at its own input (ss_cold), past the 9.1 mV estimated
       at tt, but the filter sees the slicer input behind the whole path's gain, so it refers to the
       pad as a few microvolts, and every seed trims to within 1.47 mV (offset bench in the clean-clone
       run on commit bbe50dd, README).
   * - 2
     - The coarse ramp stops just past the flip, so the residual is one-sided and half of the fine
       range is wasted. With the LSB 25% low, about a fifth of the channels rail.
     - false no-convergence flags
     - The fine code is held 15 LSB above mid-scale during the ramp. Coarse step 30 +- 3 fine LSB,
       fine LSB within 10% of 0.4 mV at every corner.
     - ``benches/dac.py`` at the four corners over the nominal devices and 17 named seeds (rows
       fine_lsb, coarse_step_low, coarse_step_high and dac_dnl, table below). The logic bench's
       case coarse_residual_sweep (coarse step 27 and 33 LSB, LSB 0.36 and 0.44 mV, 9 residuals
       over two coarse steps) ends within 1 LSB or the rule of finding 18 on all 36 channels with
       no flag, and trim_range_edges flags +-60 mV and not +-45 or +-41.9 mV.
   * - 3
     - The amplifier's output common mode (0.20 to 0.31 V) is below an NMOS pair's threshold at
       ss_cold, so an NMOS StrongARM would integrate about 30 times slower.
     - blocks prbs_errors at ss_cold
     - PMOS-input slicers and calibration comparator.
     - ``python3 benches/sim.py benches/slicer_cm.sp --corner ss_cold`` with junctions: the
       clock-to-output at 5 mV grows to 76.7 ps at 400 mV of common mode and there is no decision at
       450 mV. The amplifier holds its output common mode at 228 to 273 mV over the corners
       (``benches/amplifier.sp``, table below), where the slicer decides in about 55 to 58 ps.
   * - 4
     - The skew budget left out the delays that set the sampling instant. The data passes the
       transmit clock buffer and the final mux while the forwarded clock passed neither, and only the
       clock passes the receive clock buffer.
     - blocks prbs_errors at the slow corners
     - The forwarded clock is launched through a replica tx_clock_buffer and ser_final. The sampling
       instant must lie within 0.1 UI of the eye centre at every corner.
     - The lane bench prints sampling_offset_ui at every corner. The transmit side is matched, but
       nothing in the data path matches the receive clock buffer. Without junctions the crossing lay
       +0.124, +0.209, +0.169 and +0.084 UI after the eye centre at tt, ss_hot, ss_cold and ff_cold;
       with junctions and the faster amplifier it lies +0.207, +0.310, +0.276 and +0.164 UI after
       it (finding 11). The project's row sampling_offset stands on the pending list.
   * - 5
     - The NMOS pull-up has little gate drive at the slow corners, and the hold level sits off the
       data mid-swing because the pull-up's resistance depends on its source voltage.
     - degrades eye and coarse range
     - Pull-up sized at the weakest corner, on-resistance at most 20% of the slice, impedance within
       50 ohm +- 25%, one level 170 mV or more at the slow corners. A training burst removes the hold
       error.
     - ``python3 benches/sim.py benches/driver.sp --corner C`` at the four corners, in the table
       below. The lane prints hold_error_mv.
   * - 6
     - At the LSB tolerance first planned (+25%) the tracking corner reaches 54 to 61 kHz against
       55 kHz.
     - can block tracking_corner
     - Fine LSB within 10% of 0.4 mV. The code still moves one LSB per decision.
     - ``benches/dac.py`` as in finding 2. The model bench prints tracking_corner_khz for the
       largest LSB of the nominal and 17 seeded DACs at each corner (README, model table, clean-clone run on commit bbe50dd). The logic
       bench's case tracking_corner measures K through the logic's own decisions and gives the
       corner at 0.36 and 0.44 mV, and white_noise_gain checks K against (2/pi) sqrt(N)/sigma =
       4.07 per mV on 5 mV rms of white noise within 5%.
   * - 7
     - A self-synchronising PRBS checker locks at any bit offset, so training cannot find the word
       boundary.
     - wrong mission data
     - Training starts with the alignment word 0x0000FFFF and the receive gearbox slips a bit per
       word until it finds it.
     - The logic bench's case divider_phase_latency: two d2d_logic in loopback through a
       bit-accurate lane, the receive divider in each of its 4 phases and latencies of 0 to 31
       bits, every mission word as sent in all 128 settings.
   * - 8
     - A receiver's calibration depends on the far die's sequencer when the dies are reset apart.
     - wrong codes at bring-up
     - Both dies are reset together, each transmitter holds mid-level with its forwarded clock
       stopped for 48 us, and a receiver starts only after 1 us of quiet clock.
     - The logic bench's case staggered_resets: resets 8.2 us apart, and one die reset at sample
       700 of a window, end on the codes of a pair reset together. The case compares with that
       pair, not with the plant's trip point, so it would not catch a wrong search that both
       pairs share.
   * - 9
     - The logic does not fit the 12,000 cells first planned.
     - CI time
     - 16,000 cells planned, a two-entry FIFO, flow within 20 minutes. The later plan (finding 29)
       flows the one-lane build in CI.
     - The flow bench prints cell_count beside slack and violations: 7,656 cells after routing for
       the one-lane build (843 tie cells, fill and tap cells left out), from
       ``signoff sim signoff/lane.toml flow`` on 2026-12-21 (doc/flow.rst), and the clean-clone CI run
       (README, logic flow).

Driver at the four corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

From the clean-clone ``bash .ci/run`` on commit 52556d0 (``signoff run signoff/lane.toml``), bench driver (``benches/driver.sp``): predriver and driver with junctions into a lumped
pad and a 50 ohm termination, PRBS7 at 16 Gb/s, and the receive reference with both trim DACs at
coarse 4 and fine 16, within 0.2 mV of the trim range's centre. Every limit of the plan holds: impedance within
37.5 to 62.5 ohm, one level at least 170 mV at the slow corners, and pull-up on-resistance at most
20 ohm, and the rows driver_impedance, driver_one_level and driver_pullup hold them in the sign-off.
The driver rail takes 0.869 mW at tt against the 0.8 mW planned, because a 200 mV one into 50 ohm
alone costs 0.81 mW at PRBS7's share of ones. Through the channel the far hold level sits 9 to 17 mV
below vddio/4 of the receiving rail (``benches/driver_channel.sp``), because of the line's 14.4 ohm
of series resistance. Since commit 88b552b the trim range is centred on that far level (0.2175
vddio), so the hold at this bench's near-end pad sits 12 to 14 mV above the reference. That row
comes from the clean-clone run on commit 5258506; the other rows were unchanged there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - One level (mV)
     - 200.1
     - 188.3
     - 189.9
     - 210.5
   * - Zero level (mV)
     - 0.03
     - 0.21
     - 0.01
     - 0.01
   * - Output impedance, large signal at a one (ohm)
     - 49.9
     - 61.0
     - 60.1
     - 39.8
   * - Output impedance, small signal at a one / zero (ohm)
     - 48.3 / 48.9
     - 58.3 / 59.4
     - 57.6 / 58.5
     - 38.8 / 39.2
   * - Pull-up on-resistance (ohm)
     - 10.9
     - 15.2
     - 13.3
     - 8.4
   * - Hold level minus reference, DACs at coarse 4 and fine 16 (mV)
     - +13.24
     - +12.05
     - +12.63
     - +13.90
   * - Hold level minus mid-swing (mV)
     - +0.38
     - +0.48
     - +0.45
     - +0.32
   * - Rise / fall, 20 to 80% (ps)
     - 9.5 / 8.1
     - 12.2 / 10.7
     - 10.9 / 9.2
     - 8.4 / 7.1
   * - Predriver power (mW)
     - 0.252
     - 0.203
     - 0.199
     - 0.324
   * - Driver and termination power (mW)
     - 0.869
     - 0.660
     - 0.649
     - 1.197

Amplifier with its real load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the clean-clone ``bash .ci/run`` on commit 5258506 (``signoff run signoff/lane.toml``),
bench amplifier (``benches/amplifier.sp``). The amplifier drives the data delay as in the receiver,
with both slicers (one in reset, one evaluating) and the filter on the delay's outputs, the wire
load on its own outputs, and the real reference with both DACs on the other input. The data delay's
first stage went from 12 to 48 fins a side and the loads from 1.48 to 1.6 kohm in the offset mend,
which cut the bandwidth from 19.7 to 13.3 GHz at ss_hot (commit 77b268c before it). It still clears
the plan's 10 GHz at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, differential out over single-ended in
     - 2.31
     - 1.95
     - 2.55
     - 2.29
   * - Bandwidth (GHz)
     - 17.6
     - 13.3
     - 12.9
     - 24.3
   * - Output common mode (mV)
     - 262
     - 234
     - 259
     - 279
   * - Amplifier power (uW)
     - 989
     - 600
     - 626
     - 1599
   * - Reference and DAC power (uW)
     - 13.4
     - 10.1
     - 10.1
     - 18.5

Trim DACs over the named seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the clean-clone ``bash .ci/run`` on commit 5258506 (``signoff run signoff/lane.toml``), bench
dac (``benches/dac.py``), schematic. The reference level at every code comes from operating points,
for the nominal devices and for each of 17 named seeds with a threshold offset of 30 mV over the root
of each device's fins. The trip point of the whole path from the pad to the slicer input (amplifier,
data delay and its clock driver copy, with both slicers and the filter as load) is found on a slow
triangle up and down, with the same mismatch on every device of the amplifier, the data delay, its
clock driver, the reference and both DACs. The far hold level comes from an operating point of the
far driver in its hold, through the channel into the termination. The trim margin is the shorter
side's reach from the range's centre less 4 sigma of the path and the move of the nominal trip point
onto the far hold level. The filter's residual at the end of the blanking reaches 0.17 LSB at the
slow corners, where the 20 MHz filter's five time constants (58 ns) are nearly the whole 64 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Fine LSB, nominal (mV)
     - 0.400
     - 0.379
     - 0.380
     - 0.421
   * - Largest fine LSB error over nominal and 17 seeds (%)
     - 0.05
     - 5.37
     - 5.18
     - 5.18
   * - Coarse step, least / greatest (fine LSB)
     - 29.91 / 30.08
     - 29.90 / 30.10
     - 29.89 / 30.10
     - 29.92 / 30.07
   * - Largest DNL (LSB)
     - 0.113
     - 0.134
     - 0.139
     - 0.097
   * - Largest INL (LSB)
     - 0.077
     - 0.096
     - 0.097
     - 0.066
   * - Path trip point, sigma over 17 seeds (mV)
     - 8.58
     - 9.40
     - 8.18
     - 8.70
   * - Worst seed's trip point (mV)
     - +21.6 (quartz)
     - +22.0 (quartz)
     - +20.7 (quartz)
     - +22.1 (quartz)
   * - Amplifier alone, sigma over 17 seeds (mV)
     - 7.58
     - 7.42
     - 7.29
     - 7.77
   * - Largest hysteresis of the path (mV)
     - 0.17
     - 0.78
     - 0.14
     - 0.16
   * - Far hold level minus the range's centre (mV)
     - +0.64
     - +1.99
     - +2.44
     - -2.17
   * - Shortest trim reach from the centre (mV)
     - 54.6
     - 51.7
     - 51.8
     - 57.4
   * - Trim margin, down / up (mV)
     - 20.9 / 19.6
     - 16.1 / 12.1
     - 21.5 / 16.7
     - 20.5 / 24.8
   * - Reference settling of a 30 LSB step to 0.1 LSB (ns)
     - 11.6
     - 16.8
     - 16.8
     - 7.5
   * - Filter residual at the end of the 64 ns blanking (LSB)
     - 0.015
     - 0.168
     - 0.169
     - 0.0002

On commit 8fe6e10, before the offset mend, the same bench gave a path sigma of 11.2, 16.5, 10.7 and
10.7 mV (worst -44.2 mV at ss_hot, seed lumen), the far hold level 10 to 16 mV below a range centred
on vddio/4, and trim margins of -2.6, -24.8, -0.9 and -1.2 mV.

Findings of the review of the first transistor lane
---------------------------------------------------

The first transistor lane was read as at a design review: every netlist, the lane bench and its
waveforms at the four corners, and block benches at the corners and at crossings of the
specification's ranges. Its findings, and those of the reading of the plan's change that followed,
are numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - No device had a source or drain junction. BSIM-CMG defaults asej, adej, psej and pdej to
       zero and the kit's cards set no junction capacitance. With junctions, about 280 single-fin DAC
       sinks behind switches on the amplifier outputs halved the amplifier's bandwidth, and the lane
       made errors at ss_hot.
     - breaks the simulation rule and the eye rows at ss_hot
     - One junction rule of fin count on every device (design notes, device junctions). The offset
       DACs left the amplifier outputs: they are resistor current DACs into the amplifier's
       reference node, so nothing but the slicers, the filter and wire hangs on the outputs.
     - ``tests/test_junctions.py`` on every device line. The amplifier, DAC, driver and lane benches
       at four corners in ``signoff run signoff/lane.toml`` (tables below).
   * - 11
     - The sampling instant was late by 0.08 to 0.21 UI, and its figure left out the slicer's
       aperture. Nothing in the data path matched the receive clock buffer.
     - fails the project's sampling_offset row
     - The data delay copies the clock path after the replica amplifier: the shared buffer's first
       stage at half size, the spine driver and spine at an eighth, and the clock driver itself
       with its enables tied on. The slicers therefore see the data limited to full swing one
       driver after the tap, as they see ck, at every corner. The lane adds the slicer's aperture,
       measured at its own corner with the same driver feeding the slicers
       (``bowtrim/aperture.py``, 3.6 to 5.6 ps). The clock driver's preamplifier, with bypassed
       degeneration, lets the copy pass the isolated bits that follow long runs at ss_hot, where
       the first copy closed the eye (design notes, data delay at ss_hot).
     - The lane's sampling_offset_ui, aperture included: +0.015, -0.059, -0.009 and +0.045 UI at
       tt, ss_hot, ss_cold and ff_cold, with no errors and 0.72 UI or more of eye at every corner
       (``python3 benches/lane.py --corner C`` on commit 77b268c).
   * - 12
     - The receive clock path had no defined state while the forwarded clock was stopped. A 10 mV,
       50 ps blip on the clock pads gave a full ck pulse.
     - breaks the clock-quiet rule of calibration
     - The shared buffer is DC-coupled from the replica amplifier, and a clock detector (comparator
       with hysteresis and a built-in offset, a fast pump for run and a slow one for
       clock_present behind a Schmitt trigger) gates every local driver: while run is low, ck is
       held high and ckb low, the state in which the dividers hold, and two latches clocked by the
       driver's own edges open and close the gate between edges. The detector is sized for
       mismatch over the 17 named seeds. An unannounced stop still lets ckb toggle twice before run
       falls at ff_cold (pending row clock-stop-unannounced).
     - ``benches/clock_hold.py`` (1 mV rms seeded noise, seeds amber and basalt, and a 10 mV, 50
       ps blip on the clock pads) at ss_hot and ff_cold in ``signoff run``: no transition of ck,
       ckb, ck4 or ck2 in the hold, no runt and a first word-clock period of 500 ps at the start.
       ``benches/clock_presence.py``: present falls within 1 us of the clock stopping, and over
       the 17 named seeds the detector opens at -57.3 mV or below and keeps 21.7 mV of hysteresis
       or more at ss_hot (rows clock_detect_open_seeds and clock_detect_hysteresis_seeds).
   * - 13
     - The clock path drove one lane only, while one forwarded clock serves 16 data bits.
     - degrades sampling and energy
     - The shared buffer sits on the forwarded-clock rails and drives a spine of two branches of 8
       lanes at a 25 um pitch (M7, 1 ohm and 0.25 fF per um) with the inputs of 15 more local
       drivers (``circuits/clock_fanout.sp``); the simulated bit takes a tap near the mean delay.
       The lane counts the forwarded-clock rails at one sixteenth.
     - The lane bench at four corners (energy 0.302 pJ/bit at tt, commit 77b268c);
       ``benches/clock_skew.sp`` gives each stage's delay.
   * - 14
     - The lane bench read the received word by interpolating the demultiplexer outputs at an ideal
       word-clock crossing.
     - hides capture failures
     - The word is read from the kit flip-flops' inverted outputs half a word after they capture on
       the word clock, and a level that is not within 20% of a rail counts as an error
       (bowtrim/lane.py).
     - ``tests/test_lane_measure.py`` (a flipped flip-flop bit is one error, a flip-flop output
       between the rails is an error on either side); the lane bench.
   * - 15
     - The amplifier and comparator were marginal at a crossed corner. At ss, 100 C and 0.665 V with
       the passives at 0.8 the gain was 1.48, and the trim covered about 3.6 sigma of untrimmed
       offset plus the hold error at ss_hot.
     - degrades offset_trimmed
     - The crossings of the specification's ranges are defined once (bowtrim/crossings.toml) and
       every block's shortest bench was run at them. The amplifier went to a 35-fin pair, which cut
       the untrimmed sigma from about 12.4 to 7.4 mV, and its loads to 1.48 kohm, which holds the gain
       at 1.535 at that crossing. The comparator's 3-sigma offset is 6.7 to 8.7 mV at its input over
       the corners and crossings, against 9 mV.
     - ``doc/crossed_corners.rst``. The DAC bench's trim_margin_mv row at four corners; at the
       vddio crossings the margin was 5.7 mV or more on the amplifier alone, before the bench took
       the whole path (finding 23).
   * - 16
     - Every DAC unit was set by the difference current of two 2-fin replicas 60.5 mV apart, so
       mismatch moved a channel's LSB by about 50%, and single-fin subthreshold units gave a DNL of
       several LSB.
     - blocks offset_trimmed
     - The steps are set by resistor ratios into the reference node, so they are proportional to
       vddio and need no gm-tracking bias (the bias block is gone). Only the switches' on-resistance
       carries threshold mismatch, and each switch is about 3% of its resistor at ss_hot.
     - ``benches/dac.py`` over nominal devices and 17 named seeds at four corners: rows fine_lsb,
       coarse_step_low, coarse_step_high and dac_dnl in ``signoff run signoff/lane.toml``.
       The offset bench measures each seed's own bit steps by operating points and calibrates
       each seed on the model with them (row offset_trimmed).
   * - 17
     - A two-entry receive FIFO drops words, because a word written every 2 ns and read through a
       two-flop synchroniser is overwritten before it is read.
     - wrong mission data
     - The receive FIFO has four entries with Gray pointers, and both dies' core clocks come from one
       reference, so the link is mesochronous (``rtl/gray_fifo.sv``, ``rtl/rx_gearbox.sv``).
     - The logic bench's case word_clock_phase: the receive word clock's phase against the core
       clock swept over a core period in 100 ps steps, every mission word as sent and none lost or
       repeated. A 2 GHz word clock repeats every 500 ps, so the 20 steps give 5 distinct timings.
   * - 18
     - The finding-2 case asked for a coarse step outside its own tolerance.
     - false logic failures
     - The case runs the coarse step at 27 and 33 LSB and the LSB at +-10%, and ends within 1 LSB,
       or within abs(S - 30)/2 LSB for a coarse step of S LSB where the chopper phases end on
       different coarse codes.
     - The logic bench's case coarse_residual_sweep (finding 2).
   * - 19
     - The lane took 25 to 28 CPU minutes a corner in CI, and the whole run with faults had no single
       bound.
     - CI past its 120 minutes on 2 cores
     - The lane deck steps up to 3 ps at reltol 3e-3 and trtol 10 on ngspice's KLU solver. It takes
       7.16 CPU minutes at tt, 44% of the same deck at the first settings (16.3) and 26% of the
       first cut's 27.9, with its figures within 1.6 mV, 0.004 UI and 0.06% of the slower run
       (commit 4331b55). The README keeps a table of CPU minutes per bench and corner from the last
       CI run, under one bound of 160 CPU minutes.
     - The README's CPU table (the clean-clone run of ``bash .ci/run``).
   * - 20
     - ``make datasheet`` cannot run from a clean clone, because its tables (spec/values.csv) live in
       build/, which git ignores and every run empties.
     - a make target that fails
     - The target uses the tables of the last sign-off run in build/signoff/lane when they are there.
       Otherwise it runs ``signoff run signoff/lane.toml`` first and says so, with its time, and the
       generator then names the run on the datasheet's first line.
     - ``make datasheet`` in a clean clone of commit c6bee6a with an empty HOME, on 2026-12-21: it
       said that no tables were there, ran ``signoff run signoff/lane.toml`` (SIGNOFF PASS) and wrote
       doc/datasheet.md, in 34 minutes of wall time on 8 cores.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 16 50

   * - #
     - Failing case
     - Status
     - What was done
   * - 1
     - Nothing in the data path matches the receive clock buffer's delay, so the clock samples late.
     - closed
     - The data delay copies the clock path (finding 11), and the lane adds the slicer's aperture
       measured at its own corner. The sampling offset is +0.015, -0.059, -0.009 and +0.045 UI at
       tt, ss_hot, ss_cold and ff_cold (``python3 benches/lane.py --corner C`` on commit 77b268c).
   * - 2
     - While the forwarded clock is stopped, the receive clock buffer sits at its trip point, so noise
       can toggle it and the clock never looks quiet.
     - closed
     - The gated local driver holds ck high and ckb low until the clock detector sees the clock
       (finding 12). ``benches/clock_hold.py`` shows no transition in the hold at ss_hot and
       ff_cold with 1 mV rms noise and a 10 mV blip on the pads. Where the clock never goes quiet, the
       logic bench's case clock_never_quiet ends in a flagged quiet time-out with no channel
       searched.
   * - 3
     - The receiver cannot tell when a retraining burst starts or ends, so it can track on idle data.
     - closed
     - Every burst is framed by start and end marker words, and offset_cal moves the fine code only
       on windows inside the markers over which the PRBS checker stayed locked on data that were not
       all zero. The logic bench's case codes_outside_bursts sees 7 code moves, none outside a
       burst, with zero and with live payload.
   * - 4
     - The comparator offset also shifts the coarse decision, so the dead zone can fall outside the
       fine range.
     - closed
     - Each chopper phase runs its own coarse ramp and fine SAR in the same windows, and the two are
       averaged (``rtl/offset_cal.sv``). The logic bench's case coarse_decision_offset ends within
       0.5 LSB with the phases on different coarse codes.

Findings of the review of the corners work
------------------------------------------

The lane after the corners work was read as at a design review, with two runs outside the project
on copies of it (a PRBS15 stretch through the lane at ss_hot and tt, and the path's DC transfer from
pad to slicer input over the 17 named seeds). Findings 21 to 24 concern what was built. Findings 25
to 28 come from a reading of the rewritten plan, and 29 from a run of the stock flow on a synthetic
block of the logic's shape. Each names the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The eye rows read the slicer input, which the data delay's copy of the clock driver limits
       to full swing, so that eye shows the CMOS levels whatever the channel does. The lane decides
       at the copy's input, the data delay's tap, whose eye was printed nowhere (98.4 mV and
       0.608 UI at ss_hot on the PRBS15 stretch).
     - hides margin
     - The lane bench prints the eye at the amplifier outputs and at the tap beside the slicer
       input's, each aligned to the compared bits by its own latency found from the waveforms. The
       tap is held to 80 mV and 0.55 UI at ss_hot and ss_cold (own rows tap_eye_height and
       tap_eye_width), and the amplifier-output eye is printed at every corner for the model and
       AMI comparisons.
     - ``tests/test_lane_measure.py`` (a known eye at a known latency, a swapped pair that comes
       out closed, the worst half of the stream in either order, a missing probe that fails). The
       lane on commit 6071d3d: tap eye 634.5, 254.6, 484.7 and 791.6 mV and 0.840, 0.704, 0.736 and
       0.880 UI, amplifier-output eye 249.4, 166.0, 223.1 and 269.2 mV at tt, ss_hot, ss_cold and
       ff_cold (``benches/lane.py --corner C``).
   * - 22
     - On a pattern whose prefix repeats every 4 bits, with start-up errors in the first received
       bits, two shifts matched the prefix equally. The comparison took the first and printed 30
       errors for a clean run.
     - false failures
     - Every shift within one mismatch of the best on the prefix is judged on the whole received
       stream, the best there is taken, and every tied shift is printed (alignment line and
       alignment_tied_shifts). Two shifts still within one mismatch on the whole stream fail the
       measurement.
     - ``tests/test_measure.py`` (a 1100-repeating prefix with start-up errors aligns at the right
       shift, ties broken in either order, a stream that stays tied fails) and
       ``tests/test_lane_measure.py`` (the alignment line names every tied shift).
   * - 23
     - The data delay's copy roughly doubled the untrimmed offset. Over the 17 named seeds the
       path's trip point spread by 11.2 mV at tt and 16.5 mV at ss_hot (worst -44.2 mV, seed lumen),
       and the trim range was centred on vddio/4 while calibration runs 10 to 16 mV lower, at the
       far hold level. The DAC bench's trim_margin counted the amplifier alone.
     - blocks yield of offset_trimmed
     - The DAC bench takes the whole path with mismatch on every device of the amplifier, the data
       delay, its clock driver, the reference and both DACs, finds each seed's trip point on a slow
       triangle up and down, computes the far hold level from its own operating point of the far
       driver and channel, and gives a one-sided trim margin. Sweeps with mismatch on one stage at a
       time showed the copy's first stage and spine driver gaining under 1 at ss_hot. Their pairs went
       from 12 and 32 to 48 and 64 fins, with the shared clock buffer scaled alike, which raised
       their gains to 1.8 and 1.6 there. The reference sits at 0.2175 vddio between the middle codes,
       the middle of the far hold level over the corners, and the amplifier's loads went to 1.6 kohm
       (design notes, data delay offset, trim range centre).
     - ``benches/dac.py`` at four corners, row trim_margin (DAC table above). The lane re-closed at four
       corners on commit 6071d3d with no errors, and at the ss_hot_passives_low crossing on commit
       88b552b (``doc/crossed_corners.rst``).
   * - 24
     - The copy's input stage latched at ss_hot: 0.59 mV of pad-referred hysteresis nominal and up
       to 2.6 mV over the seeds.
     - degrades the trim by up to the hysteresis
     - Not removed. The larger gain ahead of the copy shrank it to about 0.1 mV nominal and 0.8 mV
       over the seeds at ss_hot. A cross pair equal to the diodes still gave up to 1.5 mV over the
       seeds, because the driver's other cross couplings add to it (pending row data-path-latch).
       The model carries the path's DC transfer with its hysteresis.
     - ``benches/dac.py`` prints path_hysteresis_max_mv at every corner. The model bench measures
       the nominal path's hysteresis on its own triangles, and the offset bench each seed's, which
       its channel carries into the calibration on the model.
   * - 25
     - Deciding each chopper phase in its own window takes 20 windows and 43.5 us, past the 40 us
       limit.
     - blocks cal_done
     - One window carries both phases, 512 samples each on its own code, so the search takes 14
       windows (30.5 us with the blanking).
     - The model bench: cal_done_us is 31.47 at every corner, the logic found by Icarus around the
       model (README, model table, clean-clone run on commit bbe50dd).
   * - 26
     - Codes found on the model null the far hold level, so an offset bench that drives the pad at
       vddio/4 would read the line's drop as residual offset.
     - false failures of offset_trimmed
     - The offset bench drives the pad at the far hold level from an operating point of the far
       driver in its hold, the channel and the termination, as the DAC bench now does.
     - The offset bench at four corners (row offset_trimmed, README offset table): the far hold
       level comes from the bench's own operating point, and the trimmed offsets are 0.66 to
       1.47 mV at most over the corners (clean-clone run on commit bbe50dd).
   * - 27
     - The flow was budgeted in wall time on 8 cores, while CI is bound by CPU time on 2.
     - CI past its bound on 2 cores
     - The flow's cost is measured on 2 threads and held to about 25 CPU minutes, and the layout
       fault stops at the first step that shows it.
     - The flow runs on 2 threads (NUM_CORES=2). It took 31.1 CPU minutes in
       ``signoff sim signoff/lane.toml flow`` on 2026-12-21 against about 25 planned, with the
       detailed router at 25.3 (doc/flow.rst, CPU time). The layout fault stops after the floorplan
       (1.4 CPU minutes). The README's CPU table gives both from the clean-clone CI run.
   * - 28
     - A receive gearbox that slips one bit per word judges each slip before it reaches the checker
       through the FIFO, so it overshoots and never locks.
     - no mission data
     - After each slip the logic waits for the slipped words to reach the checker, or searches all
       32 rotations of a 64-bit window at once.
     - The receive gearbox slips on the core side where words leave the FIFO, and the sequencer
       waits 4 words after each slip before it judges. The logic bench's case
       divider_phase_latency aligns at all 32 bit offsets in each of the divider's 4 phases.
   * - 29
     - The whole logic, about 29,000 cells at 16 lanes and 17 channels, does not fit the flow's CI
       budget (a 16,600-cell block took 141 CPU minutes on 2 threads).
     - CI past its bound on any machine
     - CI flows d2d_logic built for one lane and the clock channel. The 16-lane build goes through
       the same script as ``make flow``, with its results recorded.
     - The flow bench's cell count in CI (one lane). ``make flow`` (16 lanes) reached 66,469 cells
       after global routing and was stopped after an hour, 40% into the first detailed-routing pass,
       when the router held 16.7 GB of the machine's 23 GB (doc/flow.rst, 16-lane build).

Findings of the review of the signed-off lane
---------------------------------------------

The lane was read after the clean-clone run that signed the specification off (commit 172476c), as
at a design review: every netlist, the lane's waveforms at ss_hot, the logic in testbenches of its
own, the model's equations in separate scripts, and the IBIS-AMI view as a channel simulator's user
loads it. Runs on copies outside the project doubled the spine's wire, drove the path from the
amplifier to the filter with the lane's pad waveform at two offsets, and took bathtubs on the
transistor waveforms. Findings 30 to 33 and 43 are repaired here. Findings 34 to 42 (the link logic
for 16 lanes and the IBIS-AMI view) and 44 to 48 (the per-bit deskew) come with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - ``make wireload`` doubled cwire but left the clock spine's 32 capacitors of 6.25 fF, its
       60 fF run wire and the data delay's copy of them fixed, and the tap had no wire load. With
       the spine's wire doubled too, the tap eye at ss_hot fell from 251.9 mV and 0.696 UI to
       107.4 mV and 0.448 UI, because the copy's eighth-size RC spine was the slowest node of the
       data path.
     - hides margin
     - Every wire capacitor carries one wire factor, cwire over 0.15 fF, and device capacitors are
       marked as such. The data delay gains a limiting stage ahead of its spine-driver copy, so the
       copy's RC delays a near full-swing step, and the copy's wire shares are sized so its delay
       follows the spine's when the wire doubles.
     - ``tests/test_capacitors.py`` fails on a wire capacitor without the factor. ``make wireload``
       (doc/wireload.rst, the run of 2026-12-21 on commit d829876) and the lane at four corners in CI.
   * - 31
     - The sampling row judged the mean of both slicers' edges with their mean aperture (−0.059 UI
       at ss_hot), while the slicer on the falling edge of ck sampled at −0.090 UI on its own edges
       and aperture.
     - hides margin
     - Each slicer is measured on its own clock's crossings (ck falling, ckb falling) with its own
       aperture, against the eye of the bits it decides, and the worse is held to the row.
     - The lane bench at four corners prints sampling_offset_fall_ui and sampling_offset_rise_ui.
       ``tests/test_lane_measure.py`` holds unequal slicers in both orders and a swapped edge. The
       plan's 0.06 UI target stands in ``signoff/pending`` while either slicer misses it.
   * - 32
     - The tracking gain came from the path's DC transfer, which clips like an ideal limiter. The
       transistor path moved the filtered mean 1.8 to 2.0 times as far, which put the sampled
       loop's corner near 58 kHz at ss_hot by the review's estimate.
     - may break tracking_corner
     - The model takes the data gain and ripple from a short transistor transient of the path at
       two offsets and reports the corner of the sampled loop. offset_cal steps only on two
       agreeing decisions in non-overlapping pairs (finding 47), which halves the corner.
     - The model bench at four corners (tracking_corner, tracking_corner_single_khz),
       ``tests/test_tracking.py``, and the logic cases tracking_pairs, tracking_pair_restart and
       tracking_corner. The fine DAC fault is still caught.
   * - 33
     - The model's bathtub was read at the amplifier output with a threshold of zero (0.616 UI at
       ss_hot), while a bathtub on the transistor waveforms at the tap, where the lane decides,
       gave 0.480 UI.
     - optimistic stretch figure
     - The model carries the data delay's transfer to the tap (a static curve and fitted poles from
       block simulations at the corner), and the bathtub and margin are taken there with the
       trimmed threshold.
     - The lane bench prints the model's and the transistors' tap margins about each slicer's
       measured instant (model_tap_timing_margin_ui, tap_timing_margin_ui) at four corners, and
       ``tests/test_tap_model.py`` holds the tap transfer against known answers. The model bench has
       no sampling instants of its own yet and takes both at its tap eye centre, which stands in
       ``signoff/pending``.
   * - 43
     - The pending list left out missed targets of the plan: CI at 166.2 CPU minutes quiet against
       160, the flow at 30.2 against 25, and the 0.06 UI sampling target.
     - a miss not written down
     - Each stands in ``signoff/pending`` with its figure until met. The register block and the
       sequencer's timers are sized to their use (6,391 cells after synthesis against 6,685), the
       clock presence bench runs its seeds only at ss_hot and ss_cold, which set its seed rows, and
       the aperture sweep is cut to a coarse pass and a fine pass across the flip.
     - The README's CPU table from the clean-clone run on commit ad06cc0 (235.1 CPU minutes, still past 160 and in the pending list).
   * - 49
     - A lane run at ss_hot with ck4 and ck8 62.5 ps after the word launch lost bits; no user
       document gave phases.
     - breaks the lane
     - Phases and windows in README and datasheet
     - Design notes, Serializer phase margin
