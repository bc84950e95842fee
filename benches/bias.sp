bias groups from power-up, settling, input memory and clock crossing kick

* SUPPLIES AND BIAS
* Every source starts at zero and ramps up in the first nanosecond, so the run starts at
* power-up. The bias block has its own vcc source, equal to the other, to read what it draws.
vcc vcc 0 pwl(0 0 1n {vdd})
vcc_bias vcc_bias 0 pwl(0 0 1n {vdd})
vdd vdd_d 0 pwl(0 0 1n {vdd_d})
ibias 0 ibias pwl(0 0 1n 50u)
xbias ibias vbn0 vbn1 vbn2 vbn3 vbn_clock vcc_bias 0 bias

* LADDER
* 2 ohm reference sources, segments 1 to 8 in the slices, 9 to 32 as one resistor
vrb vrb_source 0 pwl(0 0 1n 1.2)
rvrb vrb_source tap0 2
rrest tap8 vrt 120
vrt vrt_source 0 pwl(0 0 1n 1.6)
rvrt vrt vrt_source 2

* INPUT
* 25 ohm is the terminated input's Thevenin source. The input rests at the bottom of the full
* scale and moves to the top for the one sample at edge 31, in 100 ps ramps.
vsig sig 0 pwl(0 0 1n 1.2 32.35n 1.2 32.45n 1.6 33.35n 1.6 33.45n 1.2)
rsig sig vin 25

* CLOCK
* 1 GHz sine through 50 ohm as in the whole-circuit bench, rising ckin crossings at 1.5 ns + k ns
vckin ckin_sine 0 sin(1.45 0.1 1e9 1.25e-9 0 -90)
vckinb ckinb_sine 0 sin(1.45 -0.1 1e9 1.25e-9 0 -90)
vckin_start ckin_source ckin_sine pwl(0 -1.35 1n 0)
vckinb_start ckinb_source ckinb_sine pwl(0 -1.55 1n 0)
rckin ckin_source ckin 50
rckinb ckinb_source ckinb 50
xclock ckin ckinb ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 ckd vbn_clock vcc vdd_d 0 clock_tree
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

* GROUP 0
xs1 vin tap0 tap1 ck0 ckb0 vbn0 vcc vdd_d 0 q1 slice
xs2 vin tap1 tap2 ck0 ckb0 vbn0 vcc vdd_d 0 q2 slice
xs3 vin tap2 tap3 ck0 ckb0 vbn0 vcc vdd_d 0 q3 slice
xs4 vin tap3 tap4 ck0 ckb0 vbn0 vcc vdd_d 0 q4 slice
xs5 vin tap4 tap5 ck0 ckb0 vbn0 vcc vdd_d 0 q5 slice
xs6 vin tap5 tap6 ck0 ckb0 vbn0 vcc vdd_d 0 q6 slice
xs7 vin tap6 tap7 ck0 ckb0 vbn0 vcc vdd_d 0 q7 slice
xs8 vin tap7 tap8 ck0 ckb0 vbn0 vcc vdd_d 0 q8 slice
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f
cq4 q4 0 50f
cq5 q5 0 50f
cq6 q6 0 50f
cq7 q7 0 50f
cq8 q8 0 50f

* GROUPS 1 TO 3
* Their slices are left out for CPU time. Each group keeps its 21 tail units a slice as real
* hv devices with their drains held in saturation, so its diode charges the same gates, and
* its clock branch keeps the steering gates of its slices, as in the headroom bench. Held
* drains inject nothing, so these groups show what group 0 couples into the others through
* the shared mirror line, and group 0 shows a group's own memory and kick.
vtail_drain tail_drain 0 pwl(0 0 1n 0.4)
vsteer_source steer_source 0 pwl(0 0 1n 0.35)
vsteer_drain steer_drain 0 pwl(0 0 1n 1.0)
xtails1 tail_drain vbn1 0 0 sg13_hv_nmos w=20u l=0.5u ng=4 m=184    ; eight slices of 23 tail units
xtails2 tail_drain vbn2 0 0 sg13_hv_nmos w=20u l=0.5u ng=4 m=184    ; as xtails1
xtails3 tail_drain vbn3 0 0 sg13_hv_nmos w=20u l=0.5u ng=4 m=161    ; seven slices
xgates1a steer_drain ck1 steer_source 0 sg13_lv_nmos w=4u l=0.13u m=8    ; master steering, one a slice
xgates1b steer_drain ck1 steer_source 0 sg13_lv_nmos w=2u l=0.13u m=8    ; slave steering, one a slice
xgates1c steer_drain ckb1 steer_source 0 sg13_lv_nmos w=4u l=0.13u m=8
xgates1d steer_drain ckb1 steer_source 0 sg13_lv_nmos w=2u l=0.13u m=8
xgates2a steer_drain ck2 steer_source 0 sg13_lv_nmos w=4u l=0.13u m=8
xgates2b steer_drain ck2 steer_source 0 sg13_lv_nmos w=2u l=0.13u m=8
xgates2c steer_drain ckb2 steer_source 0 sg13_lv_nmos w=4u l=0.13u m=8
xgates2d steer_drain ckb2 steer_source 0 sg13_lv_nmos w=2u l=0.13u m=8
xgates3a steer_drain ck3 steer_source 0 sg13_lv_nmos w=4u l=0.13u m=7
xgates3b steer_drain ck3 steer_source 0 sg13_lv_nmos w=2u l=0.13u m=7
xgates3c steer_drain ckb3 steer_source 0 sg13_lv_nmos w=4u l=0.13u m=7
xgates3d steer_drain ckb3 steer_source 0 sg13_lv_nmos w=2u l=0.13u m=7

