Crossed corners
===============

The locked corners move process, supply, temperature and the passives together, and so leave out
corners that the specification's ranges allow. The project defines eight crossings of those ranges
in ``bowtrim/crossings.toml``. Four cross the devices with the passives (slow devices hot and cold
with resistors and capacitors at 0.8, fast devices hot on the low supplies with the passives at 1.2
and at 0.8). The other four put the two dies' vddio at opposite ends of their 5% range, where
vddio is the receiving die's rail and vddio_far the far die's driver rail.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - vddio, this die / far die (V)
     - Temperature (C)
     - R and C scale
   * - ss_hot_passives_low
     - ss
     - 0.665
     - 0.38 / 0.38
     - 100
     - 0.8
   * - ss_cold_passives_low
     - ss
     - 0.665
     - 0.38 / 0.38
     - 0
     - 0.8
   * - ff_hot_low_supply
     - ff
     - 0.665
     - 0.38 / 0.38
     - 100
     - 1.2
   * - ff_hot_low_supply_passives_low
     - ff
     - 0.665
     - 0.38 / 0.38
     - 100
     - 0.8
   * - tt_far_vddio_high
     - tt
     - 0.70
     - 0.38 / 0.42
     - 25
     - 1.0
   * - tt_far_vddio_low
     - tt
     - 0.70
     - 0.42 / 0.38
     - 25
     - 1.0
   * - ss_hot_far_vddio_high
     - ss
     - 0.665
     - 0.38 / 0.42
     - 100
     - 1.2
   * - ss_hot_far_vddio_low
     - ss
     - 0.665
     - 0.42 / 0.38
     - 100
     - 1.2

Transmit and receive blocks
---------------------------

Every block bench below was run once at each device crossing, outside CI, on 2026-12-20, and the
driver-channel bench also at the four vddio crossings. Each run is
``.venv/bin/python benches/sim.py benches/DECK.sp --corner NAME`` from the project's root, named in
the last column. A few benches were also run at a locked corner where no earlier figure was at hand
to compare with, and the calibration path and the comparator offset at all four locked corners,
because the final comparator sizing had been run at tt only. The driver-channel deck puts its
driver on vddio_far and compares the far hold level with vddio/4 of the receiving rail (vddio). At
the locked corners the two rails are equal, so the deck behaves as before.

The limits come from the plan and the review: impedance within 37.5 to 62.5 ohm, one level of
170 mV or more at the slow crossings, pull-up at most 20% of its slice, correct serializer and
slicer decisions, every demultiplexed bit captured with setup and hold margin, a toggling divider,
and a comparator that decides the right way with a 3-sigma offset of 9 mV or less at its own input.
The comparator offset comes from ``benches/comparator_offset.sp``, which shifts the threshold of one
device of each matched pair by 3 sigma (30 mV over the root of its fins), finds each copy's trip
point by successive approximation, and sums the pairs' shares in quadrature.

