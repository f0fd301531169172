* Receive skew: data and clock from the pads to the slicer input and ck, with the transmitter's quadrature

.include circuits/pad.sp
.include circuits/termination.sp
.include circuits/reference.sp
.include circuits/coarse_dac.sp
.include circuits/fine_dac.sp
.include circuits/rx_amplifier.sp
.include circuits/aaf.sp
.include circuits/chopper.sp
.include circuits/cal_comparator.sp
.include circuits/clock_coupling.sp
.include circuits/data_delay.sp
.include circuits/slicer.sp
.include circuits/clock_detect.sp
.include circuits/rx_clock_buffer.sp
.include circuits/clock_fanout.sp
.include circuits/clock_driver.sp
.include circuits/clock_gate.sp
.include circuits/local_clock_buffer.sp
.include circuits/divider.sp
.include circuits/demux.sp
.include circuits/receiver.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}
Vdd_fc vdd_fc 0 {vdd}
Vddio_fc vddio_fc 0 {vddio}

* pads behind the 50 ohm line
* Each pad swings 20 to 153 mV, as the transmitter's 8 GHz pattern does after the channel. The data
* alternates at 16 Gb/s and the clock pair crosses 0.5 UI after the data, so a receiver with equal
* paths samples at the eye centre.
Vdata data_source 0 pulse(0.040 0.306 500p 30p 30p 32.5p 125p)
Vclock_p clock_toggle_p 0 pulse(0.040 0.306 531.25p 30p 30p 32.5p 125p)
Vclock_n clock_toggle_n 0 pulse(0.306 0.040 531.25p 30p 30p 32.5p 125p)
Rline_d data_source pad_d 50
Rline_p clock_source_p pad_p 50
Rline_n clock_source_n pad_n 50

* Both clock pads start at the hold level, as in the lane. A pair that started apart would leave its
* step on the replica's coupling capacitors for tens of nanoseconds.
Vhold_p clock_source_p clock_toggle_p pwl(0 0.133 500p 0.133 501p 0)
Vhold_n clock_source_n clock_toggle_n pwl(0 -0.133 500p -0.133 501p 0)

* lane codes (coarse 4, fine 31) on both amplifiers, calibration idle, clock enabled
Vhigh high 0 {vdd}
Xrx pad_d pad_p pad_n 0 0 high high high high high high 0 0 0 high high high high high high 0
+ 0 0 cmp cmp_fc high clock_present q0 q1 q2 q3 q4 q5 q6 q7 ck2 ck2b vdd vddio vdd_fc vddio_fc 0 receiver

.tran 0.5p 3n

.control
run
let half = 31.25e-12
let ui = 62.5e-12
let threshold = v(vdd)[0]/2

* Each data crossing at the slicer input is paired with the next crossing of ck. In the lane that ck
* edge samples the bit that follows the crossing, so its distance from the crossing less half a UI is
* the sampling offset, crossing only.
let sum = 0
foreach edge 1 2 3 4 5 6 7 8
  meas tran data_time when v(xrx.slicep)=v(xrx.slicen) cross=$edge from=2n
  meas tran ck_time when v(xrx.ck)=$&threshold cross=1 from=$&data_time
  let sum = sum + ck_time - data_time - half
end
let skew = sum/8
let skew_ps = skew*1e12
let skew_ui = skew/ui
echo "skew_ps = $&skew_ps"
echo "skew_ui = $&skew_ui"

* where the delay goes, from the pad crossings
meas tran pad_data when v(pad_d)=v(xrx.ref) rise=1 from=2n
meas tran amp_data when v(xrx.outp)=v(xrx.outn) cross=1 from=$&pad_data
meas tran slicer_data when v(xrx.slicep)=v(xrx.slicen) cross=1 from=$&amp_data
meas tran pad_clock when v(pad_p)=v(pad_n) rise=1 from=2n
meas tran replica when v(xrx.clkp)=v(xrx.clkn) cross=1 from=$&pad_clock
meas tran spine when v(xrx.spine_p)=v(xrx.spine_n) cross=1 from=$&replica
meas tran tap when v(xrx.tap_p)=v(xrx.tap_n) cross=1 from=$&spine
meas tran ck_edge when v(xrx.ck)=$&threshold cross=1 from=$&tap
meas tran ckb_edge when v(xrx.ckb)=$&threshold cross=1 from=$&tap
let amplifier_ps = (amp_data - pad_data)*1e12
let data_delay_ps = (slicer_data - amp_data)*1e12
let replica_ps = (replica - pad_clock)*1e12
let shared_buffer_ps = (spine - replica)*1e12
let spine_ps = (tap - spine)*1e12
let local_ck_ps = (ck_edge - tap)*1e12
let local_ckb_ps = (ckb_edge - tap)*1e12
echo "amplifier_ps = $&amplifier_ps"
echo "data_delay_ps = $&data_delay_ps"
echo "replica_ps = $&replica_ps"
echo "shared_buffer_ps = $&shared_buffer_ps"
echo "spine_ps = $&spine_ps"
echo "local_ck_ps = $&local_ck_ps"
echo "local_ckb_ps = $&local_ckb_ps"

* ck and ckb must cross together, because the lane times both slicers from ck alone
meas tran ck_rise when v(xrx.ck)=$&threshold rise=1 from=2n
let early = ck_rise - half
meas tran ckb_fall when v(xrx.ckb)=$&threshold fall=1 from=$&early
meas tran ck_fall when v(xrx.ck)=$&threshold fall=1 from=2n
let early = ck_fall - half
meas tran ckb_rise when v(xrx.ckb)=$&threshold rise=1 from=$&early
let phase_skew_ps = max(abs(ck_rise-ckb_fall), abs(ck_fall-ckb_rise))*1e12
echo "phase_skew_ps = $&phase_skew_ps"
meas tran ck_next when v(xrx.ck)=$&threshold rise=1 from=$&ck_fall
meas tran ck_high when v(xrx.ck)=$&threshold fall=1 from=$&ck_rise
let duty_pct = (ck_high - ck_rise)/(2*ui)*100
echo "duty_pct = $&duty_pct"

* supply power of the clock path at one sixteenth, and of this bit's data delay
meas tran fc_current avg i(Vdd_fc) from=2n to=3n
let shared_uw = -fc_current*vdd*1e6
echo "shared_uw = $&shared_uw"
quit
.endc
.end
