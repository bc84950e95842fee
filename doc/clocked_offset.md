# Clocked offset of the comparator slice

The offset of a slice is set in two steps. In track mode the preamp pair, its loads and the
master track pair place the threshold, which doc/track_offsets.md measures from a DC sweep. At
the rising edge of ck the master latches, and the cross-coupled pair and the latch loads add
their own mismatch to the signal that the track pair leaves on mp and mn. The offset bench
sees both, since it ramps the input slowly across the threshold while the slice is clocked.
Every figure here is from the schematic slice with its estimated wire loads, driven by the
clock branch and bias cell of benches/slice_drive.inc.

The DNL and INL rows hold each of 10 dies within 0.5 LSB at every corner, and each die's 31
thresholds carry the clocked offset. A Monte Carlo of 31 thresholds against the end-point
line gives the chance that one die of ten misses: 2% at 1.1 mV, 8% at 1.2 mV, 45% at 1.4 mV
and 99% at 1.75 mV. We aim at 1.0 mV measured at fast_hot, pooled over 60 samples, which
keeps the true figure near the 1.1 mV that the rows need.

## The slice now

- The preamp has 36 separate devices a side, the track pair 12 and the cross-coupled pair 8.
- The preamp loads r1/r2 and the latch loads r5/r6 are 4u wide at the same values.
- The master tail is four bias units, and a resistor on le (18 kohm) keeps the cross-coupled
  pair conducting through the track phase, 57 uA at tt. Its current follows le, so it is 73 uA
  at fast_hot and 44 uA at slow_cold.
- A 4 fF cmim from le to ckb returns the charge that ck's edge puts into le.
- The neutraliser is 4 fF (doc/neutraliser_window.md).

## Offset at three corners

`make offset-corners` runs the offset bench with the row's 30 samples at each corner and a second
draw of 30 at fast_hot (`--seed 2`), and pools the two with benches/pooled_offset.py. The
figures below come from the same `signoff sim signoff/flash_adc.toml offset --corner CORNER -j 3`
commands (with `--seed 1` and `--seed 2` at fast_hot), run side by side on the schematic. The
slice of these runs had the converter with four tail units, before its change for resolve time.
The breakdown of the earlier slice shows the converter adding nothing measurable to the offset.
The group's other tails were 21 units a slice in benches/slice_drive.inc, as before the
converter's two more units.
Each took about 20 minutes of wall time on a machine shared with other runs.

| Corner | Samples with a value | Sigma (mV) | Mean (mV) | Range (mV) |
|---|---|---|---|---|
| tt | 30 of 30 | 0.810 | -0.075 | -1.75 to +1.25 |
| slow_cold | 30 of 30 | 0.649 | -0.033 | -1.25 to +1.00 |
| fast_hot, seed 1 | 30 of 30 | 1.085 | -0.233 | -2.50 to +2.25 |
| fast_hot, seed 2 | 30 of 30 | 0.920 | -0.025 | -1.50 to +2.00 |
| fast_hot, pooled | 60 of 60 | 1.003 | -0.129 | -2.50 to +2.25 |

- The offset_sigma row (1.5 mV at tt) is met with 0.810 mV.
- The fast_hot figure is 3 uV over the 1.0 mV aim, and well inside the plan's 1.1 mV. It stands
  in signoff/pending as clocked_offset with the three attempts below.
- The earlier slice gave 1.082, 0.832 and 1.753 mV (30 samples each).

## Breakdown at fast_hot

We measured the offset shift that each device group gives for a known change on one side and
scaled it by the kit's mismatch sigma of that group, as for the earlier slice below. The runs
use a copy of the offset deck that ramps 0.125 mV a cycle over 3 mV either side of the tap,
on copies of slice.spice without mismatch. The preamp step is 5% of Nx, since 10% moved the
threshold out of the ramp. The resistor sigma is taken from the kit's rppd mismatch terms
(smm_rsh 1.5%, smm_w and smm_l 0.01 um) for each size.

| Group | Devices a side or size | Step | Offset shift (mV) | Part at fast_hot (mV) |
|---|---|---|---|---|
| preamp pair | 36 | Nx +5% | -1.563 | 0.737 |
| master track pair | 12 | Nx +10% | -1.000 | 0.408 |
| cross-coupled pair | 8 | Nx +10% | -1.125 | 0.562 |
| preamp loads r1/r2 | 4u x 7.59u, pair 0.55% | length +5% | +1.563 | 0.173 |
| latch loads r5/r6 | 4u x 6.86u, pair 0.58% | length +10% | -2.000 | 0.115 |
| common resistors r3/r4 | 4u x 0.66u, pair 2.5% | length +10% | -0.063 | 0.016 |
| root sum of squares | | | | 1.034 |

