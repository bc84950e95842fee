# Metastability of the slice at slow_cold

The resolve row judges the slice at 3 mV from its tap. A slice that sits off its threshold sees
less real overdrive than that, and an input close enough to the threshold leaves the latch
undecided when the demux captures it. The metastability bench measures how the resolve time
grows as the input nears the slice's balance point, the level at which its decision flips,
and from that the rate of comparisons still undecided at the capture.

Every figure here is from the schematic slice with its estimated wire loads, driven by the
clock branch and bias cell of benches/slice_drive.inc, at slow_cold (1.71 V, vdd_d 1.08 V,
-20 C, ss MOS, wcs HBT and passives). The nominal slice runs without mismatch. The run is
`signoff sim signoff/flash_adc.toml metastability --corner slow_cold`, which `make
metastability` runs with `--out build/metastability`, unless a section names another.

## The slice now

The run of `make metastability` on the slice with its latch biased through the track phase, 36,
12 and 8 devices a side, the one-inverter converter with five tail units (doc/clocked_offset.md)
and the group's tail load of 23 units a slice gave the figures below, on the schematic. It
took 22 minutes of wall time and 2,653 s of CPU, its two sides side by side on an otherwise
idle machine. The sections after this one describe the bench and give the earlier slice's
figures, with 24, 8 and 4 devices a side and le idle at the keep-alive level.

| Decision | Balance point less the tap (mV) | Again at reltol 1e-6 (mV) | Again at 2 ps (mV) |
|---|---|---|---|
| rising, after full scale low | +0.348 | +0.349 | +0.349 |
| falling, after full scale high | -0.268 | -0.269 | -0.269 |

The two balance points lie 0.62 mV apart, as the hysteresis bench's +0.7 mV at slow_cold.

| Overdrive | 3 mV | 1 mV | 300 uV | 100 uV | 30 uV | 10 uV | 3 uV | 1 uV | 300 nV |
|---|---|---|---|---|---|---|---|---|---|
| rising resolve (ns) | 0.429 | 0.439 | 0.461 | 0.491 | 0.535 | 0.583 | 0.652 | 0.721 | 0.786 |
| rising master (ns) | 0.067 | 0.099 | 0.150 | 0.209 | 0.277 | 0.338 | 0.399 | | |
| falling resolve (ns) | 0.406 | 0.420 | 0.450 | 0.491 | 0.552 | 0.633 | 0.717 | 0.780 | 0.838 |
| falling master (ns) | 0.068 | 0.101 | 0.152 | 0.212 | 0.280 | 0.341 | 0.402 | | |

Both checks agree with the sweep within 2 ps at 10 uV and 300 nV in both directions.

| Figure | Rising | Falling |
|---|---|---|
| tau from the resolve times, 30 uV to 300 nV (ps) | 55.6 | 62.5 |
| tau from the master times (ps) | 52.9 | 52.8 |

| Capture instant after the edge | Undecided comparisons a second | Mean time between |
|---|---|---|
| 0.739 ns, the 3 mV decision plus 0.31 ns | 3.3e5 | 3.1 us |
| 0.6 ns | 2.5e6 | 0.40 us |
| 0.7 ns | 6.1e5 | 1.6 us |
| 0.8 ns | 1.1e5 | 9.5 us |

- The 3 mV decision is 0.085 ns earlier than on the earlier slice, and the capture instant
  moves with it.
- The master regenerates more slowly, 53 ps against 35 ps. Its nodes carry 12 track and 8
  cross-coupled devices a side instead of 8 and 4, and the latch bias leaves its loop gain as
  it was.
- The falling decision now sets every rate. Its converter takes longer from the master's
  decision than the rising one from 30 uV down, the reverse of the earlier slice.
- At a fixed instant the slice now leaves fewer comparisons undecided, 1.1e5 against 1.9e5 a
  second at 0.8 ns, since it starts from an earlier decision. Taken at the 3 mV decision plus
  0.31 ns, which moves earlier with it, the rate is 3.3 times the earlier slice's, one
  undecided comparison every 3 us. The bubble correction passes one undecided bit as
  captured, so such a sample is one of the two adjacent codes (see below).

## Bench

