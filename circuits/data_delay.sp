* Data delay between the amplifier and the slicers, matched to the receive clock path
.subckt data_delay inp inn outp outn vdd vss

* junction rule: fin pitch by gate spacing per fin, perimeter on the three edges away from the gate
.func sd_area(fins) {fins*27n*34n}
.func sd_perimeter(fins) {fins*27n+68n}

* amplifier load, as the replica amplifier sees it
* The replica also drives the other half of the shared first stage and the clock detector's pair.
* Their gates, 66 and 75 fins at about 0.035 fF per fin in saturation, are copied as capacitors.
Cload_p inp vss {2.31f*cscale}
Cload_n inn vss {2.63f*cscale}

* first stage, half of the shared clock buffer's
* The copy's stages add to the lane's untrimmed offset. The wide pairs of this stage and the spine
* driver keep their own offsets low and give both stages a gain above 1.5 at ss_hot, so the clock
* driver's input stage, the largest term, is divided by about 6 at the pad there.
Rtail_first vdd tail_first {250*rscale}   $ same current density as the shared first stage
Np_first_p first_n inp tail_first vdd pmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perimeter(48)} pdej={sd_perimeter(48)}   $ half of the shared stage's 96 fins, gain 1.8 at ss_hot
Np_first_n first_p inn tail_first vdd pmos_slvt l=20n nfin=48 asej={sd_area(48)} adej={sd_area(48)} psej={sd_perimeter(48)} pdej={sd_perimeter(48)}
Rload_first_p first_p vss {1k*rscale}   $ twice the shared stage's load
Rload_first_n first_n vss {1k*rscale}
Cdriver_rest_p first_p vss {6.7f*cscale}   $ the rest of the spine driver's gate, 192 fins
Cdriver_rest_n first_n vss {6.7f*cscale}

* spine driver, an eighth of the shared one
Rtail_spine vdd tail_spine {240*rscale}   $ eight times the shared driver's tail
Np_spine_p spine_n first_p tail_spine vdd pmos_slvt l=20n nfin=64 asej={sd_area(64)} adej={sd_area(64)} psej={sd_perimeter(64)} pdej={sd_perimeter(64)}   $ an eighth of the shared driver's 512 fins
Np_spine_n spine_p first_n tail_spine vdd pmos_slvt l=20n nfin=64 asej={sd_area(64)} adej={sd_area(64)} psej={sd_perimeter(64)} pdej={sd_perimeter(64)}
Rload_spine_p spine_p vss {600*rscale}   $ eight times the shared driver's load
Rload_spine_n spine_n vss {600*rscale}

* spine, scaled with the driver
* The near capacitor is the spine and the other local buffers, the tap capacitor is this bit's
* share less the local stage below.
Cnear_p spine_p vss {12f*cscale}   $ an eighth of the spine and the other local buffers, about 96 fF
Cnear_n spine_n vss {12f*cscale}
Rspine_p spine_p tap_p {800*rscale}   $ eight times the 100 ohm to tap 4
Rspine_n spine_n tap_n {800*rscale}
Ctap_p tap_p vss {1.6f*cscale}   $ an eighth of 25 fF less the local preamplifier's gate
Ctap_n tap_n vss {1.6f*cscale}

* local clock driver copy
* The same driver as this bit's ck, with its enables tied on, so the data reach the slicers as
* full-swing complementary levels one local driver after the tap, as ck does. The driver inverts,
* so its outputs are crossed. The clock gate's pass and keeper gates, 8 fins on each of mid_a and
* mid_b, are copied as capacitors, since a gate held open would only add a latch with no state
* to hold.
Xdriver tap_p tap_n vdd vss outn outp mid_a mid_b vdd vss clock_driver
Cgate_a mid_a vss {0.28f*cscale}
Cgate_b mid_b vss {0.28f*cscale}

* wire loads
Cw_tail_first tail_first vss {cwire*cscale}
Cw_first_p first_p vss {cwire*cscale}
Cw_first_n first_n vss {cwire*cscale}
Cw_tail_spine tail_spine vss {cwire*cscale}
Cw_spine_p spine_p vss {cwire*cscale}
Cw_spine_n spine_n vss {cwire*cscale}
Cw_tap_p tap_p vss {cwire*cscale}
Cw_tap_n tap_n vss {cwire*cscale}
.ends data_delay
