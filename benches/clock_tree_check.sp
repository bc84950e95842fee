clock tree with the steering gates of 31 slices
.include ../cells/clock_tree.spice
.include ../cells/bias.spice
.include sg13g2_stdcell.spice

* SUPPLIES AND BIAS
vvcc vcc 0 {vdd}
vvdd vdd_d 0 {vdd_d}
ibias 0 bias_in 50u
xbias bias_in vbn0 vbn1 vbn2 vbn3 vbn_clock vcc 0 bias

* CLOCK
* Each side swings 0.2 V, which is 0.4 V of differential swing peak to peak.
vckin ckin_source 0 pulse(1.35 1.55 0.2n 30p 30p 470p 1n)
vckinb ckinb_source 0 pulse(1.55 1.35 0.2n 30p 30p 470p 1n)
rckin ckin_source ckin 50
rckinb ckinb_source ckinb 50

xdut ckin ckinb ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 ckd vbn_clock vcc vdd_d 0 clock_tree

* SLICE LOADS
vslice_source slice_source 0 0.35
vslice_drain slice_drain 0 1.0
xload0 ck0 ckb0 slice_source slice_drain slice_gates count=8
xload1 ck1 ckb1 slice_source slice_drain slice_gates count=8
xload2 ck2 ckb2 slice_source slice_drain slice_gates count=8
xload3 ck3 ckb3 slice_source slice_drain slice_gates count=7

* The steering pairs of count slices, with sources held near 0.35 V and drains near 1.0 V through resistors.
.subckt slice_gates ck ckb source drain count=8
xm_master_ck master_ck ck master_tail 0 sg13_lv_nmos w=4u l=0.13u m={count}
xm_master_ckb master_ckb ckb master_tail 0 sg13_lv_nmos w=4u l=0.13u m={count}
xm_slave_ck slave_ck ck slave_tail 0 sg13_lv_nmos w=2u l=0.13u m={count}
xm_slave_ckb slave_ckb ckb slave_tail 0 sg13_lv_nmos w=2u l=0.13u m={count}
rmaster_tail master_tail source {100/count}
rslave_tail slave_tail source {200/count}
rmaster_ck master_ck drain {2k/count}
rmaster_ckb master_ckb drain {2k/count}
rslave_ck slave_ck drain {3k/count}
rslave_ckb slave_ckb drain {3k/count}
cwire_ck ck 0 {10f*count}                 ; estimated wire, 10 fF a slice
cwire_ckb ckb 0 {10f*count}
.ends slice_gates

* DIVIDER LOAD
* The flip-flop is reset for the first nanosecond so that it toggles from a known state.
vreset reset_source 0 pwl(0 0 1n 0 1.03n {vdd_d})
rreset reset_source reset 1k
xdivider divider_q divider_qn ckd divider_qn reset vdd_d 0 sg13g2_dfrbp_1
cwire_ckd ckd 0 10f

.control
set num_threads=1
tran 2p 10n

* EDGES
let supply = v(vdd_d)[length(v(vdd_d))-1]
let half = supply/2
let low10 = 0.1*supply
let high90 = 0.9*supply
meas tran t_in_rise when v(ckin)=v(ckinb) rise=1 td=6n
meas tran t_in_fall when v(ckin)=v(ckinb) fall=1 td=t_in_rise
let ck_rise_ps = 0
let ck_fall_ps = 0
let ck_ckb_skew_ps = 0
let ck_high_v = supply
let ck_low_v = 0
let ck_peak_v = 0
let ck_dip_v = 0
foreach k 0 1 2 3
  meas tran tr_ck$k when v(ck$k)=$&half rise=1 td=$&t_in_rise
  meas tran tf_ck$k when v(ck$k)=$&half fall=1 td=$&t_in_fall
  meas tran tf_ckb$k when v(ckb$k)=$&half fall=1 td=$&t_in_rise
  meas tran tr_ckb$k when v(ckb$k)=$&half rise=1 td=$&t_in_fall
  meas tran rise_ck$k trig v(ck$k) val=$&low10 rise=1 td=$&t_in_rise targ v(ck$k) val=$&high90 rise=1 td=$&t_in_rise
  meas tran fall_ck$k trig v(ck$k) val=$&high90 fall=1 td=$&t_in_fall targ v(ck$k) val=$&low10 fall=1 td=$&t_in_fall
  meas tran rise_ckb$k trig v(ckb$k) val=$&low10 rise=1 td=$&t_in_fall targ v(ckb$k) val=$&high90 rise=1 td=$&t_in_fall
  meas tran fall_ckb$k trig v(ckb$k) val=$&high90 fall=1 td=$&t_in_rise targ v(ckb$k) val=$&low10 fall=1 td=$&t_in_rise
  let skew = max(abs(tr_ck$k - tf_ckb$k), abs(tf_ck$k - tr_ckb$k))*1e12
  let ck_ckb_skew_ps = max(ck_ckb_skew_ps, skew)
  if $k = 0
    let ck_rise_first = tr_ck0
    let ck_rise_last = tr_ck0
    let ck_fall_first = tf_ck0
    let ck_fall_last = tf_ck0
    let ckb_rise_first = tr_ckb0
    let ckb_rise_last = tr_ckb0
    let ckb_fall_first = tf_ckb0
    let ckb_fall_last = tf_ckb0
  end
  let ck_rise_first = min(ck_rise_first, tr_ck$k)
  let ck_rise_last = max(ck_rise_last, tr_ck$k)
  let ck_fall_first = min(ck_fall_first, tf_ck$k)
  let ck_fall_last = max(ck_fall_last, tf_ck$k)
  let ckb_rise_first = min(ckb_rise_first, tr_ckb$k)
  let ckb_rise_last = max(ckb_rise_last, tr_ckb$k)
  let ckb_fall_first = min(ckb_fall_first, tf_ckb$k)
  let ckb_fall_last = max(ckb_fall_last, tf_ckb$k)
  foreach out ck$k ckb$k
    meas tran peak_$out max v($out) from=2n to=10n
    meas tran dip_$out min v($out) from=2n to=10n
    let ck_rise_ps = max(ck_rise_ps, rise_$out*1e12)
    let ck_fall_ps = max(ck_fall_ps, fall_$out*1e12)
    let ck_peak_v = max(ck_peak_v, peak_$out)
    let ck_dip_v = min(ck_dip_v, dip_$out)
  end
  let settled_high = (tr_ck$k + tf_ck$k)/2
  let settled_low = settled_high + 0.5n
  meas tran high_ck$k find v(ck$k) at=$&settled_high
  meas tran low_ck$k find v(ck$k) at=$&settled_low
  meas tran high_ckb$k find v(ckb$k) at=$&settled_low
  meas tran low_ckb$k find v(ckb$k) at=$&settled_high
  let ck_high_v = min(ck_high_v, min(high_ck$k, high_ckb$k))
  let ck_low_v = max(ck_low_v, max(low_ck$k, low_ckb$k))
