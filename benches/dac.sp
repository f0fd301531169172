* Offset DAC steps of the receive amplifier, referred to its input

.include circuits/rx_amplifier.sp
.include circuits/bias.sp
.include circuits/coarse_dac.sp
.include circuits/fine_dac.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}

* reference stand-in, vddio/4 with decoupling
Rref_top vddio ref {300*rscale}
Rref_bottom ref 0 {100*rscale}
Cref ref 0 {2p*cscale}

* pad held at the reference
Vpad source ref dc 0
Rpad source inp {25*rscale}

* amplifier, bias and DACs
Xamp inp ref outp outn vbias vdd 0 rx_amplifier
Xbias vdd vbias 0 bias
Xcoarse c0 c1 c2 outp outn vbias vdd 0 coarse_dac
Xfine f0 f1 f2 f3 f4 f5 outp outn vbias vdd 0 fine_dac

* static code inputs, set by the control block
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vf0 f0 0 dc 0
Vf1 f1 0 dc 0
Vf2 f2 0 dc 0
Vf3 f3 0 dc 0
Vf4 f4 0 dc 0
Vf5 f5 0 dc 0

* two slicer inputs per output and the AAF
Vmid mid 0 {vdd/2}
Nslicer_p1 mid outp vdd vdd pmos_lvt l=20n nfin=16
Nslicer_p2 mid outp vdd vdd pmos_lvt l=20n nfin=16
Nslicer_n1 mid outn vdd vdd pmos_lvt l=20n nfin=16
Nslicer_n2 mid outn vdd vdd pmos_lvt l=20n nfin=16
Raaf_p outp aaf_p {40k*rscale}
Caaf_p aaf_p 0 {200f*cscale}
Raaf_n outn aaf_n {40k*rscale}
Caaf_n aaf_n 0 {200f*cscale}

.control
op
let level = v(vdd)
set level = "$&level"

* gain at coarse 4 and fine 16, which is within 0.2 mV of zero offset
alter vc2 = $level
alter vf4 = $level
alter vpad = -0.005
op
let low = v(outp) - v(outn)
set low = "$&low"
alter vpad = 0.005
op
let gain = (v(outp) - v(outn) - $low) / 0.01
set gain = "$&gain"
echo "gain = $gain"
alter vpad = 0

* coarse codes with the fine code at 16
set coarse_values = ( )
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $level * ($code - 2 * floor($code / 2))
  let bit1 = $level * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $level * floor($code / 4)
  alter vc0 = $&bit0
  alter vc1 = $&bit1
  alter vc2 = $&bit2
  op
  let difference = v(outp) - v(outn)
  set coarse_values = ( $coarse_values $&difference )
end

* fine codes with the coarse code at 4
alter vc0 = 0
alter vc1 = 0
alter vc2 = $level
set fine_values = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit0 = $level * ($code - 2 * floor($code / 2))
  let bit1 = $level * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $level * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $level * (floor($code / 8) - 2 * floor($code / 16))
  let bit4 = $level * (floor($code / 16) - 2 * floor($code / 32))
  let bit5 = $level * floor($code / 32)
  alter vf0 = $&bit0
  alter vf1 = $&bit1
  alter vf2 = $&bit2
  alter vf3 = $&bit3
  alter vf4 = $&bit4
  alter vf5 = $&bit5
  op
  let difference = v(outp) - v(outn)
  set fine_values = ( $fine_values $&difference )
end

* means and ranges (plus or minus), input-referred
let coarse_step_mv = ($coarse_values[8] - $coarse_values[1]) / 7 / $gain * 1e3
let fine_lsb_mv = ($fine_values[64] - $fine_values[1]) / 63 / $gain * 1e3
let coarse_over_fine = coarse_step_mv / fine_lsb_mv
let coarse_range_mv = coarse_step_mv * 3.5
let fine_range_mv = fine_lsb_mv * 31.5
echo "coarse_step_mv = $&coarse_step_mv"
echo "fine_lsb_mv = $&fine_lsb_mv"
echo "coarse_over_fine = $&coarse_over_fine"
echo "coarse_range_mv = $&coarse_range_mv"
echo "fine_range_mv = $&fine_range_mv"

* worst steps against the mean, in LSB
set fine_dnl_worst = 0
set coarse_dnl_worst = 0
set previous = $fine_values[1]
foreach value $fine_values
  let dnl = abs(($value - $previous) / $gain * 1e3 / fine_lsb_mv - 1)
  if $previous ne $value
    if dnl > $fine_dnl_worst
      set fine_dnl_worst = "$&dnl"
    end
  end
  set previous = $value
end
set previous = $coarse_values[1]
foreach value $coarse_values
  let dnl = abs(($value - $previous) / $gain * 1e3 / coarse_step_mv - 1)
  if $previous ne $value
    if dnl > $coarse_dnl_worst
      set coarse_dnl_worst = "$&dnl"
    end
  end
  set previous = $value
end
echo "fine_dnl_lsb = $fine_dnl_worst"
echo "coarse_dnl_step = $coarse_dnl_worst"
quit
.endc
.end
