Design notes
============

Device junctions
----------------

BSIM-CMG defaults the junction area and perimeter of a device (asej, adej, psej, pdej) to zero,
and the ASAP7 cards set no junction capacitance of their own, so a device given only nfin and l
has no source or drain junction. Every device in circuits/ therefore carries one rule of its fin
count, written beside it as ``asej={sd_area(N)} adej={sd_area(N)} psej={sd_perimeter(N)}
pdej={sd_perimeter(N)}`` with N its nfin, and defined once in each subcircuit:

* area per source or drain, ``N x 27 nm x 34 nm``: one fin pitch of merged epitaxy per fin
  (ASAP7 PDK Design Rule Manual, section 3.3, FIN.S.1) by the spacing between gates, which is the
  54 nm gate pitch less the 20 nm gate (section 3.4, GATE.S.1, GATE.W.1 and GATE.S.2);
* perimeter, ``N x 27 nm + 2 x 34 nm``: the three edges away from the gate. The fourth edge lies
  under the gate and is the channel, not a sidewall to the substrate.

m multiplies both as usual, and the model's default CJS (5e-4 F/m2) and CJSWS (5e-10 F/m) apply,
because the cards set none. A 4-fin device gets 3.67e-15 m2 and 176 nm a side, about 90 aF of
junction at zero bias. The perimeter term dominates, and its fixed 68 nm makes many small devices
cost far more than one large one, which is why the first cut's offset DACs (about 280 single-fin
sinks behind switches on the amplifier outputs) had to go. ``tests/test_junctions.py`` fails on
any device line without the rule or with an argument other than its nfin, and on a rule that gives
other values for a known fin count.

Design failures
---------------

Each failure met while building the lane, with its cause and fix. Blocks come first, then the
benches and tools.

Transmitter
~~~~~~~~~~~

ser_stage and ser_final operating point
   Every node went to NaN at the operating point. Held latch nodes floated at DC. Every latch is
   now static with clocked feedback.

ser_stage simulation cost
   The serializer tree took 81 s for 5.2 ns with three latches in each stage. The stage keeps one
   latch on d1 and sends d0 unlatched, which leaves a quarter of the clock period of margin on d0.
   The tree now takes 60 s.

ser_final rise and fall
   The output fell 1.1 ps slower than it rose. The PMOS stacks of the mux were weak and went to
   5 fins.

tx_clock_buffer skew
   outb came 0.6 to 1 ps after out. The pass gate that balances the inverter was too slow at
   3 fins and went to 2 fins.

sst_driver impedance margin
   The first sizing (420-fin pull-up, 85 and 83 ohm resistors) left 0.5 ohm of margin at ff_cold.
   The device resistance spread adds to the resistor spread. The pull-up went to 560 fins and the
   resistors to 89 and 86 ohm.

sst_driver weakest corner
   The pull-up is weakest at ss_hot, not at ss_cold. Its per-fin resistance at a 0.2 V source is
   8.55 kohm at ss_hot against 7.5 kohm at ss_cold, so it is sized at ss_hot. The pull-up
   resistor sits on the rail side, so the follower's source is the pad and it keeps about 0.48 V
   of gate drive at a one.

Receiver
~~~~~~~~

rx_amplifier gain at ss_hot
   The first cut had a gain of 1.17 at ss_hot. The input device's output resistance and DIBL in a
   single-device sink loaded the outputs. The input went to 14 fins, the loads to 3.5 kohm, and the
   sinks were stacked behind 40 kohm sense resistors.

rx_amplifier common mode at ff_cold
   The output common mode was 292 mV at ff_cold because the sink gates sat at the plain output
   average. A 400 kohm pull-up on the sink gates lifts them about 20 mV.

fine_dac LSB at ss_cold
   The fine LSB was 22% low at ss_cold. The bias replica drains sat near 0.39 V, close to triode,
   and up to 46 mV apart. Equal-density stacked NMOS now keep both drains at about 0.24 V.

fine_dac linearity
   The fine DNL was 0.78 LSB and the coarse ratio 28.5 with unstacked subthreshold sinks, because
   bigger bits lost more voltage across their switches. The sinks are stacked and the top-bit
   switches wider.

