* Receive amplifier gain, bandwidth, output common mode and power

.include circuits/rx_amplifier.sp
.include circuits/reference.sp
.include circuits/coarse_dac.sp
.include circuits/fine_dac.sp
.include circuits/data_delay.sp
.include circuits/clock_driver.sp
.include circuits/slicer.sp
.include circuits/aaf.sp
.param cwire=0.15f

* supplies
* The delay and the slicers have their own rail, so amplifier_power_uw stays the amplifier's.
Vdd_amp vdd_amp 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vddio vddio 0 {vddio}

* reference with both DACs near mid-scale (coarse 4, fine 16)
Vcode_high code_high 0 {vdd}
Xref vddio ref 0 reference
Xcoarse 0 0 code_high ref vddio 0 coarse_dac
Xfine 0 0 0 0 code_high 0 ref vddio 0 fine_dac

* pad, driven relative to the reference behind line and termination (25 ohm)
Vpad source ref dc 0 ac 1
Rpad source inp {25*rscale}

Xamp inp ref outp outn vdd_amp 0 rx_amplifier

* load as in the receiver, the data delay with both slicers and the filter on its outputs
* One slicer clock is held high (reset) and one low (evaluating), so both states are seen.
Xdelay outp outn slicep slicen vdd_load 0 data_delay
Vck_high ck_high 0 {vdd}
Vck_low ck_low 0 0
Xslice_reset slicep slicen ck_high q_reset qb_reset vdd_load 0 slicer
Xslice_evaluate slicep slicen ck_low q_evaluate qb_evaluate vdd_load 0 slicer
Xaaf slicep slicen aaf_p aaf_n 0 aaf

* transfer over the pad swing, +-100 mV around the reference
.dc Vpad -0.1 0.1 0.005
.meas dc out_cm find par('(v(outp)+v(outn))/2') at=0
.meas dc out_cm_mv param='out_cm*1e3'
.meas dc diff_low find par('v(outp)-v(outn)') at=-0.005
.meas dc diff_high find par('v(outp)-v(outn)') at=0.005
.meas dc diff_mid find par('v(outp)-v(outn)') at=0
.meas dc diff_minus100 find par('v(outp)-v(outn)') at=-0.1
.meas dc diff_plus100 find par('v(outp)-v(outn)') at=0.1
.meas dc gain param='(diff_high-diff_low)/0.01'
.meas dc gain_plus100 param='(diff_plus100-diff_mid)/0.1'
.meas dc gain_minus100 param='(diff_mid-diff_minus100)/0.1'
.meas dc compression_plus100_pct param='100*(1-gain_plus100/gain)'
.meas dc compression_minus100_pct param='100*(1-gain_minus100/gain)'
.meas dc amplifier_power_uw find par('-i(Vdd_amp)*vdd*1e6') at=0
.meas dc reference_power_uw find par('-i(Vddio)*vddio*1e6') at=0
.meas dc power_uw param='amplifier_power_uw+reference_power_uw'
.meas dc ref_mv find par('v(ref)*1e3') at=0

* small-signal bandwidth
.ac dec 50 100meg 100g

* the -3 dB level depends on the measured gain, so it is found in a control block
.control
run
setplot ac1
let difference_db = db(v(outp)-v(outn))
let target_db = difference_db[0] - 3
meas ac bandwidth when difference_db=$&target_db fall=1
let bandwidth_ghz = bandwidth*1e-9
echo "bandwidth_ghz = $&bandwidth_ghz"
quit
.endc
.end
