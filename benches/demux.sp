* Demultiplexer pair and divider chain behind two slicer stand-ins

.include circuits/divider.sp
.include circuits/demux.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4

* supplies, the blocks under test on their own source
Vsup vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* 8 GHz clock pair
Vclock clock_source 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
Xck_buffer 0 vdd clock_source ck BUFx4_ASAP7_75t_R
Xckb_inverter 0 vdd clock_source ckb INVx4_ASAP7_75t_R

* PRBS7 (x^7 + x^6 + 1, all-ones seed) at 16 Gb/s
* Each bit is centred on a clock edge, even bits on ck rising and odd bits on ck falling.
Vdata data_source 0 pwl(
+ 0 {vdd} 406.25p {vdd} 416.25p 0 781.25p 0 791.25p {vdd} 843.75p {vdd} 853.75p 0
+ 1156.25p 0 1166.25p {vdd} 1281.25p {vdd} 1291.25p 0 1531.25p 0 1541.25p {vdd}
+ 1593.75p {vdd} 1603.75p 0 1656.25p 0 1666.25p {vdd} 1718.75p {vdd} 1728.75p 0 1906.25p 0
+ 1916.25p {vdd} 2156.25p {vdd} 2166.25p 0 2281.25p 0 2291.25p {vdd} 2343.75p {vdd}
+ 2353.75p 0 2531.25p 0 2541.25p {vdd} 2593.75p {vdd} 2603.75p 0 2656.25p 0 2666.25p {vdd}
+ 2781.25p {vdd} 2791.25p 0 2906.25p 0 2916.25p {vdd} 3093.75p {vdd} 3103.75p 0 3156.25p 0
+ 3166.25p {vdd} 3218.75p {vdd} 3228.75p 0 3281.25p 0 3291.25p {vdd} 3343.75p {vdd}
+ 3353.75p 0 3468.75p 0 3478.75p {vdd} 3781.25p {vdd} 3791.25p 0 3843.75p 0 3853.75p {vdd}
+ 3906.25p {vdd} 3916.25p 0 4156.25p 0 4166.25p {vdd} 4343.75p {vdd} 4353.75p 0 4531.25p 0
+ 4541.25p {vdd} 4593.75p {vdd} 4603.75p 0 4718.75p 0 4728.75p {vdd} 4781.25p {vdd}
+ 4791.25p 0 4906.25p 0 4916.25p {vdd} 5031.25p {vdd} 5041.25p 0 5093.75p 0 5103.75p {vdd}
+ 5218.75p {vdd} 5228.75p 0 5281.25p 0 5291.25p {vdd} 5343.75p {vdd} 5353.75p 0 5406.25p 0
+ 5416.25p {vdd} 5531.25p {vdd} 5541.25p 0 5593.75p 0 5603.75p {vdd} 5843.75p {vdd}
+ 5853.75p 0 5906.25p 0 5916.25p {vdd} 6031.25p {vdd} 6041.25p 0 6218.75p 0 6228.75p {vdd}
+ 6343.75p {vdd} 6353.75p 0 6406.25p 0 6416.25p {vdd} 6468.75p {vdd} 6478.75p 0 6593.75p 0
+ 6603.75p {vdd} 6656.25p {vdd} 6666.25p 0 6718.75p 0 6728.75p {vdd} 6906.25p {vdd}
+ 6916.25p 0 6968.75p 0 6978.75p {vdd} 7156.25p {vdd} 7166.25p 0 7281.25p 0 7291.25p {vdd}
+ 7406.25p {vdd} 7416.25p 0 7531.25p 0 7541.25p {vdd} 7593.75p {vdd} 7603.75p 0 7656.25p 0
+ 7666.25p {vdd} 7718.75p {vdd} 7728.75p 0 7781.25p 0 7791.25p {vdd} 7843.75p {vdd}
+ 7853.75p 0 7906.25p 0 7916.25p {vdd} 8343.75p {vdd} 8353.75p 0 8718.75p 0 8728.75p {vdd}
+ 8781.25p {vdd} 8791.25p 0 9093.75p 0 9103.75p {vdd} 9218.75p {vdd} 9228.75p 0 9468.75p 0
+ 9478.75p {vdd} 9531.25p {vdd} 9541.25p 0 9593.75p 0 9603.75p {vdd} 9656.25p {vdd}
+ 9666.25p 0 9843.75p 0 9853.75p {vdd})
Xdata_buffer 0 vdd data_source data BUFx2_ASAP7_75t_R

