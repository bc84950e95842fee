# Slave VBC over 0.2 V with fast devices and slow passives

At the crossing of ff devices at 1.89 V and 85 C with wcs resistors and capacitors (doc/crossings.md)
the headroom bench finds 0.214 V of VBC on the slave's cross-coupled device xs1.xqs3, over the
hbt_vbc row's 0.2 V. The slave's swing is its tail current times its 1 kohm loads, and the wcs
resistors are 10% higher. The swing also overshoots by 30 to 40 mV for about 100 ps after each
clock crossing, where both steering devices are half on, st falls and the tail's recovery
overshoots. At fast_hot, with bcs resistors, the same device reaches 0.177 V.

## Attempts

Each from `signoff sim signoff/crossings.toml headroom --corner fast_devices_slow_passives` on
a copy of the slice, schematic.

| Change | VBC at the crossing | Other effect |
|---|---|---|
| none | 0.214 V | |
| slave loads 0.9 kohm in place of 1 kohm | not run | resolve at slow devices and fast passives 0.505 ns, over the 0.5 ns row |
| slave steering devices 4u in place of 2u | 0.226 V | VBC at slow_cold 0.200 V |
| 0.1 pF cmim from st to ground | 0.207 V | |
| 0.3 pF cmim from st to ground | 0.197 V | VBC at slow_cold rose from 0.179 to 0.191 V, and the whole-circuit start at tt stopped with timestep too small in a slave device at 1.96 ns |

The slice keeps 1 kohm loads, 2u steering devices and no capacitor on st. The swing follows the
resistor corner because the tail current comes from the external 50 uA reference and not from
a current set by the same rppd. A tail current that tracks the load resistors, or a slave swing
held by a clamp, would hold VBC at every resistor corner. Neither was run. The case stands in
signoff/pending.
