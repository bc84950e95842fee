# cml2cmos low level at fast_hot

The converter's op node falls only to the lv pair's tail node ft, since its pull-down is the
pair device on the op side. The pair's gates sat one VBE below the slave's outputs, and ft
one VGS below that, so ft moved with vcc, VBE and the lv threshold together, about 0.45 V from
slow_cold to fast_hot. At fast_hot op stopped at 0.55 V, just under the first inverter's
threshold near 0.67 V, and that inverter drew 80 uA in the low state, 2.5 mA over 31 slices.

We now take the followers' bases from the slave's outputs through 56 kohm of rhigh, each
bypassed by a 0.3 pF cmim, and let a wide lv device with its gate on ft draw current from
both bases through hv cascodes. Where ft would rise above about 0.25 V the bases come down,
by 0.4 V at fast_hot and by next to nothing at slow_cold, where ft is lower already. An lv
switch on vbn holds the sinks off at power-up, before the tail carries current. The port list
is unchanged.

- A 52 kohm rppd with 0.15 pF across it put 10 fF on the slave's outputs and took the resolve
  bench at slow_cold from 0.454 to 0.485 ns, so the resistors are rhigh, with a fifth of the
  area.
- The sense current comes from vcc through the slave's loads, up to 25 uA a slice at
  fast_hot, 8 uA at tt and none at slow_cold. The current from vdd_d falls by 94 uA a slice
  at fast_hot in the low state and by 5 uA at tt.

## Results

From the cml2cmos bench (`signoff sim signoff/flash_adc.toml cml2cmos --corner CORNER`), run
with the converter as it was and as it is now, on the schematic. static_current_ua is all the
current from vdd_d, the pair's three-unit tail included. first_inverter_ua is the first
inverter's share.

| Figure | tt before | tt now | slow_cold before | slow_cold now | fast_hot before | fast_hot now |
|---|---|---|---|---|---|---|
| op_low_v | 0.331 | 0.247 | 0.137 | 0.133 | 0.555 | 0.249 |
| op_high_v | 1.151 | 1.160 | 1.048 | 1.047 | 1.254 | 1.283 |
| static_current_ua | 136.1 | 131.0 | 119.1 | 118.7 | 227.5 | 133.5 |
| first_inverter_ua | 0.59 | 0.06 | 0.00 | 0.00 | 79.7 | 1.35 |
| delay_rise_ns | 0.270 | 0.269 | 0.375 | 0.372 | 0.190 | 0.230 |
| delay_fall_ns | 0.342 | 0.334 | 0.381 | 0.386 | 0.378 | 0.327 |

The resolve bench at slow_cold (`signoff sim signoff/flash_adc.toml resolve --corner
slow_cold`, schematic) gave 0.454 ns rising and 0.446 ns falling before, and 0.457 and
0.453 ns now.

The headroom bench (`signoff sim signoff/flash_adc.toml headroom --corner CORNER`) gave these
figures on the schematic.

| Figure | slow_cold before | slow_cold now | fast_hot before | fast_hot now |
|---|---|---|---|---|
| vce_max_v | 1.220 | 1.220 | 1.253 | 1.317, follower xqfn of slice 31 |
| vbc_max_v | 0.178 | 0.174 | 0.177 | 0.172 |
| lv_off_vgs_max_v | -0.003 | -0.003 | -0.317 | -0.283 |
| lv_terminal_max_v | 1.304, divider | 1.304, divider | 1.529, slave xmslt | 1.521, slave xmslt |
| hv_tail_vds_min_v | 0.086, slave tail | 0.086, slave tail | 0.387, slave tail | 0.178, converter tail |

The followers' VCE grows by the base drop at fast_hot, and the converter's tail now sits at
ft, about 0.23 V there. The headroom deck saves the converter's new nodes. Within the
converter the largest lv terminal pair, read from the same records, is the output inverter's
drain to source, 1.124 V at slow_cold and 1.332 V at fast_hot, where q overshoots vdd_d
through the inverter's gate-drain capacitance. It was 1.124 and 1.329 V before.

## Delay not met

The stage still takes about 0.37 to 0.39 ns at slow_cold against the plan's 0.2 ns. The fix
leaves slow_cold where it was, since the sinks are off there. Sizing alone does not close the
gap. About 260 random sizings of the pair, the mirror and two or three inverters, run by hand
at slow_cold on the schematic, came no lower than 0.38 ns with three tail units, 0.35 ns with
four and 0.33 ns with five. The lv devices are slow at that corner. An inverter driving four
of its size took 98 ps in the same runs, and op has to slew about 0.5 V on the tail current
before the first inverter turns.

## Four tail units

