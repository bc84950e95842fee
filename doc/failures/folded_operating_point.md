# Operating point of the folded converter

The adc bench folds the slice's parallel npn13G2 copies into one instance each with m set to
their count (flashadc/parallel.py). The folded converter is the same circuit with 9,022
equations in place of 27,436, and its transient costs less than half the CPU. Its operating
point, however, failed where the converter as drawn converges.

## What failed

At fast_hot the folded operating point, solved from scratch with the sparse solver, converged
at 2 of 8 input levels tried (pin at 22.5 and 28.1 LSB) and failed its gmin and source
stepping at the other six, from 2.5 to 26.5 LSB. The converter as drawn converged at 2.5 and
16.5 LSB in about 60 s each, and at every chunk of every CI run so far. At slow_cold the
typical-corner guess of the folded converter failed at one of the two chunks of a record.

Starting the folded operating point from a good guess did not help:

- From the circuit nodes of the drawn converter's own operating point as `.nodeset`, the
  first Newton iteration met a singular matrix at an HBT's internal collector node and at a
  ladder resistor's internal node, and the dynamic gmin stepping that follows failed.
- The same happened from the folded converter's own converged point, at fast_hot, and with
  KLU, with a 100 Mohm resistor on each steering source node, and with a shifted input.

## Cause

ngspice's gmin stepping adds the same conductance to the diagonal of every node. The drawn
converter has a separate set of internal nodes for each of the 24 copies, the folded one a
single set that carries 24 times the current, so the stepping pulls much less on the folded
devices and follows another path. Both circuits have the same solution; only the path to it
differs. The first iteration from any guess at fast_hot meets the singular internal nodes
and falls back to that stepping, so a guess alone does not avoid it.

## Fix

- The drawn converter's operating point, handed to the folded transient as `.ic`, served at
  fast_hot, but that operating point then failed too at a neighbouring input level, so the
  bench no longer solves one. Each chunk starts from a settling run of the folded converter
  whose node voltages it gives as `.ic` (doc/failures/whole_circuit_start.md).
- `.ic` and not `.nodeset`: it holds the circuit nodes through the transient's own operating
  point, so that only the device-internal nodes are solved there. At fast_hot that start
  converged where the same values as `.nodeset` failed.
- A mismatch run keeps every copy apart, since the kit draws one mismatch per instance.
