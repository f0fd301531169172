* Receive clock buffer delay, duty cycle, skew and power

.include circuits/rx_clock_buffer.sp
.include circuits/slicer.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4

* supplies, the buffer on its own
Vdd vdd 0 {vdd}
Vkit vkit 0 {vdd}

* replica amplifier output, +-150 mV differential at 0.25 V behind 600 ohm
Vinp psrc 0 sin(0.25 0.075 8G 0 0 0)
Vinn nsrc 0 sin(0.25 0.075 8G 0 0 180)
Rinp psrc inp 600
Rinn nsrc inn 600

Xdut inp inn ck ckb vdd 0 rx_clock_buffer

* one slicer and one divider input on each phase
Xslicera dp dn ck qa qab vkit 0 slicer
Xslicerb dp dn ckb qb qbb vkit 0 slicer
Xdividera 0 vkit ck diva INVx2_ASAP7_75t_R
Xdividerb 0 vkit ckb divb INVx2_ASAP7_75t_R
Vdp dp 0 0.255
Vdn dn 0 0.245

.tran 0.5p 2.5n

* measured after the input coupling has settled
.meas tran inrise when v(inp)=v(inn) rise=1 td=1.5n
.meas tran ckrise when v(ck)={vdd/2} rise=1 td=1.5n
* The first ck edge in the window can belong to the previous input crossing, so the
* difference is folded into one clock period.
.meas tran lag param='ckrise-inrise'
.meas tran delay_ps param='(lag-125p*floor(lag/125p))*1e12'

.meas tran ckr when v(ck)={vdd/2} rise=1 td=2n
.meas tran ckr2 when v(ck)={vdd/2} rise=2 td=2n
.meas tran ckf1 when v(ck)={vdd/2} fall=1 td=2n
.meas tran ckf2 when v(ck)={vdd/2} fall=2 td=2n
.meas tran ckbf when v(ckb)={vdd/2} fall=1 td=2n
.meas tran ckbr when v(ckb)={vdd/2} rise=1 td=2n
.meas tran highfor param='ckf1 > ckr ? ckf1-ckr : ckf2-ckr'
.meas tran duty_pct param='highfor/(ckr2-ckr)*100'

* crossings are paired with the nearest edge of the other phase
.meas tran skewr param='ckr-ckbf-125p*floor((ckr-ckbf)/125p+0.5)'
.meas tran skewf param='ckf1-ckbr-125p*floor((ckf1-ckbr)/125p+0.5)'
.meas tran skew_ps param='max(abs(skewr), abs(skewf))*1e12'

.meas tran idd avg i(Vdd) from=1.5n to=2.5n
.meas tran power_uw param='-idd*vdd*1e6'
.end
