# Resolve time missed at slow_cold

The first cml2cmos drove its output inverter from a 50 uA mirror-loaded pair and used a
0.5u/1u and a 1.5u/3u inverter. The resolve bench at slow_cold gave 0.59 ns against the
0.5 ns row. The master and the slave had resolved 80 ps after the clock edge; the CMOS part
took the rest, because the pair's output slewed slowly into the first inverter and the last
inverter was too weak for the 50 fF load at 1.08 V.

We raised the pair's tail to three bias units (150 uA), widened the pair and the mirror, and
tapered the inverters by three (2u/4u, then 6u/12u). The same bench then gave 0.456 ns on
the schematic.
