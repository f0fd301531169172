* Calibration comparator offset from per-device threshold sensitivities

.include circuits/aaf.sp
.include circuits/chopper.sp
.include circuits/cal_comparator.sp
.param cwire=0.15f cscale=1 rscale=1 vddio=0.4
.param vcm=0.25 rout=600

* supplies
Vdd vdd 0 {vdd}
Vkit vkit 0 {vdd}

* 500 MHz clock, rising edges at 1 and 3 ns
Vclk clk_src 0 pulse(0 {vdd} 0.99n 20p 20p 980p 2n)
Xclk_a 0 vkit clk_src clk_mid INVx2_ASAP7_75t_R
Xclk_b1 0 vkit clk_mid clk INVx4_ASAP7_75t_R
Xclk_b2 0 vkit clk_mid clk INVx4_ASAP7_75t_R

* chop held low
Xchop 0 vkit vkit chop_low INVx1_ASAP7_75t_R

* One copy of the path for each device group. The copy's first device gets a threshold shift
* of 3 sigma (30 mV over the root of its fins) before the search, and the reference copy none.
* no shift
Vp_ref src_p_ref 0 {vcm}
Vn_ref src_n_ref 0 {vcm}
Rp_ref src_p_ref ip_ref {rout}
Rn_ref src_n_ref in_ref {rout}
Xf_ref ip_ref in_ref fp_ref fn_ref 0 aaf
Xs_ref fp_ref fn_ref chop_low cp_ref cn_ref vdd 0 chopper
Xc_ref cp_ref cn_ref clk out_ref vdd 0 cal_comparator
Xload_ref 0 vkit out_ref next_ref INVx1_ASAP7_75t_R

* input pair
Vp_in src_p_in 0 {vcm}
Vn_in src_n_in 0 {vcm}
Rp_in src_p_in ip_in {rout}
Rn_in src_n_in in_in {rout}
Xf_in ip_in in_in fp_in fn_in 0 aaf
Xs_in fp_in fn_in chop_low cp_in cn_in vdd 0 chopper
Xc_in cp_in cn_in clk out_in vdd 0 cal_comparator
Xload_in 0 vkit out_in next_in INVx1_ASAP7_75t_R

* PMOS cross pair
Vp_xp src_p_xp 0 {vcm}
Vn_xp src_n_xp 0 {vcm}
Rp_xp src_p_xp ip_xp {rout}
Rn_xp src_n_xp in_xp {rout}
Xf_xp ip_xp in_xp fp_xp fn_xp 0 aaf
Xs_xp fp_xp fn_xp chop_low cp_xp cn_xp vdd 0 chopper
Xc_xp cp_xp cn_xp clk out_xp vdd 0 cal_comparator
Xload_xp 0 vkit out_xp next_xp INVx1_ASAP7_75t_R

* NMOS cross pair
Vp_xn src_p_xn 0 {vcm}
Vn_xn src_n_xn 0 {vcm}
Rp_xn src_p_xn ip_xn {rout}
Rn_xn src_n_xn in_xn {rout}
Xf_xn ip_xn in_xn fp_xn fn_xn 0 aaf
Xs_xn fp_xn fn_xn chop_low cp_xn cn_xn vdd 0 chopper
Xc_xn cp_xn cn_xn clk out_xn vdd 0 cal_comparator
Xload_xn 0 vkit out_xn next_xn INVx1_ASAP7_75t_R

* reset of the pair drains
Vp_rx src_p_rx 0 {vcm}
Vn_rx src_n_rx 0 {vcm}
Rp_rx src_p_rx ip_rx {rout}
Rn_rx src_n_rx in_rx {rout}
Xf_rx ip_rx in_rx fp_rx fn_rx 0 aaf
Xs_rx fp_rx fn_rx chop_low cp_rx cn_rx vdd 0 chopper
Xc_rx cp_rx cn_rx clk out_rx vdd 0 cal_comparator
Xload_rx 0 vkit out_rx next_rx INVx1_ASAP7_75t_R

