Logic flow
==========

d2d_logic goes through the kit's stock OpenROAD flow scripts on the asap7 platform, driven by
``flow/flow.py``, which adds no step of its own to the flow. It runs the flow's makefile with
``flow/config.mk`` and our constraints in ``flow/d2d_logic.sdc``, then times the routed design
again, one library corner per OpenROAD session, and prints the figures of the ``flow`` bench.

CI flows the logic built for one data lane and the clock channel (LANES = 1, so two offset_cal
channels), because the whole 16-lane build takes hours on two threads. The 16-lane build goes
through the same script with ``make flow``, outside CI, and its state is recorded below.

Running it
----------

.. code-block:: sh

   .venv/bin/python flow/flow.py                    # one lane, the flow bench
   make flow                                        # 16 lanes, NUM_CORES=2 by default
   .venv/bin/python flow/flow.py --stop floorplan   # up to the floorplan, derate only

The work folder is ``build/flow/lanesN``, emptied at the start of every run, so no figure can come
from an earlier run. NUM_CORES (default 2) sets OpenROAD's threads. Yosys reads the SystemVerilog
itself through the flow's slang front end, with LANES passed as a top-level parameter, so no
converted Verilog is kept.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 32 20 48

   * - Variable
     - Value
     - Why
   * - CORNER
     - WC
     - synthesis maps on the slow library (the platform defaults to the fast one)
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, WC and BC NLDM lists
     - placement, clock tree and routing repair both corners
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 20 ps, 0
     - hold margin at the fast corner, where the derate already takes 5%
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30%, 0.45
     - room for the router, whose time dominates the run
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 2, 1
     - no two cells abut, so pin access analyses each cell on its own
   * - SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP
     - 1, 1
     - no repair after global routing and no last-gasp pass, to save CPU time
   * - DETAILED_ROUTE_ARGS
     - the stock arguments and ``-no_pin_access``
     - the detailed router reuses the pin access that global routing stored in the database
       instead of computing it again
   * - SKIP_REPORT_METRICS
     - 1
     - the stages' own timing reports took four CPU minutes after global routing alone, and the
       script times the routed design itself
   * - PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES
     - empty
     - no IR drop analysis in the final report, because the logic has no power budget of its own

Everything else is the platform's default. OpenROAD inserts one tie cell for every unused set or
reset pin of the asynchronous-reset flip-flops (DFFASRHQNx1 is the only such flop in the library),
which adds about 800 cells to the one-lane build.

Constraints
-----------

The SDC is in ps and fF. Clock uncertainty is 20 ps on every clock.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Clock
     - Period (ps)
     - Relation
   * - clk
     - 2000
     - core clock
   * - tx_clk
     - 500
     - from the core clock's reference at a fixed phase
   * - rx_clk
     - 500
     - receive word clock (ck2), any phase against clk

