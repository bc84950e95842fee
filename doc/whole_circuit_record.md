# Whole-circuit record

The adc bench runs the whole converter, with the encoder's RTL in the transient, on 64
samples of a sine at fin = 9/64 fs from a 50 ohm source set for -0.5 dBFS of the nominal
0.4 V span into 50 ohm. The 2 ohm vcm source and the reference sources' share of the ladder
put the pin nearer full scale than that. It splits the record into two chunks of 32
samples, each its own ngspice run of 46 ns from its own settling run. The second chunk
continues the same sine 32 samples later, which moves its phase by 9 pi. Both chunks run side
by side, and the bench stitches their codes in sample order before the sine fit.

The runs below were made on the slice before its keep-alive sinks and neutralising capacitors
and before the converter's fourth tail unit. With those, the adc bench in CI gives 31.966 dB,
0.767 LSB and 72.34 mW at tt, and the README holds the figures at every corner.

This holds only while no state of the converter lasts longer than the warm-up before the
first recorded sample, about 6 ns. The bias line of the first circuit held the input of the
last 50 samples, and a chunk that continued the record 8 ns later differed from the single
run in one of nine thermometer words. The distributed bias (doc/bias_distribution.md) has a
time constant near 1 ns.

## Stitched against continuous

The bench as it runs in sign-off, with the slice's parallel copies folded and each chunk
started from a settling run, at tt on the schematic, as `make stitch-check` runs it: the two
chunks came from `signoff sim ... adc --corner tt`, the single run from the same with
`ADC_CHUNKS=1`, both with the phase aimed by the sampling decks.

| Run | Codes equal to the other run | sndr_db | max_error_lsb | power_mw | CPU | Wall time |
|---|---|---|---|---|---|---|
| two chunks | 64 of 64 | 31.966 | 0.767 | 70.532 | 1,641 s | 14 min |
| one run | 64 of 64 | 31.966 | 0.767 | 70.531 | 1,335 s | 22 min |

Both ran while the slow_cold and fast_hot records shared the machine. The same two-chunk
record also gave the same 64 codes as the earlier bench on the netlist as drawn, started from
operating points (doc/failures/whole_circuit_time.md).

### Before the fold

We ran the same bench at tt, from the schematic, twice: once in two chunks and once with the
whole record in one ngspice run (`ADC_CHUNKS=1`). Both used the same input phase. In these
two runs the phase was aimed with a fixed aperture of -146 ps and a lag of 40 ps, not with the
sampling decks, which the phase does not need for this comparison.

| Run | Codes equal to the other run | sndr_db | max_error_lsb | power_mw | CPU | Wall time |
|---|---|---|---|---|---|---|
| two chunks | 64 of 64 | 31.079 | 0.832 | 70.53 | 3,545 s | 40 min |
| one run | 64 of 64 | 31.079 | 0.832 | 70.53 | 3,082 s | 62 min |

Both ran while eight other ngspice runs shared the eight cores. `make stitch-check` repeats
the comparison with the phase aimed as in sign-off and prints the samples that differ.

## Taps at the sampling instants

The taps move about 22 mV peak during the record, as the earlier runs found. In the two-chunk
run at tt we fitted tap 16 against vin16 and its slope over 32 ns and folded what is left
over the clock period:

- It follows the input slope by 21 mV per V/ns, which is up to 3.6 mV at this input, and the
  input itself by 4 mV/V.
- The rest (4.4 mV rms, 23 mV peak) is a kick at the clock edges: about +6 mV in the 50 ps
  after the rising ck1 edge and +7 then -10 mV around the falling edge, through the base
  capacitance of the 24 tap-side preamp devices as the master and slave switch. It has
  settled within 100 ps of each edge.
- At the effective sampling instants, 141 ps before the rising ck1 edge, that rest is
  2.5 mV rms and 4.8 mV peak at tap 16 (1.8 and 1.9 mV rms at taps 8 and 24).

So the kick matters little at the sampling instant, while the part that follows the input
slope is the larger error there. The bench prints both the peak movement
(`tap_movement_mv`) and the largest movement at the sampling instants
(`tap_movement_sampled_mv`, 8.5 mV at tt in that run, with the slope part included).

## One die's mismatch

`make adc-mismatch` runs the same bench at tt with the kit's mismatch sections and seed 1, so
every device of the converter carries its own draw and every chunk carries the same die. It
keeps every parallel copy of the slice, since the kit draws one mismatch per instance, so an
iteration costs about three times the folded one, and it runs the record in four chunks of 16
samples to stay inside the bench's 30 minutes (doc/failures/whole_circuit_time.md). We ran the
target once as committed, on the schematic, with the phase aimed by the sampling decks as in
sign-off, and once before in two chunks.

| Run | sndr_db | max_error_lsb | power_mw | Fitted phase on the worst plateau | CPU | Wall time |
|---|---|---|---|---|---|---|
| tt, mismatch seed 1, four chunks (`make adc-mismatch`) | 32.559 | 0.710 | 73.56 | no (ideal 32.49 dB there) | 5,422 s | 24 min |
| tt, mismatch seed 1, two chunks | 32.559 | 0.710 | 73.56 | no (ideal 32.49 dB there) | 3,888 s | 37 min |
| tt, no mismatch (sign-off run) | 31.966 | 0.767 | 70.53 | no (ideal 32.49 dB there) | 1,641 s | 16 min |

The four-chunk and two-chunk records of the die gave the same 64 codes.

Both records sit on the same plateau of the sampling grid, so the 0.6 dB between them is this
die's mismatch, which here happens to take some error off the ideal quantizer's. One die says
nothing of the spread; the model carries the statistics.

An earlier run of the same comparison, before the fold and with the phase aimed with a fixed
aperture of -146 ps and a lag of 40 ps, gave 31.343 dB, 0.694 LSB and 73.56 mW with mismatch
against 31.079 dB, 0.832 LSB and 70.53 mW without, at fitted phases 41 and 31 ps off the worst
plateau.
