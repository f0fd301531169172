* Clock replica input coupling: high-pass corner, loss at 8 GHz and bias levels

.include circuits/clock_coupling.sp
.include circuits/rx_amplifier.sp
.include circuits/reference.sp
.include circuits/coarse_dac.sp
.include circuits/fine_dac.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4

* supplies
Vdd_fc vdd_fc 0 {vdd}
Vddio_fc vddio_fc 0 {vddio}

* trimmed reference near mid-scale (coarse 4, fine 16)
Vcode_high code_high 0 {vdd}
Xref vddio_fc ref 0 reference
Xcoarse 0 0 code_high ref vddio_fc 0 coarse_dac
Xfine 0 0 0 0 code_high 0 ref vddio_fc 0 fine_dac

* clock pads at the hold level behind line and termination (25 ohm), driven in antiphase
Vclock_p source_p 0 dc {vddio/4} ac 0.5
Vclock_n source_n 0 dc {vddio/4} ac 0.5 180
Rline_p source_p pad_p {25*rscale}
Rline_n source_n pad_n {25*rscale}
Cpad_p pad_p 0 {150f*cscale}
Cpad_n pad_n 0 {150f*cscale}

Xcouple pad_p pad_n ref coupled_p coupled_n vddio_fc 0 clock_coupling
Xamp coupled_p coupled_n clkp clkn vdd_fc 0 rx_amplifier

* bias levels against the references, then the share of the pad swing that reaches the amplifier
.control
op
let bias_error_p_uv = (v(coupled_p) - v(xcouple.fixed)) * 1e6
let bias_error_n_uv = (v(coupled_n) - v(ref)) * 1e6
print bias_error_p_uv bias_error_n_uv
ac dec 50 100k 20g
let ratio = mag(v(coupled_p) - v(coupled_n)) / mag(v(pad_p) - v(pad_n))
let ratio_db = db(ratio)
meas ac ratio_8g find ratio at=8e9
let loss_8ghz_pct = (1 - ratio_8g) * 100
print loss_8ghz_pct
let level_db = ratio_db[length(ratio_db) - 1] - 3
meas ac corner when ratio_db=$&level_db rise=1
let highpass_corner_mhz = corner * 1e-6
print highpass_corner_mhz
quit
.endc
.end