The parts add to 1.034 mV, and the two draws pool to 1.003 mV.

## What set the cross-coupled term

The earlier breakdown (below) put 41% of the fast_hot variance on the cross-coupled pair. We
looked for its cause on a copy of the slice with the layout-like wire loads, at fast_hot and
without mismatch, with a copy of the offset deck that ramps 0.125 mV a cycle over 3 mV either
side of the tap. A source in series with the bases of one side's cross-coupled devices gives
the part that the pair's current carries, and a 10% Nx step on the same devices gives current
and junction capacitances together, as the kit's area draw does.

| Slice copy | 3 mV at one side's bases (mV) | mV a mV | Nx +10% on one side (mV) |
|---|---|---|---|
| as drawn before, le held by the 2 uA keep-alive | -2.250 | 0.75 | -1.625 |
| 2.1 fF cmim from le to ckb | -2.000 | 0.67 | |
| 4 fF cmim from le to ckb | -1.875 | 0.63 | |
| le held at 20 uA | -1.875 | 0.63 | |
| le held at 40 uA | -1.500 | 0.50 | |
| le held at 20 uA, 2.1 fF to ckb | -1.625 | 0.54 | |
| le held at 40 uA, 4 fF to ckb | -1.188 | 0.40 | |
| le held at 80 uA, 4 fF to ckb | -0.875 | 0.29 | |
| one of five tail units moved to le, 4 fF to ckb | -1.438 | 0.48 | -1.375 |
| one of five tail units moved to le, no capacitor | | | -1.625 |

With 1 mV held at the input, the master held 5.06 mV before the edge of the slice as it was.
ck's rising edge first lifted le by 0.13 V through the latch steering device's overlap, since
the 2 uA keep-alive had left le about 0.18 V above its latched level, and the cross-coupled
pair began to conduct only about 35 ps after the ck and ckb crossing. The master's nodes
relaxed towards each other in that time, and it held 2.0 mV when the latch engaged. The
latch's loop gain is also low at fast_hot. Its swing of about 0.12 V is set by the
base-collector bound at slow_cold, and over 2VT at 85 C that is a loop gain near 2, so the
pair's own VBE mismatch reaches the decision about twice over. With one tail unit on le and
the capacitor to ckb, the master held 6.5 mV before the edge and never less than 5.45 mV
through it, and the latch engaged about 20 ps after the crossing.

- Keeping the cross-coupled pair conducting through the track phase is the cure at the cause.
  Its positive feedback raises the master's gain in track, and the pair engages before the
  master's signal decays.
- The same feedback slows the master's recovery from the last decision in track. At
  slow_cold, where the feedback is strongest, this showed as held hysteresis.
- A resistor from le to ground takes more current at fast_hot than at slow_cold, since le sits
  a VBE below the master's nodes. 18 kohm draws 73 uA at fast_hot, 57 uA at tt and 44 uA at
  slow_cold.
- The capacitor to ckb returns the charge that ck puts into le. With the tail unit on le it
  took the 10% area step from 1.625 to 1.375 mV.

## Attempts at 1.0 mV

Each attempt is a copy of slice.spice with one tail unit or a resistor on le and the 4 fF
capacitor to ckb. Predicted figures are the root sum of squares of the breakdown above, run on
each copy. Hysteresis is the held figure of the hysteresis bench (`signoff sim
change.toml hysteresis --corner CORNER`, where change.toml names the copy), and resolve is the
resolve bench at slow_cold with the converter as it was then, all on the schematic.

| Attempt | Preamp, track, cross-coupled a side | le bias | Predicted (mV) | Measured at fast_hot (mV) | Held hysteresis (mV) | Resolve (ns) |
|---|---|---|---|---|---|---|
| slice before | 24, 8, 4 | 2 uA keep-alive | 1.83 | 1.75 (30 samples) | +0.4 fast_hot | 0.515 |
| first step | 24, 8, 4 | one tail unit | 1.64 | | +0.3 fast_hot, +0.2 slow_cold, +0.3 tt | 0.494 |
| 1 | 40, 16, 16, loads 4u | one tail unit | 0.90 | 1.079 (30 samples, seed 1) | **+1.4 fast_hot** (+1.7 without the neutraliser) | 0.529 |
| 2 | 48, 12, 8, loads 4u | 18 kohm | 0.94 | | +0.5 fast_hot, **+1.5 slow_cold** | 0.500 |
| 3, the slice now | 36, 12, 8, loads 4u | 18 kohm | 1.03 | 1.003 (60 samples, two draws) | +0.3 tt, +0.7 slow_cold, +0.1 fast_hot | 0.429 with the converter now |

