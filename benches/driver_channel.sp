* Driver through the data channel to the far pad at one corner

.include circuits/predriver.sp
.include circuits/sst_driver.sp
.include circuits/pad.sp
.include circuits/termination.sp
.include channel/data_channel.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4 vddio_far={vddio}

* supplies, the driver on the far die's rail and the reference on this die's
Vdd_bench vdd_bench 0 {vdd}
Vdd_pre vdd_pre 0 {vdd}
Vddio_tx vddio_tx 0 {vddio_far}
Vddio_rx vddio_rx 0 {vddio}

* same pattern as the driver bench, hold from 9.54 ns
Vdata data_source 0 pwl
+ 0p 0 595p 0 605p {vdd} 1095p {vdd} 1105p 0 1970p 0
+ 1980p {vdd} 2032.5p {vdd} 2042.5p 0 2345p 0 2355p {vdd} 2470p {vdd}
+ 2480p 0 2720p 0 2730p {vdd} 2782.5p {vdd} 2792.5p 0 2845p 0
+ 2855p {vdd} 2907.5p {vdd} 2917.5p 0 3095p 0 3105p {vdd} 3345p {vdd}
+ 3355p 0 3470p 0 3480p {vdd} 3532.5p {vdd} 3542.5p 0 3720p 0
+ 3730p {vdd} 3782.5p {vdd} 3792.5p 0 3845p 0 3855p {vdd} 3970p {vdd}
+ 3980p 0 4095p 0 4105p {vdd} 4282.5p {vdd} 4292.5p 0 4345p 0
+ 4355p {vdd} 4407.5p {vdd} 4417.5p 0 4470p 0 4480p {vdd} 4532.5p {vdd}
+ 4542.5p 0 4657.5p 0 4667.5p {vdd} 4970p {vdd} 4980p 0 5032.5p 0
+ 5042.5p {vdd} 5095p {vdd} 5105p 0 5345p 0 5355p {vdd} 5532.5p {vdd}
+ 5542.5p 0 5720p 0 5730p {vdd} 5782.5p {vdd} 5792.5p 0 5907.5p 0
+ 5917.5p {vdd} 5970p {vdd} 5980p 0 6095p 0 6105p {vdd} 6220p {vdd}
+ 6230p 0 6282.5p 0 6292.5p {vdd} 6407.5p {vdd} 6417.5p 0 6470p 0
+ 6480p {vdd} 6532.5p {vdd} 6542.5p 0 6595p 0 6605p {vdd} 6720p {vdd}
+ 6730p 0 6782.5p 0 6792.5p {vdd} 7032.5p {vdd} 7042.5p 0 7095p 0
+ 7105p {vdd} 7220p {vdd} 7230p 0 7407.5p 0 7417.5p {vdd} 7532.5p {vdd}
+ 7542.5p 0 7595p 0 7605p {vdd} 7657.5p {vdd} 7667.5p 0 7782.5p 0
+ 7792.5p {vdd} 7845p {vdd} 7855p 0 7907.5p 0 7917.5p {vdd} 8095p {vdd}
+ 8105p 0 8157.5p 0 8167.5p {vdd} 8345p {vdd} 8355p 0 8470p 0
+ 8480p {vdd} 8595p {vdd} 8605p 0 8720p 0 8730p {vdd} 8782.5p {vdd}
+ 8792.5p 0 8845p 0 8855p {vdd} 8907.5p {vdd} 8917.5p 0 8970p 0
+ 8980p {vdd} 9032.5p {vdd} 9042.5p 0 9095p 0 9105p {vdd} 11032.5p {vdd}
+ 11042.5p 0
Xdata_buffer 0 vdd_bench data_source d BUFx2_ASAP7_75t_R
Vmid mid_source 0 pwl(0 {vdd} 9532.5p {vdd} 9542.5p 0)
Xmid_buffer 0 vdd_bench mid_source mid INVx2_ASAP7_75t_R

* transmit side
Xpredriver d mid up_a dn_a up_b dn_b vdd_pre 0 predriver
Xdriver up_a dn_a up_b dn_b pad vddio_tx 0 sst_driver
Xpad pad 0 pad

* Both neighbours are quiet here, held low behind 50 ohm at the near end.
Rneighbour_a near_a 0 50
Rneighbour_b near_b 0 50
Xchannel near_a pad near_b far_a far far_b 0 channel_data