At the crossing of slow devices with fast passives (doc/crossings.md) the resolve bench took
0.501 ns against the 0.5 ns row, since the lower resistances there shrink every swing. The pair
now has four tail units. From the cml2cmos and resolve benches on the schematic:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| op_low_v | 0.245 | 0.120 | 0.250 |
| op_high_v | 1.145 | 1.034 | 1.270 |
| static_current_ua | 174.6 | 155.3 | 177.6 |
| first_inverter_ua | 0.06 | 0.00 | 1.38 |
| delay_rise_ns | 0.259 | 0.359 | 0.216 |
| delay_fall_ns | 0.297 | 0.345 | 0.283 |

The resolve bench gives 0.434 ns rising and 0.407 ns falling at slow_cold, against 0.454 and
0.447 ns with three units. The extra unit costs about 44 uA a slice from vdd_d, 1.6 mW over 31
slices at tt.

## Starved tail at slow_cold

With the master and slave nodes carrying their layout-like wire loads, the resolve bench at
slow_cold gave 0.515 ns rising and 0.476 ns falling, against 0.45 ns that we want before the
master gets its offset devices. The converter took most of it. Its tail node ft sat at 0.06
to 0.12 V at slow_cold, so the four hv bias units ran far below the 0.15 V their current needs,
and the cml2cmos bench's current from vdd_d fell to 136 and 155 uA of the designed 200 uA.

The cause is the level at the pair's gates. They sit one VBE below the slave's outputs, 0.74
to 0.88 V at slow_cold, and a 6u lv device needs 0.7 V of VGS for 0.2 mA there. While op is low
the mirror's diode side, whose gate is the lower one, carries part of the tail, so ft falls
further in that state. A narrow pair also starves the followers less, so the pair could not
simply be made much wider.

We changed four things, all inside the converter.

- op drives the output inverter (5u/10u) directly and falls when inp is above inn. Two
  inverters behind op were about 20 ps slower at the same tail, since the first inverter's
  delay cost more than the load it took off op.
- The pair is 12u in four fingers and the tail six bias units. ft sits at 0.07 to 0.11 V at
  slow_cold, and the units carry 210 to 230 uA.
- The mirror gives 1.7 times the diode's current (3.5u to 6u), and a 20 kohm rppd from vdd_d
  to the diode node lets the mirror go when its side turns off. Without it the mirror still
  pushed current into op as op fell.
- The sense device is 80u, so ft and op's low level sit near 0.2 V at fast_hot, where the
  larger output NMOS would otherwise draw 5 uA on op's low level.

The follower keep-alive sinks are a separate start-up fix (doc/failures/converter_gate_startup.md).

### Results

All figures are from the schematic. "Before" is the converter as the wire-load commit left it,
"now" the one above. The resolve runs are `signoff sim signoff/flash_adc.toml resolve --corner
CORNER`, and `signoff sim signoff/crossings.toml resolve --corner CORNER` for the two crossings.

| Resolve bench, rise / fall (ns) | Before | Now |
|---|---|---|
| slow_cold | 0.515 / 0.476 | 0.413 / 0.400 |
| slow_devices_fast_passives | 0.576 / 0.494 | 0.422 / 0.445 |
| tt | 0.391 / 0.418 | 0.394 / 0.322 |
| fast_hot | 0.343 / 0.424 | 0.442 / 0.305 |
| fast_hot_low_supply | 0.427 / 0.441 | 0.443 / 0.348 |

The cml2cmos bench (`signoff sim signoff/flash_adc.toml cml2cmos --corner CORNER`) now probes
the output inverter's NMOS for first_inverter_ua, and takes op's low level while inp is above
inn, since op's sense has turned.

| Figure | tt before | tt now | slow_cold before | slow_cold now | fast_hot before | fast_hot now |
|---|---|---|---|---|---|---|
| op_low_v | 0.246 | 0.205 | 0.120 | 0.125 | 0.250 | 0.213 |
| op_high_v | 1.142 | 1.156 | 1.031 | 1.039 | 1.267 | 1.277 |
| static_current_ua | 174.5 | 258.2 | 155.3 | 232.0 | 177.6 | 259.2 |
| first_inverter_ua | 0.06 | 0.07 | 0.00 | 0.00 | 1.38 | 2.03 |
| delay_rise_ns | 0.302 | 0.321 | 0.421 | 0.345 | 0.252 | 0.342 |
| delay_fall_ns | 0.345 | 0.246 | 0.399 | 0.315 | 0.333 | 0.226 |

The headroom bench (`signoff sim signoff/flash_adc.toml headroom --corner CORNER`, slices 1
and 31) gives these figures. The converter's own worst cases come from the same records, read
by the headroom module over the converter's devices alone.

