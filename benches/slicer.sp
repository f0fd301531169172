* Slicer clock-to-q, aperture offset and power at 8 GHz

.include circuits/slicer.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4
.param cm=0.25

* supplies, the slicer on its own
Vdd vdd 0 {vdd}
Vkit vkit 0 {vdd}

* 8 GHz clock, falling edge samples
* The clock starts high so that the operating point is found in reset. With ck low at t=0
* a latch with offset fails to converge.
Vck cksrc 0 pulse({vdd} 0 112.5p 15p 15p 47.5p 125p)
Xckdrv 0 vkit cksrc ck BUFx4_ASAP7_75t_R

* data behind the amplifier output resistance
* 16 bits at 5 mV, then a 10 mV step swept across the sampling edge in 0.5 ps steps
Vinp psrc 0 pwl(
+ 0p {cm-2.5m} 177.5p {cm-2.5m} 187.5p {cm+2.5m} 302.5p {cm+2.5m} 312.5p {cm-2.5m} 427.5p {cm-2.5m}
+ 437.5p {cm+2.5m} 802.5p {cm+2.5m} 812.5p {cm-2.5m} 1052.5p {cm-2.5m} 1062.5p {cm+2.5m}
+ 1177.5p {cm+2.5m} 1187.5p {cm-2.5m} 1302.5p {cm-2.5m} 1312.5p {cm+2.5m} 1552.5p {cm+2.5m}
+ 1562.5p {cm-2.5m} 1677.5p {cm-2.5m} 1687.5p {cm+2.5m} 1802.5p {cm+2.5m} 1812.5p {cm-2.5m}
+ 2052.5p {cm-2.5m} 2062.5p {cm-5m} 2130p {cm-5m} 2140p {cm+5m} 2177.5p {cm+5m} 2187.5p {cm-5m}
+ 2255.5p {cm-5m} 2265.5p {cm+5m} 2302.5p {cm+5m} 2312.5p {cm-5m} 2381p {cm-5m} 2391p {cm+5m}
+ 2427.5p {cm+5m} 2437.5p {cm-5m} 2506.5p {cm-5m} 2516.5p {cm+5m} 2552.5p {cm+5m} 2562.5p {cm-5m}
+ 2632p {cm-5m} 2642p {cm+5m} 2677.5p {cm+5m} 2687.5p {cm-5m} 2757.5p {cm-5m} 2767.5p {cm+5m}
+ 2802.5p {cm+5m} 2812.5p {cm-5m} 2883p {cm-5m} 2893p {cm+5m} 2927.5p {cm+5m} 2937.5p {cm-5m}
+ 3008.5p {cm-5m} 3018.5p {cm+5m} 3052.5p {cm+5m} 3062.5p {cm-5m} 3134p {cm-5m} 3144p {cm+5m}
+ 3177.5p {cm+5m} 3187.5p {cm-5m} 3259.5p {cm-5m} 3269.5p {cm+5m} 3302.5p {cm+5m} 3312.5p {cm-5m}
+ 3385p {cm-5m} 3395p {cm+5m} 3427.5p {cm+5m} 3437.5p {cm-5m} 3510.5p {cm-5m} 3520.5p {cm+5m}
+ 3552.5p {cm+5m} 3562.5p {cm-5m} 3636p {cm-5m} 3646p {cm+5m} 3677.5p {cm+5m} 3687.5p {cm-5m}
+ 3761.5p {cm-5m} 3771.5p {cm+5m} 3802.5p {cm+5m} 3812.5p {cm-5m} 3887p {cm-5m} 3897p {cm+5m}
+ 3927.5p {cm+5m} 3937.5p {cm-5m} 4012.5p {cm-5m} 4022.5p {cm+5m} 4052.5p {cm+5m} 4062.5p {cm-5m}
+ 4138p {cm-5m} 4148p {cm+5m} 4177.5p {cm+5m} 4187.5p {cm-5m} 4263.5p {cm-5m} 4273.5p {cm+5m}
+ 4302.5p {cm+5m} 4312.5p {cm-5m} 4389p {cm-5m} 4399p {cm+5m} 4427.5p {cm+5m} 4437.5p {cm-5m}
+ 4514.5p {cm-5m} 4524.5p {cm+5m} 4552.5p {cm+5m} 4562.5p {cm-5m} 4640p {cm-5m} 4650p {cm+5m}
+ 4677.5p {cm+5m} 4687.5p {cm-5m} 4765.5p {cm-5m} 4775.5p {cm+5m} 4802.5p {cm+5m} 4812.5p {cm-5m}
+ 4891p {cm-5m} 4901p {cm+5m} 4927.5p {cm+5m} 4937.5p {cm-5m} 5016.5p {cm-5m} 5026.5p {cm+5m}
+ 5052.5p {cm+5m} 5062.5p {cm-5m} 5142p {cm-5m} 5152p {cm+5m} 5177.5p {cm+5m} 5187.5p {cm-5m}
+ 5267.5p {cm-5m} 5277.5p {cm+5m} 5302.5p {cm+5m} 5312.5p {cm-5m} 5393p {cm-5m} 5403p {cm+5m}
+ 5427.5p {cm+5m} 5437.5p {cm-5m} 5518.5p {cm-5m} 5528.5p {cm+5m} 5552.5p {cm+5m} 5562.5p {cm-5m}
+ 5644p {cm-5m} 5654p {cm+5m} 5677.5p {cm+5m} 5687.5p {cm-5m} 5769.5p {cm-5m} 5779.5p {cm+5m}
+ 5802.5p {cm+5m} 5812.5p {cm-5m} 5895p {cm-5m} 5905p {cm+5m} 5927.5p {cm+5m} 5937.5p {cm-5m}
+ 6020.5p {cm-5m} 6030.5p {cm+5m} 6052.5p {cm+5m} 6062.5p {cm-5m} 6146p {cm-5m} 6156p {cm+5m}
+ 6177.5p {cm+5m} 6187.5p {cm-5m} 6271.5p {cm-5m} 6281.5p {cm+5m} 6302.5p {cm+5m} 6312.5p {cm-5m}
+ 6397p {cm-5m} 6407p {cm+5m} 6427.5p {cm+5m} 6437.5p {cm-5m} 6522.5p {cm-5m} 6532.5p {cm+5m}
+ 6552.5p {cm+5m} 6562.5p {cm-5m} 6648p {cm-5m} 6658p {cm+5m} 6677.5p {cm+5m} 6687.5p {cm-5m}
+ 6773.5p {cm-5m} 6783.5p {cm+5m} 6802.5p {cm+5m} 6812.5p {cm-5m} 6899p {cm-5m} 6909p {cm+5m}
+ 6927.5p {cm+5m} 6937.5p {cm-5m} 7024.5p {cm-5m} 7034.5p {cm+5m} 7052.5p {cm+5m} 7062.5p {cm-5m}
+ 7150p {cm-5m} 7160p {cm+5m} 7177.5p {cm+5m} 7187.5p {cm-5m} 7275.5p {cm-5m} 7285.5p {cm+5m}
+ 7302.5p {cm+5m} 7312.5p {cm-5m} 7401p {cm-5m} 7411p {cm+5m} 7427.5p {cm+5m} 7437.5p {cm-5m}
+ 7526.5p {cm-5m} 7536.5p {cm+5m} 7552.5p {cm+5m} 7562.5p {cm-5m} 7652p {cm-5m} 7662p {cm+5m}
+ 7677.5p {cm+5m} 7687.5p {cm-5m} 7777.5p {cm-5m} 7787.5p {cm+5m} 7802.5p {cm+5m} 7812.5p {cm-5m}
+ 7903p {cm-5m} 7913p {cm+5m} 7927.5p {cm+5m} 7937.5p {cm-5m} 8028.5p {cm-5m} 8038.5p {cm+5m}
+ 8052.5p {cm+5m} 8062.5p {cm-5m} 8154p {cm-5m} 8164p {cm+5m} 8177.5p {cm+5m} 8187.5p {cm-5m}
+ 8279.5p {cm-5m} 8289.5p {cm+5m} 8302.5p {cm+5m} 8312.5p {cm-5m} 8405p {cm-5m} 8415p {cm+5m}
+ 8427.5p {cm+5m} 8437.5p {cm-5m} 8530.5p {cm-5m} 8540.5p {cm+5m} 8552.5p {cm+5m} 8562.5p {cm-5m}
+ 8656p {cm-5m} 8666p {cm+5m} 8677.5p {cm+5m} 8687.5p {cm-5m} 8781.5p {cm-5m} 8791.5p {cm+5m}
+ 8802.5p {cm+5m} 8812.5p {cm-5m} 8907p {cm-5m} 8917p {cm+5m} 8927.5p {cm+5m} 8937.5p {cm-5m}
+ 9032.5p {cm-5m} 9042.5p {cm+5m} 9052.5p {cm+5m} 9062.5p {cm-5m} 9158p {cm-5m} 9168p {cm+5m}
+ 9177.5p {cm+5m} 9187.5p {cm-5m} 9283.5p {cm-5m} 9293.5p {cm+5m} 9302.5p {cm+5m} 9312.5p {cm-5m}
+ 9409p {cm-5m} 9419p {cm+5m} 9427.5p {cm+5m} 9437.5p {cm-5m} 9534.5p {cm-5m} 9544.5p {cm+5m}
+ 9552.5p {cm+5m} 9562.5p {cm-5m} 9660p {cm-5m} 9670p {cm+5m} 9677.5p {cm+5m} 9687.5p {cm-5m})
Vinn nsrc 0 pwl(
+ 0p {cm+2.5m} 177.5p {cm+2.5m} 187.5p {cm-2.5m} 302.5p {cm-2.5m} 312.5p {cm+2.5m} 427.5p {cm+2.5m}
+ 437.5p {cm-2.5m} 802.5p {cm-2.5m} 812.5p {cm+2.5m} 1052.5p {cm+2.5m} 1062.5p {cm-2.5m}
+ 1177.5p {cm-2.5m} 1187.5p {cm+2.5m} 1302.5p {cm+2.5m} 1312.5p {cm-2.5m} 1552.5p {cm-2.5m}
+ 1562.5p {cm+2.5m} 1677.5p {cm+2.5m} 1687.5p {cm-2.5m} 1802.5p {cm-2.5m} 1812.5p {cm+2.5m}
+ 2052.5p {cm+2.5m} 2062.5p {cm+5m} 2130p {cm+5m} 2140p {cm-5m} 2177.5p {cm-5m} 2187.5p {cm+5m}
+ 2255.5p {cm+5m} 2265.5p {cm-5m} 2302.5p {cm-5m} 2312.5p {cm+5m} 2381p {cm+5m} 2391p {cm-5m}
+ 2427.5p {cm-5m} 2437.5p {cm+5m} 2506.5p {cm+5m} 2516.5p {cm-5m} 2552.5p {cm-5m} 2562.5p {cm+5m}
+ 2632p {cm+5m} 2642p {cm-5m} 2677.5p {cm-5m} 2687.5p {cm+5m} 2757.5p {cm+5m} 2767.5p {cm-5m}
+ 2802.5p {cm-5m} 2812.5p {cm+5m} 2883p {cm+5m} 2893p {cm-5m} 2927.5p {cm-5m} 2937.5p {cm+5m}
+ 3008.5p {cm+5m} 3018.5p {cm-5m} 3052.5p {cm-5m} 3062.5p {cm+5m} 3134p {cm+5m} 3144p {cm-5m}
+ 3177.5p {cm-5m} 3187.5p {cm+5m} 3259.5p {cm+5m} 3269.5p {cm-5m} 3302.5p {cm-5m} 3312.5p {cm+5m}
+ 3385p {cm+5m} 3395p {cm-5m} 3427.5p {cm-5m} 3437.5p {cm+5m} 3510.5p {cm+5m} 3520.5p {cm-5m}
+ 3552.5p {cm-5m} 3562.5p {cm+5m} 3636p {cm+5m} 3646p {cm-5m} 3677.5p {cm-5m} 3687.5p {cm+5m}
+ 3761.5p {cm+5m} 3771.5p {cm-5m} 3802.5p {cm-5m} 3812.5p {cm+5m} 3887p {cm+5m} 3897p {cm-5m}
+ 3927.5p {cm-5m} 3937.5p {cm+5m} 4012.5p {cm+5m} 4022.5p {cm-5m} 4052.5p {cm-5m} 4062.5p {cm+5m}
+ 4138p {cm+5m} 4148p {cm-5m} 4177.5p {cm-5m} 4187.5p {cm+5m} 4263.5p {cm+5m} 4273.5p {cm-5m}
+ 4302.5p {cm-5m} 4312.5p {cm+5m} 4389p {cm+5m} 4399p {cm-5m} 4427.5p {cm-5m} 4437.5p {cm+5m}
+ 4514.5p {cm+5m} 4524.5p {cm-5m} 4552.5p {cm-5m} 4562.5p {cm+5m} 4640p {cm+5m} 4650p {cm-5m}
+ 4677.5p {cm-5m} 4687.5p {cm+5m} 4765.5p {cm+5m} 4775.5p {cm-5m} 4802.5p {cm-5m} 4812.5p {cm+5m}
+ 4891p {cm+5m} 4901p {cm-5m} 4927.5p {cm-5m} 4937.5p {cm+5m} 5016.5p {cm+5m} 5026.5p {cm-5m}
+ 5052.5p {cm-5m} 5062.5p {cm+5m} 5142p {cm+5m} 5152p {cm-5m} 5177.5p {cm-5m} 5187.5p {cm+5m}
+ 5267.5p {cm+5m} 5277.5p {cm-5m} 5302.5p {cm-5m} 5312.5p {cm+5m} 5393p {cm+5m} 5403p {cm-5m}
+ 5427.5p {cm-5m} 5437.5p {cm+5m} 5518.5p {cm+5m} 5528.5p {cm-5m} 5552.5p {cm-5m} 5562.5p {cm+5m}
+ 5644p {cm+5m} 5654p {cm-5m} 5677.5p {cm-5m} 5687.5p {cm+5m} 5769.5p {cm+5m} 5779.5p {cm-5m}
+ 5802.5p {cm-5m} 5812.5p {cm+5m} 5895p {cm+5m} 5905p {cm-5m} 5927.5p {cm-5m} 5937.5p {cm+5m}
+ 6020.5p {cm+5m} 6030.5p {cm-5m} 6052.5p {cm-5m} 6062.5p {cm+5m} 6146p {cm+5m} 6156p {cm-5m}
+ 6177.5p {cm-5m} 6187.5p {cm+5m} 6271.5p {cm+5m} 6281.5p {cm-5m} 6302.5p {cm-5m} 6312.5p {cm+5m}
+ 6397p {cm+5m} 6407p {cm-5m} 6427.5p {cm-5m} 6437.5p {cm+5m} 6522.5p {cm+5m} 6532.5p {cm-5m}
+ 6552.5p {cm-5m} 6562.5p {cm+5m} 6648p {cm+5m} 6658p {cm-5m} 6677.5p {cm-5m} 6687.5p {cm+5m}
+ 6773.5p {cm+5m} 6783.5p {cm-5m} 6802.5p {cm-5m} 6812.5p {cm+5m} 6899p {cm+5m} 6909p {cm-5m}
+ 6927.5p {cm-5m} 6937.5p {cm+5m} 7024.5p {cm+5m} 7034.5p {cm-5m} 7052.5p {cm-5m} 7062.5p {cm+5m}
+ 7150p {cm+5m} 7160p {cm-5m} 7177.5p {cm-5m} 7187.5p {cm+5m} 7275.5p {cm+5m} 7285.5p {cm-5m}
+ 7302.5p {cm-5m} 7312.5p {cm+5m} 7401p {cm+5m} 7411p {cm-5m} 7427.5p {cm-5m} 7437.5p {cm+5m}
+ 7526.5p {cm+5m} 7536.5p {cm-5m} 7552.5p {cm-5m} 7562.5p {cm+5m} 7652p {cm+5m} 7662p {cm-5m}
+ 7677.5p {cm-5m} 7687.5p {cm+5m} 7777.5p {cm+5m} 7787.5p {cm-5m} 7802.5p {cm-5m} 7812.5p {cm+5m}
+ 7903p {cm+5m} 7913p {cm-5m} 7927.5p {cm-5m} 7937.5p {cm+5m} 8028.5p {cm+5m} 8038.5p {cm-5m}
+ 8052.5p {cm-5m} 8062.5p {cm+5m} 8154p {cm+5m} 8164p {cm-5m} 8177.5p {cm-5m} 8187.5p {cm+5m}
+ 8279.5p {cm+5m} 8289.5p {cm-5m} 8302.5p {cm-5m} 8312.5p {cm+5m} 8405p {cm+5m} 8415p {cm-5m}
+ 8427.5p {cm-5m} 8437.5p {cm+5m} 8530.5p {cm+5m} 8540.5p {cm-5m} 8552.5p {cm-5m} 8562.5p {cm+5m}
+ 8656p {cm+5m} 8666p {cm-5m} 8677.5p {cm-5m} 8687.5p {cm+5m} 8781.5p {cm+5m} 8791.5p {cm-5m}
+ 8802.5p {cm-5m} 8812.5p {cm+5m} 8907p {cm+5m} 8917p {cm-5m} 8927.5p {cm-5m} 8937.5p {cm+5m}
+ 9032.5p {cm+5m} 9042.5p {cm-5m} 9052.5p {cm-5m} 9062.5p {cm+5m} 9158p {cm+5m} 9168p {cm-5m}
+ 9177.5p {cm-5m} 9187.5p {cm+5m} 9283.5p {cm+5m} 9293.5p {cm-5m} 9302.5p {cm-5m} 9312.5p {cm+5m}
+ 9409p {cm+5m} 9419p {cm-5m} 9427.5p {cm-5m} 9437.5p {cm+5m} 9534.5p {cm+5m} 9544.5p {cm-5m}
+ 9552.5p {cm-5m} 9562.5p {cm+5m} 9660p {cm+5m} 9670p {cm-5m} 9677.5p {cm-5m} 9687.5p {cm+5m})
Rinp psrc inp 600
Rinn nsrc inn 600