- The first attempt missed the hysteresis row at fast_hot. Its 16 cross-coupled and 16 track
  devices a side load mp and mn, and with the pair's feedback in track the master did not
  recover from the last decision within the half period.
- The second missed it at slow_cold. With 1 mV held after a full-scale decision, pp and pn
  were still 9 mV from their settled value when the track phase began, and the master held
  63% of its settled signal at the edge. 48 preamp devices a side slow pp and pn, and the
  pair's feedback slows the master. With 24 preamp devices and the same master the figure was
  +0.6 mV, and with 48 and no current on le it was +0.8 mV.
- Other points on the way, all at slow_cold: 36, 10, 6 gave +0.5 mV with the resistor and
  +0.6 mV with a tail unit, and 32, 12, 8 gave +0.8 mV (+0.6 mV with the 4 fF neutraliser).
- The third is the slice now. It keeps held hysteresis near 0.7 mV at slow_cold, and its 60
  samples pool to 1.003 mV, 3 uV over the aim. The two draws alone give 1.085 and 0.920 mV,
  so the pooled figure is about 9% uncertain either way.

More preamp devices bring the offset down and the held hysteresis at slow_cold up, so the
preamp count is set by the hysteresis row. Going further needs the preamp's offset averaged
between neighbouring slices, which is a change of the architecture.

## The slice before the latch bias

The figures in this part are from the slice as it was before, with 24 preamp devices a side,
8 in the track pair and 4 in the cross-coupled pair, and le held only by the 2 uA keep-alive.

### Offset at three corners

`make offset-corners OFFSET_JOBS=3` runs the offset bench with the row's 30 samples at each
corner. A first pair of fast_hot samples took 56 s with two jobs at 10 ps steps, which put the
three corners at 5 ps near 40 minutes with three jobs. They took 32 minutes on a machine shared
with CI. Mean and range are over the offset_mv lines of the samples' run logs.

| Corner | Samples with a value | Sigma (mV) | Mean (mV) | Range (mV) | Track-mode sigma (mV) | Clocked part (mV) |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 1.082 | +0.450 | -1.75 to +2.75 | 0.979 | 0.46 |
| slow_cold | 30 of 30 | 0.832 | +0.392 | -1.25 to +2.00 | 0.802 | 0.22 |
| fast_hot | 30 of 30 | 1.753 | +0.617 | -2.75 to +4.50 | 1.227 | 1.25 |

- The offset_sigma row (1.5 mV at tt) is met with 1.082 mV.
- The clocked part is the root of the difference of squares between the clocked sigma and the
  track-mode sigma from `make track-offsets` (doc/track_offsets.md). The track-mode figure
  comes from other draws (310 offsets a corner), so the clocked part is an estimate.
- Without mismatch the offset is +0.06 to +0.07 mV at every corner. The positive means come
  from this draw of 30 seeds, which gives the same slices at every corner.
- With 10 ps steps, 7 of the 30 fast_hot runs stopped with timestep too small and the other 23
  gave 1.62 mV. The bench now steps at 5 ps (doc/failures/bench_stalls.md). The slice of these
  runs has the keep-alive sinks with their cascodes and the converter's fourth tail unit. The
  breakdown and the changes below were run before those went in, and the breakdown shows the
  converter and the slave adding nothing measurable.

The plan allows 1.1 mV at 85 C. The fast_hot sigma is 1.75 mV, and its clocked part is more than
three times the 0.35 mV budgeted for the cross-coupled pair and loads.

### Breakdown at fast_hot

We measured the offset shift that each device group gives for a known change on one side and
scaled it by the kit's mismatch sigma of that group. This takes one or two runs a group
instead of 30 samples.

- A copy of the offset deck ramps 0.125 mV a cycle over 8 mV around a centre set per run, and
  reads the input at the two latching edges where q changes. Its resolution is 0.0625 mV, a
  quarter of the bench's.
