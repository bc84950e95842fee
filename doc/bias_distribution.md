# Bias distribution

We replaced the single bias diode of the core with a two-step mirror that hands one current
to each group of slices and to the clock tree, where a local diode sets that group's vbn.

## Why

One 50 uA diode, a single tail unit (sg13_hv_nmos 20u/0.5u in four fingers), fed all 727 tail
units of the core, 34.5 mA at tt. About 26 pF of gates hung on its 1.8 kohm, a time constant
near 47 ns. The preamp tails' drains follow the input, and 0.1 V on them moved vbn by about
5 mV for about 50 ns, so every tail current carried the input of the last 50 samples.

This broke the whole-circuit record split into chunks run side by side. A chunk started with
vbn 3.8 mV off and recovered with a time constant near 60 ns, which is most of a chunk.

## Design

The bench current ibias stays the one input. The master, a tail unit, is mirrored up seven
times into a PMOS diode of seven units. That diode drives one PMOS feed for each group, 53
units in all, which is the second step of about seven. Each feed sends its current to a
local diode of tail units, which sets the group's vbn, with a cmim beside it.

| Group | Net | Load | Tail units | Diode and feed units | Feed current | cmim |
|---|---|---|---|---|---|---|
| 0 | vbn0 | slices 1 to 8 | 168 | 12 | 600 uA | 0.6 pF |
| 1 | vbn1 | slices 9 to 16 | 168 | 12 | 600 uA | 0.6 pF |
| 2 | vbn2 | slices 17 to 24 | 168 | 12 | 600 uA | 0.6 pF |
| 3 | vbn3 | slices 25 to 31 | 147 | 11 | 550 uA | 0.6 pF |
| clock | vbn_clock | clock tree | 76 | 6 | 300 uA | 0.6 pF |

The feed currents are design values at 50 uA a unit. Each tail unit of a group carries about
what a tail unit carried on the single diode, within the 1% to 2% given under Results.

- Every group has 13 to 14 tail units for each diode unit, so all groups have about the same
  time constant, near 1 ns.
- Twelve diode units and a twelve-unit feed keep a group's current within about 1% (one
  sigma), which the 17 mV of base-collector margin at slow_cold needs.
- The master is one unit and the step seven, so their mismatch moves all groups together by
  about 3% (one sigma), as the single diode moved all tails.
- The master and the step are cascoded, with the cascode gates at 0.58 of vcc from an rppd
  divider, so both see one drain voltage. Without the cascodes the step carried 4.6% too much
  current at tt (doc/failures/bias_first_step.md).
- The feeds sit together in the bias block, so the PMOS gate line stays short. The local
  diodes and cmims sit in the bias subcircuit too, and are drawn beside their groups.
- A feed has 0.88 V of VSD at slow_cold, where its VSG is 0.98 V at 50 uA a unit.
- The cmim is small on purpose. More capacitance lengthens the group's time constant, and
  with it the input memory. There is no bound on the dip at each clock crossing, which repeats
  every cycle and carries no input.

The slices, the cml2cmos stage and the clock tree keep their tails and mirror their group's
vbn as before. adc_core keeps its ports.

## Bias bench

benches/bias.sp runs the bias block from power-up with group 0's eight real slices, the real
clock tree and the divider. The input rests at the bottom of the full scale and moves to the
top for one sample, edge 31, after every group has settled. It prints for each group:

- the settling time, the last sampling edge at which vbn is more than 0.1% off its value at
  edge 30, to the resolution of one period,
- the input memory, the largest change of vbn at edges 34 and 35, three and four periods after
  the sample that moved, against edge 30,
- the crossing kick, vbn's peak to peak over the period before edge 30.

Groups 1 to 3 have no real slices, to keep the bench near 4 minutes of CPU a corner. Each
keeps its 147 or 168 tail units as real devices with their drains held at 0.4 V, and its
clock branch keeps the steering gates of its slices, as in the headroom bench. Their diodes
charge the same gates as in the core, and they settle within 1 ns of group 0, which has its
real slices. Their held drains
inject nothing, so they show only what group 0 couples into another group through the shared
PMOS line. In the core all four slice groups inject at once, so input_memory_mv is group 0's
own memory plus three times the largest coupled one, or four times the clock group's,
whichever is larger. crossing_kick_mv comes from group 0, the one slice group whose tails move with the clock.

## Results

From `signoff sim signoff/flash_adc.toml bias --corner CORNER`, on the schematic.

| Figure | tt | slow_cold | fast_hot | Plan |
|---|---|---|---|---|
| settle_ns, slowest group | 17.9 | 19.0 | 16.8 | ≤ 30 at slow_cold |
| input_memory_mv | 1.08 | 0.88 | 1.33 | ≤ 0.1 |
| crossing_kick_mv | 8.5 | 10.0 | 9.1 | no bound |
| bias_current_ma, from vcc | 3.07 | 3.02 | 3.11 | |
| bias_power_mw | 5.56 | 5.20 | 5.91 | |

The clock group settles last, or with group 0. Group 0's vbn at the edges after the moved
sample, against edge 30, from the same runs:

| Edge after the sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| tt | -5.05 mV | -2.62 mV | -1.06 mV | -0.44 mV |
| slow_cold | -4.44 mV | -2.24 mV | -0.87 mV | -0.35 mV |
| fast_hot | -5.28 mV | -2.90 mV | -1.30 mV | -0.59 mV |

What group 0 couples into the other groups is 0.01 mV or less three periods on.

