headroom, slices at taps 1 and 31 with the clock tree and divider, input over the full scale

* SUPPLIES AND BIAS
* Every source starts at zero and ramps up in the first nanosecond, since the operating point
* with both slices, the clock tree and the divider in it does not converge at slow_cold. The
* bias current ramps with vcc, since the master's cascode takes its gate from vcc. The bias
* groups settle within about 20 ns, and the input sweep and every figure start at 40 ns, but
* the lv terminal pairs are read from 1 ns on, through the first clock edges after power-up.
vcc vcc 0 pwl(0 0 1n {vdd})
vdd vdd_d 0 pwl(0 0 1n {vdd_d})
ibias 0 ibias pwl(0 0 1n 50u)
* Slice 1 is in group 0 and slice 31 in group 3, as in the core.
xbias ibias vbn0 vbn1 vbn2 vbn vbn_clock vcc 0 bias

* LADDER
* 2 ohm reference sources, 5 ohm segments, slices 2 to 30 and the top segment as resistors
vrb vrb_source 0 pwl(0 0 1n 1.2)
rvrb vrb_source tap0 2
rmid tap1 tap30 145
rtop tap31 vrt 5
vrt vrt_source 0 pwl(0 0 1n 1.6)
rvrt vrt vrt_source 2

* INPUT
* The source is trimmed by the termination's own resistance at the corner, taken from a
* replica, so vin spans exactly 1.2 V to 1.6 V while the kicks still see 50 ohm. The gain
* is written with the replica's conductance, which stays finite under source stepping.
vcm vcm_source 0 pwl(0 0 1n 1.4)
rvcm vcm_source vcm 2
vreplica replica 0 1
xreplica replica 0 0 vin_term
vramp ramp 0 pwl(0 1.4 40n 1.4 41n 1.2 46n 1.2 58n 1.6 64n 1.6 76n 1.2 80n 1.2)
bsig sig 0 v = 1.4 + (v(ramp) - 1.4)*(1 - 52*i(vreplica))/(1 - 2*i(vreplica))
vsig_start sig_on sig pwl(0 -1.4 1n 0)
rsig sig_on vin 50
xterm vin vcm 0 vin_term

* CLOCK
* 1 GHz, each side 1.35 V to 1.55 V, rising ckin crossings at 1.5 ns + k ns
vckin ckin_pulse 0 pulse(1.35 1.55 1.485n 30p 30p 0.47n 1n)
vckinb ckinb_pulse 0 pulse(1.55 1.35 1.485n 30p 30p 0.47n 1n)
vckin_start ckin_source ckin_pulse pwl(0 -1.35 1n 0)
vckinb_start ckinb_source ckinb_pulse pwl(0 -1.55 1n 0)
rckin ckin_source ckin 50
rckinb ckinb_source ckinb 50
xclock ckin ckinb ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 ckd vbn_clock vcc vdd_d 0 clock_tree