.. list-table::
   :header-rows: 1
   :widths: 14 14 44 10 18

   * - Block
     - Corner
     - Figures
     - Result
     - Run
   * - ser_stage, ser_final, tx_clock_buffer
     - ss_hot_passives_low
     - 0 errors in 64 bits, q rise and fall 14.7 and 11.6 ps, duty-cycle distortion 1.56 ps, jitter 5.8 ps peak to peak, replica clock -1.05 ps from the bit centre (2.17 ps at most)
     - meets
     - ``sim.py benches/serializer.sp --corner ss_hot_passives_low``
   * - ser_stage, ser_final, tx_clock_buffer
     - ss_cold_passives_low
     - 0 errors in 64 bits, q rise and fall 12.5 and 9.7 ps, duty-cycle distortion 1.16 ps, jitter 5.0 ps peak to peak, replica clock -0.91 ps from the bit centre (1.79 ps at most)
     - meets
     - ``sim.py benches/serializer.sp --corner ss_cold_passives_low``
   * - ser_stage, ser_final, tx_clock_buffer
     - ff_hot_low_supply
     - 0 errors in 64 bits, q rise and fall 10.5 and 8.7 ps, duty-cycle distortion 0.61 ps, jitter 3.9 ps peak to peak, replica clock -0.84 ps from the bit centre (1.41 ps at most)
     - meets
     - ``sim.py benches/serializer.sp --corner ff_hot_low_supply``
   * - ser_stage, ser_final, tx_clock_buffer
     - ff_hot_low_supply_passives_low
     - 0 errors in 64 bits, q rise and fall 10.3 and 8.5 ps, duty-cycle distortion 0.65 ps, jitter 3.5 ps peak to peak, replica clock -0.72 ps from the bit centre (1.29 ps at most)
     - meets
     - ``sim.py benches/serializer.sp --corner ff_hot_low_supply_passives_low``
   * - ser_stage, ser_final, tx_clock_buffer
     - ss_hot (locked)
     - 0 errors in 64 bits, q rise and fall 15.1 and 11.9 ps, duty-cycle distortion 1.49 ps, jitter 6.4 ps peak to peak, replica clock -1.25 ps from the bit centre (2.38 ps at most)
     - meets
     - ``sim.py benches/serializer.sp --corner ss_hot``
   * - predriver, sst_driver
     - ss_hot_passives_low
     - one level 182.6 mV, impedance 43.2 ohm (small signal 40.6 and 42.2), XX (19%), hold minus mid-swing +0.99 mV, rise and fall 9.9 and 8.0 ps, driver rail 0.928 mW
     - meets
     - ``sim.py benches/driver.sp --corner ss_hot_passives_low``
   * - predriver, sst_driver
     - ss_cold_passives_low
     - one level 184.7 mV, impedance 42.3 ohm (small signal 39.9 and 41.3), XX (17%), hold minus mid-swing +0.91 mV, rise and fall 8.3 and 6.4 ps, driver rail 0.919 mW
     - meets
     - ``sim.py benches/driver.sp --corner ss_cold_passives_low``
   * - predriver, sst_driver
     - ff_hot_low_supply
     - one level 192.0 mV, impedance 58.6 ohm (small signal 57.0 and 57.2), XX (9%), hold minus mid-swing -0.05 mV, rise and fall 11.5 and 10.6 ps, driver rail 0.694 mW
     - meets
     - ``sim.py benches/driver.sp --corner ff_hot_low_supply``
   * - predriver, sst_driver
     - ff_hot_low_supply_passives_low
     - one level 187.9 mV, impedance 40.8 ohm (small signal 39.2 and 40.0), XX (13%), hold minus mid-swing +0.42 mV, rise and fall 9.7 and 8.3 ps, driver rail 0.987 mW
     - meets
     - ``sim.py benches/driver.sp --corner ff_hot_low_supply_passives_low``
   * - driver into the channel
     - tt (locked)
     - far one level 173.6 mV, far hold minus vddio/4 -12.4 mV, far eye 118.9 mV and 0.94 UI, far rise 29.5 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner tt``
   * - driver into the channel
     - ss_hot_passives_low
     - far one level 153.7 mV, far hold minus vddio/4 -16.6 mV, far eye 98.6 mV and 0.94 UI, far rise 27.4 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner ss_hot_passives_low``
   * - driver into the channel
     - ss_cold_passives_low
     - far one level 155.3 mV, far hold minus vddio/4 -15.9 mV, far eye 103.1 mV and 0.94 UI, far rise 26.9 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner ss_cold_passives_low``
   * - driver into the channel
     - ff_hot_low_supply
     - far one level 170.1 mV, far hold minus vddio/4 -9.4 mV, far eye 111.8 mV and 0.93 UI, far rise 34.3 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner ff_hot_low_supply``
   * - driver into the channel
     - ff_hot_low_supply_passives_low
     - far one level 157.9 mV, far hold minus vddio/4 -14.9 mV, far eye 112.1 mV and 0.94 UI, far rise 26.9 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner ff_hot_low_supply_passives_low``
   * - driver into the channel
     - tt_far_vddio_high
     - far one level 182.0 mV, far hold minus vddio/4 -3.0 mV, far eye 124.5 mV and 0.94 UI, far rise 29.8 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner tt_far_vddio_high``
   * - driver into the channel
     - tt_far_vddio_low
     - far one level 165.1 mV, far hold minus vddio/4 -21.7 mV, far eye 113.9 mV and 0.96 UI, far rise 29.1 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner tt_far_vddio_low``
   * - driver into the channel
     - ss_hot_far_vddio_high
     - far one level 184.0 mV, far hold minus vddio/4 -1.8 mV, far eye 105.7 mV and 0.94 UI, far rise 35.7 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner ss_hot_far_vddio_high``
   * - driver into the channel
     - ss_hot_far_vddio_low
     - far one level 167.0 mV, far hold minus vddio/4 -20.5 mV, far eye 95.9 mV and 0.94 UI, far rise 35.2 ps
     - figures only
     - ``sim.py benches/driver_channel.sp --corner ss_hot_far_vddio_low``
   * - slicer
     - ss_hot_passives_low
     - 0 errors in 16 decisions at 5 mV, clock to q 62.2 ps, aperture 5.4 ps, 63.1 uW
     - meets
     - ``sim.py benches/slicer.sp --corner ss_hot_passives_low``
   * - slicer
     - ss_cold_passives_low
     - 0 errors in 16 decisions at 5 mV, clock to q 55.8 ps, aperture 6.1 ps, 55.7 uW
     - meets
     - ``sim.py benches/slicer.sp --corner ss_cold_passives_low``
   * - slicer
     - ff_hot_low_supply
     - 0 errors in 16 decisions at 5 mV, clock to q 46.2 ps, aperture 3.6 ps, 76.1 uW
     - meets
     - ``sim.py benches/slicer.sp --corner ff_hot_low_supply``
   * - slicer
     - ff_hot_low_supply_passives_low
     - 0 errors in 16 decisions at 5 mV, clock to q 44.5 ps, aperture 3.6 ps, 74.8 uW
     - meets
     - ``sim.py benches/slicer.sp --corner ff_hot_low_supply_passives_low``
   * - slicer
     - ss_hot (locked)
     - 0 errors in 16 decisions at 5 mV, clock to q 65.2 ps, aperture 5.9 ps, 64.4 uW
     - meets
     - ``sim.py benches/slicer.sp --corner ss_hot``
   * - slicer, input common mode
     - ss_cold_passives_low
     - clock to q at 5 mV 55.9, 55.2, 55.1, 55.8, 57.7, 62.2, 73.6 ps at 100 to 400 mV of common mode in 50 mV steps, no decision at 450 mV (the run fails on that measure)
     - miss at 450 mV
     - ``sim.py benches/slicer_cm.sp --corner ss_cold_passives_low``
   * - slicer, input common mode
     - ss_cold (locked)
     - clock to q at 5 mV 58.7, 57.8, 57.7, 58.4, 60.4, 65.0, 76.7 ps at 100 to 400 mV of common mode in 50 mV steps, no decision at 450 mV (the run fails on that measure)
     - miss at 450 mV
     - ``sim.py benches/slicer_cm.sp --corner ss_cold``
   * - demux (divider chain as clock)
     - ss_hot_passives_low
     - 0 errors in 64 bits, interleave 126, odd retime setup and hold 91.13 and 2.91 ps, even retime 35.2 and 84.6 ps, first rank setup 38.3 ps, bench ckb ahead of ck by 28.1 ps
     - meets, odd retime margin thin
     - ``sim.py benches/demux.sp --corner ss_hot_passives_low``
   * - demux (divider chain as clock)
     - ss_cold_passives_low
     - 0 errors in 64 bits, interleave 126, odd retime setup and hold 109.78 and 0.99 ps, even retime 40.7 and 81.4 ps, first rank setup 41.2 ps, bench ckb ahead of ck by 25.9 ps
     - miss, odd retime margin
     - ``sim.py benches/demux.sp --corner ss_cold_passives_low``
   * - demux (divider chain as clock)
     - ff_hot_low_supply
     - 0 errors in 64 bits, interleave 126, odd retime setup and hold 0.11 and 0.01 ps, even retime 62.9 and 57.1 ps, first rank setup 63.0 ps, bench ckb ahead of ck by 18.7 ps
     - miss, odd retime margin
     - ``sim.py benches/demux.sp --corner ff_hot_low_supply``
   * - demux (divider chain as clock)
     - ff_hot_low_supply_passives_low
     - 0 errors in 64 bits, interleave 126, odd retime setup and hold 0.70 and 6.38 ps, even retime 64.3 and 56.2 ps, first rank setup 63.1 ps, bench ckb ahead of ck by 18.7 ps
     - miss, odd retime margin
     - ``sim.py benches/demux.sp --corner ff_hot_low_supply_passives_low``
   * - demux (divider chain as clock)
     - ff_cold (locked)
     - 0 errors in 64 bits, interleave 126, odd retime setup and hold 1.44 and 5.51 ps, even retime 79.3 and 45.0 ps, first rank setup 64.6 ps, bench ckb ahead of ck by 14.9 ps
     - meets, odd retime margin thin
     - ``sim.py benches/demux.sp --corner ff_cold``
   * - divider
     - ss_hot_passives_low
     - every chain toggles, first ck2 edge after 81 to 205 ps from each initial state and the supply ramp, ck2 period 500 ps, ck2 high 250.7 ps, ck4 high 132.8 ps
     - meets
     - ``sim.py benches/divider_start.sp --corner ss_hot_passives_low``
   * - divider
     - ss_cold_passives_low
     - every chain toggles, first ck2 edge after 75 to 206 ps from each initial state and the supply ramp, ck2 period 500 ps, ck2 high 251.3 ps, ck4 high 135.3 ps
     - meets
     - ``sim.py benches/divider_start.sp --corner ss_cold_passives_low``
   * - divider
     - ff_hot_low_supply
     - every chain toggles, first ck2 edge after 64 to 190 ps from each initial state and the supply ramp, ck2 period 500 ps, ck2 high 251.0 ps, ck4 high 130.4 ps
     - meets
     - ``sim.py benches/divider_start.sp --corner ff_hot_low_supply``
   * - divider
     - ff_hot_low_supply_passives_low
     - every chain toggles, first ck2 edge after 62 to 187 ps from each initial state and the supply ramp, ck2 period 500 ps, ck2 high 251.0 ps, ck4 high 130.8 ps
     - meets
     - ``sim.py benches/divider_start.sp --corner ff_hot_low_supply_passives_low``
   * - aaf, chopper, cal_comparator
     - ss_hot_passives_low
     - every decision right at 0.2 and 0.05 mV in both chop states, clock to out 155.0 ps, regeneration at 0.05 mV 141.1 ps, chop toggle kick 7.8 uV (-19.0 uV after 8 cycles, -20.7 uV after 32), filter common mode 233.0 mV, 16.6 uW
     - meets
     - ``sim.py benches/calpath.sp --corner ss_hot_passives_low``
   * - aaf, chopper, cal_comparator
     - ss_cold_passives_low
     - every decision right at 0.2 and 0.05 mV in both chop states, clock to out 175.7 ps, regeneration at 0.05 mV 160.0 ps, chop toggle kick 2.2 uV (-16.8 uV after 8 cycles, -18.3 uV after 32), filter common mode 235.2 mV, 14.5 uW
     - meets
     - ``sim.py benches/calpath.sp --corner ss_cold_passives_low``
   * - aaf, chopper, cal_comparator
     - ff_hot_low_supply
     - every decision right at 0.2 and 0.05 mV in both chop states, clock to out 106.0 ps, regeneration at 0.05 mV 97.1 ps, chop toggle kick 960.8 uV (290.4 uV after 8 cycles, -18.6 uV after 32), filter common mode 235.1 mV, 19.5 uW
     - meets
     - ``sim.py benches/calpath.sp --corner ff_hot_low_supply``
   * - aaf, chopper, cal_comparator
     - ff_hot_low_supply_passives_low
     - every decision right at 0.2 and 0.05 mV in both chop states, clock to out 102.2 ps, regeneration at 0.05 mV 98.9 ps, chop toggle kick 1232.2 uV (86.9 uV after 8 cycles, -18.9 uV after 32), filter common mode 229.1 mV, 19.4 uW
     - meets
     - ``sim.py benches/calpath.sp --corner ff_hot_low_supply_passives_low``
   * - aaf, chopper, cal_comparator
     - tt (locked)
     - every decision right at 0.2 and 0.05 mV in both chop states, clock to out 119.0 ps, regeneration at 0.05 mV 107.3 ps, chop toggle kick 362.6 uV (55.4 uV after 8 cycles, -18.7 uV after 32), filter common mode 234.1 mV, 18.3 uW
     - meets
     - ``sim.py benches/calpath.sp --corner tt``
   * - aaf, chopper, cal_comparator
     - ss_hot (locked)
     - every decision right at 0.2 and 0.05 mV in both chop states, clock to out not measured (its measure caught a start-up edge), regeneration at 0.05 mV 137.6 ps, chop toggle kick -9.0 uV (-19.9 uV after 8 cycles, -26.5 uV after 32), filter common mode 238.0 mV, 16.7 uW
     - meets
     - ``sim.py benches/calpath.sp --corner ss_hot``
   * - aaf, chopper, cal_comparator
     - ss_cold (locked)
     - the operating point fails (every node NaN), so the run prints nothing
     - cannot run
     - ``sim.py benches/calpath.sp --corner ss_cold``
   * - aaf, chopper, cal_comparator
     - ss_cold (locked)
     - with 1 Gohm of rshunt on every node, every decision right at 0.2 and 0.05 mV in both chop states, clock to out not measured (its measure caught a start-up edge), regeneration at 0.05 mV 158.7 ps, chop toggle kick -14.4 uV (-19.1 uV after 8 cycles, -21.3 uV after 32), filter common mode 239.4 mV, 14.7 uW
     - meets
     - ``sim.py`` on a copy of ``benches/calpath.sp`` with ``.option rshunt=1e9``, ``--corner ss_cold``
   * - aaf, chopper, cal_comparator
     - ff_cold (locked)
     - every decision right at 0.2 and 0.05 mV in both chop states, clock to out 85.8 ps, regeneration at 0.05 mV 80.6 ps, chop toggle kick 1544.2 uV (119.3 uV after 8 cycles, -14.3 uV after 32), filter common mode 227.0 mV, 21.7 uW
     - meets
     - ``sim.py benches/calpath.sp --corner ff_cold``
   * - cal_comparator offset
     - tt (locked)
     - 3-sigma offset 7.49 mV at its input (input pair 4.17, PMOS cross pair 3.00, NMOS cross pair 1.29), systematic -0.01 mV
     - meets 9 mV
     - ``sim.py benches/comparator_offset.sp --corner tt``
   * - cal_comparator offset
     - ss_hot (locked)
     - 3-sigma offset 8.13 mV at its input (input pair 4.10, PMOS cross pair 3.52, NMOS cross pair 1.97), systematic -0.01 mV
     - meets 9 mV
     - ``sim.py benches/comparator_offset.sp --corner ss_hot``
   * - cal_comparator offset
     - ss_cold (locked)
     - 3-sigma offset 6.68 mV at its input (input pair 3.94, PMOS cross pair 2.48, NMOS cross pair 0.80), systematic -0.01 mV
     - meets 9 mV
     - ``sim.py benches/comparator_offset.sp --corner ss_cold``
   * - cal_comparator offset
     - ff_cold (locked)
     - 3-sigma offset 7.72 mV at its input (input pair 4.36, PMOS cross pair 3.00, NMOS cross pair 1.34), systematic +0.01 mV
     - meets 9 mV
     - ``sim.py benches/comparator_offset.sp --corner ff_cold``
   * - cal_comparator offset
     - ss_hot_passives_low
     - 3-sigma offset 8.19 mV at its input (input pair 4.12, PMOS cross pair 3.54, NMOS cross pair 1.99), systematic -0.01 mV
     - meets 9 mV
     - ``sim.py benches/comparator_offset.sp --corner ss_hot_passives_low``
   * - cal_comparator offset
     - ss_cold_passives_low
     - 3-sigma offset 6.69 mV at its input (input pair 3.94, PMOS cross pair 2.48, NMOS cross pair 0.84), systematic +0.01 mV
     - meets 9 mV
     - ``sim.py benches/comparator_offset.sp --corner ss_cold_passives_low``
   * - cal_comparator offset
     - ff_hot_low_supply
     - 3-sigma offset 8.67 mV at its input (input pair 4.22, PMOS cross pair 3.70, NMOS cross pair 2.46), systematic +0.01 mV
     - meets 9 mV
     - ``sim.py benches/comparator_offset.sp --corner ff_hot_low_supply``
   * - cal_comparator offset
     - ff_hot_low_supply_passives_low
     - 3-sigma offset 8.69 mV at its input (input pair 4.24, PMOS cross pair 3.68, NMOS cross pair 2.48), systematic +0.01 mV
     - meets 9 mV
     - ``sim.py benches/comparator_offset.sp --corner ff_hot_low_supply_passives_low``

