.subckt slice vin rlo rhi ck ckb vbn vcc vdd_d gnd q

* LADDER SEGMENT
* 5 ohm keeps the tap movement from the preamp's switched emitter junctions near 3 mV
xrseg rlo rhi gnd rppd w=40u l=0.5u

* PREAMP
* 36 separate Nx=1 devices a side, since the kit draws one 10% area mismatch per instance
* and copies made with m share it; 0.74 mV at 85 C. More devices load pp and pn and slow their
* recovery from a full-scale decision, which showed as held hysteresis at slow_cold (1.5 mV with
* 48 a side, doc/clocked_offset.md). 5.6 uA each.
xqa1 pn vin pe gnd npn13G2 Nx=1
xqa2 pn vin pe gnd npn13G2 Nx=1
xqa3 pn vin pe gnd npn13G2 Nx=1
xqa4 pn vin pe gnd npn13G2 Nx=1
xqa5 pn vin pe gnd npn13G2 Nx=1
xqa6 pn vin pe gnd npn13G2 Nx=1
xqa7 pn vin pe gnd npn13G2 Nx=1
xqa8 pn vin pe gnd npn13G2 Nx=1
xqa9 pn vin pe gnd npn13G2 Nx=1
xqa10 pn vin pe gnd npn13G2 Nx=1
xqa11 pn vin pe gnd npn13G2 Nx=1
xqa12 pn vin pe gnd npn13G2 Nx=1
xqa13 pn vin pe gnd npn13G2 Nx=1
xqa14 pn vin pe gnd npn13G2 Nx=1
xqa15 pn vin pe gnd npn13G2 Nx=1
xqa16 pn vin pe gnd npn13G2 Nx=1
xqa17 pn vin pe gnd npn13G2 Nx=1
xqa18 pn vin pe gnd npn13G2 Nx=1
xqa19 pn vin pe gnd npn13G2 Nx=1
xqa20 pn vin pe gnd npn13G2 Nx=1
xqa21 pn vin pe gnd npn13G2 Nx=1
xqa22 pn vin pe gnd npn13G2 Nx=1
xqa23 pn vin pe gnd npn13G2 Nx=1
xqa24 pn vin pe gnd npn13G2 Nx=1
xqa25 pn vin pe gnd npn13G2 Nx=1
xqa26 pn vin pe gnd npn13G2 Nx=1
xqa27 pn vin pe gnd npn13G2 Nx=1
xqa28 pn vin pe gnd npn13G2 Nx=1
xqa29 pn vin pe gnd npn13G2 Nx=1
xqa30 pn vin pe gnd npn13G2 Nx=1
xqa31 pn vin pe gnd npn13G2 Nx=1
xqa32 pn vin pe gnd npn13G2 Nx=1
xqa33 pn vin pe gnd npn13G2 Nx=1
xqa34 pn vin pe gnd npn13G2 Nx=1
xqa35 pn vin pe gnd npn13G2 Nx=1
xqa36 pn vin pe gnd npn13G2 Nx=1
xqb1 pp rhi pe gnd npn13G2 Nx=1
xqb2 pp rhi pe gnd npn13G2 Nx=1
xqb3 pp rhi pe gnd npn13G2 Nx=1
xqb4 pp rhi pe gnd npn13G2 Nx=1
xqb5 pp rhi pe gnd npn13G2 Nx=1
xqb6 pp rhi pe gnd npn13G2 Nx=1
xqb7 pp rhi pe gnd npn13G2 Nx=1
xqb8 pp rhi pe gnd npn13G2 Nx=1
xqb9 pp rhi pe gnd npn13G2 Nx=1
xqb10 pp rhi pe gnd npn13G2 Nx=1
xqb11 pp rhi pe gnd npn13G2 Nx=1
xqb12 pp rhi pe gnd npn13G2 Nx=1
xqb13 pp rhi pe gnd npn13G2 Nx=1
xqb14 pp rhi pe gnd npn13G2 Nx=1
xqb15 pp rhi pe gnd npn13G2 Nx=1
xqb16 pp rhi pe gnd npn13G2 Nx=1
xqb17 pp rhi pe gnd npn13G2 Nx=1
xqb18 pp rhi pe gnd npn13G2 Nx=1
xqb19 pp rhi pe gnd npn13G2 Nx=1
xqb20 pp rhi pe gnd npn13G2 Nx=1
xqb21 pp rhi pe gnd npn13G2 Nx=1
xqb22 pp rhi pe gnd npn13G2 Nx=1
xqb23 pp rhi pe gnd npn13G2 Nx=1
xqb24 pp rhi pe gnd npn13G2 Nx=1
xqb25 pp rhi pe gnd npn13G2 Nx=1
xqb26 pp rhi pe gnd npn13G2 Nx=1
xqb27 pp rhi pe gnd npn13G2 Nx=1
xqb28 pp rhi pe gnd npn13G2 Nx=1
xqb29 pp rhi pe gnd npn13G2 Nx=1
xqb30 pp rhi pe gnd npn13G2 Nx=1
xqb31 pp rhi pe gnd npn13G2 Nx=1
xqb32 pp rhi pe gnd npn13G2 Nx=1
xqb33 pp rhi pe gnd npn13G2 Nx=1
xqb34 pp rhi pe gnd npn13G2 Nx=1
xqb35 pp rhi pe gnd npn13G2 Nx=1
xqb36 pp rhi pe gnd npn13G2 Nx=1
* tail 0.4 mA, eight bias units; 2.4 uA/um sits at a VDS(sat) near 0.15 V in the gm/ID table
xmpre pe vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=8