- The first pass is the resolve bench's. It finds the tap (v(rhi) with the input at full scale
  low) and the clock tree's delay, so that every edge falls at 0.5 ns + k ns.
- The input stands at the opposite full scale for three edges and steps to the test level 0.87
  ns before the edge of 23.5 ns, as in the resolve bench. Unlike the resolve bench it holds the
  test level to the end of the run, so no later step helps or hinders the decision.
- The balance point is found by 19 halvings of the 6 mV around the tap, down to 11.4 nV. The
  decision is read at q 0.95 ns after the edge, when the slave has held it for half a period.
- The sweep then steps the overdrive from the middle of the last bracket, from 3 mV down to
  300 nV by half decades. The resolve time is from the ck edge at mid-rail to q at 90% of vdd_d
  (10% for a falling decision), as the resolve row measures it. The master time is from the
  same edge to v(mp) - v(mn) at 60 mV, about half the master's latched swing.
- The rising decision comes after full scale low with the test level above the balance point,
  the falling one after full scale high with the level below it.
- Every run steps at 5 ps with the project's reltol of 1e-4. Two checks repeat the balance
  search and the 10 uV and 300 nV points at reltol 1e-6 and at 2 ps steps.
- benches/metastability.py runs the deck once for each side, rising and falling, the two
  ngspice runs side by side with one thread each. It refuses a log with an ngspice error
  other than the master time that the deck may leave out.
- The post script (flashadc/metastability.py) fits the time constants and works out the
  capture rates from the figures of both logs. It refuses a log with a missing or garbled
  figure.

Each side makes 51 transient runs of 24.5 ns. We timed one run of each kind at slow_cold with
ngspice's `rusage`, on an otherwise idle machine: 17 s at 5 ps and reltol 1e-4, 30 s at
reltol 1e-6 and 40 s at 2 ps. That puts a side at about 21 minutes, inside the 30 minutes that
signoff gives a bench run, and `make metastability` took 22. Run as one deck with both sides,
the bench took 40 minutes on the slice now and 25 to 31 minutes a corner on the earlier slice.

## Balance point

| Decision | Previous decision | Balance point less the tap (mV) | v(vin) - v(rhi) before the edge (mV) |
|---|---|---|---|
| rising | full scale low | +0.169 | +0.136 |
| falling | full scale high | -0.031 | -0.063 |

- The two balance points lie 0.200 mV apart with the sign that keeps the previous decision,
  as the hysteresis bench's +0.2 mV at slow_cold. Their mean, +0.069 mV, is the nominal slice's
  offset, which the offset bench puts at +0.06 to +0.07 mV without mismatch.
- The input the slice sees in the 0.25 ns before the edge, v(vin) - v(rhi), is 32 to 34 uV
  below the level less the tap. The tap is the mean of v(rhi) over two clock periods with the
  input at full scale low, and v(rhi) just before the edge with the input near the tap sits
  that much higher.
- The resolve bench's 3 mV from the tap is 2.83 mV from the rising balance point of the nominal
  slice. The 3 mV resolve time from the balance point, 0.514 ns, is within 1 ps of the resolve
  bench's 0.515 ns. A slice whose own offset took 2.5 mV of the 3 mV, three times the clocked
  sigma of 0.83 mV at slow_cold (doc/clocked_offset.md), would see about 0.33 mV and resolve
  near 0.56 ns by the table below.

## Resolve time against overdrive

Times in ns from the ck edge. The slope is the growth of the resolve time per e-fold of
overdrive from the row above, in ps.

| Overdrive | Rising resolve | Slope | Rising master | Falling resolve | Slope | Falling master |
|---|---|---|---|---|---|---|
| 3 mV | 0.514 | | 0.094 | 0.477 | | 0.094 |
| 1 mV | 0.534 | 18 | 0.119 | 0.492 | 13 | 0.120 |
| 300 uV | 0.563 | 25 | 0.154 | 0.513 | 18 | 0.156 |
| 100 uV | 0.599 | 32 | 0.192 | 0.537 | 22 | 0.194 |
| 30 uV | 0.651 | 43 | 0.236 | 0.568 | 26 | 0.239 |
| 10 uV | 0.706 | 50 | 0.277 | 0.600 | 29 | 0.280 |
| 3 uV | 0.761 | 47 | 0.321 | 0.639 | 33 | 0.324 |
| 1 uV | 0.806 | 41 | 0.359 | 0.677 | 35 | 0.363 |
| 300 nV | 0.850 | 36 | 0.399 | 0.720 | 35 | 0.402 |

