# iloflashdigitizer

A 5-bit, 1 GS/s bipolar flash ADC hard IP on IHP SG13G2, the return-pulse digitizer of a
direct time-of-flight lidar. A single-ended input, terminated on chip in 50 ohm, drives 31
comparator slices. Each slice compares the input with its own tap of a 5 ohm rppd ladder in an
npn13G2 preamp and decides in a master-slave latch. The master latch shares common load
resistors with the preamp, has no emitter followers, and is steered by sg13_lv NMOS pairs that
a CMOS clock switches rail to rail. A CML-to-CMOS stage hands each decision to the encoder,
which demultiplexes 1:2, corrects bubbles and converts thermometer to Gray to binary at 500 MHz.

```
 vin ──┬─[vin_term 50 Ω]── vcm
       ├──────────────┬──────────┬─── ... ──┐
 vrt ─[ladder_top]────┤ tap31    │ tap30    │ tap1 ─[seg]─ vrb
                   ┌──▼───────┐┌─▼───────┐ ┌▼────────┐
                   │ slice 31 ││ slice 30│ │ slice 1 │   preamp ─ master latch ─ slave latch ─ cml2cmos
                   └──┬───────┘└─┬───────┘ └┬────────┘
                      t31        t30        t1
                      └──────────┴──┬───────┘
 ckin/ckinb ─[clock_tree]─► ck/ckb to the slices, ckd ─[divider]─ clk_half ─► encoder ─► code0, code1
 ibias ─[bias]── vbn0..vbn3 to the four slice groups, vbn_clock to the clock tree
```

## Results

All figures come from the schematic with layout-like wire loads; the slice is not drawn yet. The
whole-circuit figures are from the adc bench in two chunks of 32 samples (doc/whole_circuit_record.md).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| conversion_tt, conversion | ≤ 1.5 LSB | 0.572 | 0.975 | 0.594 | adc |
| sndr | ≥ 28 dB | 32.44 | 30.64 | 30.24 | adc |
| power | ≤ 80 mW | 74.82 | (64.25) | (86.21) | adc |
| offset_sigma | ≤ 1.5 mV | 0.81 mV (30 samples) | (0.65 mV) | (1.00 mV, 60 samples) | offset |
| hysteresis | ≤ 1.25 mV | +0.3 mV | +0.7 mV | +0.1 mV | hysteresis |
| resolve_time | ≤ 0.5 ns | | 0.429 ns | | resolve |
| hbt_vce | ≤ 1.5 V | | | 1.351 V | headroom |
| hbt_vbc | ≤ 0.2 V | | 0.168 V | | headroom |
| lv_rating | ≤ 1.65 V | | 1.635 V | 1.498 V | headroom |
| lv_supply | ≤ 0.1 V | | 0.555 V, pending | 0.178 V, pending | headroom |
| encoder_bench | 0 failures | 0 | | | encoder_bench |
| encoder_reset | 0 unknown outputs | 0 | | | encoder_reset |

Figures from one run of `.ci/run` (`signoff run -v signoff/flash_adc.toml`) on a clean clone,
except the offset figures in parentheses, which come from the offset bench's runs with the
commands of `make offset-corners` (doc/clocked_offset.md). lv_rating and lv_supply are the project's own rows, in
signoff/flash_adc.toml. Power is a row at tt alone; the figures in parentheses are printed by
the same bench. The fast_hot offset pools two draws of 30 samples (1.003 mV). Each sndr
figure is one record at one phase of the input against the sampling grid, with the pin nearer
full scale than -0.5 dBFS (doc/whole_circuit_record.md). Other phases, or -0.5 dBFS at the
pin, give lower figures.

At the encoder port the adc bench gives setup margins of 0.456, 0.579 and 0.278 ns and hold
margins of 0.410, 0.255 and 0.032 ns at tt, slow_cold and fast_hot. The fast_hot hold margin is
small. The encoder_setup and encoder_hold
rows, which judge the capture at the flops, wait for the encoder flow.

Hysteresis is printed with its sign, positive where the slice keeps its previous decision. It
is measured with the input held at the test level until the slave has latched. In the same CI
run the bench also prints the case where the input leaves for the far side of the threshold just after the
sampling edge, as at a steep crossing: +0.5, +0.8 and +0.4 mV at tt, slow_cold and fast_hot
(hysteresis_far_signed_mv), which the model has to carry (doc/failures/held_hysteresis.md,
doc/neutraliser_window.md).

The power figure leaves out the encoder, which runs as compiled logic in the transient and
draws nothing from vdd_d; its power comes with the encoder's flow.

The headroom bench also prints the largest VGS of an lv steering device while its gate is low,
the largest voltage across any lv terminal pair from the end of the 1 ns supply ramp, and the
smallest VDS of an hv tail on the bias nets vbn0, vbn and vbn_clock (slices 1 and 31 and the
clock tree). Beside it, the least VDS of each tail group named in the bench's post line is
printed as tail_vds_min_v_NAME. At slow_cold the master, slave, converter, clock tree and bias
groups are under the plan's 0.2 V, and at fast_hot the converter's tail is (doc/tail_headroom.md).
The lv pairs are held near vdd_d in steady state, but stay up to 0.56 V above it
for a few ns after the ramp, and the divider's kit flop overshoots vdd_d by about 0.2 V at its
clock edges (doc/failures/floating_steering_sources.md). The track-mode offset sigma of 31
separately drawn slices on the schematic, from `make track-offsets`, was 0.98 mV at tt, 0.80 mV
at slow_cold and 1.23 mV at fast_hot on the slice before its latch bias (doc/track_offsets.md,
single bias line), and was not run again. The clocked
offset at fast_hot is 1.003 mV pooled over two draws of 30 samples, near the plan's 1.1 mV and
3 uV over the 1.0 mV aimed at, and doc/clocked_offset.md breaks it down by device group. The
held hysteresis holds the row over the neutraliser's value +-1 fF and 2 fF of one-sided
coupling at every corner (doc/neutraliser_window.md). The bias bench's figures are in doc/bias_distribution.md. The
blocks' short benches at the crossings beyond the three corners are recorded in doc/crossings.md.

