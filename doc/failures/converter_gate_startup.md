# Converter pair gates above vdd_d at power-up

The converter's emitter followers take their current from bias units on vbn, and vbn comes up
about 8 ns after vcc in the headroom bench. Until then the followers carry almost nothing, their
VBE shrinks, and the emitters drift up towards the bases. With the 12u pair of the faster
converter the pair's gates reached 1.19 V at slow_cold and 1.43 V at fast_hot, 0.110 and
0.109 V above vdd_d, against the plan's 0.1 V. The old 6u pair reached 0.062 and 0.086 V above.

We gave each follower emitter a sink with its gate on vcc, as the slice's keep-alive sinks have:
an hv 0.3u/10u device of about 2 uA. It works from the first nanosecond, so the emitters stay a
VBE below the bases. The sinks cost about 4 uA a slice on vcc. The resolve bench at slow_cold gave
0.413 ns with them and 0.418 ns without.

From the headroom bench (`signoff sim signoff/flash_adc.toml headroom --corner CORNER`) on the
schematic, read over the converter's devices alone:

| Figure | slow_cold without | slow_cold with | fast_hot without | fast_hot with |
|---|---|---|---|---|
| largest lv terminal pair (V) | 1.190, pair gate to bulk | 1.105, output NMOS | 1.429, pair gate to bulk | 1.323, output PMOS |
| the same above vdd_d (V) | 0.110 | 0.025 | 0.109 | 0.003 |