Misses
------

A latch margin under 1 ps counts as a miss, because a few millivolts of mismatch or supply noise
move an edge by more than that.

.. list-table::
   :header-rows: 1
   :widths: 20 22 34 24

   * - Block
     - Corner
     - Figure
     - Limit
   * - demux
     - ff_hot_low_supply
     - odd retime setup 0.11 ps, hold 0.01 ps
     - setup and hold margin at every latch
   * - demux
     - ff_hot_low_supply_passives_low
     - odd retime setup 0.70 ps
     - setup and hold margin at every latch
   * - demux
     - ss_cold_passives_low
     - odd retime hold 0.99 ps
     - setup and hold margin at every latch
   * - slicer
     - ss_cold_passives_low, and ss_cold (locked)
     - no decision at 450 mV of common mode (73.6 and 76.7 ps at 400 mV)
     - a decision at 5 mV from 100 to 450 mV (review finding 3)
   * - aaf, chopper, cal_comparator
     - ss_cold (locked)
     - the operating point fails, nothing is printed
     - the bench runs

The demultiplexer's odd retime latch loses its margin at the fast crossings. Every bit is still
captured, but its setup and hold are 0.11 and 0.01 ps at ff_hot_low_supply, its setup is 0.70 ps at
ff_hot_low_supply_passives_low and its hold 0.99 ps at ss_cold_passives_low. The same latch keeps
only 1.44 ps at the locked ff_cold and 2.91 ps at ss_hot_passives_low, so the crossings make a thin
margin thinner rather than open a new failure. The margin is eaten by the testbench's clock pair.
It drives ck through a BUFx4 and ckb through an INVx4, so ckb runs 15 to 28 ps ahead of ck. The
phase latch of the odd side then opens through its PMOS on ckb while the retime latch's PMOS still
conducts until ck rises. In the receiver both phases come from the local clock buffer, so the
margin there is set by that buffer's skew. The demux is not mended here, because its margin belongs
to the clock pair it is given. A mend, if the clock path cannot hold its skew well under 15 ps, is
a local inverter on ck for the phase latch's PMOS, so that the latch opens only after ck rises.

