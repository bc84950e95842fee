slice resolve time, 3 mV after an opposite full-scale decision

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
* Full scale low for three edges, 3 mV above the tap at the edge of 3.5 ns, full scale high for
* two edges, 3 mV below the tap at 6.5 ns. Steps land 0.9 ns ahead of the edge.
.param vtap=1.4
vsig sig 0 pwl(0 1.2 2.6n 1.2 2.63n {vtap+3m} 3.6n {vtap+3m} 3.63n 1.6 5.6n 1.6 5.63n {vtap-3m}
+ 6.6n {vtap-3m} 6.63n 1.2)
rsig sig vin 25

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
tran 5p 8n
let half = mean(v(vdd_d))/2
let high = 0.9*mean(v(vdd_d))
let low = 0.1*mean(v(vdd_d))
meas tran edge_up when v(ck)=$&half rise=1 from=3.3n
meas tran edge_down when v(ck)=$&half rise=1 from=6.3n
meas tran q_up when v(q)=$&high rise=1 from=3.3n
meas tran q_down when v(q)=$&low fall=1 from=6.3n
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
