# Cross-coupled pair's offset at fast_hot

The clocked offset at fast_hot was 1.75 mV over 30 samples, and a breakdown put 41% of the
variance on the master's cross-coupled pair. The DNL and INL rows need about 1.1 mV.

## Cause

- The 2 uA keep-alive left le about 0.18 V above its latched level in track. ck's edge first
  lifted le by 0.13 V through the latch steering device's overlap, and the cross-coupled pair
  conducted only about 35 ps after the ck and ckb crossing. The master's nodes relaxed towards
  each other in that time, from 5 to 2 times the input.
- The latch's swing of about 0.12 V is set by the base-collector bound at slow_cold. Over 2VT
  at 85 C that is a loop gain near 2, so the pair's own VBE mismatch acts about twice over.
- A 3 mV source at one side's bases moved the threshold by 2.25 mV at fast_hot, against 1.0 to
  1.5 mV for a 3 mV source at the track pair's bases.

## Fix

- A resistor on le (18 kohm) keeps the cross-coupled pair conducting through the track phase,
  73 uA at fast_hot and 44 uA at slow_cold. The pair's feedback raises the master's gain in
  track, and the pair engages before the signal decays. The master now holds at least 5.45
  times the input through the edge at fast_hot.
- A 4 fF cmim from le to ckb returns the charge that ck's edge puts into le.
- The master tail is four bias units instead of five, so the latched current stays near
  0.25 mA at tt.
- The same 3 mV source moved the threshold by 1.44 mV with one tail unit on le and the
  capacitor, and resolve time at slow_cold fell by about 20 ps. The time was spent on more
  devices (doc/clocked_offset.md).

Figures from copies of the slice run with a fine copy of the offset deck at fast_hot, without
mismatch, on the schematic (doc/clocked_offset.md).