* slicer stand-ins, outputs inverted
Xslicer_even 0 vdd ck data d_even DFFHQNx1_ASAP7_75t_R
Xslicer_odd 0 vdd ckb data d_odd DFFHQNx1_ASAP7_75t_R

* divider chain
Xdivider8 ck ckb ck4 ck4b vdd_dut 0 divider
Xdivider4 ck4 ck4b ck2 ck2b vdd_dut 0 divider
.ic v(xdivider8.slave)=0 v(xdivider4.slave)=0

* demultiplexers, phase latch held open on the even side
Xdemux_even d_even vdd_dut 0 ck ckb ck4 ck4b ck2 ck2b q_even0 q_even1 q_even2 q_even3 vdd_dut 0 demux
Xdemux_odd d_odd ck ckb ck ckb ck4 ck4b ck2 ck2b q_odd0 q_odd1 q_odd2 q_odd3 vdd_dut 0 demux

* logic flip-flops on a buffered ck2
Xlogic_clock 0 vdd ck2 ck2_logic BUFx2_ASAP7_75t_R
Xload_even0 0 vdd ck2_logic q_even0 r_even0 DFFHQNx1_ASAP7_75t_R
Xload_even1 0 vdd ck2_logic q_even1 r_even1 DFFHQNx1_ASAP7_75t_R
Xload_even2 0 vdd ck2_logic q_even2 r_even2 DFFHQNx1_ASAP7_75t_R
Xload_even3 0 vdd ck2_logic q_even3 r_even3 DFFHQNx1_ASAP7_75t_R
Xload_odd0 0 vdd ck2_logic q_odd0 r_odd0 DFFHQNx1_ASAP7_75t_R
Xload_odd1 0 vdd ck2_logic q_odd1 r_odd1 DFFHQNx1_ASAP7_75t_R
Xload_odd2 0 vdd ck2_logic q_odd2 r_odd2 DFFHQNx1_ASAP7_75t_R
Xload_odd3 0 vdd ck2_logic q_odd3 r_odd3 DFFHQNx1_ASAP7_75t_R

* The transient starts from zero on every node but the divider states, because the kit
* flip-flops give no operating point at ss_cold and ff_cold.
.tran 1p 7.5n uic

.control
run
let threshold = v(vdd)[10]/2
let begin = 1.5n

* power of both dividers and both demultiplexers over 12 cycles of ck2
meas tran dut_current avg i(vdut) from=1.5n to=7.5n
let power_uw = -dut_current*v(vdd)[10]*1e6
echo "power_uw = $&power_uw"

* divider start-up, first ck2 crossing from the initial state
meas tran first_ck2 when v(ck2)=$&threshold cross=1
let divider_start_ps = first_ck2*1e12
echo "divider_start_ps = $&divider_start_ps"

* reference edges
meas tran ck_rise when v(ck)=$&threshold rise=1 from=$&begin
meas tran ck_fall when v(ck)=$&threshold fall=1 from=$&begin
meas tran ckb_fall when v(ckb)=$&threshold fall=1 from=$&ck_fall
let ck_skew_ps = (ckb_fall - ck_fall - 62.5p)*1e12
echo "ck_skew_ps = $&ck_skew_ps"
meas tran ck4_rise when v(ck4)=$&threshold rise=1 from=$&begin
meas tran ck4_fall when v(ck4)=$&threshold fall=1 from=$&begin
meas tran ck2_rise when v(ck2)=$&threshold rise=1 from=$&begin
meas tran ck2_fall when v(ck2)=$&threshold fall=1 from=$&begin
meas tran logic_rise when v(ck2_logic)=$&threshold rise=1 from=$&begin
let divider8_delay_ps = (ck4_rise - ck_rise - 125p*floor((ck4_rise - ck_rise)/125p))*1e12
let divider4_delay_ps = (ck2_rise - ck4_rise - 250p*floor((ck2_rise - ck4_rise)/250p))*1e12
echo "divider8_delay_ps = $&divider8_delay_ps"
echo "divider4_delay_ps = $&divider4_delay_ps"

