# Crossings

The specification's ranges allow crossings beyond the three corners. We run each block's
shortest benches once at four of them with `make -j3 crossings`, outside CI. The corners are in
signoff/crossings.toml, which includes the project's configuration, and slow_cold comes from
there. One run took 21 minutes of wall time with three jobs, on a machine shared with three
other runs.

| Corner | MOS | HBT | Resistors and capacitors | vdd | vdd_d | Temperature |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.71 V | 1.08 V | -20 C |
| fast_hot_low_supply | ff | bcs | bcs | 1.71 V | 1.08 V | 85 C |
| slow_devices_fast_passives | ss | wcs | bcs | 1.71 V | 1.08 V | -20 C |
| fast_devices_slow_passives | ff | bcs | wcs | 1.89 V | 1.32 V | 85 C |

## Results

Every figure is from the schematic, from one run of `make -j3 crossings`. Each bench is `signoff
sim signoff/crossings.toml BENCH --corner CORNER` (the offset bench with `--samples 0`, so its
figure is the slice without mismatch), the clock figures are from `make clock-check`'s deck with
each corner's library lines, and the divider from `make divider_check` at two corners.

| Bench | Figure | Row | slow_cold | fast_hot_low_supply | slow_devices_fast_passives | fast_devices_slow_passives |
|---|---|---|---|---|---|---|
| resolve | resolve_rise_ns | ≤ 0.5 | 0.434 | 0.356 | 0.481 | 0.273 |
| resolve | resolve_fall_ns | ≤ 0.5 | 0.407 | 0.373 | 0.423 | 0.330 |
| hysteresis | hysteresis_signed_mv | ≤ 1.25 | +0.2 | +0.3 | +0.4 | 0.0 |
| hysteresis | hysteresis_far_signed_mv | | +0.7 | +2.2 | +1.3 | +0.5 |
| headroom | vce_max_v | ≤ 1.5 | 1.220 | 1.112 | 1.227 | 1.354 |
| headroom | vbc_max_v | ≤ 0.2 | 0.179 | 0.163 | 0.148 | **0.214** |
| headroom | lv_terminal_max_v | ≤ 1.65 | 1.604 | 1.454 | 1.604 | 1.535 |
| headroom | lv_over_supply_max_v | ≤ 0.1 | **0.524** | **0.374** | **0.524** | **0.215** |
| headroom | hv_tail_vds_min_v | | 0.086 | 0.151 | 0.087 | 0.125 |
| headroom | lv_off_vgs_max_v | | -0.002 | -0.136 | -0.009 | -0.286 |
| bias | settle_ns_vbn0 | | 19.0 | 16.9 | 18.0 | 16.8 |
| bias | kick_mv_vbn0 | | 9.08 | 8.70 | 9.76 | 8.30 |
| bias | input_memory_mv_vbn0 | | 1.00 | 1.38 | 0.94 | 1.51 |
| cml2cmos | op_low_v | | 0.120 | 0.214 | 0.146 | 0.200 |
| cml2cmos | op_high_v | | 1.034 | 1.018 | 1.010 | 1.290 |
| cml2cmos | static_current_ua | | 155.3 | 175.0 | 156.6 | 175.9 |
| cml2cmos | first_inverter_ua | | 0.00 | 0.53 | 0.00 | 0.45 |
| cml2cmos | delay_rise_ns | | 0.359 | 0.258 | 0.390 | 0.210 |
| cml2cmos | delay_fall_ns | | 0.345 | 0.292 | 0.359 | 0.274 |
| offset | offset_mv, no mismatch | | 0.00 | 0.00 | +0.25 | 0.00 |
| clock | delay_rise_ps | | 518 | 423 | 530 | 338 |
| clock | ck_rise_ps, ck_fall_ps | | 130, 120 | 89, 99 | 130, 120 | 69, 80 |
| clock | ck_peak_v, ck_dip_v | | 1.120, -0.047 | 1.100, -0.027 | 1.120, -0.047 | 1.337, -0.028 |
| clock | hv_tail_vds_min_v | | 0.117 | 0.361 | 0.141 | 0.494 |
| clock | lv_gate_margin_v | | 0.218 | 0.110 | 0.221 | 0.168 |
| divider | duty_cycle | | 0.480 | 0.493 | | |
| divider | rise_delay_ns | | 0.455 | 0.278 | | |

Misses are in bold. Each block works at every crossing.

## What the crossings found

- **Resolve time with slow devices and fast passives.** With three tail units in the
  converter the resolve bench took 0.501 ns there, since the bcs resistors shrink every swing.
  The converter now has four (doc/failures/cml2cmos_levels.md), and the figure is 0.481 ns.
- **Slave VBC with fast devices and slow passives.** 0.214 V on xs1.xqs3 against the hbt_vbc
  row's 0.2 V. Three attempts are in doc/failures/slave_vbc_crossing.md, and the case stands in
  signoff/pending as hbt_vbc_crossing.
- **lv pairs above vdd_d.** The lv_supply figure misses at every crossing, as it does at the
  three corners, for the power-up reason of doc/failures/floating_steering_sources.md. The
  lv_rating row holds at every crossing.
- The far-side hysteresis is largest at fast_hot_low_supply, 2.2 mV, which the model has to
  carry there.

The crossing cases are not rows of the project's configuration, since a corner there runs every
row of the specification at it. `make crossings` is the run that covers them, and crossing_rows
in signoff/pending says so.

## Not run

- The whole converter (the adc bench) and the offset bench with mismatch were not run at the
  crossings.
- The divider ran at slow_cold and fast_hot_low_supply only, the corners of lowest vdd_d.
