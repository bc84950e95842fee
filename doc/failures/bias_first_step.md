# First bias step off by channel-length modulation

The first cut of the group bias mirrored the bench current up seven times with plain tail
units. The master was a diode at its own VGS, 0.83 V at slow_cold and 0.66 V at fast_hot. The
step's drain sat on the PMOS diode, at vcc less the PMOS VSG, which is 0.73 V at slow_cold and
1.10 V at fast_hot. The unit's current moves about 11% for 0.45 V of drain at L = 0.5 um.

An operating point of the bias block with one tail unit on each output (schematic) gave the
group diodes 52.3 uA a unit at tt, 48.5 uA at slow_cold and 55.9 uA at fast_hot, against the
50 uA of the bench. At tt the 4.6% excess over the 34.5 mA of tails is about 3 mW, more than the
margin of the power row.

A longer master and step would have cut the error, but their gates, charged by the bench's
50 uA at power-up, would not have settled within the 30 ns allowed. We cascode both instead,
with the cascode gates at 0.58 of vcc from an rppd divider, so the master and the step see one
drain voltage at every corner. The same operating point now gives 50.4 uA at tt, 49.6 uA at
slow_cold and 51.0 uA at fast_hot. The rest is the PMOS feeds' own channel-length modulation.

The cascode gates come from vcc, so the bench current has no path before vcc is up. A bench
that ramps vcc from zero ramps ibias with it, as the headroom and bias benches do.