coarse_dac loading
   Wide coarse switches (2, 4 and 8 fins) coupled the sink tail capacitance onto the amplifier
   outputs and cut the bandwidth from 17.1 to 15.0 GHz. The switches are back to 1, 1 and 2 fins
   with a coarse unit of 31 fine units.

offset DACs on the amplifier outputs
   With the junction rule, the first cut's DACs (about 280 single-fin sinks behind switches on the
   amplifier outputs) halved the amplifier's bandwidth, and their subthreshold units, ratioed by
   fin count, mismatched by several LSB at the fine DAC's mid-scale while the bias replicas moved
   every step by about half. The trim moved to the amplifier's reference input as resistor current
   DACs, whose steps are resistor ratios times vddio, and the bias block went.

DAC steps and reference level
   The switches' on-resistance cut every DAC branch's conductance by about 1.8%, so the LSB came out
   1.3% low and mid-scale 0.46 mV low at tt. The divider was resized with the DACs' conductance
   including their switches (17.62k and 3.26k became 17.94k and 3.319k), which brought the worst
   LSB error over the seeds from 6.6% to 5.4%.

rx_amplifier untrimmed offset
   The 14-fin pair gave 12.4 mV rms of input-referred offset over the 17 seeds at tt, which left
   the trim about 3.6 sigma with the hold error. The whole amplifier was scaled 2.5 times (35-fin
   pair), which gives 7.1 to 7.6 mV, and with the DACs off its outputs the bandwidth rose to 13 GHz
   or more.

rx_amplifier gain at a crossed corner
   At ss, 100 C and the low supply with the passives 20% low the gain was 1.487, because the loads
   scale down while the pair's gm is at its minimum. The loads went from 1.4 to 1.48 kohm, which
   gives 1.535 there and keeps 13.1 GHz or more at the locked corners.

sampling instant with junctions
   With junctions and the faster amplifier the slicer clock crossed 0.21, 0.31, 0.28 and 0.16 UI
   after the eye centre at tt, ss_hot, ss_cold and ff_cold, and the lane made 11 and 7 errors in
   128 bits at the slow corners. Four gain stages between the amplifier and the slicers delayed
   the data by about 25 ps, short of the 46 ps that the clock path took once it carried a 16-lane
   spine. A data path copied from the clock path with resistor-loaded stages in place of the
   local CMOS buffer balanced a skew bench but lost the eye at ss_hot (0.47 UI), where those
   stages had a gain near one and their delay did not follow the CMOS stages'. The data delay now
   carries a copy of the clock driver itself, so the data and ck pass the same stages from the
   spine tap to the slicers.

data delay polarity
   The first lane with the clock driver copy made 65 errors in 128 bits with the data passing
   cleanly. The driver inverts, so the slicers saw the complement. Its outputs are crossed in
   data_delay.

data delay gate
   The data delay first used the whole local clock buffer with run tied high. Its gate latches then
   had no clear, so the operating point had to choose their state, and after power-up the copy
   could stay shut until the data toggled twice, which would blind the calibration in the hold. The
   buffer was split into clock_driver and clock_gate, and the data delay takes the driver alone with
   its enables tied on.

slicer hysteresis
   5 mV decisions followed the latch's previous state. The NOR latch was driven straight from the
   StrongARM outputs, and its Miller charge loaded whichever side had to flip it. Skewed inverters
   now sit in between, and the latch is a NAND SR latch.

slicer offset
   The estimated 3-sigma offset was 28 mV with a 56-fin pair and 8 and 6 fin latch devices, because
   the latch dominated. The pair went to 80 fins and the latch to 24 and 16 fins, which gives about
   23 mV. That is still above the 20 mV target of the plan, and the amplifier bandwidth with the
   larger slicer load is the open trade.

slicer operating point
   The operating point failed with a threshold shift on one input device when ck started low,
   because the latch was solved while evaluating. The slicer benches start with ck high, in reset.

rx_clock_buffer delay spread
   The first cut's AC-coupled inverter buffer ranged from 7 to 26 ps over the corners, and its
   self-bias sat at the trip point while the clock was stopped, so a 10 mV blip gave a full ck
   pulse. It was replaced by the DC-coupled shared buffer, the spine and the gated local driver,
   whose gate holds ck high and ckb low until the clock detector sees the clock.

