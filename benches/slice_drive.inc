* SUPPLIES AND BIAS
* Every source ramps up in the first nanosecond and the bias settles before the first test edge,
* since the operating point of the slice with the clock tree fails at some corners.
vcc vcc 0 pwl(0 0 1n {vdd})
vdd vdd_d 0 pwl(0 0 1n {vdd_d})
ibias 0 ibias pwl(0 0 1n 50u)
xbias ibias vbn0 vbn1 vbn2 vbn3 vbn_clock vcc 0 bias
* The slice at tap 16 is in group 1, as in the core. The tails of the group's other seven
* slices, 23 units each, load its diode as in the core.
vgroup_drain group_drain 0 pwl(0 0 1n 0.5)
xgroup_tails group_drain vbn1 0 0 sg13_hv_nmos w=20u l=0.5u ng=4 m=161

* LADDER
* the rest of the ladder and the 2 ohm reference sources, slice at tap 16
vrb vrb 0 pwl(0 0 1n 1.2)
rbot vrb rlo 77
vrt vrt 0 pwl(0 0 1n 1.6)
rtop rhi vrt 82

* CLOCK
* The clock starts at 15 ns, when the bias is up, since an edge while the tails came up stalled
* a preamp device's self-heating at tt (timestep too small).
* Branch 1 of the clock tree, its inputs driven as the tree's input buffer drives them: 90 mV
* below vcc, 0.2 V of swing a side, through the buffer's 430 ohm loads. It drives the slice and
* the steering gates of seven more.
.param lag=0.4n
vclock_p clock_p_pulse 0 pulse({vdd-0.29} {vdd-0.09} {15.485n-lag} 30p 30p 0.47n 1n)
vclock_n clock_n_pulse 0 pulse({vdd-0.09} {vdd-0.29} {15.485n-lag} 30p 30p 0.47n 1n)
vclock_p_start clock_p_source clock_p_pulse pwl(0 {0.29-vdd} 1n 0)
vclock_n_start clock_n_source clock_n_pulse pwl(0 {0.09-vdd} 1n 0)
rclock_p clock_p_source clock_p 430
rclock_n clock_n_source clock_n 430
cclock_p clock_p 0 40f
cclock_n clock_n 0 40f
xbranch clock_p clock_n ck1 ckb1 vbn_clock vcc vdd_d 0 clock_branch
vload_source load_source 0 pwl(0 0 1n 0.35)
vload_drain load_drain 0 pwl(0 0 1n 1.0)
xg1a load_drain ck1 load_source 0 sg13_lv_nmos w=4u l=0.13u m=7
xg1b load_drain ck1 load_source 0 sg13_lv_nmos w=2u l=0.13u m=7
xg1c load_drain ckb1 load_source 0 sg13_lv_nmos w=4u l=0.13u m=7
xg1d load_drain ckb1 load_source 0 sg13_lv_nmos w=2u l=0.13u m=7
* clock lines, 40 um a slice
cwck1 ck1 0 40f
cwckb1 ckb1 0 40f