Xdut inp inn ck q qb vdd 0 slicer

* demux latch inputs as load
Xloadq 0 vkit q qload INVx2_ASAP7_75t_R
Xloadqb 0 vkit qb qbload INVx2_ASAP7_75t_R

.tran 0.5p 9825p

* clock-to-q, 5 mV, both directions
.meas tran tcq_rise trig v(ck) val={vdd/2} fall=1 td=475p targ v(q) val={vdd/2} rise=1 td=475p
.meas tran tcq_fall trig v(ck) val={vdd/2} fall=1 td=350p targ v(q) val={vdd/2} fall=1 td=350p
.meas tran tcqb_rise trig v(ck) val={vdd/2} fall=1 td=350p targ v(qb) val={vdd/2} rise=1 td=350p
.meas tran tcqb_fall trig v(ck) val={vdd/2} fall=1 td=475p targ v(qb) val={vdd/2} fall=1 td=475p
.meas tran tcq_rise_ps param='tcq_rise*1e12'
.meas tran tcq_fall_ps param='tcq_fall*1e12'
.meas tran tcq_ps param='max(max(tcq_rise, tcq_fall), max(tcqb_rise, tcqb_fall))*1e12'

* decisions of the 16 bits
.meas tran bit0 find v(q) at=230p
.meas tran bit1 find v(q) at=355p
.meas tran bit2 find v(q) at=480p
.meas tran bit3 find v(q) at=605p
.meas tran bit4 find v(q) at=730p
.meas tran bit5 find v(q) at=855p
.meas tran bit6 find v(q) at=980p
.meas tran bit7 find v(q) at=1105p
.meas tran bit8 find v(q) at=1230p
.meas tran bit9 find v(q) at=1355p
.meas tran bit10 find v(q) at=1480p
.meas tran bit11 find v(q) at=1605p
.meas tran bit12 find v(q) at=1730p
.meas tran bit13 find v(q) at=1855p
.meas tran bit14 find v(q) at=1980p
.meas tran bit15 find v(q) at=2105p
.meas tran bit_errors param='(bit0>vdd/2 ? 1 : 0)+(bit1>vdd/2 ? 0 : 1)+(bit2>vdd/2 ? 1 : 0)+(bit3>vdd/2 ? 0 : 1)+(bit4>vdd/2 ? 0 : 1)+(bit5>vdd/2 ? 0 : 1)+(bit6>vdd/2 ? 1 : 0)+(bit7>vdd/2 ? 1 : 0)+(bit8>vdd/2 ? 0 : 1)+(bit9>vdd/2 ? 1 : 0)+(bit10>vdd/2 ? 0 : 1)+(bit11>vdd/2 ? 0 : 1)+(bit12>vdd/2 ? 1 : 0)+(bit13>vdd/2 ? 0 : 1)+(bit14>vdd/2 ? 1 : 0)+(bit15>vdd/2 ? 1 : 0)'