The bias draws 5.6 mW at tt. The plan's power table gives the bias groups, their feeds and
the ladder about 6 mW, of which the ladder takes about 1 mW, so the bias is about 0.6 mW over
it. The difference is the first step, 350 uA, and the cascode divider, 45 uA.

### Slice rows

The slice benches now put their slice, at tap 16, on group 1, as in the core. The after
figures are from `signoff sim signoff/flash_adc.toml BENCH --corner CORNER` on the schematic.
Before are the figures of the README, which the same benches on the single diode gave again.

| Row | Bench, corner | Before | After |
|---|---|---|---|
| hysteresis | hysteresis, fast_hot | 0.79 mV | 0.19 mV |
| resolve_time | resolve, slow_cold | 0.451 ns | 0.454 ns |
| hbt_vce | headroom, slow_cold | 1.2196 V | 1.2197 V |
| hbt_vbc | headroom, slow_cold | 0.1834 V | 0.1780 V |
| hbt_vce | headroom, fast_hot | 1.2533 V | 1.2533 V |
| hbt_vbc | headroom, fast_hot | 0.1780 V | 0.1772 V |
| offset_sigma | offset, tt, 30 samples | 1.14 mV | 0.98 mV |

The offset bench now looks for q's first rise from 2 ns, where the ramp starts. In sample 4
q pulsed at the first edge while the latches left the operating point's state, which read as
-5 mV and gave a sigma of 1.33 mV. With that fix the single diode gives 1.136 mV over the same
30 seeds (`signoff sim` in a copy of the last commit with the fix, schematic). The offsets of
the two runs do not pair up sample by sample, so a seed draws another slice once the bias
block has more devices. The two sigmas differ by about the spread of a sigma from 30
samples, 13%.

The headroom bench's other figures moved little. The lv off-device VGS went from -0.0021 V
to -0.0025 V at slow_cold and from -0.276 V to -0.317 V at fast_hot. The lv terminal pair
stayed at 1.30 V and 1.53 V. The smallest hv tail VDS on group 3, slice 31's slave tail at a
clock crossing, went from 0.084 V to 0.086 V at slow_cold and from 0.386 V to 0.387 V at
fast_hot.

The local diodes carry 50.4 uA a unit at tt, 49.6 uA at slow_cold and 51.0 uA at fast_hot
against the master's 50 uA, from an operating point of the bias block with a tail unit on
each output (schematic). A tail unit at 0.4 V of drain carries 45.6 uA at tt, 43.5 uA at
slow_cold and 47.6 uA at fast_hot, against 45.3 uA, 43.9 uA and 46.6 uA on the single diode.
The worst VBC at slow_cold moved from slice 31's slave pair to slice 1's.

The headroom deck at slow_cold with the kit's mismatch sections, seeds 1 to 3, run by hand
from the deck that signoff wrote (schematic), gave a largest VBC of 0.175 V, 0.165 V and
0.189 V, and a largest VCE of 1.221 V, 1.220 V and 1.220 V. signoff sim draws samples only for
rows that have them, and the headroom rows have none.

## Special cases

### Input memory over the plan

The input memory is 0.9 to 1.3 mV three periods on, against the plan's 0.1 mV. A full-scale
step moves each preamp tail's drain by 0.37 V. In a transient of one preamp tail's eight units
on a 10 pF node (schematic), that step moved 16 fC into the gates, about 43 fF a slice. The
group's vbn is still 4.4 to 5.3 mV off one period later and then decays with the group's time
constant, which the 14 tail units on each diode unit set, not the cmim. It falls by about
0.45 a period, so by extrapolation it is below 0.1 mV seven periods on at fast_hot. Larger
diodes cost power:

| Diode units a slice group | Memory three periods on, fast_hot | Bias power at fast_hot |
|---|---|---|
| 12 | 1.30 mV | 5.9 mW |
| 16 | 0.82 mV | 7.4 mW |
| 24 | 0.31 mV | 10.4 mW |

These are runs of the bias bench's deck with the diodes and feeds of the four slice groups
changed, on the schematic. At 24 units the run stopped with a time step too small at 36.4 ns,
so edge 35 was not read. At slow_cold 24 units give 0.14 mV and settle in 22 ns. We kept twelve
units, since the plan's power table leaves about 3 mW. The memory falls by about 0.45 a
period, so it takes about seven periods to fall below 0.1 mV at fast_hot. Each chunk of the
whole-circuit record starts from its own settling run, and its first recorded sample comes
four periods after the clock starts; at tt the stitched record equals the continuous one
(doc/whole_circuit_record.md). The plan's 0.1 mV after three periods stays open in
signoff/pending.

### Slice benches and the group's memory

A slice bench's group diode carries one slice and not eight, so its vbn moves less with the
input and at the clock crossings than in the core. The hysteresis fell from 0.79 mV to 0.19 mV
on this stiffer bias. We checked the core's case once by hand. The hysteresis deck with slices
9 to 16 all on group 1, each on its own ladder segment, gave 0.09 mV at fast_hot on the
schematic, so a full group's memory does not raise the hysteresis above the bench's figure.

### Power-up

The cascode gates come from vcc, so the bench current has no path before vcc is up. A bench
that ramps vcc from zero ramps ibias with it, as the headroom and bias benches do.

### Headroom script

The headroom script reads the hv tails on one bias net, vbn. The headroom bench names group
3's line vbn, so its hv_tail_vds_min_v covers slice 31. Run by hand on the same waveforms with
`--bias vbn0` and `--bias vbn_clock`, slice 1's tails give 0.086 V at slow_cold and 0.388 V at
fast_hot, and the clock tree's 0.118 V and 0.523 V.
