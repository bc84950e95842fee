# Operating point of the whole circuit

The operating point of adc_core converges from scratch at typical and at fast_hot with the
sparse solver, in about 70 to 90 s. At slow_cold it does not converge with either solver, with
larger gmin, source stepping or iteration limits, and ngspice's fallback to a transient
operating point did not finish in 15 minutes. With KLU and reltol=1e-4 it fails at typical
too, so the benches use the sparse solver.

Two ways round were tried and dropped:

- Starting from zero supplies. The bias line carries about 30 pF of tail gates fed by the
  2 kohm of the bias diode, so the charge that the tail drains couple into it at power-up
  lifts vbn by about 100 mV, which takes about 60 ns to settle, most of the record.
- A short power-up run whose last node voltages start the operating point as .nodeset
  values. That state is not a DC one, and the operating point from it ran for over 4 minutes
  at typical without converging.

Starting values taken from the typical operating point let the slow_cold operating point
converge in under two minutes, but a bench at one corner has no typical solution at hand.
The adc bench therefore gives no figure at slow_cold yet, and the sndr and conversion rows
stand in signoff/pending for that corner.
