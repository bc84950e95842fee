# Narrow neutraliser window

The 2.1 fF neutraliser from held_hysteresis.md held the hysteresis row at fast_hot only from
about 0.5 to 4.4 fF of mean coupling between the master and slave nodes: +1.6 mV with none and
-1.3 mV at 4.5 fF. About 2.6 fF of one-sided wiring coupling used the margin up, which a drawn
slice can easily have.

## Cause

The master held only about twice the input when the latch engaged, so the slave's kick, a
fraction of a fC, moved the threshold by about 0.85 mV a fF.

## Fix

The latch bias of cross_coupled_offset.md lets the latch engage while the master holds about
5.5 times the input. The kick now moves the threshold by 0.1 to 0.2 mV a fF, and the
neutraliser is 4 fF. Over the neutraliser +-1 fF and 2 fF of one-sided coupling either way the
held hysteresis stays within -0.1 to +0.9 mV at the three corners (`make neutraliser-window`,
schematic, doc/neutraliser_window.md).
