Wire load
=========

Every net in the lane's circuits carries a capacitor of cwire × cscale to ground in the block that
drives it, with cwire at 0.15 fF. The longer wires, the clock spine with the local buffers' stubs,
its run wire and the data delay's copy of the spine, scale with wirefactor, cwire over 0.15 fF, so
the one setting doubles every wire of the lane; a capacitor that is no wire (a pad, a filter,
coupling, decoupling, degeneration, a gate load copied as a capacitor) is marked device, and the
target fails on any capacitor that is neither. Nothing analog is drawn on ASAP7, so there are no
extracted parasitics to check that estimate against. Instead we double every wire load and see how
the lane's margins move. The benches read the load from the environment variable BOWTRIM_CWIRE, and the block
simulations behind the model read it too, so the model's parameters and the trim codes that the logic
finds on it follow the doubled load.

``make wireload`` runs the lane bench at ss_hot and ss_cold and the offset bench at all four corners,
each through ``signoff sim`` once at 0.15 fF and once at 0.30 fF. The two runs of a bench and corner
start together from the same sources, and ``JOBS`` (2) sets how many runs go at once. The target
writes this page and ``doc/wireload.csv``. A figure missing from a run's log fails the target, and the
table still carries the rest. The verdicts are signoff's own on the rows that apply at each corner,
and a row missed at either load is marked in the table.

Results
-------

Every figure was measured, and every row of the specification and of the project that applies at these
corners was met at both loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 0.15 fF
     - 0.30 fF
     - Change
     - Limit
   * - Eye height at the slicer input (mV)
     - ss_hot
     - 1292.45
     - 1278.16
     - -14.29
     - 80 or more (eye_height)
   * - Eye height at the slicer input (mV)
     - ss_cold
     - 1308.53
     - 1297.21
     - -11.32
     - 80 or more (eye_height)
   * - Eye width at the slicer input (UI)
     - ss_hot
     - 0.784
     - 0.696
     - -0.088
     - 0.55 or more (eye_width)
   * - Eye width at the slicer input (UI)
     - ss_cold
     - 0.824
     - 0.744
     - -0.08
     - 0.55 or more (eye_width)
   * - Eye height at the data delay's tap (mV)
     - ss_hot
     - 394.79
     - 247.348
     - -147.4
     - 80 or more (tap_eye_height)
   * - Eye height at the data delay's tap (mV)
     - ss_cold
     - 662.764
     - 484.519
     - -178.2
     - 80 or more (tap_eye_height)
   * - Eye width at the data delay's tap (UI)
     - ss_hot
     - 0.728
     - 0.576
     - -0.152
     - 0.55 or more (tap_eye_width)
   * - Eye width at the data delay's tap (UI)
     - ss_cold
     - 0.776
     - 0.68
     - -0.096
     - 0.55 or more (tap_eye_width)
   * - Eye height at the amplifier outputs (mV)
     - ss_hot
     - 166.571
     - 157.638
     - -8.933
     - none
   * - Eye height at the amplifier outputs (mV)
     - ss_cold
     - 222.21
     - 214.081
     - -8.129
     - none
   * - Eye width at the amplifier outputs (UI)
     - ss_hot
     - 0.776
     - 0.72
     - -0.056
     - none
   * - Eye width at the amplifier outputs (UI)
     - ss_cold
     - 0.808
     - 0.752
     - -0.056
     - none
   * - Sampling offset from the eye centre (UI)
     - ss_hot
     - 0.0492799
     - 0.0640072
     - +0.01473
     - -0.1 to 0.1 (sampling_offset)
   * - Sampling offset from the eye centre (UI)
     - ss_cold
     - 0.0407829
     - 0.0273469
     - -0.01344
     - -0.1 to 0.1 (sampling_offset)
   * - Lane energy (pJ/bit)
     - ss_hot
     - 0.247329
     - 0.251091
     - +0.003762
     - none
   * - Lane energy (pJ/bit)
     - ss_cold
     - 0.239842
     - 0.244219
     - +0.004377
     - none
   * - PRBS7 bits compared (bits)
     - ss_hot
     - 128
     - 128
     - +0
     - 127 or more (prbs_bits)
   * - PRBS7 bits compared (bits)
     - ss_cold
     - 128
     - 128
     - +0
     - 127 or more (prbs_bits)
   * - Bit errors (bits)
     - ss_hot
     - 0
     - 0
     - +0
     - 0 or less (prbs_errors)
   * - Bit errors (bits)
     - ss_cold
     - 0
     - 0
     - +0
     - 0 or less (prbs_errors)
   * - Largest trimmed offset, 17 seeds (mV)
     - tt
     - 0.940226
     - 0.940232
     - +6e-06
     - 8 or less (offset_trimmed)
   * - Largest trimmed offset, 17 seeds (mV)
     - ss_hot
     - 0.907641
     - 0.907588
     - -5.3e-05
     - 8 or less (offset_trimmed)
   * - Largest trimmed offset, 17 seeds (mV)
     - ss_cold
     - 0.75303
     - 0.753033
     - +3e-06
     - 8 or less (offset_trimmed)
   * - Largest trimmed offset, 17 seeds (mV)
     - ff_cold
     - 0.902418
     - 0.902415
     - -3e-06
     - 8 or less (offset_trimmed)
   * - Largest untrimmed offset, 17 seeds (mV)
     - tt
     - 21.0003
     - 21.0003
     - +0
     - none
   * - Largest untrimmed offset, 17 seeds (mV)
     - ss_hot
     - 19.2176
     - 19.2175
     - -0.0001
     - none
   * - Largest untrimmed offset, 17 seeds (mV)
     - ss_cold
     - 18.3357
     - 18.3357
     - +0
     - none
   * - Largest untrimmed offset, 17 seeds (mV)
     - ff_cold
     - 24.3452
     - 24.3452
     - +0
     - none
   * - Channels flagged (channels)
     - tt
     - 0
     - 0
     - +0
     - none
   * - Channels flagged (channels)
     - ss_hot
     - 0
     - 0
     - +0
     - none
   * - Channels flagged (channels)
     - ss_cold
     - 0
     - 0
     - +0
     - none
   * - Channels flagged (channels)
     - ff_cold
     - 0
     - 0
     - +0
     - none