The slicer makes no decision at 450 mV of input common mode at ss_cold_passives_low, and the
``slicer_cm.sp`` run fails on that measure, so its other figures are read from its log. It decides
in 55.1 to 73.6 ps from 100 to 400 mV. The locked ss_cold behaves the same (57.7 to 76.7 ps to
400 mV, no decision at 450 mV), so the review's older sweep to 450 mV no longer holds at either
corner. The slicer is not mended, because the amplifier's output common mode stays at 216 to
261 mV, where the slicer decides in about 55 to 58 ps. A wider tail would load the amplifier,
whose bandwidth is already the open trade.

The calibration path cannot run at ss_cold. The operating point of ``calpath.sp`` fails with every
node at NaN. A copy of the deck with 1 Gohm of rshunt on every node converges, and every decision
there is right.

Other findings
--------------

The far hold level drops further below vddio/4 when the far die's rail is low, to -21.7 mV at
tt_far_vddio_low and -20.5 mV at ss_hot_far_vddio_low, against -12.4 mV at tt and -9.4 to
-16.6 mV at the device crossings. The trim range must take this on top of the amplifier's own
offset (finding 15 of the review). With the far rail high the hold sits within 3.1 mV of the
reference.

Toggling chop moves charge onto the filter at the fast corners. The kick is 0.36 mV at tt,
0.96 and 1.23 mV at the fast crossings and 1.54 mV at ff_cold, but under 15 uV at the slow corners.
The bench toggles chop 100 ps after a clock edge. At the fast corners the comparator has already
regenerated by then (81 to 107 ps at 0.05 mV), so the swap hands its kickback to the filter. The
kick decays with the filter and is down to the steady 14 to 26 uV of the chopper within 32 cycles.
The logic should blank the samples after a chop toggle as it does after a code change, or toggle
chop while the comparator is in reset.

The comparator's 3-sigma offset stays within 9 mV everywhere, from 6.68 mV at ss_cold to 8.69 mV
at ff_hot_low_supply_passives_low. At ss_hot_passives_low it is 8.19 mV, which refers to 5.5 mV at
the amplifier input with the gain of 1.48 that the review quotes for that crossing. The input pair
and the PMOS cross pair carry most of it.

The reference block now takes the trim DACs into its divider and sits at 59.3 mV on its own at
0.38 V. The driver bench of these runs still instantiated it alone, so its hold_minus_ref_mv (33.9
to 36.8 mV) meant nothing and the table gives the hold level against mid-swing instead. The driver
bench has since been given both DACs at coarse 4 and fine 16 (within 0.2 mV of zero trim), and its
hold_minus_ref_mv is again the hold level against the reference. The first driver run, at
ss_hot_passives_low, was made before the reference changed and printed a reference of 95.0 mV and a
hold of 2.66 mV below it.

The calibration path's clock-to-out is not measured at ss_hot and ss_cold, because the measure
catches the output latch settling at start-up (out falls at 0.14 ns) instead of the flip after the
chop toggle. The demultiplexer and calibration-path benches take 7.4 to 9.4 CPU minutes a run, and the
comparator-offset bench 3.4 to 4.2.

Mends
-----

No block was changed. Every listed block met its limits at every crossing except in the misses
above. The demultiplexer's margin is set by the clock pair it is given, the slicer's miss lies at a
common mode that the amplifier does not reach, and the calibration path's failure at ss_cold is an
operating point that the deck cannot find. The driver-channel deck now puts its driver on vddio_far
and compares the hold level with vddio/4 of the receiving rail, and
``benches/comparator_offset.sp`` is new.

Receive amplifier, trim and clock path
--------------------------------------

The receive amplifier, the trim DACs and reference and the clock coupling were redesigned in the
same change, and their crossings follow here. The receive clock path was rebuilt after these runs,
and its crossings are in the next section.

The receive amplifier, the trim DACs with their reference, the clock replica's input coupling and
the calibration filter were run once at each device crossing of ``bowtrim/crossings.toml``. At the
four vddio crossings the driver through the channel and the DAC bench were run. Every run was made
from the project root as ``.venv/bin/python COMMAND --folder /tmp/crossings_rx/NAME``, one run folder
each, with the command named in the table. The circuits and benches were those of commit 762885c,
with the working copy's ``benches/amplifier.sp`` (corner parameters taken only from the header).

The far driver of ``benches/driver_channel.sp`` sits on ``{vddio_far}`` and the compared reference is
vddio/4 of this die's rail. The trim margin of a vddio crossing is worked out by hand from the two
runs at that crossing, because ``benches/dac.py`` takes the hold error as a fixed 10.6 mV. The margin
is the shortest trim reach (trim_range_mv) less four standard deviations of the untrimmed offset,
the comparator's share added in quadrature as the DAC bench does, and less the magnitude of the hold
error. This is the DAC bench's own trim_margin_mv plus 10.6 mV minus the measured hold error.
Without the comparator's share each margin grows by 0.5 to 0.7 mV.

