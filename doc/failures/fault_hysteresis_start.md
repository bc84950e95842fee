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
