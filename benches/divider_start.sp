* Divider chain start-up from each initial state and from a supply ramp

.include circuits/divider.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4

* supplies
Vsup vdd 0 {vdd}
Vramp vdd_ramp 0 pwl(0 0 200p {vdd})

* 8 GHz clock pair, and a second pair that ramps up with its chain
Vclock clock_source 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
Xck_buffer 0 vdd clock_source ck BUFx4_ASAP7_75t_R
Xckb_inverter 0 vdd clock_source ckb INVx4_ASAP7_75t_R
Xck_ramp_buffer 0 vdd_ramp clock_source ck_ramp BUFx4_ASAP7_75t_R
Xckb_ramp_inverter 0 vdd_ramp clock_source ckb_ramp INVx4_ASAP7_75t_R

* four chains, one for each pair of initial states
Xfirst_a ck ckb ck4_a ck4b_a vdd 0 divider
Xsecond_a ck4_a ck4b_a ck2_a ck2b_a vdd 0 divider
Xfirst_b ck ckb ck4_b ck4b_b vdd 0 divider
Xsecond_b ck4_b ck4b_b ck2_b ck2b_b vdd 0 divider
Xfirst_c ck ckb ck4_c ck4b_c vdd 0 divider
Xsecond_c ck4_c ck4b_c ck2_c ck2b_c vdd 0 divider
Xfirst_d ck ckb ck4_d ck4b_d vdd 0 divider
Xsecond_d ck4_d ck4b_d ck2_d ck2b_d vdd 0 divider
.ic v(xfirst_a.slave)=0 v(xsecond_a.slave)=0
.ic v(xfirst_b.slave)=0 v(xsecond_b.slave)=0.6
.ic v(xfirst_c.slave)=0.6 v(xsecond_c.slave)=0
.ic v(xfirst_d.slave)=0.6 v(xsecond_d.slave)=0.6

* chain that powers up from 0 V with no initial state
Xfirst_ramp ck_ramp ckb_ramp ck4_ramp ck4b_ramp vdd_ramp 0 divider
Xsecond_ramp ck4_ramp ck4b_ramp ck2_ramp ck2b_ramp vdd_ramp 0 divider

* lane loads on every chain, latch clock gates of both demultiplexers
* Each demultiplexer puts 10 fins of gate on each ck4 phase and 20 on each ck2 phase.
.subckt gate_load clock vdd vss
Nn_gate vss clock vss vss nmos_lvt l=20n nfin=10
Np_gate vdd clock vdd vdd pmos_lvt l=20n nfin=10
.ends gate_load
Xload_a1 ck4_a vdd 0 gate_load
Xload_a2 ck4b_a vdd 0 gate_load
Xload_a3 ck2_a vdd 0 gate_load
Xload_a4 ck2_a vdd 0 gate_load
Xload_a5 ck2b_a vdd 0 gate_load
Xload_a6 ck2b_a vdd 0 gate_load
Xload_b1 ck4_b vdd 0 gate_load
Xload_b2 ck4b_b vdd 0 gate_load
Xload_b3 ck2_b vdd 0 gate_load
Xload_b4 ck2_b vdd 0 gate_load
Xload_b5 ck2b_b vdd 0 gate_load
Xload_b6 ck2b_b vdd 0 gate_load
Xload_c1 ck4_c vdd 0 gate_load
Xload_c2 ck4b_c vdd 0 gate_load
Xload_c3 ck2_c vdd 0 gate_load
Xload_c4 ck2_c vdd 0 gate_load
Xload_c5 ck2b_c vdd 0 gate_load
Xload_c6 ck2b_c vdd 0 gate_load
Xload_d1 ck4_d vdd 0 gate_load
Xload_d2 ck4b_d vdd 0 gate_load
Xload_d3 ck2_d vdd 0 gate_load
Xload_d4 ck2_d vdd 0 gate_load
Xload_d5 ck2b_d vdd 0 gate_load
Xload_d6 ck2b_d vdd 0 gate_load
Xload_ramp1 ck4_ramp vdd_ramp 0 gate_load
Xload_ramp2 ck4b_ramp vdd_ramp 0 gate_load
Xload_ramp3 ck2_ramp vdd_ramp 0 gate_load
Xload_ramp4 ck2_ramp vdd_ramp 0 gate_load
Xload_ramp5 ck2b_ramp vdd_ramp 0 gate_load
Xload_ramp6 ck2b_ramp vdd_ramp 0 gate_load

* logic clock buffer on ck2
Xlogic_a 0 vdd ck2_a logic_a BUFx2_ASAP7_75t_R
Xlogic_b 0 vdd ck2_b logic_b BUFx2_ASAP7_75t_R
Xlogic_c 0 vdd ck2_c logic_c BUFx2_ASAP7_75t_R
Xlogic_d 0 vdd ck2_d logic_d BUFx2_ASAP7_75t_R
Xlogic_ramp 0 vdd_ramp ck2_ramp logic_ramp BUFx2_ASAP7_75t_R

.tran 1p 3n

.control
run
let threshold = v(vdd)[10]/2

* start-up is the first ck2 edge once the chain has its supply (90% of the ramp)
* The divide ratio is then checked over the next four ck2 cycles.
let settled = 0
foreach chain a b c d ramp
  if $chain eq 'ramp'
    let settled = 180p
  end
  meas tran first when v(ck2_$chain)=$&threshold cross=1 from=$&settled
  meas tran rise1 when v(ck2_$chain)=$&threshold rise=1 from=$&first
  meas tran rise5 when v(ck2_$chain)=$&threshold rise=5 from=$&first
  meas tran fall1 when v(ck2_$chain)=$&threshold fall=1 from=$&rise1
  meas tran high4 when v(ck4_$chain)=$&threshold rise=1 from=$&rise1
  meas tran low4 when v(ck4_$chain)=$&threshold fall=1 from=$&high4
  let start = (first - settled)*1e12
  let period = (rise5 - rise1)*1e12/4
  let half = (fall1 - rise1)*1e12
  let half4 = (low4 - high4)*1e12
  echo "start_ps_$chain = $&start"
  echo "period_ps_$chain = $&period"
  echo "ck2_high_ps_$chain = $&half"
  echo "ck4_high_ps_$chain = $&half4"
end
quit
.endc