data delay at ss_hot
   With the data delay's copy of the clock driver the lane made 10 errors in 128 bits at ss_hot,
   although the amplifier's eye there was 175 mV and 0.70 UI. The copy's tap carried isolated bits
   at about half the swing of a long run (a 90 mV eye, while the clock swings 200 mV there). A long
   run saturated the driver's input stage, which then did not recover within one UI, so one of its
   two single-ended outputs missed the next isolated bit and both slicer inputs sat high. Lane runs
   at ss_hot on variants, outside CI, ruled out the easy fixes. The copy at 1.5 and 2 times its
   current still made 9 and 8 errors, and a 2.2 kohm amplifier load 9. An input stage with its cross
   pair weaker than its diodes stopped the clock itself. A data-delay bench driven by the lane's
   amplifier outputs showed that stronger first inverters, or none of the weak cross couplings,
   left the eye at the slicer input closed. The clock driver now has a preamplifier with
   capacitively bypassed degeneration ahead of its input stage, so long runs drive the stage less
   deeply than transitions. The clock and the data copy carry the same driver, and in that bench
   the eye at the slicer input opened to 0.73 UI at ss_hot. The lane then made no errors at any
   corner, with 0.72 UI at ss_hot (``python3 benches/lane.py --corner C`` on commit 77b268c).

data delay offset
   The trim could not cover the lane's untrimmed offset. Over the 17 named seeds, with mismatch on
   every device of the amplifier, the data delay and its clock driver, the pad-referred trip point of
   the path from the pad to the slicer input spread by 11.2 mV at tt and 16.5 mV at ss_hot (worst
   -44.2 mV, seed lumen), against 7.4 and 7.2 mV for the amplifier alone. DC sweeps both ways with
   mismatch on one stage at a time showed the cause. The data delay's first stage and spine driver
   gained only 0.77 and 0.95 at ss_hot, so the clock driver copy's input stage (11.3 mV at the pad),
   its preamplifier (5.6 mV), the first stage (5.9 mV) and the spine driver (4.7 mV) reached the pad
   nearly undivided. Widening the first stage's pair alone (12 to 48 fins) raised its output to
   0.27 V, which starved the spine driver (its output fell to 0.12 V at ss_hot) and grew the latch to
   2.5 mV of hysteresis nominal and 8 mV over the seeds. The spine driver's pair therefore went from
   32 to 64 fins as well, with the shared clock buffer scaled alike (96 and 512 fins) and the copied
   loads with them.
   The wide pairs need less Vsg, so the same resistors pass about twice the current through the first
   stage and its output sits near 0.26 V, which lifts its gain to 1.8 at ss_hot. The spine driver
   gains 1.6 there. The path now spreads by 8.6 mV at tt and 9.4 mV at ss_hot, most of it the
   amplifier's own 7.4 mV. At ss_hot the input stage gives 3.1 mV at the pad, the first stage 3.0 mV,
   and the preamplifier and spine driver 1.4 mV each. The input stage's latch at ss_hot shrank with
   the larger gain ahead of it, from 0.5 to 0.1 mV of pad-referred hysteresis nominal and from 2.6
   to 0.8 mV over the seeds. The lane's energy at tt rose from 0.302 to 0.308 pJ/bit.
   The spreads before and after come from ``benches/dac.py`` on commits 8fe6e10 and 88b552b, and
   the energy from the lane on commit 6071d3d. The per-stage figures, gains, output levels and the
   first-stage-alone attempt come from DC sweeps (with a slow transient where a sweep stopped) in
   decks made outside the project for this work, at tt and ss_hot only, so they are not
   reproduced by any committed bench.

trim range centre
   The trim range was centred on vddio/4, while calibration runs with the pad at the far hold level,
   10.0 to 15.7 mV lower over the corners, so one side of the range lost up to 15.7 mV. The
   reference's divider now puts ref at 0.2175 vddio between the middle codes, the middle of the hold
   level's 2.6 to 3.7% of vddio below a quarter, and the clock coupling's fixed divider has the same
   ratio. The hold level then lies within 2.5 mV of the centre at the locked corners, and the DAC
   bench leaves 12.1 mV of trim margin at ss_hot.

