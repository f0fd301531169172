* Receive amplifier response to a 16 Gb/s pattern at the pad

.include circuits/rx_amplifier.sp
.include circuits/reference.sp
.include circuits/coarse_dac.sp
.include circuits/fine_dac.sp
.include circuits/slicer.sp
.include circuits/aaf.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4

* supplies
Vdd vdd 0 {vdd}
Vdd_amp vdd_amp 0 {vdd}
Vddio vddio 0 {vddio}

* reference with both DACs near mid-scale (coarse 4, fine 16)
Xref vddio ref 0 reference
Xcoarse 0 0 vdd ref vddio 0 coarse_dac
Xfine 0 0 0 0 vdd 0 ref vddio 0 fine_dac

* pattern through a two-inverter buffer, divided down to 0.2 V at the pad
* A small buffer cannot drive 50 ohm, so the pad cap and termination are left out and the divider
* gives a source of about 670 ohm, which with the amplifier's input is a pole above 50 GHz.
Vdata data 0 pwl(0 0 262.5p 0 272.5p {vdd} 325.0p {vdd} 335.0p 0 387.5p 0 397.5p {vdd} 512.5p {vdd} 522.5p 0 700.0p 0 710.0p {vdd} 950.0p {vdd} 960.0p 0 1012.5p 0 1022.5p {vdd} 1075.0p {vdd} 1085.0p 0 1200.0p 0 1210.0p {vdd} 1325.0p {vdd} 1335.0p 0 1387.5p 0 1397.5p {vdd} 1575.0p {vdd} 1585.0p 0 1762.5p 0 1772.5p {vdd} 1825.0p {vdd} 1835.0p 0 1887.5p 0 1897.5p {vdd})
Np_first data_bar data vdd vdd pmos_rvt l=20n nfin=4
Nn_first data_bar data 0 0 nmos_rvt l=20n nfin=4
Np_second drive data_bar vdd vdd pmos_rvt l=20n nfin=16
Nn_second drive data_bar 0 0 nmos_rvt l=20n nfin=16
Rseries drive pad {2000*rscale}
Rshunt pad 0 {1000*rscale}

Xamp pad ref outp outn vdd_amp 0 rx_amplifier

* both slicers as load, one held in reset and one evaluating, and the AAF
Vck_high ck_high 0 {vdd}
Vck_low ck_low 0 0
Xslice_reset outp outn ck_high q_reset qb_reset vdd 0 slicer
Xslice_evaluate outp outn ck_low q_evaluate qb_evaluate vdd 0 slicer
Xaaf outp outn aaf_p aaf_n 0 aaf

.tran 0.5p 2000p

.control
run
let difference = v(outp) - v(outn)
let pad_offset = v(pad) - v(ref)
meas tran pad_high max v(pad)
let pad_high_mv = pad_high * 1e3
echo "pad_high_mv = $&pad_high_mv"
meas tran pad_rise when pad_offset=0 rise=1
meas tran out_rise when difference=0 rise=1
meas tran pad_fall when pad_offset=0 fall=1
meas tran out_fall when difference=0 fall=1
let delay_ps = ((out_rise - pad_rise) + (out_fall - pad_fall)) / 2 * 1e12
echo "delay_ps = $&delay_ps"

* sample every bit at its centre, shifted by the measured delay
set bits = ( 0 1 0 1 1 0 0 0 1 1 1 1 0 1 0 0 1 1 0 1 1 1 0 0 0 1 0 1 )
let one_lowest = 1
let zero_highest = -1
let index = 0
let first = pad_rise - 62.5p
foreach bit $bits
  let when = first + index * 62.5p + 31.25p + delay_ps * 1e-12
  meas tran sample find difference at=$&when
  if $bit eq 1
    if sample < one_lowest
      let one_lowest = sample
    end
  else
    if sample > zero_highest
      let zero_highest = sample
    end
  end
  let index = index + 1
end
let eye_height_mv = (one_lowest - zero_highest) * 1e3
let one_lowest_mv = one_lowest * 1e3
let zero_highest_mv = zero_highest * 1e3
echo "one_lowest_mv = $&one_lowest_mv"
echo "zero_highest_mv = $&zero_highest_mv"
echo "eye_height_mv = $&eye_height_mv"
let common = (v(outp) + v(outn)) / 2
meas tran common_low min common from=400p to=2000p
meas tran common_high max common from=400p to=2000p
let common_low_mv = common_low * 1e3
let common_high_mv = common_high * 1e3
echo "common_low_mv = $&common_low_mv"
echo "common_high_mv = $&common_high_mv"
meas tran supply_current avg i(Vdd_amp) from=400p to=2000p
let amplifier_power_uw = -supply_current * v(vdd_amp)[0] * 1e6
echo "amplifier_power_uw = $&amplifier_power_uw"
quit
.endc
.end