* receive side
Xpad_far far 0 pad
Xtermination far 0 termination
Nload_far 0 far vdd_bench vdd_bench pmos_rvt l=20n nfin=14  $ amplifier input device, drain to ground as a stand-in for its load
Xpad_far_a far_a 0 pad
Xtermination_far_a far_a 0 termination
Xpad_far_b far_b 0 pad
Xtermination_far_b far_b 0 termination

.tran 0.5p 12.1n

.control
run

* levels at both pads
meas tran near_one find v(pad) at=1100p > /dev/null
meas tran near_zero find v(pad) at=1600p > /dev/null
meas tran far_one find v(far) at=1180p > /dev/null
meas tran far_zero find v(far) at=1680p > /dev/null
meas tran far_hold find v(far) at=11000p > /dev/null
let far_one_mv = far_one*1e3
let far_zero_mv = far_zero*1e3
let far_hold_mv = far_hold*1e3
print far_one_mv far_zero_mv far_hold_mv

* The reference block takes the trim DACs into its divider, so we compare the hold level with its
* level between the middle codes, 0.2175 of the receive rail, rather than instantiate it without
* them. The drop below a quarter of the rail is the line's, which that level is centred on.
let quarter_mv = v(vddio_rx)[0]/4*1e3
let far_hold_minus_quarter_mv = far_hold_mv - quarter_mv
let reference_mv = v(vddio_rx)[0]*0.2175*1e3
let far_hold_minus_ref_mv = far_hold_mv - reference_mv
print quarter_mv far_hold_minus_quarter_mv reference_mv far_hold_minus_ref_mv

* 20-80% edges at both pads
let near_low = near_zero + 0.2*(near_one - near_zero)
let near_high = near_zero + 0.8*(near_one - near_zero)
let far_low = far_zero + 0.2*(far_one - far_zero)
let far_high = far_zero + 0.8*(far_one - far_zero)
let far_middle = (far_one + far_zero)/2
meas tran near_rise20 when v(pad)=$&near_low rise=1 > /dev/null
meas tran near_rise80 when v(pad)=$&near_high rise=1 > /dev/null
meas tran near_fall80 when v(pad)=$&near_high fall=1 > /dev/null
meas tran near_fall20 when v(pad)=$&near_low fall=1 > /dev/null
meas tran far_rise20 when v(far)=$&far_low rise=1 > /dev/null
meas tran far_rise80 when v(far)=$&far_high rise=1 > /dev/null
meas tran far_fall80 when v(far)=$&far_high fall=1 > /dev/null
meas tran far_fall20 when v(far)=$&far_low fall=1 > /dev/null
meas tran far_cross when v(far)=$&far_middle rise=1 > /dev/null
let rise_ps = (near_rise80 - near_rise20)*1e12
let fall_ps = (near_fall20 - near_fall80)*1e12
let far_rise_ps = (far_rise80 - far_rise20)*1e12
let far_fall_ps = (far_fall20 - far_fall80)*1e12
let latency_ps = (far_cross - 600p)*1e12
print rise_ps fall_ps far_rise_ps far_fall_ps latency_ps

* Eye at the far pad over the 127 PRBS bits, in 1 ps phase steps across one UI. A phase is
* open when every one lies above and every zero below the far hold level, which is where
* the offset trim puts the slicing threshold.
let start_index = floor((100e-12 + 24*62.5e-12 + far_cross - 600e-12)/0.5e-12)
set start = "$&start_index"
set threshold = "$&far_hold"
linearize v(far)
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let far_eye_height_mv = -1e3
let open_phases = 0
let phase = 0
while phase < 62
  let lowest_one = 1
  let highest_zero = -1
  let k = 0
  while k < 127
    let index = $start + k*125 + phase*2
    let sample = v(far)[index]
    if bits[k] = 1
      if sample < lowest_one
        let lowest_one = sample
      end
    else
      if sample > highest_zero
        let highest_zero = sample
      end
    end
    let k = k + 1
  end
  if (lowest_one - highest_zero)*1e3 > far_eye_height_mv
    let far_eye_height_mv = (lowest_one - highest_zero)*1e3
  end
  if lowest_one > $threshold
    if highest_zero < $threshold
      let open_phases = open_phases + 1
    end
  end
  let phase = phase + 1
end
let far_eye_width_ui = open_phases/62.5
print far_eye_height_mv far_eye_width_ui
.endc