* own loads, 510 ohm, with the common resistor 570 ohm for a gain near 3.4 at 85 C; 4u wide
* for a pair mismatch near 0.55%, since a load mismatch enters the input as its share of VT
xr1 cp pp gnd rppd w=4u l=7.59u
xr2 cn pn gnd rppd w=4u l=7.59u

* COMMON RESISTORS
* Shared by the preamp and the master latch. A full-scale input puts the whole preamp current
* through one of them, which offsets the latch against the right decision, so 60 ohm keeps
* that offset near 26 mV against the 130 mV that the track pair delivers.
xr3 vcc cp gnd rppd w=4u l=0.66u
xr4 vcc cn gnd rppd w=4u l=0.66u

* MASTER LATCH
* The track device on pp has its collector on mn, which hangs from cp, so the latch
* current feeds back negatively into the preamp node that drives it.
* track pair, 12 separate devices a side for 0.38 mV over the preamp gain at fast_hot, 8 uA each
xqt1 mn pp te gnd npn13G2 Nx=1
xqt2 mn pp te gnd npn13G2 Nx=1
xqt3 mn pp te gnd npn13G2 Nx=1
xqt4 mn pp te gnd npn13G2 Nx=1
xqt5 mn pp te gnd npn13G2 Nx=1
xqt6 mn pp te gnd npn13G2 Nx=1
xqt7 mn pp te gnd npn13G2 Nx=1
xqt8 mn pp te gnd npn13G2 Nx=1
xqt9 mn pp te gnd npn13G2 Nx=1
xqt10 mn pp te gnd npn13G2 Nx=1
xqt11 mn pp te gnd npn13G2 Nx=1
xqt12 mn pp te gnd npn13G2 Nx=1
xqu1 mp pn te gnd npn13G2 Nx=1
xqu2 mp pn te gnd npn13G2 Nx=1
xqu3 mp pn te gnd npn13G2 Nx=1
xqu4 mp pn te gnd npn13G2 Nx=1
xqu5 mp pn te gnd npn13G2 Nx=1
xqu6 mp pn te gnd npn13G2 Nx=1
xqu7 mp pn te gnd npn13G2 Nx=1
xqu8 mp pn te gnd npn13G2 Nx=1
xqu9 mp pn te gnd npn13G2 Nx=1
xqu10 mp pn te gnd npn13G2 Nx=1
xqu11 mp pn te gnd npn13G2 Nx=1
xqu12 mp pn te gnd npn13G2 Nx=1
* cross-coupled pair, 8 a side for 0.53 mV at fast_hot, 16 uA each when latched. Each device
* also loads mp and mn, which slows the master's recovery in track.
xqx1 mn mp le gnd npn13G2 Nx=1
xqx2 mn mp le gnd npn13G2 Nx=1
xqx3 mn mp le gnd npn13G2 Nx=1
xqx4 mn mp le gnd npn13G2 Nx=1
xqx5 mn mp le gnd npn13G2 Nx=1
xqx6 mn mp le gnd npn13G2 Nx=1
xqx7 mn mp le gnd npn13G2 Nx=1
xqx8 mn mp le gnd npn13G2 Nx=1
xqy1 mp mn le gnd npn13G2 Nx=1
xqy2 mp mn le gnd npn13G2 Nx=1
xqy3 mp mn le gnd npn13G2 Nx=1
xqy4 mp mn le gnd npn13G2 Nx=1
xqy5 mp mn le gnd npn13G2 Nx=1
xqy6 mp mn le gnd npn13G2 Nx=1
xqy7 mp mn le gnd npn13G2 Nx=1
xqy8 mp mn le gnd npn13G2 Nx=1
* latch loads to the common nodes, 520 ohm in all for a 0.13 V swing, which leaves room for
* the preamp current that an opposite input pushes through the common resistor while latched;
* 4u wide like the preamp loads
xr5 cn mp gnd rppd w=4u l=6.86u
xr6 cp mn gnd rppd w=4u l=6.86u
* clock steering, lv, switched rail to rail; 4u keeps the source above 0.2 V at slow_cold
xmtrk te ckb mt gnd sg13_lv_nmos w=4u l=0.13u
xmlat le ck mt gnd sg13_lv_nmos w=4u l=0.13u
* tail 0.2 mA, four bias units
xmmas mt vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=4