* reset of the outputs
Vp_ro src_p_ro 0 {vcm}
Vn_ro src_n_ro 0 {vcm}
Rp_ro src_p_ro ip_ro {rout}
Rn_ro src_n_ro in_ro {rout}
Xf_ro ip_ro in_ro fp_ro fn_ro 0 aaf
Xs_ro fp_ro fn_ro chop_low cp_ro cn_ro vdd 0 chopper
Xc_ro cp_ro cn_ro clk out_ro vdd 0 cal_comparator
Xload_ro 0 vkit out_ro next_ro INVx1_ASAP7_75t_R

* output buffer PMOS
Vp_bp src_p_bp 0 {vcm}
Vn_bp src_n_bp 0 {vcm}
Rp_bp src_p_bp ip_bp {rout}
Rn_bp src_n_bp in_bp {rout}
Xf_bp ip_bp in_bp fp_bp fn_bp 0 aaf
Xs_bp fp_bp fn_bp chop_low cp_bp cn_bp vdd 0 chopper
Xc_bp cp_bp cn_bp clk out_bp vdd 0 cal_comparator
Xload_bp 0 vkit out_bp next_bp INVx1_ASAP7_75t_R

* output buffer NMOS
Vp_bn src_p_bn 0 {vcm}
Vn_bn src_n_bn 0 {vcm}
Rp_bn src_p_bn ip_bn {rout}
Rn_bn src_n_bn in_bn {rout}
Xf_bn ip_bn in_bn fp_bn fn_bn 0 aaf
Xs_bn fp_bn fn_bn chop_low cp_bn cn_bn vdd 0 chopper
Xc_bn cp_bn cn_bn clk out_bn vdd 0 cal_comparator
Xload_bn 0 vkit out_bn next_bn INVx1_ASAP7_75t_R

* start the output latches on one side, so the operating point is not metastable
.nodeset v(xc_ref.q)=0.7 v(xc_ref.qb)=0 v(xc_in.q)=0.7 v(xc_in.qb)=0 v(xc_xp.q)=0.7 v(xc_xp.qb)=0 v(xc_xn.q)=0.7 v(xc_xn.qb)=0 v(xc_rx.q)=0.7 v(xc_rx.qb)=0 v(xc_ro.q)=0.7 v(xc_ro.qb)=0 v(xc_bp.q)=0.7 v(xc_bp.qb)=0 v(xc_bn.q)=0.7 v(xc_bn.qb)=0

.control
* threshold shifts
alter @n.xc_in.np1[delvtrand] = 0.00459279
alter @n.xc_xp.np3[delvtrand] = 0.00795495
alter @n.xc_xn.nn3[delvtrand] = 0.00795495
alter @n.xc_rx.nr1[delvtrand] = 0.0318198
alter @n.xc_ro.nr3[delvtrand] = 0.0318198
alter @n.xc_bp.np5[delvtrand] = 0.0636396
alter @n.xc_bn.nn5[delvtrand] = 0.0636396