The change is the figure at 0.30 fF minus the figure at 0.15 fF. All figures are schematic.

Findings
--------

With every wire capacitor doubled, the spine and its copy in the data delay included, the lane
makes no error at the slow corners and every row that applies holds. The tap eye at ss_hot falls
from 394.8 mV and 0.728 UI to 247.3 mV and 0.576 UI, 0.026 UI above the 0.55 UI held there, and at
ss_cold from 662.8 mV and 0.776 UI to 484.5 mV and 0.680 UI. Before the data delay's limiting stage
the same doubling took the tap at ss_hot to 107.4 mV and 0.448 UI, because the copy's eighth-size
spine was the slowest node of the data path (doc/design_notes.rst, data delay bandwidth). The worse
slicer's sampling offset is +0.049 UI at ss_hot and +0.041 UI at ss_cold at the normal load, and
+0.064 and +0.027 UI with the doubled load, so the instant moves by 0.008 and 0.037 UI from ss_cold
to ss_hot, inside the 0.05 UI that the matched delay must hold. The energy rises by about 1.7%. The
offset bench finds the same codes for every seed at both loads and its offsets move by microvolts,
because the trim works at DC, where the wire load does not act.

An earlier sweep, with the transmit ck8 phase at 87.5 ps, broke the transmitter at ss_hot with the
doubled local loads: ser_final's latch lost 3 of its 25 transitions because ck8 reached it only
2 ps later while its data came 7 ps later. ck8 now sits at 117 ps, the middle of the final stage's
passing window over the four corners (doc/design_notes.rst, serializer phase margin).

Runs
----

The runs started on 2026-12-21 on commit d829876, with the command ``make wireload JOBS=4``. The runs
kept took 151 CPU minutes in all, as the benches print them, and a run that stopped early printed none.

.. list-table::
   :header-rows: 1

   * - Run
     - Load
     - CPU minutes
     - Outcome
     - Folder
   * - lane_ss_hot
     - normal (0.15f)
     - 18.1
     - complete
     - ``build/wireload/normal/lane_ss_hot``
   * - lane_ss_hot
     - doubled (0.30f)
     - 18
     - complete
     - ``build/wireload/doubled/lane_ss_hot``
   * - lane_ss_cold
     - normal (0.15f)
     - 18.9
     - complete
     - ``build/wireload/normal/lane_ss_cold``
   * - lane_ss_cold
     - doubled (0.30f)
     - 18.8
     - complete
     - ``build/wireload/doubled/lane_ss_cold``
   * - offset_tt
     - normal (0.15f)
     - 8.38
     - complete
     - ``build/wireload/normal/offset_tt``
   * - offset_tt
     - doubled (0.30f)
     - 10.7
     - complete
     - ``build/wireload/doubled/offset_tt``
   * - offset_ss_hot
     - normal (0.15f)
     - 8.02
     - complete
     - ``build/wireload/normal/offset_ss_hot``
   * - offset_ss_hot
     - doubled (0.30f)
     - 9.32
     - complete
     - ``build/wireload/doubled/offset_ss_hot``
   * - offset_ss_cold
     - normal (0.15f)
     - 10
     - complete
     - ``build/wireload/normal/offset_ss_cold``
   * - offset_ss_cold
     - doubled (0.30f)
     - 10.6
     - complete
     - ``build/wireload/doubled/offset_ss_cold``
   * - offset_ff_cold
     - normal (0.15f)
     - 10.4
     - complete
     - ``build/wireload/normal/offset_ff_cold``
   * - offset_ff_cold
     - doubled (0.30f)
     - 9.89
     - complete
     - ``build/wireload/doubled/offset_ff_cold``
