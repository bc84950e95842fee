slice hysteresis after a full-scale previous decision

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd vdd_d 0 {vdd_d}
ibias 0 ibias 50u
* The slice at tap 16 is in group 1, as in the core. Its group diode carries one slice and
* not eight, so vbn moves less at the clock crossings than in the core.
xbias ibias vbn0 vbn1 vbn2 vbn3 vbn_clock vcc 0 bias

* LADDER
* the rest of the ladder and the 2 ohm reference sources, slice at tap 16
vrb vrb 0 1.2
rbot vrb rlo 77
vrt vrt 0 1.6
rtop rhi vrt 82

* INPUT
* Odd edges see full scale on one side, even edges the tap plus a step that moves
* 0.1 mV each pair, from 3 mV on the far side to 3 mV on the near side of the tap. The first
* run comes from full scale low, the second from full scale high (side = -1).
.param vtap=1.4 side=1
vstep step 0 pwl(0 {vtap-side*3.05m} 2.4n {vtap-side*3.05m} 124.4n {vtap+side*3.05m})
vfull full step pulse(0 {-side*0.2} 0.6n 30p 30p 0.97n 2n)
rsig full vin 25

* CLOCK
vck ckd 0 pulse(0 {vdd_d} 0.485n 30p 30p 0.47n 1n)
vckb ckbd 0 pulse({vdd_d} 0 0.485n 30p 30p 0.47n 1n)
rck ckd ck 50
rckb ckbd ckb 50

* DUT
xdut vin rlo rhi ck ckb vbn1 vcc vdd_d 0 q slice
* encoder input and wiring
cq q 0 50f

.control
set num_threads=1
op
let tap = v(rhi)
alterparam vtap = $&tap
reset
tran 10p 125n
let half = mean(v(vdd_d))/2
* The first test edge that decides against the previous full-scale decision shows at q
* within the same period.
meas tran flip_up when v(q)=$&half rise=1 from=2n
let k = floor((flip_up - 0.5n)/1n)
let after_low = -3.05m + 6.1m*(k + 0.5 - 2.4)/122 - 0.05m
* the next run opens a new plot, so the result is kept in a variable
set after_low = $&after_low
alterparam side = -1
reset
tran 10p 125n
let half = mean(v(vdd_d))/2
meas tran flip_down when v(q)=$&half fall=1 from=2n
let k = floor((flip_down - 0.5n)/1n)
let after_high = 3.05m - 6.1m*(k + 0.5 - 2.4)/122 + 0.05m
let after_low = $after_low
let signed = 1000*(after_low - after_high)
let magnitude = abs(signed)
let low_mv = 1000*after_low
let high_mv = 1000*after_high
echo threshold_after_low_mv = $&low_mv
echo threshold_after_high_mv = $&high_mv
echo hysteresis_signed_mv = $&signed
echo hysteresis_mv = $&magnitude
.endc

.end
