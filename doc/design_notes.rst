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

spine wire at the doubled load
   ``make wireload`` doubled cwire, the local load of every net, but the clock spine's 32 capacitors
   of 6.25 fF, its 60 fF run wire, the local buffers' stubs and the data delay's copy of them carried
   no wire factor, and the spine's tap had no stub at all, so the doubled run left the longest wires
   of the lane at their normal load (finding 30). Every wire capacitor now scales with wirefactor,
   cwire over 0.15 fF, set once in its subcircuit, so the one setting doubles every wire. Capacitors
   that hold both were split: a local buffer's 1.4 fF became its 32-fin preamplifier gate (1.12 fF,
   device) and a 0.28 fF stub (wire), and tap 4 gained its own stub. A capacitor that is no wire is
   marked device in its comment, and ``tests/test_capacitors.py`` fails on any capacitor of
   circuits/*.sp that is neither, or both; ``make wireload`` fails on the same check.

data delay bandwidth at the doubled wire load
   With the spine and the data delay's copy of it at twice their wire, the copy's near node (600 ohm
   on 22 fF) narrowed the tap eye at ss_hot to 107.4 mV and 0.448 UI, and the sampling offset went to
   -0.115 UI. The copy's two slow nodes carried the data while still linear, so their poles added to
   the channel's and the amplifier's jitter. A limiting stage now sits ahead of the spine copy
   and the first stage's capacitor is gone, so only a step near full swing meets the slow node (Data
   delay bandwidth).

data delay operating point at tt and ff_cold
   With the new limiting stage on 1 kohm loads (gain 1.8 at ss_hot) the lane found no operating point
   at tt and ff_cold (gmin and source stepping and the transient operating point all failed), while
   the first cut's data delay in the same deck converged. The stage's loads went to 800 ohm, and the
   operating point converges again at both corners.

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

offset_cal tracking step rate
   offset_cal moved the fine code on every tracking window (2.176 us). With the data path's gain
   taken from a transistor transient rather than its DC transfer, K LSB at ss_hot is about 0.55 and
   the sampled loop's corner, -ln(1 - K LSB) / (2 pi T), about 58.6 kHz, past the 55 kHz limit (an
   estimate in the plan, Offset calibration, not a run of the model). A longer window does not help,
   because it sharpens the vote and raises K by about sqrt(2). offset_cal now steps only on two
   agreeing votes of a non-overlapping pair of windows, which doubles T and brings the estimate to
   about 29 kHz. On the model's DC gain the logic bench's tracking_corner case measured K 0.710 per
   mV a window and a small-gain corner of 22.8 kHz at an LSB of 0.44 mV before, and K 0.818 per mV a
   pair and a sampled-loop corner of 16.3 kHz after (work-tree runs of 2026-12-21).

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

Data delay bandwidth
--------------------

The data delay copies the receive clock path from the replica amplifier to ck, so the slicers see
the data limited to full swing as late as they see ck, and the sampling instant follows process,
supply and temperature. Its first cut copied the path stage for stage: half of the shared first
stage with a capacitor for the rest of the spine driver's gate (1 kohm on 6.7 fF and the driver's
64 fins, about 15 ps at ss_hot), an eighth of the spine driver (600 ohm) and an RC copy of the spine
(12 fF, 800 ohm, 1.6 fF). Both slow nodes carried the data while still linear, and a linear pole adds
its own jitter to the channel's and the amplifier's. With the spine and its copy at twice their wire
the copy's near node went to 22 fF, and a lane at ss_hot gave a tap eye of 107.4 mV and 0.448 UI
from an amplifier eye of 156.8 mV and 0.712 UI.

The clock path has the same slow node, the spine, but a clock carries no pattern. A data edge that
reaches an RC already near full swing is only delayed: behind a 30 ps pole a bit after a long run
crosses about 4 ps (0.06 UI) early, where a linear chain of the same poles spreads the crossings by
much more. We therefore kept the copy's delay and moved it behind gain.

first stage
   Unchanged at its input: a 48-fin pair on 250 ohm, half of the shared first stage, with the other
   half and the clock detector's pair copied as gate capacitors, so the data amplifier still sees the
   replica's load. The capacitor for the rest of the spine driver's gate is gone, so the node (1 kohm
   on the next stage's gate) settles in about 5 ps at ss_hot. Gain 1.8 at ss_hot.

limiting stage (new)
   The first stage's pair and tail (48 fins, 250 ohm) on 800 ohm loads, gain about 1.5 at ss_hot. Its
   input sits at the first stage's output common mode, and together the two stages lift the
   amplifier's eye about 2.7 times at the spine driver copy's input, so the spine copy's RC sees
   steps near the driver's full swing. 48 fins give 6.1 mV sigma of pair offset, 2.3 mV at the pad
   behind the first stage and the amplifier, and a smaller pair would be the path's largest term
   after the amplifier. With 1 kohm loads (gain 1.8) the lane found no operating point at tt and
   ff_cold. The stage adds about 0.6 mA at tt.

spine driver and spine copy
   The eighth of the spine driver (64 fins, 600 ohm) and the 800 ohm of the spine copy stay. The
   capacitors are split into wire shares, which carry wirefactor, and a device share. An eighth of
   the spine's near share of wire would be 9.9 fF and of its 25 fF to tap 4 3.1 fF. A data edge on an
   RC moves with the wire by more than the 8 GHz clock's phase delay does (the replica-to-tap delay
   grows by 5.5 ps at ss_hot when the wire doubles), so the wire shares are 0.73 of those eighths,
   7.2 and 2.3 fF. The mean sampling offset of both slicers then moves by 0.005 UI or less between the loads
   at both slow corners, and the worse slicer's, measured on its own edge in ``make wireload``, by
   0.015 UI. The device share, 6.6 fF, is an eighth of the 15 other local buffers' preamplifier gates
   (2.1 fF) and 4.5 fF that puts the copy's delay on the clock path's with the limiting stage in.

clock driver copy
   Unchanged, the same driver as this bit's ck with its enables tied on and its outputs crossed.

``benches/data_delay.py`` sets the receive data path against the receive clock path in about
2.5 CPU minutes a run. Its sampling offset is the lane's less a constant of each corner, measured
on the first cut, and it prints the offset on the lane's scale as well. The attempts, in work-tree
runs of 2026-12-21 (the first two in an earlier form of the same deck):

.. list-table::
   :header-rows: 1

   * - Design
     - Corner and load
     - Tap eye (mV, UI)
     - Slicer-input eye width (UI)
     - Sampling offset, lane scale (UI)
   * - first cut
     - ss_hot, normal
     - 299.3, 0.704
     - 0.768
     - -0.059
   * - 1: limiting stage on 1 kohm, whole eighths of wire, 2 fF device share
     - ss_hot, normal and doubled
     - 480.0, 0.736 and 323.8, 0.624
     - 0.768 and 0.688
     - -0.011 and -0.044
   * - 2: as 1 with 0.73 of the eighths, 4.6 fF device share
     - ss_hot, normal and doubled
     - 496.1, 0.744 and 380.9, 0.672
     - 0.768 and 0.728
     - +0.013 and +0.008
   * - 3: as 2 with the limiting stage on 800 ohm
     - ss_hot, normal and doubled
     - 456.6, 0.760 and 355.8, 0.696
     - 0.784 and 0.752
     - +0.029 and +0.028
   * - 4 (taken): as 3 with a 6.6 fF device share
     - ss_hot doubled, tt and ff_cold normal
     - 340.9, 0.688; 780.0, 0.888; 881.6, 0.856
     - 0.744, 0.880, 0.888
     - +0.016, +0.044, +0.057

Attempt 2 met every target in the lane at the slow corners (below) but found no operating point at
tt and ff_cold. Attempt 3's offsets stood about 0.02 UI later than attempt 2's, which would have put
tt and ff_cold near +0.08 UI in the lane, so attempt 4 moved them back by the device share.

Lane runs (``benches/lane.py``, work-tree runs of 2026-12-21; attempt 2 on commit 2be26e9, attempt
4 on commit 60c4321, the doubled load with BOWTRIM_CWIRE=0.30f). Every run compared 128 bits
without an error. The sampling offsets of these runs are the mean over both slicers, the lane
bench's measure before each slicer was measured on its own edge.

.. list-table::
   :header-rows: 1

   * - Design, corner, load
     - Tap eye (mV, UI)
     - Slicer-input eye (mV, UI)
     - Sampling offset (UI)
     - Energy (pJ/bit)
   * - 2, ss_hot, normal and doubled
     - 448.1, 0.728 and 277.4, 0.592
     - 1291.4, 0.776 and 1276.1, 0.680
     - +0.026 and +0.031
     - 0.245 and 0.248
   * - 2, ss_cold, normal and doubled
     - 662.9, 0.776 and 480.4, 0.672
     - 1308.7, 0.816 and 1295.4, 0.728
     - +0.027 and +0.006
     - 0.237 and 0.242
   * - 4, ss_hot, normal and doubled
     - 394.8, 0.728 and 247.3, 0.576
     - 1292.5, 0.784 and 1278.2, 0.696
     - +0.022 and +0.039
     - 0.247 and 0.251
   * - 4, ss_cold, normal and doubled
     - 662.8, 0.776 and 484.5, 0.680
     - 1308.5, 0.824 and 1297.2, 0.744
     - +0.023 and +0.006
     - 0.240 and 0.244
   * - 4, tt, normal
     - 782.6, 0.864
     - 1384.6, 0.880
     - +0.048
     - 0.334
   * - 4, ff_cold, normal
     - 890.3, 0.896
     - 1478.4, 0.896
     - +0.061
     - 0.472

The first cut gave +0.020, -0.059, -0.029 and +0.053 UI of sampling offset at tt, ss_hot, ss_cold
and ff_cold and 0.308 pJ/bit at tt. The doubled load cuts the tap eye width at ss_hot most, to
0.576 UI, 0.026 UI above the 0.55 UI target. The data delay bench put it at 0.688 UI, so at the
doubled load the bench reads the tap eye about 0.1 UI wide of the lane.

From ss_cold to ss_hot the sampling offset moves by 0.001 UI at the normal load and 0.033 UI at
the doubled load. The DAC bench at ss_hot (17 named seeds, attempt 4, commit 60c4321) gives a trim
margin of 14.5 mV and a path hysteresis of 0.53 mV at most, against 12.1 and 0.8 mV before, since
the clock driver copy's latch now sits behind one more stage of gain. The path's sigma is 8.8 mV
(9.4 mV before). The amplifier bench at ss_hot gives gain 1.95 and 13.1 GHz (13.3 GHz with the first
cut, whose slower first-stage node put less Miller charge on the amplifier output).

Serializer phase margin
-----------------------

The transmit clocks come from the bench, so their phases against the word launch are part of the
design. The serializer bench sets them (phase2, phase4, phase8 and phasef) and the lane bench copies
them (CK2_DELAY, CK4_DELAY, CK8_DELAY, and CKF_EXTRA for the forwarded clock).

ser_final takes even and odd into latches that are open while ck8 is high and close on its falling
edge. The 4 GHz stages switch a clock-to-output delay after each edge of ck4, so even and odd change
every 125 ps. The falling edge of ck8 must come at least the latch's setup time after one of those
changes and no later than its hold time after the next. The setup time is long at the slow corners
(about 38 ps at ss_hot), because a new level must pass the 2-fin clocked inverter and then the
inverter behind it before the keeper holds it. The hold time is negative (about -12 ps at ff_cold),
because the input inverter delays the next bit by more than the latch takes to close.

Failure at the doubled wire load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With phase8 at 87.5 ps, ck8 fell 49 ps after the 4 GHz data at ss_hot, about 11 ps more than the
latch needs. Doubling every wire load delays the 2 GHz and 4 GHz stages by about 7 ps but ck8 by only
2 ps, and it slows the latch as well. The data then arrived 42.5 ps before the edge. The latch node
started to flip, the keeper pulled it back when ck8 fell, and q lost 3 of its 25 transitions in the
compared words. In the lane this stopped the run at ss_hot at its alignment.

Passing windows
~~~~~~~~~~~~~~~

We swept phase8 in copies of the serializer bench at the four corners and both wire loads, with
phase2 at 375 ps, phase4 at 75 ps and phasef at phase8 + 31.25 ps. q follows ck8, so the bench's
nominal time of the first compared bit moved with phase8, which keeps its edge search on the bit
boundaries. A phase passes when the bench's own measurement finds every transition of q and no bit
differs at the bit centres. Each edge was bisected to 1.5 ps, and the table gives the last passing
phase on each side and the distance from a phase to those two edges. The copies capped the time step
at 1 ps, which halves their CPU time. At ss_hot with the old phases that moved jitter_pp_ps by
0.001 ps and clock_skew_ps by 0.003 ps against the bench as written.

.. list-table:: phase8 windows (ps)
   :header-rows: 1

   * - Corner
     - Wire load
     - Lowest
     - Highest
     - Width
     - Margins at 87.5
     - Margins at 117
   * - tt
     - 0.15 fF
     - 56.1
     - 163.6
     - 107.5
     - 31.4, 76.1
     - 60.9, 46.6
   * - tt
     - 0.30 fF
     - 66.5
     - 168.7
     - 102.2
     - 21.0, 81.2
     - 50.5, 51.7
   * - ss_hot
     - 0.15 fF
     - 76.4
     - 171.7
     - 95.3
     - 11.1, 84.2
     - 40.6, 54.7
   * - ss_hot
     - 0.30 fF
     - 94.5
     - 173.5
     - 79.0
     - fails
     - 22.5, 56.5
   * - ss_cold
     - 0.15 fF
     - 70.1
     - 171.1
     - 101.0
     - 17.4, 83.6
     - 46.9, 54.1
   * - ss_cold
     - 0.30 fF
     - 84.0
     - 175.6
     - 91.6
     - 3.5, 88.1
     - 33.0, 58.6
   * - ff_cold
     - 0.15 fF
     - 44.9
     - 157.5
     - 112.6
     - 42.6, 70.0
     - 72.1, 40.5
   * - ff_cold
     - 0.30 fF
     - 51.3
     - 160.9
     - 109.6
     - 36.2, 73.4
     - 65.7, 43.9

The low edge is soft. At ss_hot the bench still passes at 76.4 ps, but the peak-to-peak jitter of q
grows from 6.4 ps at 87.5 ps to 8.0 ps at 77.9 ps and 23.1 ps at 76.4 ps. The high edge is abrupt,
because the latch takes the next bit cleanly and q simply misses a transition.

The 2 GHz stages switch about 20 ps after each edge of ck2. Each 4 GHz stage passes its d0 input
while ck4 is low and latches d1 when ck4 rises, so the 2 GHz outputs must change while ck4 is high.
Too early and the d1 latch takes the new bit. Too late and even and odd leave after their d0 input
rather than after ck4, which eats into the final stage's setup. We swept phase2 with phase4 at 75 ps
and phase8 at 117 ps, to 3 ps, at ss_hot and ff_cold. At tt and ss_cold phase2 was run at 375 ps
only (both loads pass), so their windows are not measured.

.. list-table:: phase2 windows with phase4 at 75 ps and phase8 at 117 ps (ps)
   :header-rows: 1

   * - Corner
     - Wire load
     - Lowest
     - Highest
     - Margins at 375
   * - ss_hot
     - 0.15 fF
     - 293.0
     - 460.0
     - 82.0, 85.0
   * - ss_hot
     - 0.30 fF
     - 284.0
     - 432.1
     - 91.0, 57.1
   * - ff_cold
     - 0.15 fF
     - 306.3
     - 496.3
     - 68.7, 121.3
   * - ff_cold
     - 0.30 fF
     - 303.1
     - 496.8
     - 71.9, 121.8

Chosen phases
~~~~~~~~~~~~~

phase8 is now 117 ps, the middle of the window that the four corners share at the normal load
(76.4 to 157.5 ps). The low side is set by setup at ss_hot and the high side by hold at ff_cold, and
each is about 40 ps away. With the doubled load 117 ps stays inside every window, at least 22.5 ps
from the low edge at ss_hot. phasef stays 31.25 ps (0.5 UI) after phase8, so the forwarded clock is
still launched in quadrature with the data. In the lane bench only CK8_DELAY changed, and the
forwarded clock's first edge (HOLD_END + CK8_DELAY + CKF_EXTRA) follows it. The serializer bench's
nominal first-bit time moved by the same 29.5 ps (903.7 to 933.2 ps).

phase2 and phase4 stay at 375 and 75 ps. The phase2 windows measured at the normal load share 306.3
to 460.0 ps (centre 383 ps), and those at the doubled load share 303.1 to 432.1 ps (centre 368 ps).
375 ps lies between the two centres and at least 57 ps from every edge measured, so a move to 383 ps
would gain 8 ps at the normal load and lose as much at ss_hot with the doubled load. The slicer
benches take no transmit phase and did not change.

Verification
~~~~~~~~~~~~

The serializer bench as written, with phase8 at 117 ps, passes at every corner and load.

.. list-table:: Serializer bench at phase8 = 117 ps
   :header-rows: 1

   * - Corner
     - Wire load
     - bit_errors
     - jitter_pp_ps
     - clock_skew_ps
   * - tt
     - 0.15 fF
     - 0
     - 3.88
     - -0.81
   * - tt
     - 0.30 fF
     - 0
     - 4.89
     - -1.11
   * - ss_hot
     - 0.15 fF
     - 0
     - 6.43
     - -1.22
   * - ss_hot
     - 0.30 fF
     - 0
     - 8.31
     - -1.77
   * - ss_cold
     - 0.15 fF
     - 0
     - 5.56
     - -1.05
   * - ss_cold
     - 0.30 fF
     - 0
     - 7.11
     - -1.50
   * - ff_cold
     - 0.15 fF
     - 0
     - 2.83
     - -0.57
   * - ff_cold
     - 0.30 fF
     - 0
     - 3.44
     - -0.74

The lane at ss_hot now makes no errors at either load. The first column is the normal-load run of
``make wireload`` with the old phases.

.. list-table:: Lane at ss_hot
   :header-rows: 1

   * - Figure
     - 87.5 ps, 0.15 fF
     - 117 ps, 0.15 fF
     - 117 ps, 0.30 fF
   * - PRBS7 bits compared
     - 128
     - 128
     - 128
   * - Bit errors
     - 0
     - 0
     - 0
   * - Eye height at the slicer input (mV)
     - 1293.9
     - 1291.5
     - 1286.8
   * - Eye width at the slicer input (UI)
     - 0.824
     - 0.784
     - 0.728
   * - Eye height at the data delay's tap (mV)
     - 255.1
     - 251.9
     - 215.6
   * - Eye width at the data delay's tap (UI)
     - 0.704
     - 0.696
     - 0.608
   * - Eye height at the amplifier outputs (mV)
     - 165.9
     - 165.5
     - 156.8
   * - Eye width at the amplifier outputs (UI)
     - 0.784
     - 0.784
     - 0.712
   * - Sampling offset (UI)
     - -0.058
     - -0.059
     - -0.070
   * - Lane energy (pJ/bit)
     - 0.227
     - 0.227
     - 0.230
   * - Model eye error (%)
     - 4.11
     - 4.40
     - 9.21

At the normal load the eye width at the slicer input fell by 0.04 UI. The neighbours' sources are
timed from the end of the hold and not from the transmit clocks, so the victim's edges moved 29.5 ps
against theirs. No run has checked whether that is the cause. The alignment also found 6 mismatches
on the prefix instead of 3, with three other shifts within one mismatch there, and chose its shift
by the whole stream.

Runs
~~~~

Every run below was made on 2026-12-21 while the tree moved from commit 4763f64 to 9e18f5a. None of
those commits changed a circuit, the serializer or lane bench, or the runner functions, so all of
them simulated the same netlists. The phase changes above were not yet committed for the checks.

The phase sweeps were copies of the serializer bench with the phase line and the first-bit time
changed, each run by ngspice through the project's runner functions. The script that wrote and
bisected them is not part of the project. The 128 sweep runs took under 180 CPU minutes (their wall
time, single-threaded on a shared machine).

The checks were these commands:

* ``.venv/bin/python benches/sim.py benches/serializer.sp --corner CORNER`` and the same with
  ``--cwire 0.30f``, at the four corners (14.5 CPU minutes for the eight);
* ``signoff sim signoff/lane.toml lane --corner ss_hot --out build/serializer_work/lane_ss_hot_normal``
  (15.7 CPU minutes as the bench prints it);
* ``BOWTRIM_CWIRE=0.30f signoff sim signoff/lane.toml lane --corner ss_hot --out
  build/serializer_work/lane_ss_hot_doubled`` (15.2 CPU minutes).

Tracking loop gain
------------------

In mission the offset loop tracks on PRBS data. offset_cal takes its decisions as in calibration
and moves the fine code one LSB after two agreeing decisions, taken in pairs that do not overlap.
If p is the chance of a high decision at a residual offset x and q = 1 - p, the expected step per
pair is LSB (p^2 - q^2) = LSB (p - q) = LSB K x, with K the slope of the mean decision against the
offset. The loop is then a sampled first-order loop with gain K LSB a step and a step every two
decisions (Ts = 2 x 2.176 us), and its corner is

.. math::

   f = \frac{-\ln(1 - K \cdot LSB)}{2 \pi T_s}

which is the corner of the continuous pole that decays as fast as the residual offset does, by
(1 - K LSB) a step. It lies 12% above the small-gain form K LSB / (2 pi Ts) at K LSB = 0.2 and 28%
above it at 0.4. The model reports the corner at most at the Nyquist rate of the steps, 1 / (2 Ts) or
114.9 kHz, which the formula reaches at K LSB = 0.957. A loop with K LSB of 1 or more overshoots at
every step and has no -3 dB point below that rate, so the figure there is the rate itself and
reads as a lower bound. It is never a NaN, and every such loop fails the 55 kHz row.

The model bench prints tracking_corner_khz with a step every two decisions (the row's figure) and,
for the record, tracking_corner_single_khz with a step every decision. K comes from the model's
plant (benches/lane.py, tracking_gain), which takes two figures of the path on PRBS data: the data
gain, the mean of the filtered slicer input per volt of residual offset, and the ripple, the rms of
the filtered level at the core clock.

Data gain from the DC transfer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model passed its pad waveform through the path's DC transfer, which has a gain above
20,000 and clips like an ideal limiter. The mean of a limited waveform moves only through the time
the waveform spends beside the trip point. The transistor path is band-limited by the amplifier's
pole and the data delay's stages, so a small offset moves its output over a wider part of every
edge, and the mean moves about 1.5 times as far. K was low by the same factor.

The model bench now takes both figures from a short transient of the path (bowtrim/characterise.py,
tracking_run):

* Two copies of the path, each with its own reference and both DACs at the reference codes, the
  amplifier, the data delay, both slicers parked as in the DAC bench (one in reset, one
  evaluating) and the filter. Each copy is driven through the hold's 25 ohm.
* The pad waveform is the model's at the corner: the lane's PRBS7 victim pattern built from the
  driver's edges through the channel, plus both neighbours' crosstalk. Its mean over the measured
  period sits on the path's trip point, and the copies see it 2 mV below and 2 mV above.
* The run lasts 48 bits of lead and one whole PRBS7 period (10.9 ns), with Gear and a 5 ps step cap.
* The data gain is the difference of the two copies' mean slicer input over the period, divided by
  4 mV. The filter is linear with unity DC gain, so this mean is the filtered mean.
* For the ripple, the mean of the two copies' slicer input over each UI is tabulated against the
  six bits about the path's latency (the lag at which the level follows the bits best, 3 UI at tt
  and 4 at ss_hot). The table is looked up along 2^20 bits of PRBS31, passed through the model's
  filter at its measured corner, and read at the core clock.

The pad is a B source with the pwl function of time. A PWL source put a breakpoint on each of its
points, and the step cut after every breakpoint took 4.1 times the CPU time for a gain 0.6% away.
The KLU solver lost the operating point on the fine DAC fault at tt, so the deck keeps the default
solver. In work-tree runs of 2026-12-21 at tt, the slope was the same within 0.3% for copies at
(-5, -1), (-2, +2) and (-4, +4) mV, and the first and second periods of a longer run gave gains
0.9% apart.

The path's mean crosses zero 1.1 to 6.2 mV below the DC trip point (tracking_zero_mv, table
below). PRBS7's extra one accounts for 1.1 to 1.9 mV of that (the path's swing over 127, divided by
the data gain), so on balanced data the loop would settle about 3 mV below the DC trip point at tt
and ss_cold, 4.3 mV at ff_cold and on it at ss_hot. The model does not carry that shift.

.. list-table:: Tracking loop on the model bench, work-tree runs of 2026-12-21
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Data gain, transistor transient (V/V)
     - 3.508
     - 4.675
     - 4.273
     - 3.008
   * - Data gain, DC transfer on PRBS31 (V/V)
     - 2.326
     - 3.227
     - 2.626
     - 2.288
   * - Ratio
     - 1.509
     - 1.449
     - 1.627
     - 1.315
   * - Ripple, transistor / DC transfer (mV rms)
     - 43.8 / 44.5
     - 34.9 / 35.1
     - 35.2 / 35.3
     - 56.9 / 58.8
   * - Zero of the mean against the DC trip point (mV)
     - -4.64
     - -1.14
     - -4.52
     - -6.20
   * - K (per mV)
     - 0.773
     - 1.053
     - 0.957
     - 0.650
   * - K LSB, with the largest fine LSB
     - 0.309
     - 0.399
     - 0.364
     - 0.273
   * - Tracking corner, a step every two decisions (kHz)
     - 13.53
     - 18.64
     - 16.52
     - 11.67
   * - Tracking corner, a step every decision (kHz)
     - 27.05
     - 37.27
     - 33.05
     - 23.35

The four runs were ``.venv/bin/python benches/lane.py --model --corner CORNER --folder
build/model_CORNER``, two at a time. The bench printed 2.69, 2.70, 2.48 and 2.38 CPU minutes while
the machine carried 8 to 11 runs on 8 cores. The tracking transient alone, rerun by ngspice on the
bench's deck, took 0.31 CPU minutes at tt and 0.29 at ss_hot at a load of about 8.

The fine DAC fault (tests/faults/fine_dac_unit.patch) on a copy of the work tree, run by the same
command at tt, gave a fine LSB of 2.33 mV, a data gain of 3.560 and K of 0.783 per mV, so K LSB is
1.83 and tracking_corner_khz is the bound of 114.89 kHz, against the row's 55.

Timing margin at the tap
------------------------

The lane decides at the data delay's tap, the input of its copy of the clock driver, because the copy
limits the data to full swing before the slicers. The model's bathtub and timing margin are
therefore taken at the tap, not at the amplifier output, which stays the node where the model's eye
height is compared with the transistors'.

Tap transfer
~~~~~~~~~~~~

The model carries the data delay from the amplifier output to the tap as a static curve g and poles
P (``model.TapPath`` and ``model.tap_wave``). The first stage and the spine driver compress, so a gain
and poles alone would overstate the tap's swing. Both come from one deck at the corner
(``characterise.tap_deck``), with the amplifier driving the data delay, the slicers and the filter
as in the receiver and the trim at the reference codes:

* a DC sweep of the pad in 1 mV steps gives g, the tap differential against the amplifier's
  differential output;
* a 30-bit pad pattern between the corner's pad levels gives the transient from which the poles are
  fitted, once with g ahead of the poles and once behind them, and the order with the smaller rms
  error is kept.

The deck probes only the block's ports and its nodes tap_p and tap_n. At ss_hot the fit gives two
equal poles of 14.9 ps with g ahead of them, at 2.40% rms of the tap's swing against 2.52% for the
other order. Its ngspice run costs about 0.15 CPU minutes a corner (0.153 at ss_hot, measured under
a load of about 9 on 8 cores).

Threshold, noise and sampling instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim codes move the reference, so the decision sits at the tap level that the pad at the path's
trip point (trip_v, at the reference codes) gives through the amplifier and g. The model's wave is
computed at the logic's codes, so the residual offset after trim and the hold error are carried by
the wave and the threshold together, about the pad residual times the gain from pad to tap. The
1 mV rms of input noise is referred to the tap by that gain at the threshold (5.6 at ss_hot).

The margin about a sampling instant is twice the open part of the 1e-12 bathtub on the instant's
shorter side, for the worse of the two slicers, and both sides of each slicer are printed as well
(``model_tap_fall_early_ui`` and so on). We double the shorter side because an instant away from the
centre can only lose that much to a slip of the clock before the rate passes 1e-12, and for an
instant at the centre the figure is the bathtub's opening.

Each instant is the tap eye's centre plus that slicer's sampling offset from the eye centre at the
slicer input, which lies one local driver behind the tap. The lane bench uses the offsets that the
lane measures for each slicer, or their mean for both when only the mean is printed, and says which.
The model has no clock path of its own yet, so the model bench takes the offsets of the lane runs in
the clean-clone run on commit 172476c: at ss_hot −0.090 UI for the slicer on the falling edge of ck
and −0.027 UI for the other (the design review, finding 31), and the mean of both at the other
corners. An estimate of each instant from block simulations of the clock path is still open.

Results at ss_hot
~~~~~~~~~~~~~~~~~

The lane bench at ss_hot (work-tree run of 2026-12-21 on commit 9ce3292) compares the model's
bathtub with one on the transistor tap waveform, with the same threshold, jitter and noise, over the
same 128 compared bits. The lane printed only the mean sampling offset (−0.0587 UI), so both slicers
sat there. The row of each slicer's own instant was read from the run's bathtub.dat with the
offsets moved to −0.090 and −0.027 UI, not printed by the bench. The run took 19.6 CPU minutes under
a load of about 9 on 8 cores, and an earlier run of the same bench, which printed two figures fewer,
gave the same figures.

.. list-table:: Timing margin at the tap, ss_hot (UI)
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Opening of the bathtub at 1e-12
     - 0.504
     - 0.448
   * - Margin about the mean sampling instant
     - 0.387
     - 0.331
   * - Margin about each slicer's instant (finding 31's offsets on the same bathtubs)
     - 0.323
     - 0.267
   * - Eye width at the tap
     - 0.760
     - 0.696
   * - Eye height at the tap (mV)
     - 257.1
     - 251.9

The model section of the same run, like the model bench at ss_hot, gives timing_margin_ui = 0.340
with those offsets. It differs from the 0.323 above by one sample of the eye centre (0.008 UI a
side), because the two steps align the model's tap on different windows. The model is 0.056 UI
optimistic, and most of that lies ahead of the tap: its eye at the amplifier output is 0.832 UI wide
against 0.784 on the transistors. With each slicer on its own instant the transistor margin falls
below the 0.3 UI stretch at ss_hot, and the slicer on the falling edge of ck sets it.

Sampling offset of each slicer
------------------------------

The lane has two slicers on the same data. Xslice_fall decides as ck falls and feeds q0, q2, q4
and q6, and Xslice_rise decides as ckb falls (ck rising) and feeds q1, q3, q5 and q7. Each slicer
therefore decides every other bit, with its own clock edge and its own aperture, and it has its own
timing margin. The lane bench measures each one on its own:

* its aperture, from the aperture bench at the lane's corner, as the delay from the falling
  crossing of its own clock at vdd/2 to its effective sampling instant. The bench drives the
  slicers through the data delay's copy of the clock driver with its gate loads, with the offset
  filter on the slicer input and the receiver's ck and ckb loads, as in the lane;
* its sampling instants in the lane, the falling crossings of its own clock plus that aperture;
* its eye, over the compared bits that it decides and no others, each bit looked at from half a
  UI before its slot to half a UI after it, so that an eye longer than the window of the whole eye
  is not cut. The offset is taken from the centre of that eye.

The lane bench prints both slicers (sampling_offset_fall_ui, sampling_offset_rise_ui, their spreads
and slicer_aperture_fall_ps and slicer_aperture_rise_ps), and sampling_offset_ui is the one of
larger magnitude with its sign, which the sampling_offset row holds. Every decided bit must have
exactly one sampling instant, and an instant that lies nearest a bit of the other slicer stops the
bench, because it means a swapped clock edge.

We centre each slicer on its own bits because its errors come only from those bits. Note that a
duty-cycle error of the data alone moves both centres together, since consecutive bit centres stay
a UI apart. The centres part only where jitter or intersymbol interference differs between the
edges into even and odd bits.

The aperture sweep runs in two decks after the timing deck: a coarse pass at every fourth point
of the 0.5 ps grid over the whole range, then the grid's own points across the coarse flip with
1.5 ps (the dither limit) to spare on each side. That is 118 slot cycles against 184 for the
single full deck.

sampling offset as a mean of both slicers
   The lane bench took the offset as the mean over every edge of ck with the mean of both
   apertures, so the slicer on the falling edge hid behind the other (design review, finding 31).
   The bench now measures each slicer on its own edges and aperture and holds the worse.

fine aperture pass placed by measured delays
   The first fine pass never flipped at ss_hot. Its points were placed by the coarse pass's measured
   delays (step crossing at the slicer input after the clock crossing), which lie about 3 ps before
   the source offsets that the slots are scheduled by. The fine pass now takes the coarse slots'
   source offsets.

fine aperture pass one point wide
   With one spare point on each side, the rising-step sweep of the slicer on ckb did not flip in the
   fine deck at ss_hot: a coarse decision 6.28 ps after the crossing had gone late while fine
   decisions at 6.21 and 6.76 ps went early. A decision within a few tenths of a picosecond of the
   flip can change from deck to deck, so the fine pass now reaches the dither limit past the coarse
   bracket.

Results at ss_hot
~~~~~~~~~~~~~~~~~

Work-tree runs of 2026-12-21 on commit 2d3d9fc with the changes above, on a machine loaded to 10 to
14 runs on 8 cores, so the CPU minutes are inflated. The circuits are those of that commit.

.. list-table:: Lane at ss_hot
   :header-rows: 1

   * - Figure
     - Before (mean of both slicers)
     - After (each slicer on its own)
   * - Apertures (ps)
     - 4.667, the mean of 5.33 after ck falls and 4.01 after ck rises
     - 5.304 after ck falls, 6.201 after ckb falls
   * - Slicer on the falling edge of ck (UI)
     - not printed
     - -0.0947, spread 0.0032
   * - Slicer on the rising edge of ck (UI)
     - not printed
     - -0.0308, spread 0.0042
   * - sampling_offset_ui (UI)
     - -0.0587, spread 0.0891
     - -0.0947, spread 0.0032
   * - Lane bench (CPU minutes)
     - 20.4
     - 18.5

Both runs made 0 errors in 128 bits with the same eyes and codes. The sampling_offset row holds
with 0.005 UI to spare, and the plan's 0.06 UI target is missed by the slicer on the falling edge
of ck. Measured against the centre of the whole eye, with the first run's apertures (5.33 ps from
ck and 6.48 ps from ckb), the first run's waveforms give -0.0904 and -0.0263 UI, and against each
slicer's own bits -0.0944 and -0.0263 UI: its own bits move the falling-edge slicer's centre 0.004
UI later and leave the other's in place. Adding the offset filter and the gate loads of the driver
copy to the aperture bench moved the aperture on ckb from 6.48 to 6.18 ps (full sweeps).

.. list-table:: Aperture bench at ss_hot, both decks as the lane bench builds them
   :header-rows: 1

   * - Sweep
     - On ck (ps)
     - On ckb (ps)
     - CPU minutes
   * - Full, 41 points a sweep in one deck
     - 5.333
     - 6.182
     - 5.5
   * - Coarse and fine decks
     - 5.304
     - 6.201
     - 3.8

The two agree within 0.03 ps, under the 0.25 ps that the 0.5 ps grid resolves. The runs were
``.venv/bin/python benches/lane.py --corner ss_hot`` (before and after the change) and
``.venv/bin/python -m bowtrim.aperture --corner ss_hot`` with and without ``--full``.
``signoff sim signoff/lane.toml lane --corner ss_hot`` on commit 64cddfb gave the same apertures and
offsets, with the sampling_offset row met at -0.0947 UI, in 15.4 CPU minutes at a load of about 6.

CI time of the flow and the clock presence bench
------------------------------------------------

The clean-clone sign-off run took 166.2 CPU minutes against the budget of 160, and the flow bench
took 30.2 of them against the plan's 25. The cause was the one-lane build's size (6,685 cells after
synthesis against the 2,000 to 3,000 the plan counted on), since detailed routing takes most of the
flow's time. The register block and the sequencer's timers are now sized to their use, which takes
the build to 6,391 cells after synthesis and 7,289 routed, against 7,656 (doc/flow.rst gives the
change, its proof and both runs). The routed build met every flow row, with 0 violations and hold
slack of 49.3 and 10.8 ps at the slow and fast libraries. Its run of ``flow/flow.py`` on the work
tree of 2026-12-21 took 49.5 CPU minutes on 2 threads at a load of 9 to 13 on 8 cores, so it does
not show whether the 25 CPU minutes of the plan are met. With the fault patch on a copy of that
tree, ``signoff sim signoff/lane.toml flow`` still stopped after the floorplan with derate_pct = 0
and the derate row missed (1.55 CPU minutes).

The clock presence bench ran its 17 seeds at every corner. The seeds now run only at the corners
that set the seed rows, found by running the bench once at each corner. The highest open threshold
is set at ss_cold and the smallest hysteresis at ss_hot, so both seed rows are judged at those two
corners. At tt and ff_cold the bench prints no seed figure, so a seed row asked for there is
reported as not measured and fails.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Clock detector over the 17 seeds
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Highest open threshold (mV, row limit -20 or less)
     - -49.57
     - -56.12
     - -38.26
     - -50.41
   * - Smallest hysteresis (mV, row limit 10 or more)
     - 26.15
     - 22.35
     - 23.32
     - 26.60
   * - Mean and sigma of the open threshold (mV)
     - -73.55, 13.72
     - -82.75, 14.58
     - -61.89, 13.78
     - -73.61, 13.39
   * - Bench CPU minutes, all of it / the seeds
     - 4.30 / 1.53
     - 4.27 / 1.50
     - 4.55 / 1.38
     - 3.82 / 1.66

The tt, ss_hot and ss_cold columns come from ``signoff sim signoff/lane.toml clock_presence
--corner C --out build/cp_C``, work-tree runs of 2026-12-21 on commit 2d3d9fc (the ss_cold run
already had the bench's new seed selection, which prints the same figures). The ff_cold column comes
from ``benches/clock_presence.py --corner ff_cold --seeds`` on the work tree with that change. The
machine carried a load of 9 to 13 on 8 cores during these runs, so the CPU minutes read high (the
clean-clone run gave 2.58 to 3.60 a corner). The same bench at ff_cold without its seeds took 1.94
CPU minutes (``signoff sim`` as above) against 3.82 with them, so the seeds cost about half of a
corner's run.

With the seeds at ss_hot and ss_cold only, ``signoff sim signoff/lane.toml clock_presence --out
build/cp_all_final`` on commit c83f813 met all five rows and judged the two seed rows at those
corners alone. It took 2.11, 3.42, 4.09 and 1.85 CPU minutes at tt, ss_hot, ss_cold and ff_cold,
11.5 in all, at a load of 3 to 7.