The model, the encoder's timing flow and the datasheet are not built yet, and their rows stand
in `signoff/pending` with every other figure not yet met.

## Commands

| Command | What it does |
|---|---|
| `make typical` | runs the whole converter at typical with the encoder in the transient and prints its figures |
| `make test` | runs the measurement code's tests, the encoder's self-checking bench and reset test, and the cosimulation check |

Other targets: `make signoff` (every check, as CI runs it), `make stitch-check` (the record in
two chunks against one run at tt), `make adc-mismatch` (the whole converter at tt with one
die's mismatch, seed 1), `make track-offsets` (track-mode offsets of 31 slices at each corner,
recorded in doc/track_offsets.md), `make offset-corners` (the offset bench's 30 samples at tt,
slow_cold and fast_hot, and a second draw at fast_hot pooled with the first, recorded in
doc/clocked_offset.md), `make crossings` (the blocks' short
benches at the crossings of signoff/crossings.toml, recorded in doc/crossings.md), `make
tables` (sizing tables in sizing/tables), `make plot` (the reconstructed waveform of the last
typical run), `make divider_check`, `make clock-check`, `make neutraliser-window` (held hysteresis over
the coupling variants at three corners, doc/neutraliser_window.md), `make metastability` (resolve time
against overdrive from the slice's balance point at slow_cold, recorded in doc/metastability.md).
The cml2cmos bench (`signoff sim signoff/flash_adc.toml cml2cmos --corner CORNER`) prints the
converter's levels, static current and delay.

## Sign-off

The project needs the `signoff` command, which runs the benches at every corner and holds each
figure to the specification's rows in `signoff/flash_adc.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. Rows not met yet are listed, with their figure and reason, in
`signoff/pending`, which CI prints.

CI (`.ci/run`) installs what it uses, builds the encoder, runs `make test` and then
`signoff run signoff/flash_adc.toml`.

One run of `.ci/run` on a clean clone, with an empty HOME, took 25 minutes on 8 cores, shared
for its first minutes with the short benches of the slice at the crossings, against the 45
minutes CI must stay within and the 30 it aims at. Most of it is the whole-circuit bench, whose
three corners run their two chunks each side by side, with 1,211, 946 and 1,442 s of CPU a
chunk (cpu_s) at tt, slow_cold and fast_hot. The specification's benches took 18 minutes in
all and the planted fault 7. The results table above comes from that run, on the schematic,
of the commit that set the converter's five tail units; the commits after it change documents
and signoff/pending only. doc/adc_tt.png is drawn by `make plot` (flashadc/plot.py) from that
run's tt record.

## CPU time

The whole converter as drawn has about 3,700 npn13G2 instances, 118 in each slice, and most of
its equations are their internal, thermal and substrate nodes. Outside mismatch runs the adc
bench folds each group of parallel copies in the slice (the preamp's 36 + 36, the track pair's
12 + 12 and the cross-coupled pair's 8 + 8) into one instance with m set to its count, which
leaves the folded record about as large as it was with 24, 8 and 4 devices a side. On that
earlier slice the drawn converter had 27,436 equations and the folded one 9,022, and at tt the
folded and the drawn records, two runs of `signoff sim ... adc --corner tt` side by side on
the schematic, gave the same 64 codes with 1,580 against 3,730 s of CPU
(doc/failures/whole_circuit_time.md). A mismatch run keeps every copy, since the kit draws one
mismatch per instance, and so `make adc-mismatch` runs its record in four chunks. That run was
not repeated on the slice now, whose drawn converter is about half as large again.

Each chunk of the record starts from a 40 ns settling run with every source ramped to its
starting value and held, whose circuit nodes start the KLU transient as `.ic`
(doc/failures/whole_circuit_start.md). A record needs about 860 Newton iterations per
simulated ns, about 15 ms each folded when a few runs share the machine (timed in 7 ns
windows at tt on the schematic). The bench saves only
the encoder outputs, the slice outputs, three taps, the input, the clock of the middle slice
and the supplies, and prints its own CPU time as cpu_s.

Run by `signoff sim` at all three corners at once, with a fourth run on the machine, the
bench took 14, 12 and 18 minutes of wall time and 1,641, 1,312 and 1,890 s of CPU at tt,
slow_cold and fast_hot (schematic).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | the encoder in SystemVerilog |
| benches/ | ngspice decks, the whole-circuit bench and the encoder benches |
| flashadc/ | measurement code: Euclidean reordering, sine fit, SNDR, histogram, headroom |
| sizing/ | scripts that write the gm/ID, gm/IC and latch delay tables |
| doc/ | design review findings, design failure notes, bias distribution, whole-circuit record, track-mode offsets, clocked offset breakdown, neutraliser window, metastability, crossings, tail headroom |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |

All Python packages that the specification names are served by the package registry, so none
was replaced.
