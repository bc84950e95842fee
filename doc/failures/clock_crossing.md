# Clock crossing at mid-rail starved the slave tail

The first clock drivers crossed ck and ckb near 0.5 V of 1.08 V at slow_cold. For about 60 ps
both steering devices of the slave were nearly off, the tail node fell to 0.08 V and the
off device's VGS rose to +0.03 V just after the edge.

We made the last driver stage rise faster than it falls (24u PMOS over a 6u NMOS), so ck and
ckb cross above mid-rail and one steering device is on before the other turns off.
