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
 ibias ─[bias]── vbn to every tail
```

## Results

Figures from one run of `.ci/run` (`signoff run signoff/flash_adc.toml`) on a clean clone, all
on the schematic with estimated wire loads. In that run the whole-circuit bench reached its
70-minute limit at tt and fast_hot before it gave figures, so the adc rows have none yet; its
limit is now 100 minutes. At slow_cold its operating point does not converge
(doc/failures/whole_circuit_start.md).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| conversion_tt, conversion | ≤ 1.5 LSB | not measured yet | no figure | not measured yet | adc |
| sndr | ≥ 28 dB | not measured yet | no figure | not measured yet | adc |
| power | ≤ 80 mW | not measured yet | | | adc |
| offset_sigma | ≤ 1.5 mV | 1.14 mV (30 samples) | | | offset |
| hysteresis | ≤ 1.25 mV | 0.51 mV | 0.51 mV | 0.79 mV | hysteresis |
| resolve_time | ≤ 0.5 ns | | 0.451 ns | | resolve |
| hbt_vce | ≤ 1.5 V | | 1.22 V | 1.25 V | headroom |
| hbt_vbc | ≤ 0.2 V | | 0.183 V | 0.178 V | headroom |
| encoder_bench | 0 failures | 0 | | | encoder_bench |
| encoder_reset | 0 unknown outputs | 0 | | | encoder_reset |

The headroom bench also prints the largest VGS of an lv steering device while its gate is low
(-0.002 V at slow_cold, -0.276 V at fast_hot), the largest voltage across any lv terminal pair
(1.30 V and 1.53 V) and the smallest VDS of any hv tail (0.084 V and 0.386 V). The track-mode
offset sigma of 31 separately drawn slices on the schematic, from `make track-offsets`, is 0.98 mV at tt,
0.80 mV at slow_cold and 1.23 mV at fast_hot (doc/track_offsets.md).

Every figure above is from the schematic with estimated wire loads; the slice is not drawn
yet. The model, the encoder's timing flow and the datasheet are not built yet, and their rows
stand in `signoff/pending` with every other figure not yet met.

## Commands

| Command | What it does |
|---|---|
| `make typical` | runs the whole converter at typical with the encoder in the transient and prints its figures |
| `make test` | runs the measurement code's tests, the encoder's self-checking bench and reset test, and the cosimulation check |

Other targets: `make signoff` (every check, as CI runs it), `make track-offsets` (track-mode
offsets of 31 slices at each corner, recorded in doc/track_offsets.md), `make tables` (sizing
tables in sizing/tables), `make plot` (the reconstructed waveform of the last typical run),
`make divider_check`.

## Sign-off

The project needs the `signoff` command, which runs the benches at every corner and holds each
figure to the specification's rows in `signoff/flash_adc.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. Rows not met yet are listed, with their figure and reason, in
`signoff/pending`, which CI prints.

CI (`.ci/run`) installs what it uses, builds the encoder, runs `make test` and then
`signoff run signoff/flash_adc.toml`. One run of `.ci/run` on a clean clone took 72 minutes on 8 cores,
nearly all of it the whole-circuit bench, whose corners run side by side, against the 30
minutes that CI aims at. It ended SIGNOFF FAIL because that bench reached its 70-minute limit
before it gave figures at tt. The bench may now take up to 100 minutes, which keeps CI inside its
120, and its rows stand in `signoff/pending` until it gives figures.

## CPU time

Before the slice's device count was fixed, a one-slice 10 ns transient at slow_cold took 13.4 s
of CPU with the sparse solver and a 2 ps step, which scales to about 55 minutes for 31 slices
and 80 ns. The whole-circuit bench uses a 20 ps largest step and saves only the encoder
outputs, the slice outputs, three taps, the clock of the middle slice and the supplies. Its own
CPU time is printed as cpu_s.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | the encoder in SystemVerilog |
| benches/ | ngspice decks, the whole-circuit bench and the encoder benches |
| flashadc/ | measurement code: Euclidean reordering, sine fit, SNDR, histogram, headroom |
| sizing/ | scripts that write the gm/ID, gm/IC and latch delay tables |
| doc/ | design review findings, design failure notes, track-mode offsets |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |

All Python packages that the specification names are served by the package registry, so none
was replaced.
