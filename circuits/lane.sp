* bowtrim lane: transmitter, package channel and receiver of one data bit and the forwarded clock
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4 ck8 ckf mid mid_clock near_a near_b far_a far_b
+ c0 c1 c2 f0 f1 f2 f3 f4 f5 cc0 cc1 cc2 cf0 cf1 cf2 cf3 cf4 cf5 chop clk_cal cmp cmp_fc
+ clock_enable clock_present q0 q1 q2 q3 q4 q5 q6 q7 rck2 rck2b
+ vdd_tx vddio_tx vdd_rx vddio_rx vdd_fc vddio_fc vss

Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4 ck8 ckf mid mid_clock tx_pad tx_padp tx_padn
+ vdd_tx vddio_tx vdd_fc vddio_fc vss transmitter
Xch_data near_a tx_pad near_b far_a rx_pad far_b vss channel_data
Xch_clock tx_padp tx_padn rx_padp rx_padn vss channel_clock
Xrx rx_pad rx_padp rx_padn c0 c1 c2 f0 f1 f2 f3 f4 f5 cc0 cc1 cc2 cf0 cf1 cf2 cf3 cf4 cf5
+ chop clk_cal cmp cmp_fc clock_enable clock_present q0 q1 q2 q3 q4 q5 q6 q7 rck2 rck2b
+ vdd_rx vddio_rx vdd_fc vddio_fc vss receiver
.ends lane