rx_amplifier gain after the reference moved
   The lower reference lowers the amplifier's input common mode, and its gain at ss_hot_passives_low
   fell from 1.535 to 1.496. The loads went from 1.48 to 1.6 kohm, which gives 1.56 there and keeps
   12.9 GHz or more at the locked corners behind the wider first stage of the data delay.

lane operating point with the replica balanced
   With the clock coupling's fixed divider matched to the reference at the bench codes (coarse 4,
   fine 16), the replica's inputs sat 0.04 mV apart in the hold and the lane's operating point failed
   at ff_cold. The divider now matches the reference between the middle codes, as the quarter divider
   did before, which leaves 0.23 mV between the inputs at the bench codes, and the operating point
   converges again.

cal_comparator offset and hysteresis
   The comparator tripped the wrong way at +0.2 to +4 mV with no mismatch. Its NOR latch loaded the
   two StrongARM outputs differently depending on its state. Equal inverters now buffer both outputs
   into a NAND latch. The 3-sigma offset was then 11.2 mV at its input, and the cross pairs went to
   128 fins to reach 9.1 mV.

demux odd-phase capture
   The data of the slicer that decides on the falling edge of ck went through an open latch, so its
   arrival followed the slicer delay (up to 45 ps) and the first-rank setup fell to 9.5 ps at
   ss_hot, with errors. A latch clocked on ck (the phase latch) now sets the arrival, and the demux
   takes the 8 GHz clocks as ports.

Logic
~~~~~

offset_cal midpoint rounding
   Where both chopper phases end on the same coarse code, the midpoint of their fine codes falls
   halfway between two codes. Rounding it down left every channel about 0.5 LSB low (the runner's
   test residuals averaged -0.53 LSB). The midpoint now rounds half to even, and the same residuals
   average +0.21 LSB.

