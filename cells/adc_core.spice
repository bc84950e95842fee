.subckt adc_core vin vcm vrt vrb ckin ckinb ibias rst_n vcc vdd_d gnd
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 clk_half

* INPUT AND BIAS
xterm vin vcm gnd vin_term
xbias ibias vbn0 vbn1 vbn2 vbn3 vbn_clock vcc gnd bias

* CLOCK
xclock ckin ckinb ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 ckd vbn_clock vcc vdd_d gnd clock_tree
xdivider ckd rst_n vdd_d gnd clk_half divider

* SLICES
* slice k holds ladder segment k, tap 0 is vrb
xs1 vin1 vrb tap1 ck0 ckb0 vbn0 vcc vdd_d gnd t1 slice
xs2 vin2 tap1 tap2 ck0 ckb0 vbn0 vcc vdd_d gnd t2 slice
xs3 vin3 tap2 tap3 ck0 ckb0 vbn0 vcc vdd_d gnd t3 slice
xs4 vin4 tap3 tap4 ck0 ckb0 vbn0 vcc vdd_d gnd t4 slice
xs5 vin5 tap4 tap5 ck0 ckb0 vbn0 vcc vdd_d gnd t5 slice
xs6 vin6 tap5 tap6 ck0 ckb0 vbn0 vcc vdd_d gnd t6 slice
xs7 vin7 tap6 tap7 ck0 ckb0 vbn0 vcc vdd_d gnd t7 slice
xs8 vin8 tap7 tap8 ck0 ckb0 vbn0 vcc vdd_d gnd t8 slice
xs9 vin9 tap8 tap9 ck1 ckb1 vbn1 vcc vdd_d gnd t9 slice
xs10 vin10 tap9 tap10 ck1 ckb1 vbn1 vcc vdd_d gnd t10 slice
xs11 vin11 tap10 tap11 ck1 ckb1 vbn1 vcc vdd_d gnd t11 slice
xs12 vin12 tap11 tap12 ck1 ckb1 vbn1 vcc vdd_d gnd t12 slice
xs13 vin13 tap12 tap13 ck1 ckb1 vbn1 vcc vdd_d gnd t13 slice
xs14 vin14 tap13 tap14 ck1 ckb1 vbn1 vcc vdd_d gnd t14 slice
xs15 vin15 tap14 tap15 ck1 ckb1 vbn1 vcc vdd_d gnd t15 slice
xs16 vin16 tap15 tap16 ck1 ckb1 vbn1 vcc vdd_d gnd t16 slice
xs17 vin17 tap16 tap17 ck2 ckb2 vbn2 vcc vdd_d gnd t17 slice
xs18 vin18 tap17 tap18 ck2 ckb2 vbn2 vcc vdd_d gnd t18 slice
xs19 vin19 tap18 tap19 ck2 ckb2 vbn2 vcc vdd_d gnd t19 slice
xs20 vin20 tap19 tap20 ck2 ckb2 vbn2 vcc vdd_d gnd t20 slice
xs21 vin21 tap20 tap21 ck2 ckb2 vbn2 vcc vdd_d gnd t21 slice
xs22 vin22 tap21 tap22 ck2 ckb2 vbn2 vcc vdd_d gnd t22 slice
xs23 vin23 tap22 tap23 ck2 ckb2 vbn2 vcc vdd_d gnd t23 slice
xs24 vin24 tap23 tap24 ck2 ckb2 vbn2 vcc vdd_d gnd t24 slice
xs25 vin25 tap24 tap25 ck3 ckb3 vbn3 vcc vdd_d gnd t25 slice
xs26 vin26 tap25 tap26 ck3 ckb3 vbn3 vcc vdd_d gnd t26 slice
xs27 vin27 tap26 tap27 ck3 ckb3 vbn3 vcc vdd_d gnd t27 slice
xs28 vin28 tap27 tap28 ck3 ckb3 vbn3 vcc vdd_d gnd t28 slice
xs29 vin29 tap28 tap29 ck3 ckb3 vbn3 vcc vdd_d gnd t29 slice
xs30 vin30 tap29 tap30 ck3 ckb3 vbn3 vcc vdd_d gnd t30 slice
xs31 vin31 tap30 tap31 ck3 ckb3 vbn3 vcc vdd_d gnd t31 slice
xtop tap31 vrt gnd ladder_top

* WIRE LOADS
* The input line runs 40 um past each slice, about 0.2 ohm and 8 fF a pitch, fed from the
* termination at its middle.
rwin1 vin1 vin2 0.2
cwin1 vin1 gnd 8f
rwin2 vin2 vin3 0.2
cwin2 vin2 gnd 8f
rwin3 vin3 vin4 0.2
cwin3 vin3 gnd 8f
rwin4 vin4 vin5 0.2
cwin4 vin4 gnd 8f
rwin5 vin5 vin6 0.2
cwin5 vin5 gnd 8f
rwin6 vin6 vin7 0.2
cwin6 vin6 gnd 8f
rwin7 vin7 vin8 0.2
cwin7 vin7 gnd 8f
rwin8 vin8 vin9 0.2
cwin8 vin8 gnd 8f
rwin9 vin9 vin10 0.2
cwin9 vin9 gnd 8f
rwin10 vin10 vin11 0.2
cwin10 vin10 gnd 8f
rwin11 vin11 vin12 0.2
cwin11 vin11 gnd 8f
rwin12 vin12 vin13 0.2
cwin12 vin12 gnd 8f
rwin13 vin13 vin14 0.2
cwin13 vin13 gnd 8f
rwin14 vin14 vin15 0.2
cwin14 vin14 gnd 8f
rwin15 vin15 vin16 0.2
cwin15 vin15 gnd 8f
rwin16 vin vin16 0.1
cwin16 vin16 gnd 8f
rwin17 vin16 vin17 0.2
cwin17 vin17 gnd 8f
rwin18 vin17 vin18 0.2
cwin18 vin18 gnd 8f
rwin19 vin18 vin19 0.2
cwin19 vin19 gnd 8f
rwin20 vin19 vin20 0.2
cwin20 vin20 gnd 8f
rwin21 vin20 vin21 0.2
cwin21 vin21 gnd 8f
rwin22 vin21 vin22 0.2
cwin22 vin22 gnd 8f
rwin23 vin22 vin23 0.2
cwin23 vin23 gnd 8f
rwin24 vin23 vin24 0.2
cwin24 vin24 gnd 8f
rwin25 vin24 vin25 0.2
cwin25 vin25 gnd 8f
rwin26 vin25 vin26 0.2
cwin26 vin26 gnd 8f
rwin27 vin26 vin27 0.2
cwin27 vin27 gnd 8f
rwin28 vin27 vin28 0.2
cwin28 vin28 gnd 8f
rwin29 vin28 vin29 0.2
cwin29 vin29 gnd 8f
rwin30 vin29 vin30 0.2
cwin30 vin30 gnd 8f
rwin31 vin30 vin31 0.2
cwin31 vin31 gnd 8f
* clock lines, 40 um a slice
cwck0 ck0 gnd 40f
cwckb0 ckb0 gnd 40f
cwck1 ck1 gnd 40f
cwckb1 ckb1 gnd 40f
cwck2 ck2 gnd 40f
cwckb2 ckb2 gnd 40f
cwck3 ck3 gnd 35f
cwckb3 ckb3 gnd 35f

.ends adc_core