- The master is the same in both directions to 4 ps. Its time grows by 23 ps per e-fold from 3
  mV to 1 mV, where it decides about 0.1 ns after the edge, and by 33 to 38 ps per e-fold from
  100 uV down.
- The slave and the converter take 0.41 to 0.45 ns from the master's 60 mV to a rising q, the
  most when the master decides late. They take 0.38 ns to a falling q at 3 mV and 0.31 ns at
  1 uV.
  So the resolve time grows faster than the master's rising and slower falling.
- Down to 300 nV the master decides by 0.40 ns, ahead of the falling clock edge near 0.5 ns
  that returns it to tracking, and q follows by 0.85 ns.

## Regeneration time constant

We take the straight part as the five overdrives from 30 uV to 300 nV and fit the time against
ln(1/overdrive) there.

| Fit | Rising (ps) | Worst residual (ps) | Falling (ps) | Worst residual (ps) |
|---|---|---|---|---|
| master (v(mp) - v(mn) at 60 mV) | 35.4 | 2.0 | 35.6 | 2.2 |
| resolve (q at 90% or 10% of vdd_d) | 43.3 | 5.8 | 33.0 | 2.6 |

- The master latch regenerates with a time constant of 35.5 ps at slow_cold. The sizing table
  of an isolated cross-coupled pair (sizing/latch_delay.py, 4 a side, 450 to 600 ohm, 0.2 to
  0.3 mA, 20 fF a node) puts it near 23 ps, which the slice reaches only in the first 0.1 ns
  after the edge. The master's nodes carry more than 20 fF, with the 16 fF wire estimate, the
  track pair's eight collectors, the slave's bases and the neutralising cmim.
- The resolve time is not a straight line in ln(1/overdrive) anywhere in the sweep. Its rising
  slope peaks at 50 ps between 30 and 10 uV, so a single time constant from the resolve time
  depends on the range fitted. The capture rates below therefore read the measured curve.

## Numerical checks

| Decision | Run | Balance point less the tap (mV) | 10 uV (ns) | 300 nV (ns) |
|---|---|---|---|---|
| rising | 5 ps, reltol 1e-4 | +0.169418 | 0.7055 | 0.8500 |
| rising | 5 ps, reltol 1e-6 | +0.169407 | 0.7082 | 0.8512 |
| rising | 2 ps, reltol 1e-4 | +0.169407 | 0.7083 | 0.8526 |
| falling | 5 ps, reltol 1e-4 | -0.030842 | 0.6002 | 0.7196 |
| falling | 5 ps, reltol 1e-6 | -0.030991 | 0.6011 | 0.7216 |
| falling | 2 ps, reltol 1e-4 | -0.031014 | 0.6016 | 0.7228 |

- The falling balance point moves by 149 nV with the tolerance and by 172 nV with the step,
  half of the smallest overdrive. An earlier version of the deck reused the sweep's balance
  point for the checks, and its 300 nV falling point then read 28 ps longer at reltol 1e-6
  and 37 ps longer at 2 ps. So each check now finds its own balance point, within 2.9 uV of the
  sweep's and to the same 11.4 nV.
- From their own balance points the checks agree with the sweep to 1.0 to 3.2 ps, with the
  sweep always the shorter. The slope from 10 uV to 300 nV changes by less than 1 ps per e-fold,
  so the time constants stand. The shift would widen the capture windows below by up to 10%.

## Undecided comparisons at the demux capture

A comparison counts as undecided when q has not reached 90% of vdd_d (10% falling) at the
capture instant, as the resolve row counts a decision. A flop's threshold near mid-rail would
take a little less. The window is the overdrive whose resolve time equals the capture instant,
read from the measured curve in ln(overdrive) and carried past 300 nV with the fitted slope.
With the input spread evenly over an LSB (12.5 mV), the chance that the one slice whose
threshold lies nearest the input is undecided is twice the window over the LSB. At 1 GS/s the
rate is 10^9 times that chance. We take the wider window of the two directions.