.control
set num_threads=1
save v(vbn0) v(vbn1) v(vbn2) v(vbn3) v(vbn_clock) v(ck0) v(ck1) v(ck2) v(ck3) v(vdd_d) v(vcc_bias) v(ibias) i(vcc_bias)
tran 10p 37.4n

* SAMPLING EDGES
* Each group is read at the rising crossings of its branch's ck at vdd_d/2, edge k following
* the rising ckin crossing at 1.5 ns + k ns. Edge 30 is the last before the input moves,
* edge 31 samples it, and edges 34 and 35 come three and four periods later.
let supply = v(vdd_d)[length(v(vdd_d)) - 1]
let half = supply/2
let line0 = v(vbn0)
let line1 = v(vbn1)
let line2 = v(vbn2)
let line3 = v(vbn3)
let line_clock = v(vbn_clock)
let clock0 = v(ck0)
let clock1 = v(ck1)
let clock2 = v(ck2)
let clock3 = v(ck3)
let clock_clock = v(ck0)
let settle_ns = 0
let crossing_kick_mv = 0
foreach g 0 1 2 3 _clock
  * final value and the period before it
  let start = 30*1n + 1.3n
  meas tran edge_final when clock$g=$&half rise=1 td=$&start
  meas tran final find line$g at=$&edge_final
  let start = 29*1n + 1.3n
  meas tran edge_before when clock$g=$&half rise=1 td=$&start
  meas tran kick pp line$g from=$&edge_before to=$&edge_final
  * settling, from the last edge outside 0.1% of the final value
  let settled = edge_final
  let band = 1e-3*final
  let k = 29
  while k > 1
    let start = k*1n + 1.3n
    meas tran edge_k when clock$g=$&half rise=1 td=$&start
    meas tran value_k find line$g at=$&edge_k
    if abs(value_k - final) > band
      break
    end
    let settled = edge_k
    let k = k - 1
  end
  * input memory
  let memory$g = 0
  foreach n 32 33 34 35
    let start = $n*1n + 1.3n
    meas tran edge_n when clock$g=$&half rise=1 td=$&start
    meas tran value_n find line$g at=$&edge_n
    let shift_mv = 1000*(value_n - final)
    echo memory_vbn{$g}_edge{$n}_mv = $&shift_mv
    if $n > 33
      let memory$g = max(memory$g, abs(shift_mv))
    end
  end
  let settle_group = 1e9*settled
  let kick_group = 1000*kick
  let memory_group = memory$g
  echo settle_ns_vbn$g = $&settle_group
  echo crossing_kick_mv_vbn$g = $&kick_group
  echo input_memory_mv_vbn$g = $&memory_group
  let settle_ns = max(settle_ns, settle_group)
  let crossing_kick_mv = max(crossing_kick_mv, kick_group)
end
* In the converter group 0 also takes what the three other slice groups couple into it
* through the shared mirror line, which groups 1 to 3 show here coming from group 0. The
* clock group takes it from all four.
let coupled = max(memory1, max(memory2, memory3))
let input_memory_mv = max(memory0 + 3*coupled, 4*memory_clock)

* BIAS POWER
* the bias block's own vcc and the bench current, over the two periods before the input moves
let start = 28*1n + 1.3n
meas tran edge_start when clock0=$&half rise=1 td=$&start
meas tran bias_supply_current avg i(vcc_bias) from=$&edge_start to=$&edge_final
meas tran bias_pin avg v(ibias) from=$&edge_start to=$&edge_final
let bias_current_ma = -1000*bias_supply_current
let bias_power_mw = bias_current_ma*v(vcc_bias)[length(v(vcc_bias)) - 1] + 1000*50u*bias_pin

echo settle_ns = $&settle_ns
echo input_memory_mv = $&input_memory_mv
echo crossing_kick_mv = $&crossing_kick_mv
echo bias_current_ma = $&bias_current_ma
echo bias_power_mw = $&bias_power_mw
.endc

.end