The transmit gearbox loads a core word two tx_clk edges after it changes, so paths from clk to
tx_clk get a setup multicycle of 2 (hold back to the launch edge). The receive side crosses into
clk only through the Gray FIFO, whose entries are read two synchroniser stages after their write,
and through reset and flag synchronisers. Every path between rx_clk and clk is therefore bounded
to one rx_clk period (500 ps, clock latency ignored), which keeps the skew between pointer bits
below a period, and its hold check is dropped. rst_n and clock_present are false paths into their
own synchronisers.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Ports
     - Delay (ps)
     - Against
   * - APB inputs, comparator, tx_payload
     - 600 input
     - clk rising
   * - prdata, pready, pslverr, trim codes, chop, status and core outputs
     - 600 output
     - clk rising
   * - tx_data
     - 150 output
     - tx_clk rising
   * - rx_data
     - 5 to 27 input
     - rx_clk falling (the demultiplexer's output delay)

Inputs are driven by BUFx2 and outputs carry 2 fF. The derate is 5% on both corners,
``set_timing_derate -early 0.95`` and ``-late 1.05``, on cell and net delays.

How the figures are read
------------------------

The derate is read back first, right after the floorplan, in one short OpenROAD session with the
slow library set and no wires. The script times the worst register-to-register path of each kind,
removes the derate and times the same start and end points again. Every delay on such a path is
derated, so the ratio of the two arrival times is the derate (1.05 late, 0.95 early). derate_pct is
the smaller of the late and early figures, and it is printed at once.

When no 5% derate is in force, the run stops there, because placing and routing a design timed
without on-chip variation would only give slack that means nothing. It exits with 0 all the same,
so that the missing derate shows up as a failed derate row and not as a run that could not be read.
Otherwise the flow goes on from the floorplan to the end.

After the flow's final stage the script opens ``6_final.odb`` twice, once with the slow library
set and once with the fast one, reads the SDC, propagates the clocks and extracts the wires with
the platform's OpenRCX rules. Each session prints the worst setup and hold slack with the derate
in force, and reads the derate back again in the same way. A routed derate that differs from the
floorplan's by more than 0.01% stops the script with an error.

route_violations is the detailed router's count after its last iteration, from its log. cell_count
counts every instance of the routed design except fill, decap and tap cells (FILLER*, DECAP* and
TAPCELL*), so it includes the tie cells, the clock tree and the buffers that repair inserted.
cpu_minutes is the user and system time of the script and every process it waited for.

Results
-------

The table gives two runs of the one-lane build with NUM_CORES = 2 and the settings above. The
first was run with ``signoff sim signoff/lane.toml flow --out build/flowcpu_work/sim`` on the
working tree at commit ce6b96f, at a machine load of 4.6 to 5.9 on 8 cores. The second was run
with ``.venv/bin/python flow/flow.py`` on the work tree of 2026-12-21 with the registers and timers
sized to their use (below), at a load of 9 to 13, so its CPU time reads far higher than the build
costs on a quiet machine. Its detailed routing alone took 40.8 CPU minutes against 25.3 in the
first run, although it routed fewer cells.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (one lane, routed)
     - Limit
     - ce6b96f
     - Sized registers
   * - Worst setup slack, slow library (ns)
     - 0 or more
     - 0.0894
     - 0.0932
   * - Worst hold slack, slow library (ns)
     - 0 or more
     - 0.0560
     - 0.0493
   * - Worst setup slack, fast library (ns)
     - 0 or more
     - 0.2143
     - 0.2146
   * - Worst hold slack, fast library (ns)
     - 0 or more
     - 0.0136
     - 0.0108
   * - Detailed route violations
     - 0
     - 0
     - 0
   * - Derate read back (%)
     - 5 or more
     - 5.00
     - 5.00
   * - Cells after synthesis
     - none
     - 6,685
     - 6,391
   * - Standard cells, routed (tie cells included, fill, decap and tap cells left out)
     - none
     - 7,656
     - 7,289
   * - Detailed route violations after iterations 0, 1 and 2
     - none
     - 1,354, 105, 18
     - 1,279, 98, 40
   * - CPU time on 2 threads (minutes)
     - none
     - 31.1
     - 49.5 (load 9 to 13)
   * - Wall time (minutes)
     - none
     - 18.1
     - 35.6

The RTL of commit 2d3d9fc, run the same way on 2026-12-21 at a load of 3 to 7, gave the slack,
violations and cells of the ce6b96f column to the last digit, but took 46.4 CPU minutes (38.1 in
detailed routing) and 26.3 minutes of wall time. CPU times measured on that day therefore read about
half as high again as those of the earlier run, and the 5% difference between the two builds is
smaller than these runs can resolve.

The tie cells, placement, the clock trees and repair add about 900 cells to the synthesised
netlist. The hold repair aims at 20 ps on estimated wires and leaves 10.8 to 13.6 ps at the fast
corner after routing.

CPU time
--------

Detailed routing takes most of the time, and its first three iterations reroute every net. In the
run on ce6b96f it took 25.3 CPU minutes, of which the first three iterations took 10.3, 11.4 and
2.5 and the rest 0.4. Global routing took 1.0, and everything else together 4.8 with the timing
sessions. That is above the plan's 20 CPU minutes for this build, because the plan counted on
2,000 to 3,000 cells. In the run with the sized registers the same iterations took 19.3, 16.4, 4.5
and 0.5 CPU minutes at about twice the load, so that run cannot show what the 5% fewer routed cells
saved.

Two settings cut the time without changing what is checked. Each candidate was a whole run of
``flow/flow.py`` with NUM_CORES = 2, two at a time, on the same RTL.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Settings
     - CPU (min)
     - Load
     - Global routing (CPU min)
     - Hold, fast (ps)
     - Cells
   * - as committed before (run of the script alone)
     - 34.8
     - 6 to 8
     - 3.4
     - 2.2
     - 7,554
   * - pin access reused by the detailed router
     - 36.8
     - 5 to 10
     - 3.8
     - 2.2
     - 7,554
   * - the same, hold margin 20 ps
     - 35.6
     - 5 to 8
     - 3.5
     - 14.6
     - 7,629
   * - pin access reused, padding
     - 31.4
     - 4 to 8
     - 1.0
     - 4.9
     - 7,592
   * - pin access reused, padding, hold margin 20 ps (above)
     - 31.1
     - 5 to 6
     - 1.0
     - 13.6
     - 7,656

With ``-no_pin_access`` the detailed router skips its own pin access (2.8 CPU minutes) and routes
exactly as before, with the same violation counts after every iteration (1,354, 105, 18 and 0)
and the same slack to the last digit. The run still came out slower, because its iterations ran
at a higher load. With padding, global routing's pin access took 0.6 CPU minutes instead of 3.5,
because no two cells abut. The density hardly matters otherwise. With 50% utilisation and a
placement density of 0.65 the build closed as well but took 38.8 CPU minutes (load 3 to 7).

Fewer tie cells did not pay on this library. DFFASRHQNx1 is its only flop with a reset, so a
synchronous reset trades every tie cell for a gate in front of the flop. With the register block's
writes on a synchronous reset, synthesis gave 218 more cells and 235 fewer reset flops, about the
same once the tie cells are counted, so the RTL was left as it is.

Design changes for timing and size
----------------------------------

The first runs missed setup at the slow corner in two places, and both were mended in the RTL.

- offset_cal took the midpoint of its two chopper phases straight from the last comparator sample
  of the last window, and that path missed setup by 572 ps after placement. The midpoint is now
  taken from the registered SAR codes in the next cycle, so cal_done rises one core cycle (2 ns)
  later. That path still missed by 69 ps after routing, so the arithmetic was also split into
  steps of 8 bits at most (pairs of coarse steps and a low part). A Yosys equivalence proof
  (equiv_make, equiv_simple, equiv_induct) shows that the split form gives the same codes as the
  one before it in every state.
- The Gray FIFO's overflow test converted the synchronised read pointer to binary and subtracted,
  and missed setup at 2 GHz by 53 ps after placement. It now compares the Gray pointers directly (four words ahead, the write
  pointer is the read pointer with its top two bits inverted), which gives the same flag for all
  64 pointer pairs.

Three registers lost their asynchronous reset, because nothing reads them before they are loaded:
the transmit gearbox's core word, the PRBS generator's output word and the FIFO's read word. That
removes 96 flops' tie cells from the one-lane build (1,536 at 16 lanes). The logic bench passes
all its cases with these changes, with no unknown output in the reset test.

Registers and timers sized to their use
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The register block and the sequencer carried 20 bits for every time and time-out, although the
largest reset value among them, BURST_PERIOD aside, is 50,000 cycles (100 us). These registers and the sequencer's
transmit and receive timers are now 16 bits (up to 131 us), set by TIME_BITS. BURST_PERIOD and its
timer keep 20 bits (PERIOD_BITS), because the 1 ms default of 500,000 cycles needs 19. Two
smaller changes follow LANES or the bits in use: EVENTS keeps a flop only for its nine bits with a
source (EVENTS_USED), and the index of CODES, ERRORS and LANE_STATUS is as wide as LANES needs
instead of 6 bits over 64-bit copies of the status vectors.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Synthesis of the one-lane build
     - Before
     - After
   * - Cells after synthesis
     - 6,685
     - 6,391
   * - Flops with asynchronous reset (one tie cell each after the floorplan)
     - 839
     - 777

Both counts come from the flow's own synthesis (``make synth`` with ``flow/config.mk``) on commit
2d3d9fc and on the work tree with the change, on 2026-12-21. With TIME_BITS and PERIOD_BITS set to
20, the new registers and sequencer were proven equal to those of commit 2d3d9fc at LANES = 1 and
16 by Yosys (``equiv_make``, ``equiv_simple -seq 5``, ``equiv_induct -seq 5``, after
``async2sync``), so the only change in function is the narrower range. The logic bench covers that
range: its largest write to a 16-bit register is 16,000 (HOLD_CYCLES). It passed all 17 cases with
no unknown output after reset on the work tree with the change (11.0 CPU minutes at a load of 10
to 13 on the 8-core machine, against about 4 on a quiet one).

Layout fault
------------

``tests/faults/flow_sdc_no_derate.patch`` drops the derate from the SDC, a slip that leaves every
slack looking better. Its [[fault]] entry names the derate row (``fails = "spec:flow_derate"``), so
signoff runs the flow bench on the patched copy. The script reads a derate of 0 after the floorplan,
prints derate_pct = 0.0 and stops there, and the derate row fails while the clean tree meets it.

On a copy of the working tree with the patch applied, ``signoff sim signoff/lane.toml flow --out
build/flowcpu_work/sim`` printed derate_pct = 0 and reported the derate row as missed (0% against
at least 5%). The run stopped after the floorplan and took 1.43 CPU minutes and 1.4 minutes of wall
time, at a load of about 6. The other five rows had no value, because nothing was routed.
The same check on a copy of the work tree with the sized registers (2026-12-21) gave the same
verdicts in 1.55 CPU minutes.

16-lane build
-------------

``make flow`` was started on 2026-12-21 at 06:36 UTC with NUM_CORES = 2, with the same RTL and
settings as the one-lane run, and it did not finish. It was stopped after 60 minutes in
the first iteration of detailed routing, 40% through it with 2,461 violations so far, because the
router held 16.7 GB of the machine's 23 GB while other jobs were running and only 3 GB were left.
No slack, violation count or final cell count exists for the 16-lane build.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure (16 lanes)
     - Result
   * - Cells after synthesis
     - 59,235
   * - Standard cells after global routing (tie cells included, taps left out)
     - 66,469 (5,898 tie cells)
   * - Nets and wire length after global routing
     - 68,788 and 367 mm
   * - CPU time up to the end of global routing (minutes)
     - 43.9 (global routing 23.5, of it mostly pin access)
   * - CPU time of the detailed router's pin access (minutes)
     - 26.1
   * - Router memory when stopped
     - 16.7 GB

The whole build needs a machine with well over 23 GB to itself. Judged by the one-lane run, where
pin access was about a tenth of the detailed router's time, detailed routing alone would take
several CPU hours.

Layout
------

.. image:: flow_layout.png

The routed one-lane build, the routing image of the flow's final report scaled to 640 pixels.
