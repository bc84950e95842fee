.subckt ladder_top rlo rhi gnd

* 32nd segment, drawn as the slices' own so the top step matches
xrseg rlo rhi gnd rppd w=40u l=0.5u

.ends ladder_top
