# Track-mode offset over budget at fast_hot

`make track-offsets` gave a track-mode offset sigma of 0.98 mV at typical, 0.80 mV at
slow_cold and 1.23 mV at fast_hot over 310 slices each, on the schematic
(doc/track_offsets.md). The plan's
budget is 1.1 mV at 85 C, with the cross-coupled pair still to add.

The negative feedback of the common resistors lowers the preamp's gain below the plan's 3.4.
The resolve bench at slow_cold shows 8.6 mV across the preamp outputs for a 3 mV input, a
gain of 2.9, and it is lower at 85 C, so the master track pair's own mismatch counts for more
than the plan allowed.
The offset_sigma row at typical is not at risk. The DNL and INL rows at fast_hot are, and they
are judged on the model, which is not built yet. This stays open until the model lands.