| Figure | slow_cold before | slow_cold now | fast_hot before | fast_hot now |
|---|---|---|---|---|
| vce_max_v | 1.219 | 1.219 | 1.284, follower xqfn of slice 31 | 1.334, follower xqfn of slice 31 |
| vbc_max_v | 0.166 | 0.165 | 0.163 | 0.162 |
| lv_terminal_max_v | 1.604, master xmtrk | 1.604, master xmtrk | 1.536, master xmlat | 1.536, master xmlat |
| lv_over_supply_max_v | 0.524, master xmtrk | 0.524, master xmtrk | 0.216, master xmlat | 0.216, master xmlat |
| hv_tail_vds_min_v | 0.086, slave tail | 0.086, slave tail | 0.170, converter tail | 0.141, converter tail |
| converter lv terminal max | 1.142, pair gate | 1.105, output NMOS | 1.406, pair gate | 1.323, output PMOS |
| converter lv above vdd_d | 0.062 | 0.025 | 0.086 | 0.003 |
| converter tail VDS min | 0.087 | 0.089 | 0.170 | 0.141 |

The lv_over_supply_max_v figures of 0.52 and 0.22 V, which miss the 0.1 V row, come from the
master's steering devices in the first 2 ns after power-up, the same with either converter.

### Current

The six units draw about 80 uA a slice more from vdd_d at tt than the four did (258 against
175 uA in the cml2cmos bench), about 3.0 mW over 31 slices. The keep-alive sinks add about 4 uA
a slice on vcc. The adc bench at tt (`signoff sim signoff/flash_adc.toml adc --corner tt`,
schematic) gave 75.40 mW against 72.34 mW before, with sndr_db 31.966 and max_error_lsb 0.767
as before.

The static current from vdd_d is no longer near the 155 to 178 uA of before. With five units
the same converter drew 216 uA at tt in the cml2cmos bench and took 0.438 ns at slow_cold in
the resolve bench, against 0.413 ns with six.

### Tail still below 0.2 V

ft stays at 0.07 to 0.11 V at slow_cold, not the 0.2 V that would let the units carry their
full 50 uA. With the gates at 0.74 to 0.88 V it would need a pair about three times as wide. A
16u pair held ft only 0.02 V higher and took 0.445 ns or more in the resolve bench at
slow_cold, since the followers then slew a larger gate. We sized the tail for the current it
carries at that VDS instead.

### Tried and dropped

Each of these ran in the resolve bench at slow_cold on the schematic unless said otherwise.

- A second mirror for op's pull-down (both pair sides diode loaded, op pulled down through an
  NMOS mirror) kept ft high in both states but took 0.49 to 0.85 ns: the NMOS diode's node
  decays slowly when its current stops.
- A current source instead of the mirror gave op only half the tail in each direction, and q's
  fall took more than 1 ns. Beside the mirror it slowed q's fall to 0.85 ns.
- A current source into op, switched by q, took 0.404 ns at slow_cold, but in the cml2cmos
  bench at fast_hot op hung at 0.57 V and the output inverter drew 200 uA: the loop through the
  output has no margin there.
- Cross-coupled devices on the follower emitters, steering a 100 uA tail to the falling
  emitter, helped only with an ideal tail, and lowered ft further.
- An lv tail mirrored from a local lv diode loses about as much current at 0.1 V as the hv
  units do, 13% against 0.2 V in a DC sweep at slow_cold, and so gained nothing.
- Keepers from q back to op, feedforward capacitors onto the mirror's diode and neutralising
  capacitors slowed op more than they helped.

### Five units

With the slice's latch biased through the track phase and 36, 12 and 8 devices a side
(doc/clocked_offset.md), the whole converter with six units drew 76.37 mW at tt in CI, over the
76 mW that the power row leaves beside the encoder's 4 mW. The tail is now five units. From the
same benches on the slice now, schematic:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| resolve rise / fall (ns) | 0.408 / 0.324 | 0.429 / 0.406 | 0.445 / 0.304 |
| op_low_v | 0.201 | 0.130 | 0.209 |
| op_high_v | 1.164 | 1.049 | 1.284 |
| static_current_ua | 215.6 | 196.1 | 216.0 |
| first_inverter_ua | 0.06 | 0.00 | 1.84 |
| delay rise / fall (ns) | 0.348 / 0.258 | 0.373 / 0.323 | 0.372 / 0.240 |

Six units gave 0.403 ns at slow_cold on the same slice. With slow devices and fast passives the
resolve bench gives 0.432 / 0.447 ns (`signoff sim signoff/crossings.toml resolve --corner
slow_devices_fast_passives`).