end
let branch_skew_ps = max(max(ck_rise_last - ck_rise_first, ck_fall_last - ck_fall_first), max(ckb_rise_last - ckb_rise_first, ckb_fall_last - ckb_fall_first))*1e12
let delay_rise_ps = (tr_ck0 - t_in_rise)*1e12
let delay_fall_ps = (tf_ck0 - t_in_fall)*1e12
let duty_ck0 = (tf_ck0 - tr_ck0)/1n

* DIVIDER CLOCK
meas tran tr_ckd when v(ckd)=$&half rise=1 td=$&t_in_rise
meas tran tf_ckd when v(ckd)=$&half fall=1 td=$&tr_ckd
let ckd_lag_ps = (tr_ckd - tr_ck3)*1e12
let ckd_settled_high = (tr_ckd + tf_ckd)/2
let ckd_settled_low = ckd_settled_high + 0.5n
meas tran ckd_high_v find v(ckd) at=$&ckd_settled_high
meas tran ckd_low_v find v(ckd) at=$&ckd_settled_low

* HEADROOM
let vbc = v(ckin) - v(xdut.in_n)
let vbc = max(vbc, v(ckinb) - v(xdut.in_p))
let vce = max(v(xdut.in_n), v(xdut.in_p)) - v(xdut.in_tail)
let tail_vds = v(xdut.in_tail)
let lv_gate = v(xdut.xbranch0.level_p)
foreach k 0 1 2 3
  let vbc = max(vbc, v(xdut.in_p) - v(xdut.xbranch{$k}.out_n))
  let vbc = max(vbc, v(xdut.in_n) - v(xdut.xbranch{$k}.out_p))
  let vce = max(vce, max(v(xdut.xbranch{$k}.out_n), v(xdut.xbranch{$k}.out_p)) - v(xdut.xbranch{$k}.tail))
  let vce = max(vce, v(vcc) - min(v(xdut.xbranch{$k}.level_p), v(xdut.xbranch{$k}.level_n)))
  let tail_vds = min(tail_vds, v(xdut.xbranch{$k}.tail))
  let tail_vds = min(tail_vds, min(v(xdut.xbranch{$k}.level_p), v(xdut.xbranch{$k}.level_n)))
  let tail_vds = min(tail_vds, min(v(xdut.xbranch{$k}.xconvert_ck.common), v(xdut.xbranch{$k}.xconvert_ckb.common)))
  let lv_gate = max(lv_gate, max(v(xdut.xbranch{$k}.level_p), v(xdut.xbranch{$k}.level_n)))
end
meas tran hbt_vbc_max_v max vbc from=2n to=10n
meas tran hbt_vce_max_v max vce from=2n to=10n
meas tran hv_tail_vds_min_v min tail_vds from=2n to=10n
meas tran lv_gate_max_v max lv_gate from=2n to=10n
let lv_gate_margin_v = supply - lv_gate_max_v

* SUPPLIES
meas tran vcc_current avg i(vvcc) from=6n to=10n
meas tran vdd_d_current avg i(vvdd) from=6n to=10n
let vcc_ma = -vcc_current*1e3
let vdd_d_ma = -vdd_d_current*1e3
let vcc_mw = vcc_ma*v(vcc)[0]
let vdd_d_mw = vdd_d_ma*supply

print ck_high_v ck_low_v ck_peak_v ck_dip_v ckd_high_v ckd_low_v
print ck_rise_ps ck_fall_ps delay_rise_ps delay_fall_ps duty_ck0
print ck_ckb_skew_ps branch_skew_ps ckd_lag_ps
print vcc_ma vdd_d_ma vcc_mw vdd_d_mw
print hbt_vbc_max_v hbt_vce_max_v hv_tail_vds_min_v lv_gate_margin_v
.endc
.end
