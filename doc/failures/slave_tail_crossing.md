# Slave tail at the clock crossing, not fixed in the clock drivers

The headroom bench at slow_cold finds the slave tail of slice 31 at 0.086 V of VDS for a
moment at each clock crossing, against the 0.2 V the plan wants. Held at ck = 1.08 V the tail
node sits at 0.25 V, since the 2 um steering device needs about 0.83 V of VGS for 150 uA at
slow_cold. Any gate below about 1.0 V, while the other device turns off, pulls the node under
0.2 V, and at the crossing both gates are near 0.6 V.

We tried to raise the crossing in the last stage of the clock branch, in runs by hand at
slow_cold of the clock tree with its branch loads, the bias block and slice 31 on branch 3
(schematic). The resolve figure there is the resolve bench's measure with the slice clocked
by the tree, a 3 mV input and ck3 as the edge.

| Last stage | Crossing | Slave tail, least | Master tail, least | ck fall 90% to 10% | Resolve, rise and fall |
|---|---|---|---|---|---|
| as drawn, 24u PMOS over 6u NMOS | 0.61 V | 0.088 V | 0.111 V | 94 ps | 0.449 ns, 0.446 ns |
| 36u over 4u | 0.70 V | 0.103 V | 0.128 V | 144 ps | |
| 48u over 3u | 0.79 V | 0.139 V | 0.166 V | 204 ps | |
| cross-coupled NAND, each output falls after the other rises | 0.93 V | 0.206 V | 0.237 V | 100 ps | 0.509 ns, 0.516 ns |
| NAND on ck only, so ck falls after ckb rises | 0.59 V and 0.93 V | 0.073 V | 0.093 V | 87 ps | 0.445 ns, 0.441 ns |

Skewing the inverter's sizes raises the crossing only slowly and slows the falling edge. The
cross-coupled NAND keeps both steering devices on through each crossing and meets 0.2 V, but
at the sampling edge the master's track device then lets go after ck has risen, which adds
60 to 70 ps of resolve time and takes it over the 0.5 ns row. Overlapping only the other edge
moves the worst dip to the sampling edge.

We left the clock tree as drawn. With the slice unchanged, the tail can only be held above
0.2 V at the sampling crossing by overlapping the clocks, which costs resolve time. Wider
slave steering devices would leave more VGS to spare at the crossing, which is a change of
the slice.