.. list-table::
   :header-rows: 1
   :widths: 12 18 46 8 16

   * - Bench
     - Crossing
     - Figures
     - Target met
     - Command
   * - amplifier
     - ss_hot_passives_low
     - gain 1.487, bandwidth 17.98 GHz, output common mode 213.9 mV, 594 uW
     - no (gain)
     - ``benches/sim.py benches/amplifier.sp --corner ss_hot_passives_low``
   * - amplifier
     - ss_cold_passives_low
     - gain 1.934, bandwidth 17.65 GHz, output common mode 238.4 mV, 611 uW
     - yes
     - ``benches/sim.py benches/amplifier.sp --corner ss_cold_passives_low``
   * - amplifier
     - ff_hot_low_supply
     - gain 2.385, bandwidth 15.75 GHz, output common mode 233.7 mV, 982 uW
     - yes
     - ``benches/sim.py benches/amplifier.sp --corner ff_hot_low_supply``
   * - amplifier
     - ff_hot_low_supply_passives_low
     - gain 1.987, bandwidth 19.26 GHz, output common mode 225.9 mV, 994 uW
     - yes
     - ``benches/sim.py benches/amplifier.sp --corner ff_hot_low_supply_passives_low``
   * - dac
     - ss_hot_passives_low
     - fine LSB 0.376 mV (6.2% worst over the seeds), coarse step 29.87 to 30.13 LSB, DNL 0.200 LSB,
       untrimmed sigma 6.92 mV, trim reach 50.87 mV, trim margin 11.39 mV
     - yes
     - ``benches/dac.py --corner ss_hot_passives_low``
   * - dac
     - ss_cold_passives_low
     - fine LSB 0.377 mV (5.9%), coarse step 29.85 to 30.13 LSB, DNL 0.206 LSB, untrimmed sigma
       6.78 mV, trim reach 51.12 mV, trim margin 12.67 mV
     - yes
     - ``benches/dac.py --corner ss_cold_passives_low``
   * - dac
     - ff_hot_low_supply
     - fine LSB 0.381 mV (4.8%), coarse step 29.94 to 30.07 LSB, DNL 0.081 LSB, untrimmed sigma
       7.34 mV, trim reach 51.91 mV, trim margin 11.48 mV
     - yes
     - ``benches/dac.py --corner ff_hot_low_supply``
   * - dac
     - ff_hot_low_supply_passives_low
     - fine LSB 0.379 mV (5.3%), coarse step 29.91 to 30.09 LSB, DNL 0.123 LSB, untrimmed sigma
       7.15 mV, trim reach 51.67 mV, trim margin 11.80 mV
     - yes
     - ``benches/dac.py --corner ff_hot_low_supply_passives_low``
   * - clock_coupling
     - ss_hot_passives_low
     - loss at 8 GHz 1.10%, high-pass corner 14.84 MHz, bias errors 1.1 and 1.0 uV
     - yes
     - ``benches/sim.py benches/clock_coupling.sp --corner ss_hot_passives_low``
   * - clock_coupling
     - ss_cold_passives_low
     - loss at 8 GHz 1.17%, high-pass corner 14.83 MHz, bias errors 0.6 and 0.5 uV
     - yes
     - ``benches/sim.py benches/clock_coupling.sp --corner ss_cold_passives_low``
   * - clock_coupling
     - ff_hot_low_supply
     - loss at 8 GHz 1.09%, high-pass corner 6.60 MHz, bias errors 1.8 and 1.6 uV
     - yes
     - ``benches/sim.py benches/clock_coupling.sp --corner ff_hot_low_supply``
   * - clock_coupling
     - ff_hot_low_supply_passives_low
     - loss at 8 GHz 1.52%, high-pass corner 14.78 MHz, bias errors 1.2 and 1.1 uV
     - yes
     - ``benches/sim.py benches/clock_coupling.sp --corner ff_hot_low_supply_passives_low``
   * - calpath_ac
     - ss_hot_passives_low
     - filter corner 30.74 MHz (R and C x0.8)
     - yes
     - ``benches/sim.py benches/calpath_ac.sp --corner ss_hot_passives_low``
   * - calpath_ac
     - ss_cold_passives_low
     - filter corner 30.74 MHz (R and C x0.8)
     - yes
     - ``benches/sim.py benches/calpath_ac.sp --corner ss_cold_passives_low``
   * - calpath_ac
     - ff_hot_low_supply
     - filter corner 13.73 MHz (R and C x1.2)
     - yes
     - ``benches/sim.py benches/calpath_ac.sp --corner ff_hot_low_supply``
   * - calpath_ac
     - ff_hot_low_supply_passives_low
     - filter corner 30.74 MHz (R and C x0.8)
     - yes
     - ``benches/sim.py benches/calpath_ac.sp --corner ff_hot_low_supply_passives_low``
   * - driver_channel
     - tt_far_vddio_high
     - hold 91.98 mV against a reference of 95.00 mV, hold error -3.02 mV
     - (see dac)
     - ``benches/sim.py benches/driver_channel.sp --corner tt_far_vddio_high``
   * - driver_channel
     - tt_far_vddio_low
     - hold 83.30 mV against a reference of 105.00 mV, hold error -21.70 mV
     - (see dac)
     - ``benches/sim.py benches/driver_channel.sp --corner tt_far_vddio_low``
   * - driver_channel
     - ss_hot_far_vddio_high
     - hold 93.25 mV against a reference of 95.00 mV, hold error -1.75 mV
     - (see dac)
     - ``benches/sim.py benches/driver_channel.sp --corner ss_hot_far_vddio_high``
   * - driver_channel
     - ss_hot_far_vddio_low
     - hold 84.49 mV against a reference of 105.00 mV, hold error -20.51 mV
     - (see dac)
     - ``benches/sim.py benches/driver_channel.sp --corner ss_hot_far_vddio_low``
   * - dac
     - tt_far_vddio_high
     - fine LSB 0.380 mV (5.2%), coarse step 29.90 to 30.09 LSB, DNL 0.128 LSB, untrimmed sigma
       7.47 mV, comparator 1.38 mV, trim reach 51.77 mV, margin with the measured hold error
       18.35 mV
     - yes
     - ``benches/dac.py --corner tt_far_vddio_high``
   * - dac
     - tt_far_vddio_low
     - fine LSB 0.420 mV (5.1%), coarse step 29.92 to 30.07 LSB, DNL 0.099 LSB, untrimmed sigma
       7.37 mV, comparator 1.33 mV, trim reach 57.32 mV, margin with the measured hold error
       5.67 mV
     - yes
     - ``benches/dac.py --corner tt_far_vddio_low``
   * - dac
     - ss_hot_far_vddio_high
     - fine LSB 0.379 mV (5.4%), coarse step 29.91 to 30.09 LSB, DNL 0.132 LSB, untrimmed sigma
       7.26 mV, comparator 1.62 mV, trim reach 51.57 mV, margin with the measured hold error
       20.07 mV
     - yes
     - ``benches/dac.py --corner ss_hot_far_vddio_high``
   * - dac
     - ss_hot_far_vddio_low
     - fine LSB 0.419 mV (4.9%), coarse step 29.92 to 30.08 LSB, DNL 0.108 LSB, untrimmed sigma
       7.17 mV, comparator 1.58 mV, trim reach 57.20 mV, margin with the measured hold error
       7.33 mV
     - yes
     - ``benches/dac.py --corner ss_hot_far_vddio_low``

The fine LSB percentage is the worst of the nominal devices and the 17 seeds against 0.4 mV. The
DAC bench's own trim_margin_mv at the vddio crossings (10.77, 16.77, 11.23 and 17.24 mV in the
order of the table) assumes a hold error of 10.6 mV and is not the margin quoted above.

Misses and notes:

- The amplifier's gain is 1.487 at ss_hot_passives_low against 1.5 (1.471 in the DAC bench's DC
  sweep at its offset crossing). The slow pair at 100 C sets the lowest gm, and the loads are 20% low
  at this crossing while the locked slow corners have them 20% high (gain 1.896 at ss_hot). A scratch
  copy of the amplifier was tried with the loads raised from 1.4 to 1.48 kohm: gain 1.535 at
  ss_hot_passives_low, and bandwidth 13.50 GHz at ss_hot and 13.14 GHz at ss_cold (13.88 and
  13.53 GHz with 1.4 kohm), with the output common mode 1.3 to 2.1 mV higher. That copy is not in
  the project.
- The hold level at the receive pad moves with the far rail, so the hold error reaches -21.70 mV
  at tt_far_vddio_low and -20.51 mV at ss_hot_far_vddio_low, about twice the 10.6 mV that
  ``benches/dac.py`` budgets. Half of it is the rail difference itself ((0.38 - 0.42 V) / 4) and the
  rest is the pull-up's drop on the 0.38 V far rail, which is the whole of the 10.51 mV error at
  ss_hot with equal rails (``benches/sim.py benches/driver_channel.sp --corner ss_hot``). The trim
  still covers it, with 5.67 mV to spare at tt_far_vddio_low, because the reach grows with the
  receive rail (fine LSB vddio/1000). The bench's fixed hold term should become 21.7 mV so that its
  printed margin is the worst case.
- The filter corner follows rscale times cscale from 13.73 MHz (x1.44) to 30.74 MHz (x0.64), the
  same span as the locked corners. At x1.44 the DAC bench's filter_settle_ns is 70.0 to 70.3 ns and
  the residual at the end of the 64 ns blanking is 0.17 LSB (ff_hot_low_supply and both
  ss_hot_far_vddio crossings), so five time constants leave about 0.2 LSB and not 0.1 LSB.