* Successive approximation on the differential input, one short transient per step. Every
* step starts from an operating point, so the filter is settled and its lag drops out. The
* decision of the second clock edge is read, after one at the same input. The common mode is
* vcm, 0.25 V.
let count = 8
let low = vector(count)*0 - 12m
let high = vector(count)*0 + 12m
let step = 0
while step lt 10
  let middle = (low + high)/2
  let level = 0.25 + middle[0]/2
  alter vp_ref dc = $&level
  let level = 0.25 - middle[0]/2
  alter vn_ref dc = $&level
  let level = 0.25 + middle[1]/2
  alter vp_in dc = $&level
  let level = 0.25 - middle[1]/2
  alter vn_in dc = $&level
  let level = 0.25 + middle[2]/2
  alter vp_xp dc = $&level
  let level = 0.25 - middle[2]/2
  alter vn_xp dc = $&level
  let level = 0.25 + middle[3]/2
  alter vp_xn dc = $&level
  let level = 0.25 - middle[3]/2
  alter vn_xn dc = $&level
  let level = 0.25 + middle[4]/2
  alter vp_rx dc = $&level
  let level = 0.25 - middle[4]/2
  alter vn_rx dc = $&level
  let level = 0.25 + middle[5]/2
  alter vp_ro dc = $&level
  let level = 0.25 - middle[5]/2
  alter vn_ro dc = $&level
  let level = 0.25 + middle[6]/2
  alter vp_bp dc = $&level
  let level = 0.25 - middle[6]/2
  alter vn_bp dc = $&level
  let level = 0.25 + middle[7]/2
  alter vp_bn dc = $&level
  let level = 0.25 - middle[7]/2
  alter vn_bn dc = $&level
  tran 2p 3.9n
  if v(out_ref)[length(time)-1] gt v(vdd)[0]/2
    let high[0] = middle[0]
  else
    let low[0] = middle[0]
  end
  if v(out_in)[length(time)-1] gt v(vdd)[0]/2
    let high[1] = middle[1]
  else
    let low[1] = middle[1]
  end
  if v(out_xp)[length(time)-1] gt v(vdd)[0]/2
    let high[2] = middle[2]
  else
    let low[2] = middle[2]
  end
  if v(out_xn)[length(time)-1] gt v(vdd)[0]/2
    let high[3] = middle[3]
  else
    let low[3] = middle[3]
  end
  if v(out_rx)[length(time)-1] gt v(vdd)[0]/2
    let high[4] = middle[4]
  else
    let low[4] = middle[4]
  end
  if v(out_ro)[length(time)-1] gt v(vdd)[0]/2
    let high[5] = middle[5]
  else
    let low[5] = middle[5]
  end
  if v(out_bp)[length(time)-1] gt v(vdd)[0]/2
    let high[6] = middle[6]
  else
    let low[6] = middle[6]
  end
  if v(out_bn)[length(time)-1] gt v(vdd)[0]/2
    let high[7] = middle[7]
  else
    let low[7] = middle[7]
  end
  destroy
  let step = step + 1
end

* trip points and their spread
let trip = (low + high)/2
let systematic_mv = trip[0]*1e3
echo "systematic_offset_mv = $&systematic_mv"
let total = 0
let shift_in_mv = (trip[1] - trip[0])*1e3
echo "offset_3sigma_in_mv = $&shift_in_mv"
let total = total + 2*shift_in_mv^2
let shift_xp_mv = (trip[2] - trip[0])*1e3
echo "offset_3sigma_xp_mv = $&shift_xp_mv"
let total = total + 2*shift_xp_mv^2
let shift_xn_mv = (trip[3] - trip[0])*1e3
echo "offset_3sigma_xn_mv = $&shift_xn_mv"
let total = total + 2*shift_xn_mv^2
let shift_rx_mv = (trip[4] - trip[0])*1e3
echo "offset_3sigma_rx_mv = $&shift_rx_mv"
let total = total + 2*shift_rx_mv^2
let shift_ro_mv = (trip[5] - trip[0])*1e3
echo "offset_3sigma_ro_mv = $&shift_ro_mv"
let total = total + 2*shift_ro_mv^2
let shift_bp_mv = (trip[6] - trip[0])*1e3
echo "offset_3sigma_bp_mv = $&shift_bp_mv"
let total = total + 2*shift_bp_mv^2
let shift_bn_mv = (trip[7] - trip[0])*1e3
echo "offset_3sigma_bn_mv = $&shift_bn_mv"
let total = total + 2*shift_bn_mv^2
* both devices of a group are drawn, so each group counts twice
let offset_3sigma_mv = sqrt(total)
echo "offset_3sigma_mv = $&offset_3sigma_mv"
quit
.endc
.end
