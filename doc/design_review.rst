Design review
=============

The lane plan was reviewed before design work by readers who had only the requirements and the
plan. They worked concrete cases through it by arithmetic and reported faults they could show. A
second reading of the plan added four cases later. The plan was fixed as stated below, and each
finding names the bench or run that covers it. A figure names the command and corner that made it.
Findings whose part is not built yet name the bench that will cover them, and that part stands on
the pending list (signoff/pending).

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
     - cal_comparator is sized to 9.1 mV (3 sigma) at its own input, 6.0 mV at the amplifier input
       with a gain of 1.5, by a per-device sensitivity estimate at tt (no seeded run yet). The logic
       bench cases (comparator offset of 9 mV, amplifier offset of 5 mV, end within 1 LSB) and the
       offset bench are not built yet.
   * - 2
     - The coarse ramp stops just past the flip, so the residual is one-sided and half of the fine
       range is wasted. With the LSB 25% low, about a fifth of the channels rail.
     - false no-convergence flags
     - The fine code is held 15 LSB above mid-scale during the ramp. Coarse step 30 +- 3 fine LSB,
       fine LSB within 10% of 0.4 mV at every corner.
     - ``benches/dac.sp`` at the four corners: fine LSB 0.402, 0.389, 0.369 and 0.428 mV and coarse
       step 29.4, 29.3, 29.6 and 29.3 LSB at tt, ss_hot, ss_cold and ff_cold. The residual sweep
       belongs to the logic bench, not built yet.
   * - 3
     - The amplifier's output common mode (0.20 to 0.31 V) is below an NMOS pair's threshold at
       ss_cold, so an NMOS StrongARM would integrate about 30 times slower.
     - blocks prbs_errors at ss_cold
     - PMOS-input slicers and calibration comparator.
     - ``python3 benches/sim.py benches/slicer_cm.sp --corner ss_cold``: clock-to-output at 5 mV is
       46.8, 46.4, 46.3, 46.7, 47.7, 50.2, 57.1 and 77.7 ps at 100 to 450 mV of common mode in
       50 mV steps. The amplifier holds its output common mode at 216 to 261 mV over the corners
       (``benches/amplifier.sp``).
   * - 4
     - The skew budget left out the delays that set the sampling instant. The data passes the
       transmit clock buffer and the final mux while the forwarded clock passed neither, and only the
       clock passes the receive clock buffer.
     - blocks prbs_errors at the slow corners
     - The forwarded clock is launched through a replica tx_clock_buffer and ser_final. The sampling
       instant must lie within 0.1 UI of the eye centre at every corner.
     - The lane bench prints sampling_offset_ui at every corner: +0.124, +0.209, +0.169 and
       +0.084 UI at tt, ss_hot, ss_cold and ff_cold (``signoff run signoff/lane.toml``). The
       transmit side is matched, but the receive clock buffer is matched by nothing in the data path
       (second review, case 1), so tt and the slow corners miss the 0.1 UI target. The project's
       own row sampling_offset in ``signoff/lane.toml`` holds the figure to 0.1 UI, and its miss
       stands on the pending list.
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
     - ``benches/dac.sp`` as in finding 2. The model's tracking corner at both ends of the LSB
       tolerance is not built yet.
   * - 7
     - A self-synchronising PRBS checker locks at any bit offset, so training cannot find the word
       boundary.
     - wrong mission data
     - Training starts with the alignment word 0x0000FFFF and the receive gearbox slips a bit per
       word until it finds it.
     - The logic bench, not built yet. The lane bench finds its own alignment on a prefix that is
       never counted.
   * - 8
     - A receiver's calibration depends on the far die's sequencer when the dies are reset apart.
     - wrong codes at bring-up
     - Both dies are reset together, each transmitter holds mid-level with its forwarded clock
       stopped for 48 us, and a receiver starts only after 1 us of quiet clock.
     - The logic bench with two dies, not built yet.
   * - 9
     - The logic does not fit the 12,000 cells first planned.
     - CI time
     - 16,000 cells planned, a two-entry FIFO, flow within 20 minutes.
     - The flow, not built yet.

