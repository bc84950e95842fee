# Whole-circuit transient over its time budget

The plan expected about 25 minutes of CPU a corner for the whole-circuit transient. In the
first full run of CI the record at tt and fast_hot had used over 60 minutes of CPU each when
the bench's 70-minute limit stopped it, so the adc rows got no figure. Measured on that
circuit at tt, one simulated ns cost 86 s of CPU with the sparse solver and 42 s with KLU, and
KLU's own operating point failed at some input phases and at fast_hot.

## Cause

Two things set the cost, and only one of them was the circuit.

- Device evaluation. About 2,400 npn13G2 instances, each a VBIC model with its own thermal
  node, and about 700 PSP MOS devices make up most of each Newton iteration. Decks of 200
  copies of one device gave the cost of one instance and one iteration below. The converter
  has 27,321 equations, and an iteration costs 21 ms at tt with KLU when few other runs share
  the machine.
- The starting guess. ngspice clears the matrix row of every `.nodeset` node against every
  other node in each iteration in which it clamps them. A guess written by `wrnodev` holds
  6,034 nodes, 5,165 of them thermal, substrate and resistor-body nodes inside the kit's
  devices, so each such iteration took about 3 s. A profile of one run put 78% of its time
  in that search. This is what made KLU seem not to get going at fast_hot and the
  slow_cold operating point from a typical guess take minutes.

| Device | CPU per instance and iteration |
|---|---|
| npn13G2, Nx = 1 | 5.4 us |
| sg13_hv_nmos, 20u/0.5u, ng = 4 | 6.7 us |
| sg13_lv_nmos, 4u/0.13u | 7.3 us |
| rppd | 1.0 us |

The figures are the same at the three corners within the noise of a shared machine.

## Runs

Each run below covered the first 5 ns of the whole converter with the sine clock of the
adc bench, one thread, on the first circuit (one bias line), while four to eight other
ngspice runs shared the eight cores. The time includes the operating point.

| Settings | tt | slow_cold | fast_hot |
|---|---|---|---|
| KLU, started from a 6,034-node guess, trtol 1 | 299 s | | 1,401 s |
| KLU, started from the 869 circuit nodes of the same guess, trtol 1 | 114 s | 105 s | 134 s |
| KLU, 869-node guess, trtol 7 | 81 s | | stopped, timestep too small at 2.37 ns in xs9.xqb1 |
| sparse, operating point from scratch, trtol 7 | 177 s | | stopped, as above |
| sparse operating point alone, from scratch | 53 s | does not converge | 143 s |

Runs sharing the machine slow each other down. The same 5 ns at tt took 252 s with eight
runs on the machine and 109 s with five, with the same 2,419 iterations, so the load is
bound by memory and not by the cores.

## Fix

- The KLU transient starts from the circuit nodes alone (the bench drops the nodes whose last
  name is t, s1 or dt). They came from a sparse operating point at first, and now come from a
  settling run (doc/failures/whole_circuit_start.md).
- trtol stays at 1, the value ngspice sets once an XSPICE device is present. Restoring 7 cut
  the iterations by 40% at tt but stopped the run at fast_hot, and a setting that serves one
  corner only is not used.
- The bench's clock is a 1 GHz sine through 50 ohm. It did not change the step at the
  slices, which the ck edges and the latches set (4 to 6 ps), but it removed the 1.7 ps steps
  of the pulse source's ramps.
- The record runs as two chunks of 32 samples side by side, each 46 ns long, so that six
  processes serve the three corners.

## Parallel copies folded

The two chunks still took 30 to 45 minutes of wall time a corner, and CI 46 minutes in all,
over the 45 it must stay within. Most of the equations were the slice's parallel copies: the
preamp's 24 + 24 npn13G2 instances, the track pair's 8 + 8 and the cross-coupled pair's 4 + 4
sit on the same four nodes each, and every instance brings its own internal, thermal and
substrate nodes. They are drawn apart because the kit draws one area mismatch per instance.
Without mismatch they carry the same currents, so the adc bench folds each group into one
instance with m set to its count (flashadc/parallel.py), 66 instances in the slice
subcircuit, and keeps them apart in a mismatch run.

- 24 separate devices and one with m = 24 gave the same collector waveform within 0.1 uV in
  a transient with self-heating, at 8 uA and at 1 mA a device.
- The converter drops from 27,436 to 9,022 equations. A 7 ns window at tt, two runs side by
  side, took 6,206 iterations and 93 s folded against 6,306 iterations and 224 s as drawn
  (15 against 35 ms an iteration). The edges of the clock, clk_half and the slice outputs
  agreed within 0.2 ps after the first decisions from the operating point.
- A whole record at tt, both run by `signoff sim` on the same machine at once: 64 of 64 codes
  equal, sample instants within 0.04 ps, sndr 31.966 dB, max error 0.767 LSB and 70.532 mW
  both, 1,580 s of CPU folded against 3,730 s as drawn, 14 against 33 minutes of wall time.

The folded converter's operating point failed where the drawn one converged
(doc/failures/folded_operating_point.md), and each chunk now starts from a settling run
instead (doc/failures/whole_circuit_start.md).

## In CI

Timed per corner by `signoff sim` with the fold and the settling start, the bench took 12 to
18 minutes, so CI was estimated at about 25 minutes before it was run. One run of `.ci/run`
on a clean clone, with an empty HOME, then took 22 minutes on 8 cores. The adc bench took 16,
14 and 20 minutes of wall time and 1,641, 1,355 and 1,897 s of CPU at tt, slow_cold and
fast_hot, with the same sndr, max error and power as the run before the fold to the last
printed digit (schematic). The sampling decks now run their input ramp beside the aperture
probes, and take about 1 minute at tt and 3.5 minutes at fast_hot.

## Mismatch record

`make adc-mismatch` timed out at the bench's 30 minutes once the rest of the record had moved
to the folded netlist. A mismatch run cannot fold: the kit draws one area per instance, and a
folded instance would carry one draw for all its copies. Its record in two chunks of 46 ns
needed about 33 minutes of transient on top of 4 minutes of sampling decks and settling.

- A 3 ns window of the drawn converter with mismatch, four runs side by side, took 1,844 to
  1,915 iterations and 89 to 109 s each, 49 ms an iteration, the same as two runs side by side
  over a whole chunk. Four chunks of 30 ns were estimated at 21 minutes of transient and 25 in
  all.
- The target now runs the record in four chunks of 16 samples. It took 24 minutes and 5,422 s
  of CPU at tt, and gave the same 64 codes as the two-chunk record of the same die
  (doc/whole_circuit_record.md).
