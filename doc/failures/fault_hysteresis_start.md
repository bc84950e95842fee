# Planted hysteresis fault not caught at fast_hot

The planted fault slave_shares_master_loads returns the slave latch's loads to the master's
common nodes. With the distributed bias, the hysteresis bench on the patched slice gives
1.71 mV at tt and at slow_cold, over the 1.25 mV row, so the fault shows there. At fast_hot
the deck's first `op` converges only through dynamic gmin stepping, and the operating point
of the transient that follows fails: the npn13G2 self-heating temperature limit receives NaN,
gmin and source stepping fail, and every node ends as NaN. The row then has no figure at
fast_hot, and sign-off counts an error, not a catch. The same happens when the input is
changed with `alter` in place of `alterparam` and `reset`, so the second operating point is
not the cause. With the single bias line the fault was caught at every corner.

The unpatched slice converges at every corner. The fault stays in signoff/pending as a listed
miss until the deck's transient starts from a state that does not depend on ngspice's own
operating point, for example the first op's node voltages as a guess.

## With the real clock and the held input

The benches now start with every source at zero and ramp it up, drive the slice from the
clock branch and step at 5 ps (bench_stalls.md), and the patched deck runs to the end at every
corner. The slice's own hysteresis fell to 0.2 to 0.4 mV with the neutralising capacitors
(held_hysteresis.md), and those capacitors also cancel much of the coupling the patch adds.
With the patch the hysteresis bench (`signoff sim signoff/flash_adc.toml hysteresis --corner
CORNER` on a patched copy, schematic) gives these figures in mV.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| hysteresis_mv, the row | 1.2 | 1.3 | 1.0 |
| hysteresis_far_signed_mv | -6.1 | -6.1 | -6.1 |

The row misses at slow_cold, so the fault is caught there, by 0.05 mV. The far case shows the
fault far more plainly. With the patch the slice follows the input after its sampling edge,
and -6.1 mV is the end of the bench's range.