- The clock coupling's high-pass corner stays at 6.60 to 14.84 MHz and its loss at 8 GHz at 1.52%
  or less at every device crossing, and its bias errors stay under 2 uV.

The amplifier's gain miss at ss_hot_passives_low was mended by raising its loads from 1.4 to
1.48 kohm. ``.venv/bin/python benches/sim.py benches/amplifier.sp --corner ss_hot_passives_low``
then gave a gain of 1.535, 17.4 GHz and 216 mV of output common mode, and the locked corners kept
13.1 GHz or more (see the design review).


Receive clock path and data delay
---------------------------------

The receive clock path runs from the replica amplifier through the shared CML buffer
(rx_clock_buffer) and the 16-lane spine (clock_fanout) to each bit's local clock buffer, which is a
clock_driver behind a clock_gate. The clock_driver starts with a PMOS preamplifier whose
degeneration is bypassed by a capacitor, ahead of its regenerative input stage. The clock detector
(clock_detect) on the replica output drives run for every clock gate and clock_present for the
logic. The data delay (data_delay) copies the path after the amplifier at a smaller scale and ends
in its own clock_driver, whose full-swing outputs feed the slicers.

The skew and presence benches were run once at each of the eight crossings, and the hold bench at
ss_hot_passives_low and ff_hot_low_supply. The skew bench was also run at the four locked corners
for reference. Every run was made on 2026-12-20 from the project root as
``.venv/bin/python COMMAND --folder FOLDER``, with one folder under ``/tmp/runs/xclock`` for each
run, on the circuits and benches of commit 77b268c. The lane at ss_hot_passives_low was run later on
the circuits of the data delay's offset mend, as its own subsection below gives.

With the slicer's aperture added, the slicer clock must sit within 0.1 UI of the eye centre. The
skew bench gives the crossing of ck alone (skew_ui), and the slicer samples about 5 to 8 ps (0.08
to 0.13 UI) after it, so skew_ui should lie near -0.08 to -0.12 UI. Clock-present must fall within
1 us of the last clock edge. The detector's comparator needs at least 10 mV of hysteresis and its
Schmitt trigger at least 50 mV. In the hold, ck, ckb, ck4 and ck2 must not toggle. At the clock
start no clock may make a runt (a pulse shorter than 0.7 of its half period), and the first word
clock period must lie within 490 to 510 ps. The presence bench also runs the detector alone with
mismatch on every device over the 17 named seeds. There the highest open threshold must be -20 mV
or lower and the smallest hysteresis 10 mV or more (rows clock_detect_open_seeds and
clock_detect_hysteresis_seeds of ``signoff/lane.toml``).

Skew
~~~~

The skew bench still fails its operating point at six of the eight crossings and at all four
locked corners, so it printed figures only at the two fast crossings. ngspice reports "Transient op
failed, timestep too small" after gmin and source stepping have failed, with the node voltages at
NaN. The lane deck and the hold bench set rshunt to 10 Mohm for the same reason, and the skew deck
does not. A copy of ``benches/clock_skew.sp`` was therefore also run with ``.option rshunt=1e7``
added ahead of its ``.tran`` line and a ``wrdata`` line after ``run`` that writes the slicer
inputs, both taps, mid_a and mid_b of the data copy's driver, and ck and ckb
(``/tmp/runs/xclock/scratch/clock_skew_rshunt.sp``). At the fast crossings the copy moves no
figure by more than 0.04 ps. It converges at ss_hot_passives_low and at both ss_hot_far_vddio
crossings, and it still fails at ss_cold_passives_low, at both tt_far_vddio crossings and at tt.

The data pulses are the intervals between data crossings at the slicer input, high (slicep above
slicen) and low. The pads carry a clean alternating pattern, so any difference between the two is
pulse-width distortion in the data path, and the shorter pulse is the widest eye the slicer can
see. data_delay_ps takes the first crossing at the slicer input after the amplifier's rising
crossing. When that crossing belongs to the previous bit, the table also gives the delays from pad
to slicer, read from the copy's waveforms with the pad's falling crossing taken half a period after
its rising one.

.. list-table::
   :header-rows: 1
   :widths: 12 18 46 8 16

   * - Bench
     - Crossing
     - Figures
     - Target met
     - Command
   * - clock_skew
     - ss_hot_passives_low
     - the operating point fails (trouble with node xrx.xamp.stack_p), nothing is printed
     - cannot run
     - ``benches/sim.py benches/clock_skew.sp --corner ss_hot_passives_low``
   * - clock_skew
     - ss_cold_passives_low
     - the operating point fails (trouble with node xrx.ref), nothing is printed
     - cannot run
     - ``benches/sim.py benches/clock_skew.sp --corner ss_cold_passives_low``
   * - clock_skew
     - ff_hot_low_supply
     - skew -2.09 ps (-0.033 UI), amplifier 5.76 ps, data delay 49.88 ps, replica 5.54 ps, shared
       buffer 15.39 ps, spine 6.93 ps, local ck 25.02 ps (ckb 27.34 ps), ck against ckb 2.32 ps, ck
       duty 45.5%, data pulses 68.7 ps high and 56.3 ps low
     - yes
     - ``benches/sim.py benches/clock_skew.sp --corner ff_hot_low_supply``
   * - clock_skew
     - ff_hot_low_supply_passives_low
     - skew -2.90 ps (-0.046 UI), amplifier 4.82 ps, data delay 44.27 ps, replica 4.69 ps, shared
       buffer 11.24 ps, spine 3.15 ps, local ck 25.87 ps (ckb 27.40 ps), ck against ckb 1.53 ps, ck
       duty 45.9%, data pulses 58.8 ps high and 66.2 ps low
     - yes
     - ``benches/sim.py benches/clock_skew.sp --corner ff_hot_low_supply_passives_low``
   * - clock_skew
     - tt_far_vddio_high
     - the operating point fails (trouble with node xrx.ref), nothing is printed
     - cannot run
     - ``benches/sim.py benches/clock_skew.sp --corner tt_far_vddio_high``
   * - clock_skew
     - tt_far_vddio_low
     - the operating point fails (trouble with node xrx.ref), nothing is printed
     - cannot run
     - ``benches/sim.py benches/clock_skew.sp --corner tt_far_vddio_low``
   * - clock_skew
     - ss_hot_far_vddio_high
     - the operating point fails (trouble with node xrx.outn), nothing is printed
     - cannot run
     - ``benches/sim.py benches/clock_skew.sp --corner ss_hot_far_vddio_high``
   * - clock_skew
     - ss_hot_far_vddio_low
     - the operating point fails (trouble with node xrx.slicep), nothing is printed
     - cannot run
     - ``benches/sim.py benches/clock_skew.sp --corner ss_hot_far_vddio_low``
   * - clock_skew
     - tt, ss_hot, ss_cold and ff_cold (locked)
     - the operating point fails at each (trouble with node xrx.ref, xrx.outn, xrx.ref and pad_d),
       nothing is printed
     - cannot run
     - ``benches/sim.py benches/clock_skew.sp --corner tt``, and the same at the other three
   * - copy with rshunt
     - ss_hot_passives_low
     - skew -6.60 ps (-0.106 UI), amplifier 5.83 ps, data delay 81.06 ps (this bit's rising
       crossing, more than a UI after the amplifier), pad to slicer 86.9 ps rising and 58.3 ps
       falling, replica 5.43 ps, shared buffer 10.41 ps, spine 3.14 ps, local ck 47.73 ps (ckb
       46.30 ps), ck against ckb 2.81 ps, ck duty 46.2%, data pulses 33.9 ps high and 91.1 ps low.
       The data copy's tap swings -36.5 to +29.4 mV against -56.4 to +62.8 mV at the clock's own
       tap, and slicen stays between 0.33 and 0.68 V
     - yes (skew)
     - ``benches/sim.py clock_skew_rshunt.sp --corner ss_hot_passives_low``
   * - copy with rshunt
     - ff_hot_low_supply
     - skew -2.09 ps (-0.033 UI), every other figure within 0.04 ps of the bench's own run
     - yes
     - ``benches/sim.py clock_skew_rshunt.sp --corner ff_hot_low_supply``
   * - copy with rshunt
     - ff_hot_low_supply_passives_low
     - skew -2.90 ps (-0.046 UI), every other figure within 0.04 ps of the bench's own run
     - yes
     - ``benches/sim.py clock_skew_rshunt.sp --corner ff_hot_low_supply_passives_low``
   * - copy with rshunt
     - ss_hot_far_vddio_high
     - skew -7.12 ps (-0.114 UI), amplifier 7.32 ps, data delay not valid (12.60 ps printed, the
       previous bit), pad to slicer 73.3 ps rising and 82.4 ps falling, replica 6.84 ps, shared
       buffer 15.14 ps, spine 6.88 ps, local ck 37.85 ps (ckb 39.71 ps), ck against ckb 1.86 ps, ck
       duty 45.2%, data pulses 71.6 ps high and 53.4 ps low
     - yes
     - ``benches/sim.py clock_skew_rshunt.sp --corner ss_hot_far_vddio_high``
   * - copy with rshunt
     - ss_hot_far_vddio_low
     - skew -7.08 ps (-0.113 UI), amplifier 7.58 ps, data delay not valid (7.05 ps printed, the
       previous bit), pad to slicer 74.5 ps rising and 77.1 ps falling, replica 6.92 ps, shared
       buffer 15.10 ps, spine 6.87 ps, local ck 37.71 ps (ckb 39.62 ps), ck against ckb 1.91 ps, ck
       duty 45.1%, data pulses 65.1 ps high and 59.9 ps low
     - yes
     - ``benches/sim.py clock_skew_rshunt.sp --corner ss_hot_far_vddio_low``
   * - copy with rshunt
     - ss_cold_passives_low, tt_far_vddio_high, tt_far_vddio_low and tt (locked)
     - the operating point fails at each (trouble with node pad_p, pad_p, xrx.slicep and pad_p),
       nothing is printed
     - cannot run
     - ``benches/sim.py clock_skew_rshunt.sp --corner ss_cold_passives_low``, and the same at the
       other three

