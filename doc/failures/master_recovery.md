# Master recovery and held hysteresis

Two attempts at a lower clocked offset missed the hysteresis row.

- 40 preamp, 16 track and 16 cross-coupled devices a side held 1.4 mV at fast_hot (1.7 mV
  without the neutraliser).
- 48 preamp, 12 track and 8 cross-coupled devices a side held 1.5 mV at slow_cold, with
  +0.5 mV at fast_hot.

## Cause

The hysteresis bench holds the test level for 0.87 ns after a full-scale decision. The master
then has half a period of track to forget its latched swing of about 0.13 V.

- Every track and cross-coupled device loads mp and mn, and the cross-coupled pair's feedback
  in track divides the recovery rate by one less its loop gain, which is highest at slow_cold.
- Every preamp device loads pp and pn. With 1 mV held after full scale at slow_cold and 48
  preamp devices a side, pp and pn were still 9 mV from their settled value when the track
  phase began, and the master held 63% of its settled signal at the edge.
- With 24 preamp devices and the same master, slow_cold held +0.6 mV. With 48 and no current
  on le, +0.8 mV.

## Fix

36 preamp, 12 track and 8 cross-coupled devices a side, with the 4 fF neutraliser: +0.3, +0.7
and +0.1 mV at tt, slow_cold and fast_hot, and within 0.9 mV over the coupling window
(doc/neutraliser_window.md). The preamp count is set by this row, and the offset stops at
1.003 mV pooled at fast_hot.

Figures from the hysteresis bench on copies of the slice, `signoff sim change.toml hysteresis
--corner CORNER`, schematic.
