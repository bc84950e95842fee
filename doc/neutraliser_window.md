# Neutraliser window

The slave's track pair turns on at the sampling edge while it still holds the last decision,
and its collapse couples into the master through each track device's base-collector
capacitance (doc/failures/held_hysteresis.md). A cmim from each master node to the opposite
slave collector (mp to sp, mn to sn) carries the same charge with the other sign. A drawn
slice adds wiring coupling between these four nodes, so the hysteresis row has to hold over a
range of coupling and not at one value.

The first neutraliser, 2.1 fF on the slice as it was, held the row at fast_hot only from about
0.5 to 4.4 fF of mean coupling, about 0.85 mV a fF, and 2.6 fF of one-sided wiring coupling
used the margin up. Since the cross-coupled pair is biased through the track phase
(doc/clocked_offset.md), the latch engages while the master holds about 5.5 times the input
instead of twice, and the same kick moves the threshold far less. Going from 2.1 to 4 fF moved
the held hysteresis by 0.2 to 0.3 mV at each corner. The neutraliser is now 4 fF, which
centres the three corners best: slow_cold keeps some memory of its own from the master's
slower recovery, and fast_hot sits near zero.

## Results

`make neutraliser-window` (benches/neutraliser_window.py) copies slice.spice with the
variant's capacitors placed inside the slice and runs the hysteresis bench on each copy at
each corner, `signoff sim build/neutraliser_window/VARIANT.toml hysteresis --corner CORNER`.
A negative capacitor stands for a neutraliser drawn 1 fF short. Figures are held hysteresis in
mV on the schematic, positive where the slice keeps its previous decision, with the far-side
figure (hysteresis_far_signed_mv) in brackets. The row is 1.25 mV in magnitude.

| Variant | tt | slow_cold | fast_hot |
|---|---|---|---|
| nominal, 4 fF | +0.3 (+0.5) | +0.7 (+0.8) | +0.1 (+0.4) |
| neutraliser 1 fF short, mp-sp and mn-sn -1 fF | +0.5 (+0.6) | +0.8 (+0.9) | +0.3 (+0.6) |
| neutraliser 1 fF over, mp-sp and mn-sn +1 fF | +0.2 (+0.4) | +0.6 (+0.7) | -0.1 (+0.2) |
| one-sided 2 fF, mp-sn | +0.5 (+0.7) | +0.9 (+0.9) | +0.3 (+0.6) |
| one-sided 2 fF, mp-sp | +0.3 (+0.3) | +0.7 (+0.7) | -0.1 (+0.2) |

- Every variant holds the row, the worst at +0.9 mV at slow_cold with 2 fF from mp to sn.
- The bench steps by 0.1 mV, and the slope is about 0.1 to 0.2 mV a fF at every corner.
- The far-side figure less the held one is 0.0 to 0.3 mV in every variant. It does not follow
  the coupling, so it is an aperture shift that grows with the input's slope and not memory
  of the previous decision. The model carries it as such.

## For the layout

The drawn slice routes mp/mn and sp/sn as one symmetric, shielded group, and the neutraliser is
sized again from the extracted couplings. The window above covers a mismatch of the drawn
couplings of up to 2 fF.
