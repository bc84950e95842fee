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

Not fixed yet. The tail is still the hv unit on vbn, and tail_vds_min_v_cml2cmos tracks it at
each run of the headroom bench. The group takes its tails by name and by the mirror rule, so
an lv tail mirrored from a local lv diode is measured without a change of the script.

Figures from `signoff sim signoff/flash_adc.toml headroom --corner slow_cold` and
`--corner fast_hot`, on the schematic with estimated wire loads.