Driver at the four corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``python3 benches/sim.py benches/driver.sp --corner C``: predriver and driver into a lumped
pad and a 50 ohm termination, PRBS7 at 16 Gb/s. The hold level is compared with the reference block
on the same 0.4 V rail, and with the mean of the one and zero levels. Every limit of the plan holds:
impedance within 37.5 to 62.5 ohm, one level at least 170 mV at the slow corners, and pull-up
on-resistance at most 20 ohm. The driver rail takes 0.867 mW at tt against the 0.8 mW planned,
because a 200 mV one into 50 ohm alone costs 0.81 mW at PRBS7's share of ones. Through the channel
the far hold level sits 10 to 16 mV below the reference (``benches/driver_channel.sp``), because of
the line's 14.4 ohm of series resistance, and the offset trim takes that up.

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
   * - Hold level minus reference (mV)
     - +0.45
     - -0.26
     - +0.40
     - +0.56
   * - Hold level minus mid-swing (mV)
     - +0.38
     - +0.48
     - +0.45
     - +0.32
   * - Rise / fall, 20 to 80% (ps)
     - 8.4 / 8.2
     - 10.8 / 10.6
     - 9.4 / 8.9
     - 7.7 / 7.4
   * - Predriver power (mW)
     - 0.236
     - 0.188
     - 0.184
     - 0.306
   * - Driver and termination power (mW)
     - 0.867
     - 0.661
     - 0.648
     - 1.194

Amplifier with its real load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``python3 benches/sim.py benches/amplifier.sp --corner C``, with both slicers (one in reset,
one evaluating), the filter, both DACs and the wire load on the outputs. The gain holds, but the
80-fin slicer input pairs pull the bandwidth under the plan's 10 GHz at three corners. The lane
still opens 117 mV and 0.70 UI at ss_hot, and the trade between slicer offset and amplifier
bandwidth stands on the pending list.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, differential out over single-ended in
     - 2.30
     - 1.89
     - 2.50
     - 2.32
   * - Bandwidth (GHz)
     - 8.5
     - 7.2
     - 7.0
     - 10.3
   * - Output common mode (mV)
     - 244
     - 216
     - 240
     - 261
   * - Amplifier, bias and DAC power (uW)
     - 439
     - 268
     - 276
     - 711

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
     - open
     - The lane bench prints sampling_offset_ui. The clock crossing lies 0.08 to 0.21 UI after the
       eye centre over the corners, and the slicer's own aperture adds 1 to 3 ps
       (``benches/slicer.sp``). The buffer's delay is 18 to 28 ps (``benches/rx_clock_buffer.sp``).
       The project's row sampling_offset now holds the figure to 0.1 UI and fails at tt, ss_hot and
       ss_cold, so it stands on the pending list until a data delay that tracks the buffer, or
       per-bit deskew, is built.
   * - 2
     - While the forwarded clock is stopped, the receive clock buffer sits at its trip point, so noise
       can toggle it and the clock never looks quiet.
     - open
     - The first-cut buffer is self-biased at its trip point, which is the case described: in the
       lane's operating point at tt, taken in the hold with the forwarded clock stopped, ck rests
       near mid-rail (0.34 V with ck and ckb equal when every node has 1 Gohm to ground, 0.56 V
       with 10 Mohm), so the buffer has no firm idle state. Clock
       detection with a forced replica code and a gated divider belong with the sequencer (pending
       row clock-quiet-detect).
   * - 3
     - The receiver cannot tell when a retraining burst starts or ends, so it can track on idle data.
     - not built yet
     - Burst markers and tracking only on windows with the checker locked go into offset_cal and the
       sequencer (pending row retrain-markers).
   * - 4
     - The comparator offset also shifts the coarse decision, so the dead zone can fall outside the
       fine range.
     - not built yet
     - Each chopper phase searched with its own codes, averaged, goes into offset_cal (pending row
       dead-zone-coarse).
