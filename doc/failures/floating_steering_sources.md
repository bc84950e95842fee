# Off steering devices' sources floating up

The emitters of the pair whose steering device is off carry no current, so they float up to
the pair's bases. At fast_hot the headroom bench found 1.53 V from drain to bulk on slice 1's
slave steering device xmslt, 0.21 V above vdd_d, with sl at 1.530 V, se 1.506, le 1.457 and
te 1.40 V. Before the bias is up every tail is off, and all four nodes sit near the bases.

We put a sink of about 2 uA on each of the four emitter nodes of the slice, te, le, se and sl.
Each is an hv NMOS of 0.3u/10u with its gate on vcc, so it works before vbn is up and while the
bias current is off. It holds the off pair a VBE below its bases, and the 2 uA is under 1.5% of
the tail it shares a node with.

- The long sink alone failed at the bench's 1 ns supply ramp. Its gate rose with vcc while its
  channel was still in the linear region, and the channel charge it drew from the drain pushed
  se up with vcc. The headroom bench then read 1.84 V on xs31.xmstr at 1.001 ns at fast_hot
  and 1.66 V on xs1.xmslt at slow_cold, over the 1.65 V rating.
- A cascode of the least hv size, 0.3u/0.45u with its gate on vcc, now sits between each
  emitter node and its sink. Its gate area is 4.5% of the sink's.
- The sinks also ended the timestep-too-small stalls of the slice benches
  (bench_stalls.md), which started on the floating emitter nodes at the falling ck edges.

## Results

From the headroom bench (`signoff sim signoff/flash_adc.toml headroom --corner CORNER`), on the
schematic, reading the lv terminal pairs from 1 ns, the end of the supply ramp.

| Figure | slow_cold before | slow_cold now | fast_hot before | fast_hot now |
|---|---|---|---|---|
| lv_terminal_max_v | 1.304, divider | 1.604, xs1.xmtrk at 1.37 ns | 1.606, xs31.xmlat at 10.15 ns | 1.536, xs31.xmlat at 1.81 ns |
| lv_over_supply_max_v | | 0.524, xs1.xmtrk at 1.37 ns | 0.286, xs31.xmlat at 10.15 ns | 0.216, xs31.xmlat at 1.81 ns |

The "before" slow_cold figure was read from 40 ns on, as the bench did then, and so it leaves
out the power-up.

With the sinks the slice's emitter nodes settle within a VBE of the bases in a few ns after the
ramp. At fast_hot te, le, se and sl then sit at 1.297, 1.154, 1.124 and 1.264 V, below vdd_d's
1.32 V, and at slow_cold at 0.93, 1.03, 1.03 and 0.92 V against 1.08 V. The figures above come
from the first 1 to 3 ns after the 1 ns ramp, when the emitter nodes still hold the charge the
ramp pushed through the base-emitter junctions and the 2 uA sinks take a few ns to remove it.
The same records read from 6 ns on give their worst pair in the divider's kit flop
sg13g2_dfrbp_1, whose stacked inner nodes overshoot vdd_d at its clock edges: 1.498 V at
fast_hot and 1.304 V at slow_cold, 0.18 and 0.22 V over vdd_d.
