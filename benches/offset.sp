slice offset, slow ramp across the threshold while clocked

.include $ROOT/benches/slice_drive.inc

* INPUT
* 25 ohm is the terminated input's Thevenin source. The ramp rises 0.5 mV a cycle from 8 mV below
* the tap, then falls back, centred on the tap found in the first pass.
.param vtap=1.4
vsig sig 0 pwl(0 0 1n {vtap-8m} 22n {vtap-8m} 54n {vtap+8m} 56n {vtap+8m} 88n {vtap-8m})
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
reset
tran 5p 88n
let half = mean(v(vdd_d))/2
meas tran tup when v(q)=$&half rise=1 from=22n
meas tran tdown when v(q)=$&half fall=1 from=56n
* The decision shows at q within the same period, so the latching edge is the one before.
let kup = floor((tup - 0.5n)/1n)
let kdown = floor((tdown - 0.5n)/1n)
let dup = -8m + 0.5m*(kup + 0.5 - 22) - 0.25m
let ddown = 8m - 0.5m*(kdown + 0.5 - 56) + 0.25m
let offset = 1000*(dup + ddown)/2
echo offset_mv = $&offset
.endc

.end
