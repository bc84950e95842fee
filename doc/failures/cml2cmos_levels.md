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
