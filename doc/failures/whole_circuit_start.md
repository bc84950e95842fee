# Operating point of the whole circuit

The operating point of adc_core converges from scratch at typical and at fast_hot with the
sparse solver, in about 1 and 2.5 minutes. At slow_cold it does not converge with either
solver, with larger gmin, source stepping, iteration limits or a supply ramp, and ngspice's
fallback to a transient operating point did not finish in 15 minutes. A continuation in
temperature fails at its first point, 27 C with the slow models, so the slow models and not
the cold alone defeat it. Without the encoder's bridges it failed its gmin stepping in the
same way before the run was stopped. The distributed bias was not tried from scratch.

## Fix

The adc bench makes its own starting guess at slow_cold. It solves the same deck with the
typical sections of the kit's corner libraries at 27 C, 1.8 V and 1.2 V, writes that
operating point with `wrnodev`, and hands its circuit nodes to the slow_cold operating point
as `.nodeset` values. From that guess the slow_cold operating point converged in 25
iterations.

Two ways round were tried and dropped before:

- Starting from zero supplies. With the single bias line of the first circuit the charge
  that the tail drains coupled into it at power-up lifted vbn by about 100 mV, which took
  about 60 ns to settle, most of the record.
- A short power-up run whose last node voltages start the operating point as `.nodeset`
  values. That state is not a DC one, and the operating point from it ran for over 4 minutes
  at typical without converging. Part of that time was the cost of a guess that names every
  device-internal node (doc/failures/whole_circuit_time.md).

The guess is only a guess: the operating point is still solved with the slow_cold models,
temperature and supplies, and a chunk whose operating point fails stops the bench.
