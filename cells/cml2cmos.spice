.subckt cml2cmos inp inn vbn vcc vdd_d gnd out

* LEVEL SHIFT
* The low level of op follows the pair's tail node ft. With the followers' bases on the slave's
* outputs, ft sat about 0.45 V higher at fast_hot than at slow_cold, and at fast_hot op stayed
* near the output inverter's threshold. The sense device below draws current through the base
* resistors until ft comes down to about 0.2 V, so the bases drop by 0.4 V at fast_hot and by
* next to nothing at slow_cold, where ft is lower already. The capacitors carry the edges past
* the resistors.
* 56 kohm, up to 12 uA a side for the drop at fast_hot. rhigh takes a fifth of rppd's area, and an
* rppd of this value put 10 fF on the slave's outputs and slowed the resolve bench by 30 ps.
xrshift_p inp base_p gnd rhigh w=0.5u l=19u
xrshift_n inn base_n gnd rhigh w=0.5u l=19u
* 0.3 pF, many times the base node, so a step passes at once and the slow rest is small
xcshift_p base_p inp cap_cmim w=14u l=14u
xcshift_n base_n inn cap_cmim w=14u l=14u
* Cascodes with their gates on vdd_d keep the sense device's drain below vdd_d. They are hv since
* their drains sit at the slave's levels near vcc, and 1u/0.5u carries at most 12 uA each.
xmsink_p base_p vdd_d sink gnd sg13_hv_nmos w=1u l=0.5u
xmsink_n base_n vdd_d sink gnd sg13_hv_nmos w=1u l=0.5u
* 80u holds ft near 0.2 V at fast_hot, where a 5u output NMOS on op's low level draws 2 uA, and
* is off at slow_cold
xmsense sink ft enable gnd sg13_lv_nmos w=80u l=0.13u
* The switch below holds the sinks off until vbn is up. At power-up the tail has no current
* yet and ft rises. Without the switch the sinks pulled the bases down by up to 1 V, and at
* slow_cold they were still 70 mV low 50 ns later. 4u keeps its drop small.
xmenable enable vbn gnd gnd sg13_lv_nmos w=4u l=0.13u

* FOLLOWERS
* Emitter followers drop the shifted levels by one VBE to the lv pair's gates.
xqfp vcc base_p fp gnd npn13G2 Nx=1
xqfn vcc base_n fn gnd npn13G2 Nx=1
* one bias unit each, 50 uA
xmfp fp vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=1
xmfn fn vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=1
* Until vbn is up, about 8 ns after vcc, the bias units carry nothing, and the followers' emitters
* rose to 1.19 V at slow_cold, 0.11 V above vdd_d on the pair's gates. A small sink on each, with
* its gate on vcc as in the slice's keep-alive, holds them a VBE below the bases from the start.
* 0.3u/10u, about 2 uA, hv for the gate on vcc
xmkeep_p fp vcc gnd gnd sg13_hv_nmos w=0.3u l=10u
xmkeep_n fn vcc gnd gnd sg13_hv_nmos w=0.3u l=10u

* DIFFERENTIAL TO SINGLE ENDED
* op falls when inp is above inn, and the output inverter makes q high.
* 12u in four fingers keeps ft at 0.07 to 0.11 V at slow_cold. 6u left it at 0.05 to 0.09 V and
* took 12 ps longer.
xmdn on fn ft gnd sg13_lv_nmos w=12u l=0.13u ng=4
xmdp op fp ft gnd sg13_lv_nmos w=12u l=0.13u ng=4
* five bias units. At slow_cold ft is that low, and each unit carries 35 to 39 uA of its 50 uA,
* 175 to 195 uA in all. op slews with this current alone. Six units took resolve_time to
* 0.403 ns but power at tt to 76.4 mW, over the 76 mW left beside the encoder.
xmdt ft vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=5
* mirror load on the digital supply, 1.7 times the diode's current into op
xmln on on vdd_d vdd_d sg13_lv_pmos w=3.5u l=0.13u
xmlp op on vdd_d vdd_d sg13_lv_pmos w=6u l=0.13u
* The resistor pulls the diode node up once its side turns off, so that the mirror lets go of op
* as op falls. About 20 kohm, rppd since rhigh's value doubles from fast_hot to slow_cold.
xrbleed vdd_d on gnd rppd w=0.5u l=38u

* OUTPUT
* One inverter on op drives 50 fF of encoder input and wiring. A second inverter cost more than
* the load it took off op.
xmon out op gnd gnd sg13_lv_nmos w=5u l=0.13u
xmop out op vdd_d vdd_d sg13_lv_pmos w=10u l=0.13u

* WIRE LOADS
* 5 fF on each inner node until the layout is extracted
cwbase_p base_p gnd 5f
cwbase_n base_n gnd 5f
cwsink sink gnd 5f
cwenable enable gnd 5f
cwfp fp gnd 5f
cwfn fn gnd 5f
cwft ft gnd 5f
cwon on gnd 5f
cwop op gnd 5f

.ends cml2cmos
