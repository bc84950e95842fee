# Clocked offset over budget at fast_hot

`make offset-corners` gave a clocked offset sigma of 1.75 mV at fast_hot (30 samples, schematic),
against the plan's 1.1 mV at 85 C. The offset_sigma row at tt holds with 1.08 mV.

The breakdown in doc/clocked_offset.md puts 1.15 mV on the cross-coupled pair and 0.68 mV on
the latch loads r5/r6, where the plan allowed 0.35 mV for both. At the decision the master
holds only about twice the input, less than the preamp gain of 2.7, so these terms are divided
by about two on their way to the input. The preamp
loads r1/r2 add 0.64 mV that the plan did not budget, and with the preamp and track pairs they
already give 1.21 mV.

Not fixed. A cross-coupled pair of 16 devices a side gave 1.39 mV over two draws (47
samples) and 0.498 ns of resolve time at slow_cold against the 0.5 ns row. With the track pair
at 16 a side and r1/r2 and r5/r6 at four times their area as well, it gave 1.24 mV (48
samples) and 0.512 ns, which misses the resolve row. The preamp pair alone takes 0.96 mV of
the 1.1 mV.