* LATCH BIAS
* A resistor on le keeps the cross-coupled pair conducting through the track phase, about
* 28 uA a side at tt. The pair is then already on at the sampling edge and takes over before
* the master's signal decays, and its positive feedback raises the master's gain in track. With
* le idle at the keep-alive level the master held about twice the input when the latch engaged
* at fast_hot, and the cross-coupled pair's mismatch set most of the offset. The current
* follows le, which sits higher at fast_hot, where the latch needs it most, than at slow_cold,
* where the feedback slows the master's recovery most (doc/clocked_offset.md).
* 0.5u/35u, 18 kohm, 73 uA at fast_hot, 57 uA at tt and 44 uA at slow_cold
xrlatch_keep le gnd gnd rppd w=0.5u l=35u
* ck's rising edge lifted le through the latch steering device's overlap by about 0.13 V before
* the latch engaged. A cmim from le to ckb takes that charge back as ckb falls. 4 fF
xclatch le ckb cap_cmim w=1.6u l=1.6u

* SLAVE LATCH
* own loads, 1 kohm at 0.15 mA for a 0.15 V swing; the track pair is the master's only load
xqs1 sn mp se gnd npn13G2 Nx=1
xqs2 sp mn se gnd npn13G2 Nx=1
xqs3 sn sp sl gnd npn13G2 Nx=1
xqs4 sp sn sl gnd npn13G2 Nx=1
xr7 vcc sp gnd rppd w=1u l=3.6u
xr8 vcc sn gnd rppd w=1u l=3.6u
xmstr se ck st gnd sg13_lv_nmos w=2u l=0.13u
xmslt sl ckb st gnd sg13_lv_nmos w=2u l=0.13u
* tail 0.15 mA, three bias units
xmsla st vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=3

* KEEP-ALIVE
* The emitters of the pair that its steering device has turned off float up to the bases with
* no current, which put 1.53 V on the off device's drain at fast_hot, and 1.76 V at the first
* edges after power-up. A 2 uA sink on each of the four emitter nodes holds them a VBE below the
* bases. The gates sit on vcc rather than vbn, so the sinks work before the bias is up.
* The long sink alone pumped its channel charge into the emitter node as vcc rose and left it
* at 1.84 V, so a short cascode with little gate area sits between them.
* sinks 0.3u/10u, 1.7 to 2.4 uA over the corners, hv for the gate on vcc
xmkeep_track keep_track vcc gnd gnd sg13_hv_nmos w=0.3u l=10u
xmkeep_latch keep_latch vcc gnd gnd sg13_hv_nmos w=0.3u l=10u
xmkeep_slave_track keep_slave_track vcc gnd gnd sg13_hv_nmos w=0.3u l=10u
xmkeep_slave_latch keep_slave_latch vcc gnd gnd sg13_hv_nmos w=0.3u l=10u
* cascodes, least hv size
xmkeep_track_cascode te vcc keep_track gnd sg13_hv_nmos w=0.3u l=0.45u
xmkeep_latch_cascode le vcc keep_latch gnd sg13_hv_nmos w=0.3u l=0.45u
xmkeep_slave_track_cascode se vcc keep_slave_track gnd sg13_hv_nmos w=0.3u l=0.45u
xmkeep_slave_latch_cascode sl vcc keep_slave_latch gnd sg13_hv_nmos w=0.3u l=0.45u

* NEUTRALISATION
* The slave's track pair turns on at the sampling edge while it still holds the last decision,
* and its collapse couples into the master through each track device's base-collector
* capacitance. A capacitor from each master node to the opposite slave collector carries the
* same charge with the other sign.
* 4 fF, centred on the held hysteresis of the three corners (doc/neutraliser_window.md)
xcnp mp sp cap_cmim w=1.6u l=1.6u
xcnn mn sn cap_cmim w=1.6u l=1.6u

* OUTPUT
xout sp sn vbn vcc vdd_d gnd q cml2cmos

* WIRE LOADS
* Estimates for a 40 um tall slice until the layout is extracted. The master and slave nodes
* carry 10 and 8 fF more than their own wiring needs, so that the drawn slice keeps its room.
cwpp pp gnd 8f
cwpn pn gnd 8f
cwmp mp gnd 16f
cwmn mn gnd 16f
cwsp sp gnd 13f
cwsn sn gnd 13f
cwpe pe gnd 5f

.ends slice