With 5 to 8 ps of aperture the five skews come to +0.047 to +0.095 UI at ff_hot_low_supply, +0.034
to +0.082 UI at ff_hot_low_supply_passives_low, -0.026 to +0.022 UI at ss_hot_passives_low, -0.034
to +0.014 UI at ss_hot_far_vddio_high and -0.033 to +0.015 UI at ss_hot_far_vddio_low. All lie
within 0.1 UI. The three slow crossings sit inside -0.08 to -0.12 UI before the aperture and the
two fast ones do not, so ff_hot_low_supply comes within 0.005 UI of the limit if its aperture is
as long as 8 ps. The lane run at ss_hot_passives_low measured 7.04 ps of aperture, which puts that
crossing's skew at +0.007 UI.

Presence
~~~~~~~~

The thresholds are those of a second detector on a slow ramp of its input (5 mV/ns) at the
replica's common mode in the hold, open where open rises and close where it falls. The run level
is the highest level of that detector's run wire after a single flip of open, which must stay well
below the level at which run rises. The seeded figures are the mean and standard deviation of the
open threshold, its highest value and the smallest hysteresis over the 17 seeds.

.. list-table::
   :header-rows: 1
   :widths: 12 18 46 8 16

   * - Bench
     - Crossing
     - Figures
     - Target met
     - Command
   * - clock_presence
     - ss_hot_passives_low
     - thresholds -87.22 and -53.60 mV, hysteresis 33.61 mV, Schmitt hysteresis 110.5 mV, present
       falls 0.250 us after the last edge, run after one flip 0.02 mV. Seeds: open -87.1 mV, sigma
       14.9 mV, highest -59.5 mV (kestrel), smallest hysteresis 20.2 mV
     - yes
     - ``benches/clock_presence.py --corner ss_hot_passives_low``
   * - clock_presence
     - ss_cold_passives_low
     - thresholds -67.62 and -24.14 mV, hysteresis 43.48 mV, Schmitt hysteresis 140.6 mV, present
       falls 0.288 us after the last edge, run after one flip 0.003 mV. Seeds: open -67.2 mV, sigma
       13.9 mV, highest -43.3 mV (kestrel), smallest hysteresis 25.2 mV
     - yes
     - ``benches/clock_presence.py --corner ss_cold_passives_low``
   * - clock_presence
     - ff_hot_low_supply
     - thresholds -77.48 and -48.94 mV, hysteresis 28.54 mV, Schmitt hysteresis 109.2 mV, present
       falls 0.627 us after the last edge, run after one flip 0.03 mV. Seeds: open -77.0 mV, sigma
       14.1 mV, highest -51.4 mV (kestrel), smallest hysteresis 16.8 mV
     - yes
     - ``benches/clock_presence.py --corner ff_hot_low_supply``
   * - clock_presence
     - ff_hot_low_supply_passives_low
     - thresholds -79.04 and -52.09 mV, hysteresis 26.94 mV, Schmitt hysteresis 110.0 mV, present
       falls 0.278 us after the last edge, run after one flip 0.03 mV. Seeds: open -78.6 mV, sigma
       14.2 mV, highest -52.6 mV (kestrel), smallest hysteresis 15.9 mV
     - yes
     - ``benches/clock_presence.py --corner ff_hot_low_supply_passives_low``
   * - clock_presence
     - tt_far_vddio_high
     - thresholds -75.28 and -33.44 mV, hysteresis 41.84 mV, Schmitt hysteresis 134.5 mV, present
       falls 0.452 us after the last edge, run after one flip 0.004 mV. Seeds: open -74.8 mV, sigma
       13.8 mV, highest -50.7 mV (kestrel), smallest hysteresis 26.2 mV
     - yes
     - ``benches/clock_presence.py --corner tt_far_vddio_high``
   * - clock_presence
     - tt_far_vddio_low
     - thresholds -76.32 and -34.70 mV, hysteresis 41.62 mV, Schmitt hysteresis 134.5 mV, present
       falls 0.453 us after the last edge, run after one flip 0.004 mV. Seeds: open -75.8 mV, sigma
       13.8 mV, highest -51.6 mV (kestrel), smallest hysteresis 26.3 mV
     - yes
     - ``benches/clock_presence.py --corner tt_far_vddio_low``
   * - clock_presence
     - ss_hot_far_vddio_high
     - thresholds -84.48 and -48.31 mV, hysteresis 36.17 mV, Schmitt hysteresis 110.0 mV, present
       falls 0.524 us after the last edge, run after one flip 0.02 mV. Seeds: open -84.3 mV, sigma
       14.7 mV, highest -57.3 mV (kestrel), smallest hysteresis 21.7 mV
     - yes
     - ``benches/clock_presence.py --corner ss_hot_far_vddio_high``
   * - clock_presence
     - ss_hot_far_vddio_low
     - thresholds -85.36 and -49.93 mV, hysteresis 35.43 mV, Schmitt hysteresis 110.1 mV, present
       falls 0.539 us after the last edge, run after one flip 0.02 mV. Seeds: open -85.2 mV, sigma
       14.7 mV, highest -58.0 mV (kestrel), smallest hysteresis 21.3 mV
     - yes
     - ``benches/clock_presence.py --corner ss_hot_far_vddio_low``