* power over the 16 bits
.meas tran idd avg i(Vdd) from=120p to=2120p
.meas tran power_uw param='-idd*vdd*1e6'

* aperture: count the ones, where the step came before the effective sampling instant
.meas tran step0 find v(q) at=2230p
.meas tran step1 find v(q) at=2355p
.meas tran step2 find v(q) at=2480p
.meas tran step3 find v(q) at=2605p
.meas tran step4 find v(q) at=2730p
.meas tran step5 find v(q) at=2855p
.meas tran step6 find v(q) at=2980p
.meas tran step7 find v(q) at=3105p
.meas tran step8 find v(q) at=3230p
.meas tran step9 find v(q) at=3355p
.meas tran step10 find v(q) at=3480p
.meas tran step11 find v(q) at=3605p
.meas tran step12 find v(q) at=3730p
.meas tran step13 find v(q) at=3855p
.meas tran step14 find v(q) at=3980p
.meas tran step15 find v(q) at=4105p
.meas tran step16 find v(q) at=4230p
.meas tran step17 find v(q) at=4355p
.meas tran step18 find v(q) at=4480p
.meas tran step19 find v(q) at=4605p
.meas tran step20 find v(q) at=4730p
.meas tran step21 find v(q) at=4855p
.meas tran step22 find v(q) at=4980p
.meas tran step23 find v(q) at=5105p
.meas tran step24 find v(q) at=5230p
.meas tran step25 find v(q) at=5355p
.meas tran step26 find v(q) at=5480p
.meas tran step27 find v(q) at=5605p
.meas tran step28 find v(q) at=5730p
.meas tran step29 find v(q) at=5855p
.meas tran step30 find v(q) at=5980p
.meas tran step31 find v(q) at=6105p
.meas tran step32 find v(q) at=6230p
.meas tran step33 find v(q) at=6355p
.meas tran step34 find v(q) at=6480p
.meas tran step35 find v(q) at=6605p
.meas tran step36 find v(q) at=6730p
.meas tran step37 find v(q) at=6855p
.meas tran step38 find v(q) at=6980p
.meas tran step39 find v(q) at=7105p
.meas tran step40 find v(q) at=7230p
.meas tran step41 find v(q) at=7355p
.meas tran step42 find v(q) at=7480p
.meas tran step43 find v(q) at=7605p
.meas tran step44 find v(q) at=7730p
.meas tran step45 find v(q) at=7855p
.meas tran step46 find v(q) at=7980p
.meas tran step47 find v(q) at=8105p
.meas tran step48 find v(q) at=8230p
.meas tran step49 find v(q) at=8355p
.meas tran step50 find v(q) at=8480p
.meas tran step51 find v(q) at=8605p
.meas tran step52 find v(q) at=8730p
.meas tran step53 find v(q) at=8855p
.meas tran step54 find v(q) at=8980p
.meas tran step55 find v(q) at=9105p
.meas tran step56 find v(q) at=9230p
.meas tran step57 find v(q) at=9355p
.meas tran step58 find v(q) at=9480p
.meas tran step59 find v(q) at=9605p
.meas tran step60 find v(q) at=9730p
.meas tran step_ones param='(step0>vdd/2 ? 1 : 0)+(step1>vdd/2 ? 1 : 0)+(step2>vdd/2 ? 1 : 0)+(step3>vdd/2 ? 1 : 0)+(step4>vdd/2 ? 1 : 0)+(step5>vdd/2 ? 1 : 0)+(step6>vdd/2 ? 1 : 0)+(step7>vdd/2 ? 1 : 0)+(step8>vdd/2 ? 1 : 0)+(step9>vdd/2 ? 1 : 0)+(step10>vdd/2 ? 1 : 0)+(step11>vdd/2 ? 1 : 0)+(step12>vdd/2 ? 1 : 0)+(step13>vdd/2 ? 1 : 0)+(step14>vdd/2 ? 1 : 0)+(step15>vdd/2 ? 1 : 0)+(step16>vdd/2 ? 1 : 0)+(step17>vdd/2 ? 1 : 0)+(step18>vdd/2 ? 1 : 0)+(step19>vdd/2 ? 1 : 0)+(step20>vdd/2 ? 1 : 0)+(step21>vdd/2 ? 1 : 0)+(step22>vdd/2 ? 1 : 0)+(step23>vdd/2 ? 1 : 0)+(step24>vdd/2 ? 1 : 0)+(step25>vdd/2 ? 1 : 0)+(step26>vdd/2 ? 1 : 0)+(step27>vdd/2 ? 1 : 0)+(step28>vdd/2 ? 1 : 0)+(step29>vdd/2 ? 1 : 0)+(step30>vdd/2 ? 1 : 0)+(step31>vdd/2 ? 1 : 0)+(step32>vdd/2 ? 1 : 0)+(step33>vdd/2 ? 1 : 0)+(step34>vdd/2 ? 1 : 0)+(step35>vdd/2 ? 1 : 0)+(step36>vdd/2 ? 1 : 0)+(step37>vdd/2 ? 1 : 0)+(step38>vdd/2 ? 1 : 0)+(step39>vdd/2 ? 1 : 0)+(step40>vdd/2 ? 1 : 0)+(step41>vdd/2 ? 1 : 0)+(step42>vdd/2 ? 1 : 0)+(step43>vdd/2 ? 1 : 0)+(step44>vdd/2 ? 1 : 0)+(step45>vdd/2 ? 1 : 0)+(step46>vdd/2 ? 1 : 0)+(step47>vdd/2 ? 1 : 0)+(step48>vdd/2 ? 1 : 0)+(step49>vdd/2 ? 1 : 0)+(step50>vdd/2 ? 1 : 0)+(step51>vdd/2 ? 1 : 0)+(step52>vdd/2 ? 1 : 0)+(step53>vdd/2 ? 1 : 0)+(step54>vdd/2 ? 1 : 0)+(step55>vdd/2 ? 1 : 0)+(step56>vdd/2 ? 1 : 0)+(step57>vdd/2 ? 1 : 0)+(step58>vdd/2 ? 1 : 0)+(step59>vdd/2 ? 1 : 0)+(step60>vdd/2 ? 1 : 0)'
.meas tran ckref when v(ck)={vdd/2} fall=1 td=2100p
.meas tran dataref when v(inp)=v(inn) rise=1 td=2100p
.meas tran aperture_ps param='((step_ones-0.5)*0.5e-12+dataref-ckref)*1e12'
.end
