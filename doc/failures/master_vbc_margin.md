# Master cross-coupled pair at the VBC bound

With 600 ohm of master latch load the headroom bench at slow_cold found 0.1999 V of
base-collector forward bias on the master's cross-coupled pair of slice 1, against the 0.2 V
bound. The latch swing alone was 0.165 V with rppd at wcs. When the input moves against the
held decision, the preamp current moves to the other common resistor and adds about 60 mV to
the swing.

We cut the latch's own load to 373 ohm (520 ohm with the common resistor), so the held swing
is about 0.13 V. The regeneration gain gm R stays near 2.5.