* BRANCH LOADS
* clock gates of the 29 slices left out, sources and drains held at their usual levels
vload_source load_source 0 pwl(0 0 1n 0.35)
vload_drain load_drain 0 pwl(0 0 1n 1.0)
xg0a load_drain ck0 load_source 0 sg13_lv_nmos w=4u l=0.13u m=7
xg0b load_drain ck0 load_source 0 sg13_lv_nmos w=2u l=0.13u m=7
xg0c load_drain ckb0 load_source 0 sg13_lv_nmos w=4u l=0.13u m=7
xg0d load_drain ckb0 load_source 0 sg13_lv_nmos w=2u l=0.13u m=7
xg1a load_drain ck1 load_source 0 sg13_lv_nmos w=4u l=0.13u m=8
xg1b load_drain ck1 load_source 0 sg13_lv_nmos w=2u l=0.13u m=8
xg1c load_drain ckb1 load_source 0 sg13_lv_nmos w=4u l=0.13u m=8
xg1d load_drain ckb1 load_source 0 sg13_lv_nmos w=2u l=0.13u m=8
xg2a load_drain ck2 load_source 0 sg13_lv_nmos w=4u l=0.13u m=8
xg2b load_drain ck2 load_source 0 sg13_lv_nmos w=2u l=0.13u m=8
xg2c load_drain ckb2 load_source 0 sg13_lv_nmos w=4u l=0.13u m=8
xg2d load_drain ckb2 load_source 0 sg13_lv_nmos w=2u l=0.13u m=8
xg3a load_drain ck3 load_source 0 sg13_lv_nmos w=4u l=0.13u m=6
xg3b load_drain ck3 load_source 0 sg13_lv_nmos w=2u l=0.13u m=6
xg3c load_drain ckb3 load_source 0 sg13_lv_nmos w=4u l=0.13u m=6
xg3d load_drain ckb3 load_source 0 sg13_lv_nmos w=2u l=0.13u m=6
* clock lines, 40 um a slice
cwck0 ck0 0 40f
cwckb0 ckb0 0 40f
cwck1 ck1 0 40f
cwckb1 ckb1 0 40f
cwck2 ck2 0 40f
cwckb2 ckb2 0 40f
cwck3 ck3 0 35f
cwckb3 ckb3 0 35f

* DIVIDER
vrst rst_n 0 pwl(0 0 4n 0 4.03n {vdd_d})
xdivider ckd rst_n vdd_d 0 clk_half divider
chalf clk_half 0 30f

* SLICES
xs1 vin tap0 tap1 ck0 ckb0 vbn0 vcc vdd_d 0 q1 slice
xs31 vin tap30 tap31 ck3 ckb3 vbn vcc vdd_d 0 q31 slice
cq1 q1 0 50f
cq31 q31 0 50f


