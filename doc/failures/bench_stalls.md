# Slice benches stopping with timestep too small

With the slice driven from the clock branch, the offset and hysteresis benches stopped with
"timestep too small" in some runs at 10 ps steps. Each stop names an npn13G2 that carries
almost no current at that instant, and the kit's self-heating network does not converge there.

| Run | Where it stopped |
|---|---|
| hysteresis, slice before the keep-alive sinks, tt | 27.0 ns, preamp device xqa1 |
| hysteresis, slice before the keep-alive sinks, fast_hot | 22.0 ns, cross-coupled device xqx1 |
| hysteresis, keep-alive sinks without the neutralising capacitors, fast_hot | 17.0 ns, preamp device xqa1 |
| hysteresis, slice with the planted fault slave_shares_master_loads, fast_hot | 99.0 ns, clock branch device xq_a |
| offset, 30 mismatch samples at fast_hot | 7 samples, in the clock branch's xq_a, the preamp's xqa1 or the slave's xqs1, each within 45 ps of a falling ck edge |
| offset, slice variants with more cross-coupled or track devices, fast_hot | 5 to 7 of 30 samples |

The offset stops follow the draw as a whole and not the device that stops. With mismatch on in
the cross-coupled pair alone, 7 of 30 samples stopped again at other seeds, four of them in
xqa1, which then had no mismatch of its own. None of 34 runs without mismatch stopped.

The slice as it is now ran the hysteresis bench to the end at tt, slow_cold and fast_hot at
10 ps. The off device of the clock branch's CML pair carries well under 1 uA, and the preamp's
input side carries next to nothing at a full-scale input, so the sinks on the latch emitters
cannot cover every case.

Both benches now step at 5 ps. The same runs at 5 ps went to the end where the 10 ps runs
stopped: the hysteresis bench on the slice before the sinks at tt and fast_hot, on the sinks
alone at fast_hot and on the planted fault at fast_hot, and the offset bench gave a figure in
all 30 samples at fast_hot. The cost is about 1.5 times the CPU time. We have not found the
cause in the model, so a stop at 5 ps stays possible in other draws.