* data crossings, interpolated between time points
let last = length(time) - 2
let next = last + 1
let time0 = time[0,$&last]
let time1 = time[1,$&next]
let live = time0 gt begin

* even slicer stand-in, from ck rising
let edge_a = ck_rise
let edge_b = ck_rise
let period = 125p
let setup = 1
let hold = 1
let latest = 0
foreach node d_even
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let slicer_even_delay_min_ps = hold*1e12
echo "slicer_even_delay_min_ps = $&slicer_even_delay_min_ps"
let slicer_even_delay_max_ps = latest*1e12
echo "slicer_even_delay_max_ps = $&slicer_even_delay_max_ps"

* odd slicer stand-in, from ck falling
let edge_a = ck_fall
let edge_b = ck_fall
let period = 125p
let setup = 1
let hold = 1
let latest = 0
foreach node d_odd
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let slicer_odd_delay_min_ps = hold*1e12
echo "slicer_odd_delay_min_ps = $&slicer_odd_delay_min_ps"
let slicer_odd_delay_max_ps = latest*1e12
echo "slicer_odd_delay_max_ps = $&slicer_odd_delay_max_ps"

* phase latch of the odd side, closes on ck falling
let edge_a = ck_fall
let edge_b = ck_fall
let period = 125p
let setup = 1
let hold = 1
let latest = 0
foreach node d_odd
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let phase_setup_ps = setup*1e12
echo "phase_setup_ps = $&phase_setup_ps"
let phase_hold_ps = hold*1e12
echo "phase_hold_ps = $&phase_hold_ps"

* retime latch of the even side, closes on ck rising
let edge_a = ck_rise
let edge_b = ck_rise
let period = 125p
let setup = 1
let hold = 1
let latest = 0
foreach node xdemux_even.phase_n
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let retime_even_setup_ps = setup*1e12
echo "retime_even_setup_ps = $&retime_even_setup_ps"
let retime_even_hold_ps = hold*1e12
echo "retime_even_hold_ps = $&retime_even_hold_ps"

* retime latch of the odd side, a master-slave pair with the phase latch
let edge_a = ck_rise
let edge_b = ck_rise
let period = 125p
let setup = 1
let hold = 1
let latest = 0
foreach node xdemux_odd.phase_n
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let retime_odd_setup_ps = setup*1e12
echo "retime_odd_setup_ps = $&retime_odd_setup_ps"
let retime_odd_hold_ps = hold*1e12
echo "retime_odd_hold_ps = $&retime_odd_hold_ps"

* first rank of the even side, both ck4 edges capture
let edge_a = ck4_rise
let edge_b = ck4_fall
let period = 250p
let setup = 1
let hold = 1
let latest = 0
foreach node xdemux_even.retime_n
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let rank1_even_setup_ps = setup*1e12
let rank1_even_hold_ps = hold*1e12
echo "rank1_even_setup_ps = $&rank1_even_setup_ps"
echo "rank1_even_hold_ps = $&rank1_even_hold_ps"

* first rank of the odd side
let edge_a = ck4_rise
let edge_b = ck4_fall
let period = 250p
let setup = 1
let hold = 1
let latest = 0
foreach node xdemux_odd.retime_n
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let rank1_odd_setup_ps = setup*1e12
let rank1_odd_hold_ps = hold*1e12
echo "rank1_odd_setup_ps = $&rank1_odd_setup_ps"
echo "rank1_odd_hold_ps = $&rank1_odd_hold_ps"

* second rank, both ck2 edges capture
let edge_a = ck2_rise
let edge_b = ck2_fall
let period = 500p
let setup = 1
let hold = 1
let latest = 0
foreach node xdemux_even.early3_n xdemux_even.late2_n xdemux_odd.early3_n xdemux_odd.late2_n
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let rank2_setup_ps = setup*1e12
let rank2_hold_ps = hold*1e12
echo "rank2_setup_ps = $&rank2_setup_ps"
echo "rank2_hold_ps = $&rank2_hold_ps"

* logic flip-flops, capture on ck2_logic rising
let edge_a = logic_rise
let edge_b = logic_rise
let period = 500p
let setup = 1
let hold = 1
let latest = 0
foreach node q_even0 q_even1 q_even2 q_even3 q_odd0 q_odd1 q_odd2 q_odd3
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let output_setup_ps = setup*1e12
let output_hold_ps = hold*1e12
echo "output_setup_ps = $&output_setup_ps"
echo "output_hold_ps = $&output_hold_ps"

