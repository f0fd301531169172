* Clock spine of 16 lanes and the inputs of the 15 local buffers that are not simulated
.subckt clock_fanout near_p near_n tap_p tap_n run vss

* The shared buffer sits mid-row and feeds two branches of 8 lanes at a 25 um lane pitch. The spine
* is M7 at 0.4 um width, about 12 times the minimum, so 1 ohm/um and 0.25 fF/um, lumped per lane.
* The simulated bit takes tap 4 of branch a. Its Elmore delay from the driver, 5.0 ps at tt, is
* near the mean of the 16 taps, which spread from 1.5 to 6.9 ps, a spread per-bit deskew must remove.
*
* Wire and device shares are separate capacitors. A wire capacitor scales with wirefactor, the wire
* load of the bench against the normal 0.15 fF, so make wireload's doubled cwire doubles the spine, its
* run wire and every local buffer's stub with the local wires. A device capacitor is marked device.
.param wirefactor={cwire/0.15f}

* phase p
Rspine_a1_p near_p a1_p {25*rscale}   $ 25 um of spine
Cspine_a1_p a1_p vss {6.25f*wirefactor*cscale}   $ 25 um of spine
Clocal_a1_p a1_p vss {1.12f*cscale}   $ device: one local buffer's 32-fin preamplifier gate, 0.035 fF a fin
Cw_local_a1_p a1_p vss {0.28f*wirefactor*cscale}   $ its stub from the spine, the rest of the 1.4 fF that held gate and wire together, about 2 um at 0.15 fF/um
Rspine_a2_p a1_p a2_p {25*rscale}
Cspine_a2_p a2_p vss {6.25f*wirefactor*cscale}
Clocal_a2_p a2_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a2_p a2_p vss {0.28f*wirefactor*cscale}
Rspine_a3_p a2_p a3_p {25*rscale}
Cspine_a3_p a3_p vss {6.25f*wirefactor*cscale}
Clocal_a3_p a3_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a3_p a3_p vss {0.28f*wirefactor*cscale}
Rspine_a4_p a3_p tap_p {25*rscale}
Cspine_a4_p tap_p vss {6.25f*wirefactor*cscale}
Cw_local_a4_p tap_p vss {0.28f*wirefactor*cscale}   $ the simulated bit's stub to its own local buffer, whose preamplifier is on transistors
Rspine_a5_p tap_p a5_p {25*rscale}
Cspine_a5_p a5_p vss {6.25f*wirefactor*cscale}
Clocal_a5_p a5_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a5_p a5_p vss {0.28f*wirefactor*cscale}
Rspine_a6_p a5_p a6_p {25*rscale}
Cspine_a6_p a6_p vss {6.25f*wirefactor*cscale}
Clocal_a6_p a6_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a6_p a6_p vss {0.28f*wirefactor*cscale}
Rspine_a7_p a6_p a7_p {25*rscale}
Cspine_a7_p a7_p vss {6.25f*wirefactor*cscale}
Clocal_a7_p a7_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a7_p a7_p vss {0.28f*wirefactor*cscale}
Rspine_a8_p a7_p a8_p {25*rscale}
Cspine_a8_p a8_p vss {6.25f*wirefactor*cscale}
Clocal_a8_p a8_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a8_p a8_p vss {0.28f*wirefactor*cscale}
Rspine_b1_p near_p b1_p {25*rscale}
Cspine_b1_p b1_p vss {6.25f*wirefactor*cscale}
Clocal_b1_p b1_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b1_p b1_p vss {0.28f*wirefactor*cscale}
Rspine_b2_p b1_p b2_p {25*rscale}
Cspine_b2_p b2_p vss {6.25f*wirefactor*cscale}
Clocal_b2_p b2_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b2_p b2_p vss {0.28f*wirefactor*cscale}
Rspine_b3_p b2_p b3_p {25*rscale}
Cspine_b3_p b3_p vss {6.25f*wirefactor*cscale}
Clocal_b3_p b3_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b3_p b3_p vss {0.28f*wirefactor*cscale}
Rspine_b4_p b3_p b4_p {25*rscale}
Cspine_b4_p b4_p vss {6.25f*wirefactor*cscale}
Clocal_b4_p b4_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b4_p b4_p vss {0.28f*wirefactor*cscale}
Rspine_b5_p b4_p b5_p {25*rscale}
Cspine_b5_p b5_p vss {6.25f*wirefactor*cscale}
Clocal_b5_p b5_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b5_p b5_p vss {0.28f*wirefactor*cscale}
Rspine_b6_p b5_p b6_p {25*rscale}
Cspine_b6_p b6_p vss {6.25f*wirefactor*cscale}
Clocal_b6_p b6_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b6_p b6_p vss {0.28f*wirefactor*cscale}
Rspine_b7_p b6_p b7_p {25*rscale}
Cspine_b7_p b7_p vss {6.25f*wirefactor*cscale}
Clocal_b7_p b7_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b7_p b7_p vss {0.28f*wirefactor*cscale}
Rspine_b8_p b7_p b8_p {25*rscale}
Cspine_b8_p b8_p vss {6.25f*wirefactor*cscale}
Clocal_b8_p b8_p vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b8_p b8_p vss {0.28f*wirefactor*cscale}