- A copy of slice.spice and cml2cmos.spice carries the changes, each zero unless its run sets
  it. The kit's mismatch is off, since these runs load the fast_hot models without their
  mismatch sections.
- HBT pairs: Nx of every device on one side is raised and lowered by 10%. In npn13G2, Nx scales
  IS and the resistances in proportion and the junction capacitances nearly so, as the
  mismatch draw's area does. The group sigma is the slope times 10% times sqrt(2/N) for N
  devices a side.
- Resistors: the length of one side grows by 5 or 10%, which changes the body resistance where
  rppd's rsh, width and length mismatch act. The pair sigma comes from smm_rsh = 1.5% and
  smm_w = smm_l = 0.01 um, which gives 2.1% for r1/r2.
- MOS devices, the slave and the converter: a DC source in series with one gate or base. A
  group that moved by less than one step of 0.0625 mV is given as a bound.

Each run was `signoff sim sensitivity.toml offset_fine --corner fast_hot --at xnx=0.1 ...`,
where sensitivity.toml names the copies of the slice and the deck, and every run sets all
parameters with `--at`, the one under test to its step and the others to 0. Shifts are taken
against the run with every step at 0, which gave +0.069 mV. The runs at tt and slow_cold below
used the same command with their corner. The copies are not kept in the project.

| Group | Devices a side | Step | Offset shift (mV) | Pair sigma | Part at fast_hot (mV) | Share of variance |
|---|---|---|---|---|---|---|
| preamp pair | 24 | Nx +10%, -10% | +3.125, -3.500 | 2.9% area | 0.956 | 28% |
| master track pair | 8 | Nx +10%, -10% | +0.750, -0.812 | 5.0% area | 0.391 | 5% |
| cross-coupled pair | 4 | Nx +10%, -10% | +1.500, -1.750 | 7.1% area | 1.149 | 41% |
| preamp loads r1/r2 | 1 | length +5% | -1.500 | 2.1% | 0.636 | 12% |
| common resistors r3/r4 | 1 | length +10% | +0.500 | 1.7% | 0.087 | 0.2% |
| latch loads r5/r6 | 1 | length +10% | -3.000 | 2.3% | 0.680 | 14% |
| slave track and latch pairs | 1 | 10 mV at a base | -0.062 and 0 | 4.4 mV | below 0.03 | 0 |
| slave loads r7/r8 | 1 | length +10% | 0 | 1.4% | below 0.01 | 0 |
| cml2cmos pair and followers | 1 | 20 mV at an lv gate | 0 | 7.6 mV | below 0.03 | 0 |
| steering devices | 1 | 30 mV at both gates | 0 | 5.4 to 7.6 mV | below 0.02 | 0 |
| preamp, master and slave tails | | 5 mV at each gate | 0 | 0.8 to 1.3 mV | below 0.02 | 0 |
| root sum of squares | | | | | 1.81 | |

The parts add to 1.81 mV against 1.62 mV from the corner run at 10 ps, whose 23 samples leave
it about 15% uncertain (one sigma), and 1.75 mV from all 30 at 5 ps. We checked the largest group the other way too. With the kit's
mismatch switch off (mm_ok=0) on every slice and converter instance except the cross-coupled
pair, the same seeds gave 0.970 mV over the 23 of 30 samples that finished (`signoff sim
cross_only.toml offset --corner fast_hot --samples 30 -j 2`), against 1.149 mV from the
slopes.

A source in series with one side's bases overstates the clocked effect of an area draw. For
the cross-coupled pair it gave 0.81 mV a mV (1.77 mV as a group), and for the track pair 0.375
mV a mV (0.58 mV), where the Nx steps give about 0.53 and 0.25 mV for each mV of equal VBE. A
larger device also has larger junction capacitances, and their charge at the latching edge
works against its larger current. The base-source slopes were linear within one step from 1 to
4 mV and in both signs. In the preamp the Nx steps give 6 to 8% more than VT ln(1 + d).

What the figures show:

- The slave, the converter, the steering devices and the tails add nothing measurable. The
  slave's own mismatch does not reach the master's decision.
- The preamp pair, its loads and the track pair give 1.21 mV together, already above 1.1 mV.
  The plan gives r1/r2 no budget.
