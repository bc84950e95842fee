# Hysteresis after a held decision

The hysteresis bench used to apply the next full-scale pulse 100 ps after each test edge, on
the same side as the previous decision. That pulse pushes the whole preamp current into one
common resistor while the master regenerates, which favours the opposite decision and
cancels part of the memory being measured. The bench read -0.79 mV signed at fast_hot.

The bench now holds the input at the test level until 0.65 ns after the test edge, when the
slave has latched, and that is the row's figure. It also runs the case where the input leaves
the test level at the edge for the far side of the threshold, at 0.18 V/ns, as at a steep
crossing. That second figure, hysteresis_far_signed_mv, is the slice's sensitivity to the
input just after its sampling edge, which the model has to carry. It is not the row.

## Cause

With the input held, the slice kept 1.6 mV of the previous decision at fast_hot, over the
1.25 mV row. Just before the sampling edge the preamp and the master hold almost none of the
last decision, but the slave still holds its whole swing of about 0.15 V and turns transparent
on the same edge. Its track pair collapses as the master starts to regenerate, and each track
device's base-collector capacitance carries that step from the slave's collector into the
master node on its base. The master starts in the old direction.

## Fix

A 2.1 fF cmim from each master node to the opposite slave collector (mp to sp, mn to sn)
carries the same charge with the other sign. 2.1 fF is the least cmim. The keep-alive sinks
of floating_steering_sources.md went in at the same time.

## Results

From the hysteresis bench (`signoff sim signoff/flash_adc.toml hysteresis --corner CORNER`),
on the schematic, in mV with the sign that keeps the previous decision positive. The figures
step by 0.1 mV.

| Slice | tt held | tt far | slow_cold held | slow_cold far | fast_hot held | fast_hot far |
|---|---|---|---|---|---|---|
| before | +1.2 | +1.8 | +0.8 | +1.5 | +1.6 | +3.0 |
| keep-alive sinks alone | | | | | +1.6 | +2.7 |
| now | +0.2 | +0.8 | +0.2 | +0.7 | +0.4 | +1.4 |

At tt and fast_hot the slice as it was stopped the bench with timestep too small at 10 ps
steps (bench_stalls.md), so its figures there, and those of the sinks alone, come from the
bench at 5 ps, which it now uses. The sinks alone leave the hysteresis where it was, so the
capacitors are the fix.
