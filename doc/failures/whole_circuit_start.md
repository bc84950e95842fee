# Operating point of the whole circuit

The operating point of adc_core does not converge from scratch at slow_cold, with either
solver and with the usual gmin, source stepping and iteration limits, and ngspice's fallback
to a transient operating point did not finish in 15 minutes. With KLU and reltol=1e-4 it
fails at typical too.

Starting from zero supplies is no way out. The bias line carries about 30 pF of tail gates fed
by the 2 kohm of the bias diode, so the charge that the tail drains couple into it at power-up
takes about 60 ns to settle, which is most of the record.

The adc bench therefore runs twice. A 3.9 ns run powers the circuit up from zero supplies, and
its last node voltages become .nodeset values for the real run, which starts from its
operating point with every source at its final value. With these starting values the
slow_cold operating point converges in under two minutes. The same short run gives the clock
edge and the input lag that set the input phase.