* output change after ck2 falling
let edge_a = ck2_fall
let edge_b = ck2_fall
let period = 500p
let setup = 1
let hold = 1
let latest = 0
foreach node q_even0 q_even1 q_even2 q_even3 q_odd0 q_odd1 q_odd2 q_odd3
  let y = v($node)
  let y0 = y[0,$&last]
  let y1 = y[1,$&next]
  let edge = abs((y1 gt threshold) - (y0 gt threshold))*live
  let crossing = time0 + (threshold - y0)/(y1 - y0 + 1 - edge)*(time1 - time0)
  let phase = crossing - edge_a - period*floor((crossing - edge_a)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
  let latest = vecmax(edge*phase + (1 - edge)*latest)
  let phase = crossing - edge_b - period*floor((crossing - edge_b)/period)
  let setup = vecmin(edge*(period - phase) + (1 - edge)*setup)
  let hold = vecmin(edge*phase + (1 - edge)*hold)
end
let output_change_min_ps = hold*1e12
let output_change_max_ps = latest*1e12
echo "output_change_min_ps = $&output_change_min_ps"
echo "output_change_max_ps = $&output_change_max_ps"

* expected bits, same PRBS7 as the source
let prbs = vector(127)*0 + 1
let index = 7
while index lt 127
  let tap6 = index - 6
  let tap7 = index - 7
  let total = prbs[$&tap6] + prbs[$&tap7]
  let prbs[$&index] = total*(2 - total)
  let index = index + 1
end

* received bits, read from the logic flip-flops half a ck2 cycle after they capture
let words = 11
let prefix = 3
let received_even = vector(4*words)
let received_odd = vector(4*words)
let word = 0
while word lt words
  let sample = ck2_fall + 500p*word
  let slot = 0
  while slot lt 4
    let position = 4*word + slot
    meas tran level find v(r_even$&slot) at=$&sample
    let received_even[$&position] = level gt threshold
    meas tran level find v(r_odd$&slot) at=$&sample
    let received_odd[$&position] = level gt threshold
    let slot = slot + 1
  end
  let word = word + 1
end

* word boundary from the prefix, one PRBS offset for each side
let offset_even = -1
let offset_odd = -1
let offset = 0
while offset lt 127
  let miss_even = 0
  let miss_odd = 0
  let position = 0
  while position lt 4*prefix
    let bit = 8*floor(position/4) + 2*(position - 4*floor(position/4)) + offset
    let bit = bit - 127*floor(bit/127)
    let miss_even = miss_even + abs(received_even[$&position] - prbs[$&bit])
    let miss_odd = miss_odd + abs(received_odd[$&position] - prbs[$&bit])
    let position = position + 1
  end
  if miss_even eq 0
    let offset_even = offset
  end
  if miss_odd eq 0
    let offset_odd = offset
  end
  let offset = offset + 1
end
echo "offset_even = $&offset_even"
echo "offset_odd = $&offset_odd"

* count the rest, and every bit of a side with no boundary as an error
let bits_compared = 0
let bit_errors = 0
let position = 4*prefix
while position lt 4*words
  let bit = 8*floor(position/4) + 2*(position - 4*floor(position/4)) + offset_even
  let bit = bit - 127*floor(bit/127)
  if offset_even lt 0
    let bit_errors = bit_errors + 1
  else
    let bit_errors = bit_errors + abs(received_even[$&position] - prbs[$&bit])
  end
  let bit = 8*floor(position/4) + 2*(position - 4*floor(position/4)) + offset_odd
  let bit = bit - 127*floor(bit/127)
  if offset_odd lt 0
    let bit_errors = bit_errors + 1
  else
    let bit_errors = bit_errors + abs(received_odd[$&position] - prbs[$&bit])
  end
  let bits_compared = bits_compared + 2
  let position = position + 1
end

* the two sides must be one bit apart (1 or 126), or a word mixes two ck2 cycles
let interleave = offset_odd - offset_even - 127*floor((offset_odd - offset_even)/127)
echo "interleave_bits = $&interleave"
echo "bits_compared = $&bits_compared"
echo "bit_errors = $&bit_errors"
quit
.endc
