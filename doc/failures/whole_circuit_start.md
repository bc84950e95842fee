# Operating point of the whole circuit

The operating point of adc_core converges from scratch at typical and at fast_hot with the
sparse solver, in about 1 and 2.5 minutes. At slow_cold it does not converge with either
solver, with larger gmin, source stepping, iteration limits or a supply ramp, and ngspice's
fallback to a transient operating point did not finish in 15 minutes. A continuation in
temperature fails at its first point, 27 C with the slow models, so the slow models and not
the cold alone defeat it. Without the encoder's bridges it failed its gmin stepping in the
same way before the run was stopped. The distributed bias was not tried from scratch.

## First fix

The adc bench made its own starting guess at slow_cold. It solved the same deck with the
typical sections of the kit's corner libraries at 27 C, 1.8 V and 1.2 V, wrote that
operating point with `wrnodev`, and handed its circuit nodes to the slow_cold operating point
as `.nodeset` values. From that guess the slow_cold operating point converged in 25
iterations.

## The same failure at every corner

Once the bench folded the slice's parallel copies (doc/failures/whole_circuit_time.md) the
operating point failed at more places, and then also as drawn: at fast_hot it converged for
the first chunk of one CI run with the pin at 28.106 LSB and failed in a later run at 28.103
LSB, and the folded one converged at 2 of 8 input levels there. The operating point of 31
latched slices is a knife edge for gmin stepping (doc/failures/folded_operating_point.md), so
no guess made it dependable.

## Fix

Each chunk now starts from a settling run and not from an operating point.

- Every source of the bench ramps from zero to its value at the start of the record in 2 ns
  and holds it for 40 ns: supplies, references, the bias current, the input at the sine's
  starting value and the clock at its starting level. The reset stays low and the encoder is
  left out. All nodes start at zero, which is a solution with every source at zero, so the run
  needs no operating point (`uic`).
- Its last node voltages go to the record's transient as `.ic` of the circuit nodes. The
  transient's own operating point then holds those nodes and solves only the thermal,
  substrate and device-internal nodes, which converged where `.nodeset` values did not.
- At fast_hot, with the folded converter, the settling run took 46 s and 2,074 iterations.
  Against the operating point of the same input it agreed within 0.1 mV at every bias,
  ladder, input, preamp and master latch node. It differed in the slave latches and the
  output stages, which hold the decision they took at power-up with the clock still, and in
  the steering source nodes of the off devices, which float. The clock edges in the 4 ns of
  reset rewrite all of these before the first sample.
- The typical-corner guess at slow_cold is no longer needed and was removed.

Two ways round were tried and dropped before:

- Starting from zero supplies. With the single bias line of the first circuit the charge
  that the tail drains coupled into it at power-up lifted vbn by about 100 mV, which took
  about 60 ns to settle, most of the record. The distributed bias settles to 0.1% in 17 to
  19 ns (doc/bias_distribution.md), inside the 40 ns the settling run holds.
- A short power-up run whose last node voltages start the operating point as `.nodeset`
  values. That state is not a DC one, and the operating point from it ran for over 4 minutes
  at typical without converging. Part of that time was the cost of a guess that names every
  device-internal node (doc/failures/whole_circuit_time.md).