- The cross-coupled pair and the latch loads give 1.34 mV together against 0.35 mV in the
  plan. The preamp gain is about 2.7 (the track pair's base-source slope), but 1 mV of equal
  VBE in the cross-coupled pair moves the threshold by 0.53 mV, so at the decision the master
  holds only about twice the input.
- The latch-phase terms shrink from fast_hot to slow_cold. A 10% Nx step on one side of the
  cross-coupled pair moves the threshold by 1.50 mV at fast_hot, 0.63 mV at tt and 0.38 mV at
  slow_cold, and 10% more length on r6 by 3.0 mV at fast_hot and 1.75 mV at tt. This is why the
  clocked part is 1.06 mV at fast_hot and 0.23 mV at slow_cold.

### Changes tried

Each change is a copy of slice.spice, run with the project's offset and resolve decks:
`signoff sim change.toml offset --corner fast_hot --samples 30 -j 2` and `signoff sim
change.toml resolve --corner slow_cold`, where change.toml names the copy for the slice cell.
An added instance moves the kit's draws of every later instance, so these samples are other
slices than those of the corner run.

- Cross-coupled pair of 16 devices a side instead of 4, 7.8 uA each when latched.
- Combined: the cross-coupled pair of 16 a side, a track pair of 16 a side (7.8 uA each),
  and r1/r2 and r5/r6 at four times their area with the same resistance (r1/r2 2u/3.68u,
  r5/r6 2u/3.30u).

| Slice | fast_hot sigma (mV) | Samples with a value | Mean (mV) | Range (mV) | From the slopes (mV) | Resolve at slow_cold (ns) |
|---|---|---|---|---|---|---|
| before the sinks' cascodes and the fourth converter unit, 10 ps | 1.619 | 23 of 30 | +0.967 | -2.50 to +4.50 | 1.81 | 0.454 |
| cross-coupled pair 16 a side | 1.008 | 23 of 30 | +0.098 | -1.25 to +2.75 | 1.44 | 0.498 |
| cross-coupled pair 16 a side, second draw | 1.692 | 24 of 30 | +0.000 | -4.25 to +3.50 | 1.44 | |
| combined | 1.067 | 23 of 30 | +0.315 | -1.25 to +2.00 | 1.16 | 0.512 |
| combined, second draw | 1.371 | 25 of 30 | -0.150 | -2.75 to +3.00 | 1.16 | |

The resolve row is 0.5 ns. The baseline resolve time (0.454 ns) is from `signoff sim
signoff/flash_adc.toml resolve --corner slow_cold`, with the converter's three tail units of
the time. With four it is 0.434 ns. The second draws used `--seed 2`.

The slope column for the 16-device pair uses its own Nx steps, +1.250 and -1.375 mV, which
give 0.464 mV as a group, and for r5/r6 its own length step of -2.69 mV. The combined change
uses the same two slopes. The other groups keep the slopes of the table above, with the pair
sigma of the larger devices for the combined change.

The two draws of the 16-device pair (1.01 and 1.69 mV) differ by more than 23 and 24 samples
usually allow, and those of the combined change give 1.07 and 1.37 mV. One draw of 30 seeds,
of which 23 to 25 finish, is too few to show 1.1 mV. Taken together, the 16-device pair gives
1.39 mV over 47 samples (1.44 mV from the slopes) and the combined change 1.24 mV over 48
samples (1.16 mV).

- Neither change brings the fast_hot sigma to 1.1 mV.
- The 16-device pair adds 44 ps to the resolve time at slow_cold, which leaves 2 ps to the
  row. The combined change misses the row by 12 ps.

No change of this kind reaches 1.1 mV, for these reasons:

- The preamp pair alone gives 0.96 mV at fast_hot, which leaves 0.54 mV rms for every other
  group.
- Even the combined change leaves 0.66 mV rms from the other groups by the slopes (track pair
  0.28, cross-coupled pair 0.46, r1/r2 0.27, r5/r6 0.26, r3/r4 0.09), and it already misses
  the resolve row.
- Each step in the master's device count costs resolve time (0.454, 0.498 and 0.512 ns).

Going further needs the latch-phase mismatch referred through a larger signal than the
roughly twice the input that the master holds at the decision, or a preamp pair with more
devices a side. Neither was run.

## Not run

- The breakdown was made at fast_hot only, one-sided for the resistors, and without the clock
  branch's and bias cell's mismatch, which is common to both sides of a slice.
- The changes were run for offset at fast_hot and for resolve time at slow_cold. Their
  hysteresis, headroom, power and preamp bandwidth were not run, nor their offset at tt and
  slow_cold.
- The model's DNL and INL rows, which take these offsets, are not built yet.
