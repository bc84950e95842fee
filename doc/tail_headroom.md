# Tail headroom by group

The headroom bench prints hv_tail_vds_min_v, the least VDS of any hv tail on the bias nets
vbn0, vbn and vbn_clock. That one figure names a single device. At slow_cold it named the
slave tail, down to 0.086 V for a moment at each clock crossing, and hid the converter's tail,
which sits below 0.2 V for the whole record. The post script now also prints the least VDS of
each group of tails, one figure a group, as tail_vds_min_v_NAME, over the same window as
hv_tail_vds_min_v (from 40 ns on). A comment line names the worst device and its time.

## Groups

The groups are given in the bench's post line in signoff/flash_adc.toml, so a changed cell
needs no change of the script.

| Group | Pattern | Tails in the headroom bench |
|---|---|---|
| preamp | xmpre | xs1.xmpre, xs31.xmpre |
| master | xmmas | xs1.xmmas, xs31.xmmas |
| slave | xmsla | xs1.xmsla, xs31.xmsla |
| cml2cmos | xmdt | xs1.xout.xmdt, xs31.xout.xmdt |
| followers | xmfp, xmfn | the four follower tails of the two converters |
| clock_tree | xclock.* | 21: the input buffer's tail, and in each of the four branches the CML tail, the two follower tails and the two converter tails |
| bias | xbias.* | xbias.xmaster, xbias.xstep |

A pattern with a dot is a glob on the whole flattened device name, so xclock.* is every device
below the clock tree. A pattern without a dot is a glob on the last path element, so xmpre is
the preamp tail of every slice. Every pattern must match a device.

Of the matched devices, the tails are the lv and hv NMOS with their source on ground and their
gate on a bias net (`--bias`) or a mirror node. A mirror node is the gate of an NMOS diode,
tied to its drain directly or through one cascode. Diodes and gates with their drain on ground
are left out. In the clock tree this keeps the tails on vbn_clock and leaves out the
inverters, the branch 3 dummy gates and the divider clock devices. In the bias block it keeps
the master and the first step, whose gate ibias is the node of a cascoded diode, and leaves
out the group diodes, whose VDS is their own VGS, the cascodes and the PMOS feeds. The same
rule holds for named devices, so an lv tail mirrored from a local lv diode counts, and a name
that points at a steering device or a diode fails.

A group that matches no device or has no tail, or whose tails have a node missing from the
waveforms, stops the script with an error.

## Results

The slice now has its latch biased through the track phase, 36, 12 and 8 devices a side, and the
converter with five tail units (doc/clocked_offset.md, doc/failures/cml2cmos_levels.md). From
`signoff sim signoff/flash_adc.toml headroom --corner slow_cold` and `--corner fast_hot` on that
slice, schematic with layout-like wire loads:

| Figure | slow_cold | fast_hot |
|---|---|---|
| tail_vds_min_v_preamp | 0.438 V | 0.580 V |
| tail_vds_min_v_master | **0.124 V** | 0.449 V |
| tail_vds_min_v_slave | **0.083 V** | 0.383 V |
| tail_vds_min_v_cml2cmos | **0.098 V** | **0.140 V** |
| tail_vds_min_v_followers | 0.689 V | 0.539 V |
| tail_vds_min_v_clock_tree | **0.118 V** | 0.523 V |
| tail_vds_min_v_bias | **0.130 V** | 0.347 V |

The table below and the notes after it are from the slice before, with 24, 8 and 4 devices a
side and the converter's four tail units.

From `signoff sim signoff/flash_adc.toml headroom --corner slow_cold` and `--corner fast_hot`,
on the schematic with estimated wire loads. The median is over the same window, read from the
same waveforms.

| Figure | slow_cold | Worst device, time | fast_hot | Worst device, time |
|---|---|---|---|---|
| tail_vds_min_v_preamp | 0.429 V | xs1.xmpre, 44.19 ns | 0.567 V | xs1.xmpre, 44.01 ns |
| tail_vds_min_v_master | **0.109 V** | xs31.xmmas, 58.54 ns | 0.424 V | xs31.xmmas, 58.36 ns |
| tail_vds_min_v_slave | **0.086 V** | xs31.xmsla, 58.54 ns | 0.386 V | xs31.xmsla, 76.36 ns |
| tail_vds_min_v_cml2cmos | **0.087 V** | xs31.xout.xmdt, 40.79 ns | **0.170 V** | xs1.xout.xmdt, 42.60 ns |
| tail_vds_min_v_followers | 0.689 V | xs31.xout.xmfp, 40.66 ns | 0.606 V | xs31.xout.xmfn, 63.46 ns |
| tail_vds_min_v_clock_tree | **0.118 V** | xclock.xbranch0.xconvert_ckb.xm_tail, 40.43 ns | 0.523 V | xclock.xbranch0.xconvert_ck.xm_tail, 40.92 ns |
| tail_vds_min_v_bias | **0.130 V** | xbias.xstep, 40.52 ns | 0.347 V | xbias.xmaster, 40.35 ns |
| hv_tail_vds_min_v | 0.086 V | xs31.xmsla, 58.54 ns | 0.170 V | xs1.xout.xmdt, 42.60 ns |

The figures in bold are under the 0.2 V that the plan keeps for a tail's VDS(sat).

- The converter's tail is under 0.2 V for the whole window at slow_cold, with a median of
  0.163 V in slice 1 and 0.109 V in slice 31. At fast_hot its median is 0.22 V and it falls to
  0.170 V while op is low (doc/failures/cml2cmos_tail.md).
- The master and slave tails dip at the clock crossings and sit near 0.28 and 0.24 V
  otherwise at slow_cold (doc/failures/slave_tail_crossing.md).
- The clock converters' tails sit at a median of 0.205 V at slow_cold and dip to 0.118 V, all
  eight alike. The size reason of the converters' input pair in cells/clock_tree.spice already
  gives 0.11 V at slow_cold.
- The master and the first step of the bias block sit at 0.13 V at slow_cold for the whole
  window, as their cascode divider is set. The cascodes hold both drains at one voltage, and
  the bias block's operating point gave 49.6 uA a unit at slow_cold against the bench's 50 uA
  (doc/failures/bias_first_step.md).