Hold and restart
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 18 46 8 16

   * - Bench
     - Crossing
     - Figures
     - Target met
     - Command
   * - clock_hold
     - ss_hot_passives_low
     - no transition of ck, ckb, ck4 or ck2 in the hold or after parking, detector input down to
       -26.8 mV and present at most 0.02 mV in the hold. run rises 0.87 ns after the clock start
       and ck is released 901 ps after the first pad edge. No runts (shortest ck pulse 61.9 ps, ckb
       57.2 ps), first word clock period 499.9 ps, no transition while stopping
     - yes
     - ``benches/clock_hold.py --corner ss_hot_passives_low``
   * - clock_hold
     - ff_hot_low_supply
     - no transition of ck, ckb, ck4 or ck2 in the hold or after parking, detector input down to
       -53.7 mV and present at most 0.03 mV in the hold. run rises 0.62 ns after the clock start
       and ck is released 637 ps after the first pad edge. No runts (shortest ck pulse 58.8 ps, ckb
       62.0 ps), first word clock period 500.0 ps. While stopping ckb toggles twice and ck4 and ck2
       once each
     - yes
     - ``benches/clock_hold.py --corner ff_hot_low_supply``

Lane
~~~~

The lane was run at the crossing that adds low passives to ss_hot, where it had failed on commit
77b268c. Its limits are those of ``signoff/lane.limits.toml`` (no errors at any corner, and 80 mV
and 0.55 UI of eye at the slow corners) and the tap rows of ``signoff/lane.toml``. The run below
was made as ``.venv/bin/python benches/lane.py --corner ss_hot_passives_low --folder FOLDER`` on
the circuits of commit 88b552b: the data delay's first stage at 48
fins and its spine driver at 64, the shared clock buffer scaled alike, the amplifier's loads at
1.6 kohm, and the reference at 0.2175 vddio between the middle codes. The skew, presence and hold
runs above were made on commit 77b268c and were not repeated on these circuits.

.. list-table::
   :header-rows: 1
   :widths: 12 18 46 8 16

   * - Bench
     - Crossing
     - Figures
     - Target met
     - Command
   * - lane
     - ss_hot_passives_low
     - 0 errors in 128 bits, no unsettled read. Eye at the slicer input 1277 mV and 0.784 UI, at the
       data delay's tap 234.6 mV and 0.752 UI, at the amplifier outputs 150.8 mV and 0.776 UI.
       Sampling offset +0.003 UI with 5.38 ps of slicer aperture, 0.265 pJ/bit, hold minus data
       mid-swing +2.42 mV
     - yes
     - ``benches/lane.py --corner ss_hot_passives_low``

On commit 77b268c the same run made 16 errors, every isolated one read as a zero, and the tap eye
was near 56 mV. Two things had left the isolated ones short. The data delay's first stage and spine
driver gained less than one at ss_hot, and less again with the resistors 20% low, so the copy's tap
swung only 55% as far as the clock's tap. And the static codes (coarse 4, fine 16) put the
reference at vddio/4, 95 mV, while the pad's mid-swing sat at 76.1 mV. The wider pairs now give the
first stage and the spine driver a gain above 1.5 at ss_hot, and the reference between the middle
codes sits at 0.2175 vddio (82.6 mV here), near the far hold level. Whether trimmed codes would
have cleared the old errors was never run.

The lane ran again at ss_hot_passives_low on 2026-12-21 on commit d829876, with the data delay's
limiting stage, every wire on one wire factor and each slicer measured on its own clock edge with
its own aperture (``.venv/bin/python benches/lane.py --corner ss_hot_passives_low``, 18.3 CPU
minutes). It made 0 errors in 128 bits. The eye was 1292 mV and 0.840 UI at the slicer input,
287.3 mV and 0.792 UI at the data delay's tap and 151.8 mV and 0.808 UI at the amplifier outputs.
The slicer on the falling edge of ck sampled at +0.029 UI with 5.69 ps of aperture and the one on
the rising edge at +0.075 UI with 6.66 ps, inside the 0.1 UI of the sampling row but past the plan's
0.06 UI target, and the energy was 0.293 pJ/bit.

Misses and notes
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 26 30 24

   * - Bench
     - Crossing
     - Figure
     - Limit
   * - clock_skew
     - ss_hot_passives_low, ss_cold_passives_low, both tt_far_vddio and both ss_hot_far_vddio, and
       the four locked corners
     - the operating point fails, nothing is printed
     - the bench runs

At ss_hot_passives_low the local clock buffer's outputs are now complementary. In the hold bench ck
is high for 62.0 ps and ckb for 67.7 ps of each 125 ps cycle, and in the copy of the skew deck ck
and ckb swing from rail to rail and cross within 2.81 ps. The runts of the runs on commit c4e6f58
(one on ck and 25 on ckb) are gone, and nothing toggles while stopping.

The data path's pulse-width distortion at the ss_hot_far_vddio crossings is smaller than on commit
c4e6f58, where the pulses were 38.9 and 86.1 ps at ss_hot_far_vddio_high. The skew deck holds no far
driver, so the two ss_hot_far_vddio crossings differ there only in this die's vddio. The data pulses
at the slicer input are 71.6 and 53.4 ps at ss_hot_far_vddio_high (0.38 V) against 65.1 and 59.9 ps
at ss_hot_far_vddio_low (0.42 V), so the eye at the slicer is at most 0.85 UI wide at the first.
Peak to peak, the data copy's tap swings 68 and 67% as far as the clock's tap at these two
crossings, and 78 and 60% at ff_hot_low_supply and ff_hot_low_supply_passives_low.

The detector keeps its hysteresis at every crossing, from 26.94 mV at
ff_hot_low_supply_passives_low to 43.48 mV at ss_cold_passives_low. One flip of open leaves the
probe's running node at 0.15 to 0.18 V and its run wire under 0.04 mV. Over the seeds the highest
open threshold is always kestrel's, from -43.3 mV at ss_cold_passives_low to -59.5 mV at
ss_hot_passives_low, and the smallest hysteresis is 15.9 mV at ff_hot_low_supply_passives_low.
At ss_cold_passives_low kestrel's close threshold is -1.6 mV, so a die like it rests with open low
in the hold by only 1.6 mV.

The hold at ff_hot_low_supply keeps 23.8 mV of margin on the nominal detector. The 10 mV blip
drives the detector input to -53.7 mV, against the -77.5 mV open threshold that the presence bench
finds at the same crossing. Kestrel opens at -51.4 mV there, so a die like that seed could be
opened by the blip (the hold bench was not run with seeds). The stop at this crossing makes ckb
toggle twice and both dividers once, as in the pending row clock-stop-unannounced, since the hold
bench leaves the enable high when the clock stops.

The skew deck's shared_uw multiplies by the vdd node vector, so it prints a vector and
``sim.py`` drops it. The average current from vdd_fc is still printed as fc_current (6.63 mA at
ff_hot_low_supply and 8.65 mA at ff_hot_low_supply_passives_low).

The skew bench took 0.90 and 1.22 CPU minutes where it ran and 0.18 to 0.28 where its operating
point failed, the copy with rshunt 0.91 to 1.51 and 0.29 to 0.47, the presence bench 2.82 to 3.73
(0.66 to 0.86 of it for the seeds), the hold bench 2.02 and 2.06 and the lane 12.3. No circuit or
bench was changed for these runs.
