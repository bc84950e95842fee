slice offset, slow ramp across the threshold while clocked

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
* 25 ohm is the terminated input's Thevenin source. The ramp rises 0.5 mV a cycle from
* 8 mV below the tap, then falls back, centred on the tap voltage found at the operating point.
.param vtap=1.4
vsig sig 0 pwl(0 {vtap-8m} 2n {vtap-8m} 34n {vtap+8m} 36n {vtap+8m} 68n {vtap-8m})
rsig sig vin 25

* CLOCK
* the master samples on each rising ck edge at 0.5 ns + k ns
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
tran 10p 68n
let half = mean(v(vdd_d))/2
* q can pulse at the first edge while the latches leave the operating point's state, so the
* search starts with the ramp.
meas tran tup when v(q)=$&half rise=1 td=2n
meas tran tdown when v(q)=$&half fall=1 from=36n
* the decision shows at q within the same period, so the latching edge is the one before
let kup = floor((tup - 0.5n)/1n)
let kdown = floor((tdown - 0.5n)/1n)
let dup = -8m + 0.5m*(kup - 1.5) - 0.25m
let ddown = 8m - 0.5m*(kdown - 35.5) + 0.25m
let offset = 1000*(dup + ddown)/2
echo offset_mv = $&offset
.endc

.end