PRBS blocks in Icarus
   d2d_logic at 16 lanes took 35 to 42 CPU seconds in Icarus for 15,800 core cycles of the hold,
   against about 2 for its 17 offset_cal channels, because prbs_gen and prbs_check advanced 32 bits in
   a loop of single steps every core cycle, even in the hold. They now advance in a few wide XOR
   steps with the same outputs every cycle (simulated side by side over 25,000 cycles a scenario
   and proven equal by Yosys's equivalence check), and 15,800 core cycles of the hold now take 6 to
   9 CPU seconds.

Benches and tools
~~~~~~~~~~~~~~~~~

corner parameters in decks
   A deck run by signoff gets the corner's header first and its own lines after, and ngspice keeps
   the last .param, so a deck that set vddio, rscale and cscale as defaults ran every corner with
   tt passives and a 0.4 V rail. Decks that signoff runs now set only cwire, and benches/sim.py
   supplies the corner after the deck as before.

DAC bench operating points
   An alter from a vector of an earlier op failed, because every op starts a new plot, and echo
   printed six digits, too coarse for a DNL. The supply is kept in a set variable, and the levels
   are printed with numdgt 10, reltol 1e-6 and vntol 1e-10.

calibration path at ss_cold
   The operating point of benches/calpath.sp failed at ss_cold (every node NaN) with the final
   comparator sizing. The deck sets rshunt to 1 Gohm, as the lane deck does with 10 Mohm.

lane deck time step
   The lane took 27 to 28 CPU minutes at tt, 18,134 time points at a 1 ps cap with about 3.3 Newton
   iterations each, and 67% of the time went into loading the device models. A 2 ps cap gave 12,101
   points and a 3 ps cap 10,639, after which the truncation error set the step. A 3 ps cap with
   reltol 3e-3 and trtol 10 gave 9,048 points and 13.8 minutes.
   With the new receive clock path and data delay the same two settings took 17.4 and 10.6 CPU
   minutes (18,133 and 8,971 points), because the old AC-coupled clock buffer was the slow part
   of both runs, so the settings alone gave 61%. ngspice's KLU solver then took the same time
   points in about three quarters of the time. With the clock driver's preamplifier the deck takes
   7.16 CPU minutes at tt against 16.3 at the first settings with the default solver (44%, commit
   4331b55).

path trip point sweeps
   DC sweeps of the path from the pad to the slicer input stopped near the trip point for several
   seeds, at the folds where the data delay's copy of the clock driver flips, even in 0.05 mV steps,
   and so did transients on trapezoidal integration. The DAC bench therefore finds each trip point on
   a slow triangle in transient with Gear integration. At the default charge tolerance (1e-14 C, far
   above the charge on these nodes) the step stayed at its cap while the copy flipped, and no later
   step converged, so some seeds stopped even under a 0.05 ns cap. With chgtol=1e-19 and trtol=0.3
   the step falls to 0.2 to 1.2 ps across the flip, and every seed passes the first time at a 1 ns
   cap at the four corners, in about 2 CPU minutes a corner (``benches/dac.py`` on the circuits of
   commit 88b552b). The crossings agree with those at the tighter caps within 2.4 uV.

kit buffers and flip-flops
   The kit's extracted netlists of buffers and flip-flops carry 10 micro-ohm resistors. A BUFx2
   driving a latch cost about 20 Newton iterations a time point, so the benches drive blocks through
   kit inverters fed with inverted patterns. The flip-flops stay, as the load of the received word.

lane operating point
   The lane's operating point failed at tt, and at ss_cold and ff_cold even with 1 Gohm from every
   node to ground (rshunt), with or without the kit flip-flops, and also when started from a solved
   operating point. At 0 C the leakage of the off devices in latches and extracted kit cells is too
   small to fix their nodes. The lane deck sets rshunt to 10 Mohm, which converges at every corner
   in about a minute. It adds about 0.07 uA a node and moves the highest-impedance nodes (the
   anti-aliasing filter and the clock buffer's self-bias) by under 1%. At tt the eye moved from
   191.3 to 190.3 mV and the energy from 0.123 to 0.126 pJ/bit against a run with 1 Gohm.

lane operating point in the hold
   With the data limited to full swing, the data path rests at its trip point in the mid-level
   hold, and the slicer that evaluates there sees no input. The operating point then failed at one
   corner or another, in every arrangement of the driver copy's outputs and of the filter's input
   that was tried, and also with a node set on that slicer's latch. rshunt at 1 Mohm converged but
   held the divider and the kit flip-flops' internal nodes off the rails (the word clock peaked at
   0.565 V and the flip-flops stopped), so it was dropped. Starting both transmit drivers from a
   driven level converged but left the clock gate half open after the hold (ck parked, ckb
   toggling). The transmitter's forwarded-clock predrivers now take their own hold input
   (mid_clock), and the lane bench lets the data driver hold its first bit for 0.2 ns before it
   joins the hold, so the operating point is taken with every decision made while the clock pads
   rest at the hold level from the start.

slicer aperture with full-swing data
   The aperture sweep first found no step at the slicer input: the data now pass the driver copy,
   which takes about 23 ps at tt and passes no pulse much shorter than a UI. The aperture bench
   measures the driver's delay in its timing run, places each step by it, gives every slot a whole
   clock period, and toggles the data a few times before the first step so the copy is settled.

kit cell conversion
   Every deck naming a kit cell failed with "could not find a valid modelname". The conversion to
   N devices turned blank lines into a bare N card, because an empty string is a member of any
   string in Python. The conversion now checks that the line has a first character.

bench runner and .end
   A bench that ended in .end cut off the corner header appended after it. The runner now drops a
   deck's .end before it appends the header.

channel fit
   The first fit gave NaN because zero-valued skin cells divided 0 by 0. Cells that come out zero
   are dropped.

channel pulse check
   The ladder's pulse peak came 5.1 ps off the continuous line, because 18 sections round the flat
   top of the pulse. The test compares tightly with an FFT of the netlist's own .ac, and with a
   stated wider tolerance against the continuous line.

measurement tests
   A first set of deliberate faults in the measurement code was run against the tests, and two were
   missed (current outside the energy window, and errors capped at one). Tests for both were added.

offset bench decisions
   The comparator and slicer trips are found by binary searches of single decisions, each an
   operating point and one clock edge. At ss_cold seed amber's comparator in its crossed chopper
   phase stood past the first search range of +-24 mV, so the comparator's range went to +-64 mV
   with a tenth step. The wider range then left source stepping without an operating point for
   seed harbor at ss_cold, so a decision deck that stops on a time step too small is rerun with the
   step cap halved and gmin stepping back on.
