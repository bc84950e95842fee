# Full-scale preamp current overwrote the master at slow_cold

With 147 ohm common resistors the hysteresis bench at slow_cold gave 6.1 mV against the
1.25 mV row. A full-scale input puts the whole 0.4 mA preamp current through one common
resistor. That shifts the master's two load nodes by about 36 mV against the decision that the
track pair delivers. At slow_cold the track pair's signal was not much larger, so when the clock
latched, the master regenerated slowly or to the wrong side.

We cut the common resistors to 60 ohm and kept the totals: the preamp's own loads went to
510 ohm and the master's own loads to 460 ohm. The shift at full scale is now about 26 mV
against the 130 mV from the track pair. Hysteresis is 0.51 mV at slow_cold.