The demux flops capture on clk_half edges. The adc bench prints port_setup_ns, the least time
from a slice output change to the next clk_half edge at the encoder port, and the plan's design
review (case R22) gives port margins of 0.31 to 0.35 ns. We take the capture instant as the
slower 3 mV decision (0.514 ns, rising) plus 0.31 ns, which is 0.824 ns after the edge. The
flops themselves clock later than the port behind the encoder's clock tree, so this is an
estimate until the encoder's flow lands. The table also gives capture instants of 0.6, 0.7 and
0.8 ns.

| Capture after the edge (ns) | Rising window (uV) | Falling window (uV) | Undecided comparisons a second | Mean time between |
|---|---|---|---|---|
| 0.824 (3 mV decision plus 0.31 ns) | 0.617 | 0.013 (carried) | 9.9e4 | 10 us |
| 0.6 | 97.9 | 10.1 | 1.6e7 | 64 ns |
| 0.7 | 11.2 | 0.52 | 1.8e6 | 0.56 us |
| 0.8 | 1.16 | 0.026 (carried) | 1.9e5 | 5.4 us |

- The rising decision sets every rate, since its converter is the slower.
- At the port capture about one conversion in 10,000 has an undecided comparison, so at 1 GS/s
  an undecided bit is a frequent event and not a rare one. What matters is what it costs.

## What one undecided bit does

The undecided slice is the one whose threshold lies within a microvolt of the input. The
slices below it hold ones and the slices above it zeros, since their thresholds are an LSB or
more away. The bubble correction (rtl/encoder_bubble.sv) votes each bit with its two neighbours.

- The undecided bit x sits between a one below and a zero above, so its vote is maj(1, x, 0) = x
  and it passes through as captured. The neighbours' votes are maj(1, 1, x) = 1 and
  maj(x, 0, 0) = 0, which x cannot change.
- The corrected word is a thermometer code whichever way x was captured, and the Gray encoder
  feeds each tap to exactly one Gray bit. The code is one of the two codes on either side of
  that threshold. Either amounts to moving the threshold by the window, a microvolt or less,
  which is far inside the slice's offset.
- The vote does not clean a bit that the demux flop itself captured at a mid level. The even
  word has a full clk_half period and the odd word half a period in the retiming flops before
  the vote, and the flops' own resolution is not covered by this bench.

## At tt and fast_hot

From `signoff sim signoff/flash_adc.toml metastability --corner tt` and the same with `--corner
fast_hot`, on the schematic. The port capture is again the slower 3 mV decision plus 0.31 ns.

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| Balance point less the tap, rising (mV) | +0.169 | +0.199 | +0.258 |
| Balance point less the tap, falling (mV) | -0.031 | -0.067 | -0.114 |
| 3 mV resolve time, rising (ns) | 0.514 | 0.388 | 0.336 |
| 3 mV resolve time, falling (ns) | 0.477 | 0.417 | 0.412 |
| Master time constant, rising and falling (ps) | 35.4, 35.6 | 39.0, 39.1 | 46.9, 47.1 |
| Resolve fit, rising and falling (ps) | 43.3, 33.0 | 44.4, 36.6 | 44.7, 48.6 |
| Port capture after the edge (ns) | 0.824 | 0.728 | 0.722 |
| Undecided comparisons a second at the port capture | 9.9e4 | 4.6e4 | 2.4e5 |
| Mean time between | 10 us | 22 us | 4.2 us |

- The master's time constant grows with temperature, as the pair's gm for its current falls
  with the thermal voltage.
- At fast_hot the master is still below 60 mV when the clock falls for 1 uV and less, and the
  slave decides. Its fit there takes 30, 10 and 3 uV.
- fast_hot, not slow_cold, gives the most undecided comparisons at the port capture. Its
  slower 3 mV decision is as quick as at tt, so the port capture comes as early, while its
  latch regenerates the slowest. The falling decision sets its rate (1.48 uV window).
- The checks at reltol 1e-6 and 2 ps moved the balance points by at most 0.40 uV and the
  resolve times by 1.1 to 3.2 ps at both corners, the sweep again the shorter.