* SAVED NODES
* terminals of every HBT, lv and hv device below the instances, listed by
* python3 -m flashadc.headroom --save-list on a run folder of this deck
.save v(ck0) v(ck1) v(ck2) v(ck3) v(ckb0) v(ckb1) v(ckb2) v(ckb3)
.save v(ckd) v(ckin) v(ckinb) v(clk_half) v(ibias) v(q1) v(q31) v(rst_n)
.save v(tap1) v(tap31) v(vbn) v(vbn0) v(vbn1) v(vbn2) v(vbn_clock) v(vcc)
.save v(vdd_d) v(vin) v(xbias.cascode) v(xbias.master) v(xbias.ptop) v(xbias.step) v(xclock.divider_mid) v(xclock.in_n)
.save v(xclock.in_p) v(xclock.in_tail) v(xclock.xbranch0.amp_ck) v(xclock.xbranch0.amp_ckb) v(xclock.xbranch0.first_ck) v(xclock.xbranch0.first_ckb) v(xclock.xbranch0.level_n) v(xclock.xbranch0.level_p)
.save v(xclock.xbranch0.out_n) v(xclock.xbranch0.out_p) v(xclock.xbranch0.second_ck) v(xclock.xbranch0.second_ckb) v(xclock.xbranch0.tail) v(xclock.xbranch0.xconvert_ck.common) v(xclock.xbranch0.xconvert_ck.mirror) v(xclock.xbranch0.xconvert_ckb.common)
.save v(xclock.xbranch0.xconvert_ckb.mirror) v(xclock.xbranch1.amp_ck) v(xclock.xbranch1.amp_ckb) v(xclock.xbranch1.first_ck) v(xclock.xbranch1.first_ckb) v(xclock.xbranch1.level_n) v(xclock.xbranch1.level_p) v(xclock.xbranch1.out_n)
.save v(xclock.xbranch1.out_p) v(xclock.xbranch1.second_ck) v(xclock.xbranch1.second_ckb) v(xclock.xbranch1.tail) v(xclock.xbranch1.xconvert_ck.common) v(xclock.xbranch1.xconvert_ck.mirror) v(xclock.xbranch1.xconvert_ckb.common) v(xclock.xbranch1.xconvert_ckb.mirror)
.save v(xclock.xbranch2.amp_ck) v(xclock.xbranch2.amp_ckb) v(xclock.xbranch2.first_ck) v(xclock.xbranch2.first_ckb) v(xclock.xbranch2.level_n) v(xclock.xbranch2.level_p) v(xclock.xbranch2.out_n) v(xclock.xbranch2.out_p)
.save v(xclock.xbranch2.second_ck) v(xclock.xbranch2.second_ckb) v(xclock.xbranch2.tail) v(xclock.xbranch2.xconvert_ck.common) v(xclock.xbranch2.xconvert_ck.mirror) v(xclock.xbranch2.xconvert_ckb.common) v(xclock.xbranch2.xconvert_ckb.mirror) v(xclock.xbranch3.amp_ck)
.save v(xclock.xbranch3.amp_ckb) v(xclock.xbranch3.first_ck) v(xclock.xbranch3.first_ckb) v(xclock.xbranch3.level_n) v(xclock.xbranch3.level_p) v(xclock.xbranch3.out_n) v(xclock.xbranch3.out_p) v(xclock.xbranch3.second_ck)
.save v(xclock.xbranch3.second_ckb) v(xclock.xbranch3.tail) v(xclock.xbranch3.xconvert_ck.common) v(xclock.xbranch3.xconvert_ck.mirror) v(xclock.xbranch3.xconvert_ckb.common) v(xclock.xbranch3.xconvert_ckb.mirror) v(xdivider.q) v(xdivider.q_n)
.save v(xdivider.xdriver.net1) v(xdivider.xtoggle.clkneg) v(xdivider.xtoggle.clkpos) v(xdivider.xtoggle.db) v(xdivider.xtoggle.net1) v(xdivider.xtoggle.net10) v(xdivider.xtoggle.net11) v(xdivider.xtoggle.net12)
.save v(xdivider.xtoggle.net2) v(xdivider.xtoggle.net3) v(xdivider.xtoggle.net4) v(xdivider.xtoggle.net5) v(xdivider.xtoggle.net6) v(xdivider.xtoggle.net7) v(xdivider.xtoggle.net8) v(xdivider.xtoggle.net9)
.save v(xs1.keep_latch) v(xs1.keep_slave_latch) v(xs1.keep_slave_track) v(xs1.keep_track) v(xs1.le) v(xs1.mn) v(xs1.mp) v(xs1.mt)
.save v(xs1.pe) v(xs1.pn) v(xs1.pp) v(xs1.se) v(xs1.sl) v(xs1.sn) v(xs1.sp) v(xs1.st)
.save v(xs1.te) v(xs1.xout.base_n) v(xs1.xout.base_p) v(xs1.xout.enable) v(xs1.xout.fn) v(xs1.xout.fp) v(xs1.xout.ft) v(xs1.xout.on)
.save v(xs1.xout.op) v(xs1.xout.sink) v(xs31.keep_latch) v(xs31.keep_slave_latch) v(xs31.keep_slave_track) v(xs31.keep_track) v(xs31.le) v(xs31.mn)
.save v(xs31.mp) v(xs31.mt) v(xs31.pe) v(xs31.pn) v(xs31.pp) v(xs31.se) v(xs31.sl) v(xs31.sn)
.save v(xs31.sp) v(xs31.st) v(xs31.te) v(xs31.xout.base_n) v(xs31.xout.base_p) v(xs31.xout.enable) v(xs31.xout.fn) v(xs31.xout.fp)
.save v(xs31.xout.ft) v(xs31.xout.on) v(xs31.xout.op) v(xs31.xout.sink)

.control
set num_threads=1
tran 5p 80n
set filetype=ascii
write headroom.raw
meas tran vin_min min v(vin) from=40n
meas tran vin_max max v(vin) from=40n
echo vin_min_v = $&vin_min
echo vin_max_v = $&vin_max
.endc

.end
