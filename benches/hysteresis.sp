slice hysteresis after a full-scale previous decision

.include $ROOT/benches/slice_drive.inc

* INPUT
* Each pair of edges is a full-scale edge and a test edge. The test level is held from 0.87 ns
* before its edge until 0.65 ns after it, when the slave has latched, and the full-scale level
* stands from 0.35 ns before its edge to 0.13 ns after it. The test level moves 0.1 mV a pair,
* from 3 mV on the far side to 3 mV on the near side of the tap (side = 1 comes from full scale
* low). With far = 1 the input leaves the test level at each test edge for the far side, at
* 0.18 V/ns for 0.5 ns, the steepest slope of a full-scale sine at 9/64 fs, as at a crossing.
.param vtap=1.4 side=1 far=0
vstep step 0 pwl(0 0 1n {vtap-side*3m} 21.5n {vtap-side*3m} 141.5n {vtap+side*3m})
vnear near step pulse(0 {-side*0.2} 20.15n 30p 30p 0.45n 2n)
vfar sig near pulse(0 {side*0.09*far} 21.5n 0.5n 30p 0.15n 2n)
rsig sig vin 25

* DUT
xdut vin rlo rhi ck1 ckb1 vbn1 vcc vdd_d 0 q slice
* encoder input and wiring
cq q 0 50f

.control
set num_threads=1
* 5 ps steps, since at 10 ps some mismatch samples and slice variants stopped with timestep too
* small, in HBTs of the clock branch and the slice that carry almost no current.
* The first pass finds the tap and the tree's delay, so that every edge falls at 0.5 ns + k ns.
tran 5p 20n
meas tran tap avg v(rhi) from=18n to=20n
meas tran edge when v(ck1)=v(ckb1) rise=1 from=18n
let delay = edge - 18.1n
alterparam vtap = $&tap
alterparam lag = $&delay

* The first test edge that decides against the full-scale decision shows at q within its period,
* and the threshold lies half a step below its level.
foreach case 0 1
  alterparam far = $case
  alterparam side = 1
  reset
  tran 5p 142.5n
  let half = mean(v(vdd_d))/2
  meas tran flip_up when v(q)=$&half rise=1 from=21.5n
  let pair = (floor((flip_up - 0.5n)/1n) + 0.5 - 21.5)/2
  let after_low = -3m + 0.1m*pair - 0.05m
  set after_low_$case = $&after_low
  alterparam side = -1
  reset
  tran 5p 142.5n
  let half = mean(v(vdd_d))/2
  meas tran flip_down when v(q)=$&half fall=1 from=21.5n
  let pair = (floor((flip_down - 0.5n)/1n) + 0.5 - 21.5)/2
  let after_high = 3m - 0.1m*pair + 0.05m
  set after_high_$case = $&after_high
end

* REPORT
* Positive hysteresis keeps the previous decision.
let low_mv = 1000*$after_low_0
let high_mv = 1000*$after_high_0
let signed = low_mv - high_mv
let magnitude = abs(signed)
let far_signed = 1000*($after_low_1 - $after_high_1)
echo threshold_after_low_mv = $&low_mv
echo threshold_after_high_mv = $&high_mv
echo hysteresis_signed_mv = $&signed
echo hysteresis_mv = $&magnitude
echo hysteresis_far_signed_mv = $&far_signed
.endc

.end
