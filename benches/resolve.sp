slice resolve time, 3 mV after an opposite full-scale decision

.include $ROOT/benches/slice_drive.inc

* INPUT
* Full scale low for three edges, 3 mV above the tap at the edge of 23.5 ns, full scale high for
* two edges, 3 mV below the tap at 26.5 ns. Steps land 0.9 ns ahead of the edge.
.param vtap=1.4
vsig sig 0 pwl(0 0 1n 1.2 22.6n 1.2 22.63n {vtap+3m} 23.6n {vtap+3m} 23.63n 1.6 25.6n 1.6 25.63n {vtap-3m}
+ 26.6n {vtap-3m} 26.63n 1.2)
rsig sig vin 25

* DUT
xdut vin rlo rhi ck1 ckb1 vbn1 vcc vdd_d 0 q slice
* encoder input and wiring
cq q 0 50f

.control
set num_threads=1
* The first pass finds the tap and the tree's delay, so that every edge falls at 0.5 ns + k ns.
tran 10p 20n
meas tran tap avg v(rhi) from=18n to=20n
meas tran edge when v(ck1)=v(ckb1) rise=1 from=18n
let delay = edge - 18.1n
alterparam vtap = $&tap
alterparam lag = $&delay
reset
tran 5p 28n
let half = mean(v(vdd_d))/2
let high = 0.9*mean(v(vdd_d))
let low = 0.1*mean(v(vdd_d))
meas tran edge_up when v(ck1)=$&half rise=1 from=23.3n
meas tran edge_down when v(ck1)=$&half rise=1 from=26.3n
meas tran q_up when v(q)=$&high rise=1 from=23.3n
meas tran q_down when v(q)=$&low fall=1 from=26.3n
let rise = q_up - edge_up
let fall = q_down - edge_down
let worst = 1e9*rise
if fall gt rise
  let worst = 1e9*fall
end
let rise_ns = 1e9*rise
let fall_ns = 1e9*fall
echo resolve_rise_ns = $&rise_ns
echo resolve_fall_ns = $&fall_ns
echo resolve_ns = $&worst
.endc

.end
