* bowtrim transmitter: serializer tree, predriver, driver and forwarded-clock launch
.subckt transmitter d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4 ck8 ckf mid mid_clock pad_d pad_cp pad_cn
+ vdd vddio vdd_fc vddio_fc vss

* stage clocks
Xbuf2 ck2 c2 c2b vdd vss tx_clock_buffer
Xbuf4 ck4 c4 c4b vdd vss tx_clock_buffer
Xbuf8 ck8 c8 c8b vdd vss tx_clock_buffer

* 2 GHz stages, word bit b0 leaves first
Xs2_0 d0 d4 c2 c2b s0 vdd vss ser_stage
Xs2_1 d2 d6 c2 c2b s1 vdd vss ser_stage
Xs2_2 d1 d5 c2 c2b s2 vdd vss ser_stage
Xs2_3 d3 d7 c2 c2b s3 vdd vss ser_stage

* 4 GHz stages
Xs4_even s0 s1 c4 c4b even vdd vss ser_stage
Xs4_odd s2 s3 c4 c4b odd vdd vss ser_stage

* 8 GHz final mux and data driver
Xfinal even odd c8 c8b ser serb vdd vss ser_final
Xpre ser mid up_a dn_a up_b dn_b vdd vss predriver
Xdrv up_a dn_a up_b dn_b pad_d vddio vss sst_driver
Xpad pad_d vss pad

* forwarded clock, on its own rails so the lane bench can count it at one sixteenth
Xbuf_fc ckf cf cfb vdd_fc vss tx_clock_buffer
Xfinal_fc vdd_fc vss cf cfb fck fckb vdd_fc vss ser_final
Xpre_cp fck mid_clock up_pa dn_pa up_pb dn_pb vdd_fc vss predriver
Xdrv_cp up_pa dn_pa up_pb dn_pb pad_cp vddio_fc vss sst_driver
Xpre_cn fckb mid_clock up_na dn_na up_nb dn_nb vdd_fc vss predriver
Xdrv_cn up_na dn_na up_nb dn_nb pad_cn vddio_fc vss sst_driver
Xpad_cp pad_cp vss pad
Xpad_cn pad_cn vss pad
.ends transmitter
