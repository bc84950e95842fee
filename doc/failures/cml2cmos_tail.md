# Converter tail under 0.2 V at slow_cold

The headroom bench's group figures (doc/tail_headroom.md) put the converter's tail xmdt at
0.087 V of VDS at slow_cold, and under 0.2 V for the whole window from 40 ns, with a median of
0.163 V in slice 1 and 0.109 V in slice 31. The one worst figure hv_tail_vds_min_v had named
only the slave tail, 0.086 V for a moment at each clock crossing. At fast_hot the converter's
tail falls to 0.170 V while op is low.

## Cause

The tail node ft sits one lv VGS below the pair's high gate, which is one VBE below the slave's
high output. At slow_cold both drops are at their largest. In slice 31 the high gate sits near
0.86 V and the on device takes about 0.75 V of VGS for the four-unit tail, which leaves ft
near 0.1 V. The sense loop that pulls the bases down where ft rises is off at slow_cold, by
design, so nothing raises ft there. op's low level sits on ft, which is the 0.120 V op_low_v
of the cml2cmos bench at slow_cold (doc/failures/cml2cmos_levels.md).

## Fix

Not fixed at its cause. The tail node sits one lv VGS below the pair's high gate, which sits one
VBE below the slave, so it cannot rise at slow_cold without a pair about three times wider,
whose gates then slow the followers. The converter now has five tail units, sized for the 35 to
39 uA that each carries at that VDS, 175 to 195 uA in all, and its delay figures include that
(cml2cmos_levels.md). The headroom bench's converter group gives 0.089 V at slow_cold and
0.140 V at fast_hot, and hv_tail_headroom in signoff/pending names it.

Figures from `signoff sim signoff/flash_adc.toml headroom --corner slow_cold` and
`--corner fast_hot`, on the schematic with layout-like wire loads.
