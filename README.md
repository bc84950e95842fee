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

RESULTS_TABLE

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
`signoff run signoff/flash_adc.toml`. CI_TIME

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
