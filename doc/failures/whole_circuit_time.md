# Whole-circuit transient over its time budget

The plan expected about 25 minutes of CPU a corner for the whole-circuit transient. One slice
for 10 ns at slow_cold took 13.4 s, which scaled to about 55 minutes before any saving. In the
first full run of CI the main run at tt and fast_hot had used over 60 minutes of CPU each when
the bench's 70-minute limit stopped it, so the adc rows got no figure.

KLU was the first remedy, but with reltol=1e-4 it fails the operating point, and reltol=1e-3
stops the transient with a timestep too small at the clock tree's input pair. The bench now
runs with the sparse solver, a 20 ps largest step and a 100-minute limit. The next steps are to
find where the time points go (clock edges, the encoder's bridges or the slice outputs) and to
trim them without loosening the tolerances.
