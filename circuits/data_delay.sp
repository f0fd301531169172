* Data delay between the amplifier and the slicers, matched to the receive clock path
.subckt data_delay inp inn outp outn vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* A wire capacitor scales with wirefactor, the bench's wire load against the normal 0.15 fF, so make
* wireload's doubled cwire doubles the copy's spine wire with the spine's. A device capacitor is
* marked device.
.param wirefactor={cwire/0.15f}

* The copy keeps the delay of the clock path from the replica amplifier to ck, but only its last node
* is slow. The data reach the spine copy near full swing through two fast stages of gain 1.8 and 1.5, so
* its RC delays a clean step and adds little jitter; the clock path's single slow node, the spine, sits
* ahead of its limiting local driver as well. Every node before the limiting stage's output settles
* within about 5 ps at ss_hot, so no pole of the linear part narrows the eye.

* amplifier load, as the replica amplifier sees it
* The replica also drives the other half of the shared first stage and the clock detector's pair.
* Their gates, 66 and 75 fins at about 0.035 fF per fin in saturation, are copied as capacitors.
Cload_p inp vss {2.31f*cscale}   $ device: 66 fins of gate copied as a capacitor
Cload_n inn vss {2.63f*cscale}   $ device: 75 fins of gate copied as a capacitor

* first stage, half of the shared clock buffer's
* The copy's stages add to the lane's untrimmed offset. The wide pairs of the first two stages keep
* their own offsets low, and their gains of 1.8 and 1.5 at ss_hot divide the later stages' offsets
* and the clock driver's, the largest term, by about 2.7 at the amplifier output.
Rtail_first vdd tail_first {250*rscale}   $ same current density as the shared first stage
Np_first_p first_n inp tail_first vdd pmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perimeter(48)} pdej={sd_perimeter(48)}   $ half of the shared stage's 96 fins, so the amplifier sees the replica's load; 6.1 mV sigma of pair offset, 4.1 mV at the pad
Np_first_n first_p inn tail_first vdd pmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perimeter(48)} pdej={sd_perimeter(48)}
Rload_first_p first_p vss {1k*rscale}   $ gain 1.8 at ss_hot and an output common mode of 0.25 V for the limiting stage; with only that stage's gate on it the node settles in about 5 ps
Rload_first_n first_n vss {1k*rscale}

* limiting stage
* A copy of the first stage's pair, so its input sits at the first stage's output common mode. With
* the first stage it lifts the amplifier's eye about 2.7 times before the slow node, where the shared
* clock buffer's spine driver sees the replica amplifier through one stage; its delay stands for the
* rest of the spine driver's gate that the copy no longer carries as a capacitor.
Rtail_lim vdd tail_lim {250*rscale}   $ the first stage's tail, for the same current density and common mode
Np_lim_p lim_n first_p tail_lim vdd pmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perimeter(48)} pdej={sd_perimeter(48)}   $ 48 fins: 6.1 mV sigma of pair offset, 2.3 mV at the pad behind the first stage and the amplifier; fewer fins would make this the largest term
Np_lim_n lim_p first_n tail_lim vdd pmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perimeter(48)} pdej={sd_perimeter(48)}
Rload_lim_p lim_p vss {800*rscale}   $ gain about 1.5 at ss_hot; with 1 kohm (gain 1.8) the lane's operating point failed at tt and ff_cold
Rload_lim_n lim_n vss {800*rscale}

* spine driver, an eighth of the shared one
Rtail_spine vdd tail_spine {240*rscale}   $ eight times the shared driver's tail
Np_spine_p spine_n lim_p tail_spine vdd pmos_slvt l=20n nfin=64 asej={sd_area(64)} adej={sd_area(64)} psej={sd_perimeter(64)} pdej={sd_perimeter(64)}   $ an eighth of the shared driver's 512 fins; 5.3 mV sigma of pair offset, 1.1 mV at the pad behind three stages of gain
Np_spine_n spine_p lim_n tail_spine vdd pmos_slvt l=20n nfin=64 asej={sd_area(64)} adej={sd_area(64)} psej={sd_perimeter(64)} pdej={sd_perimeter(64)}
Rload_spine_p spine_p vss {600*rscale}   $ eight times the shared driver's load
Rload_spine_n spine_n vss {600*rscale}

* spine, scaled with the driver
* An eighth of the spine's near share (79 fF of wire) would be 9.9 fF and of its tap share 3.1 fF.
* A data edge's delay on an RC grows with the wire faster than the 8 GHz clock's phase delay, so the
* wire shares are 0.73 of those eighths: then the copy's delay moves with the clock path's when the
* wire doubles (5.5 ps at ss_hot at the spine tap). The device share carries an eighth of the other
* local buffers' preamplifier gates (2.1 fF) and the rest of the copy's delay.
Cnear_p spine_p vss {6.6f*cscale}   $ device: an eighth of the 15 other preamplifier gates, and 4.5 fF that sets the copy's delay on the clock path's
Cnear_n spine_n vss {6.6f*cscale}   $ device: as Cnear_p
Cw_near_p spine_p vss {7.2f*wirefactor*cscale}   $ 0.73 of an eighth of the spine's near share of wire
Cw_near_n spine_n vss {7.2f*wirefactor*cscale}
Rspine_p spine_p tap_p {800*rscale}   $ eight times the 100 ohm to tap 4
Rspine_n spine_n tap_n {800*rscale}
Ctap_p tap_p vss {2.3f*wirefactor*cscale}   $ 0.73 of an eighth of the 25 fF of spine wire to tap 4
Ctap_n tap_n vss {2.3f*wirefactor*cscale}

* local clock driver copy
* The same driver as this bit's ck, with its enables tied on, so the data reach the slicers as
* full-swing complementary levels one local driver after the tap, as ck does. The driver inverts,
* so its outputs are crossed. The clock gate's pass and keeper gates, 8 fins on each of mid_a and
* mid_b, are copied as capacitors, since a gate held open would only add a latch with no state
* to hold.
Xdriver tap_p tap_n vdd vss outn outp mid_a mid_b vdd vss clock_driver
Cgate_a mid_a vss {0.28f*cscale}   $ device: 8 fins of gate copied as a capacitor
Cgate_b mid_b vss {0.28f*cscale}   $ device: 8 fins of gate copied as a capacitor

* wire loads
Cw_tail_first tail_first vss {cwire*cscale}
Cw_first_p first_p vss {cwire*cscale}
Cw_first_n first_n vss {cwire*cscale}
Cw_tail_lim tail_lim vss {cwire*cscale}
Cw_lim_p lim_p vss {cwire*cscale}
Cw_lim_n lim_n vss {cwire*cscale}
Cw_tail_spine tail_spine vss {cwire*cscale}
Cw_spine_p spine_p vss {cwire*cscale}
Cw_spine_n spine_n vss {cwire*cscale}
Cw_tap_p tap_p vss {cwire*cscale}
Cw_tap_n tap_n vss {cwire*cscale}
.ends data_delay