* phase n
Rspine_a1_n near_n a1_n {25*rscale}
Cspine_a1_n a1_n vss {6.25f*wirefactor*cscale}
Clocal_a1_n a1_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a1_n a1_n vss {0.28f*wirefactor*cscale}
Rspine_a2_n a1_n a2_n {25*rscale}
Cspine_a2_n a2_n vss {6.25f*wirefactor*cscale}
Clocal_a2_n a2_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a2_n a2_n vss {0.28f*wirefactor*cscale}
Rspine_a3_n a2_n a3_n {25*rscale}
Cspine_a3_n a3_n vss {6.25f*wirefactor*cscale}
Clocal_a3_n a3_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a3_n a3_n vss {0.28f*wirefactor*cscale}
Rspine_a4_n a3_n tap_n {25*rscale}
Cspine_a4_n tap_n vss {6.25f*wirefactor*cscale}
Cw_local_a4_n tap_n vss {0.28f*wirefactor*cscale}
Rspine_a5_n tap_n a5_n {25*rscale}
Cspine_a5_n a5_n vss {6.25f*wirefactor*cscale}
Clocal_a5_n a5_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a5_n a5_n vss {0.28f*wirefactor*cscale}
Rspine_a6_n a5_n a6_n {25*rscale}
Cspine_a6_n a6_n vss {6.25f*wirefactor*cscale}
Clocal_a6_n a6_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a6_n a6_n vss {0.28f*wirefactor*cscale}
Rspine_a7_n a6_n a7_n {25*rscale}
Cspine_a7_n a7_n vss {6.25f*wirefactor*cscale}
Clocal_a7_n a7_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a7_n a7_n vss {0.28f*wirefactor*cscale}
Rspine_a8_n a7_n a8_n {25*rscale}
Cspine_a8_n a8_n vss {6.25f*wirefactor*cscale}
Clocal_a8_n a8_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_a8_n a8_n vss {0.28f*wirefactor*cscale}
Rspine_b1_n near_n b1_n {25*rscale}
Cspine_b1_n b1_n vss {6.25f*wirefactor*cscale}
Clocal_b1_n b1_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b1_n b1_n vss {0.28f*wirefactor*cscale}
Rspine_b2_n b1_n b2_n {25*rscale}
Cspine_b2_n b2_n vss {6.25f*wirefactor*cscale}
Clocal_b2_n b2_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b2_n b2_n vss {0.28f*wirefactor*cscale}
Rspine_b3_n b2_n b3_n {25*rscale}
Cspine_b3_n b3_n vss {6.25f*wirefactor*cscale}
Clocal_b3_n b3_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b3_n b3_n vss {0.28f*wirefactor*cscale}
Rspine_b4_n b3_n b4_n {25*rscale}
Cspine_b4_n b4_n vss {6.25f*wirefactor*cscale}
Clocal_b4_n b4_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b4_n b4_n vss {0.28f*wirefactor*cscale}
Rspine_b5_n b4_n b5_n {25*rscale}
Cspine_b5_n b5_n vss {6.25f*wirefactor*cscale}
Clocal_b5_n b5_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b5_n b5_n vss {0.28f*wirefactor*cscale}
Rspine_b6_n b5_n b6_n {25*rscale}
Cspine_b6_n b6_n vss {6.25f*wirefactor*cscale}
Clocal_b6_n b6_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b6_n b6_n vss {0.28f*wirefactor*cscale}
Rspine_b7_n b6_n b7_n {25*rscale}
Cspine_b7_n b7_n vss {6.25f*wirefactor*cscale}
Clocal_b7_n b7_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b7_n b7_n vss {0.28f*wirefactor*cscale}
Rspine_b8_n b7_n b8_n {25*rscale}
Cspine_b8_n b8_n vss {6.25f*wirefactor*cscale}
Clocal_b8_n b8_n vss {1.12f*cscale}   $ device: preamplifier gate
Cw_local_b8_n b8_n vss {0.28f*wirefactor*cscale}

* run wire
* Run is static except when the clock starts or stops, and every local buffer retimes it, so its
* 400 um of minimum-width wire and 15 latch inputs are lumped.
Crun_wire run vss {60f*wirefactor*cscale}   $ 0.15 fF/um
Crun_local run vss {1.7f*cscale}   $ device: 15 latch inputs of two fins

.ends clock_fanout
