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

- Every chunk of the record finds its operating point with the sparse solver, writes it with
  `wrnodev`, and starts the KLU transient from the circuit nodes alone (the bench drops the
  nodes whose last name is t, s1 or dt).
- trtol stays at 1, the value ngspice sets once an XSPICE device is present. Restoring 7 cut
  the iterations by 40% at tt but stopped the run at fast_hot, and a setting that serves one
  corner only is not used.
- The bench's clock is a 1 GHz sine through 50 ohm. It did not change the step at the
  slices, which the ck edges and the latches set (4 to 6 ps), but it removed the 1.7 ps steps
  of the pulse source's ramps.
- The record runs as two chunks of 32 samples side by side, each 46 ns long, so that six
  processes serve the three corners.

## Still over budget

In one run of `.ci/run` on a clean clone the whole of CI took 46 minutes, 45 of them the adc
bench, against the 45 minutes CI must stay within and the 30 it aims at. The chunks took 3,118
to 4,402 s of CPU a corner, and at fast_hot the sampling decks add 338 s before the chunks
start. Two ways to split or speed it further were weighed from the windows above and not
taken yet: restoring trtol 7 (stopped at fast_hot) and more chunks, which add 14 ns of reset,
warm-up and encoder latency each on a machine whose eight cores are already busy with six
runs. Neither was timed as a whole record.
