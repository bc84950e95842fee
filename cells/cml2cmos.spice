.subckt cml2cmos inp inn vbn vcc vdd_d gnd out

* LEVEL SHIFT
* The low level of op follows the pair's tail node ft. With the followers' bases on the slave's
* outputs, ft sat about 0.45 V higher at fast_hot than at slow_cold, and at fast_hot op stayed
* near the first inverter's threshold. The sense device below draws current through the base
* resistors until ft comes down to about 0.25 V, so the bases drop by 0.4 V at fast_hot and by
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
* wide, so it takes up to 25 uA with ft near 0.25 V at fast_hot and is off at slow_cold
xmsense sink ft enable gnd sg13_lv_nmos w=40u l=0.13u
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

* DIFFERENTIAL TO SINGLE ENDED
* 6u/0.13u at 75 uA sits near weak inversion, so 0.15 V of input switches it fully
xmdn on fp ft gnd sg13_lv_nmos w=6u l=0.13u
xmdp op fn ft gnd sg13_lv_nmos w=6u l=0.13u
* four bias units, since op slews with this current alone; with three the resolve bench took
* 0.501 ns at ss with fast passives
xmdt ft vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=4
* mirror load on the digital supply
xmln on on vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u
xmlp op on vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u

* OUTPUT BUFFER
* two inverters tapered by three; the last one drives 50 fF of encoder input and wiring
xmi1n x op gnd gnd sg13_lv_nmos w=2u l=0.13u
xmi1p x op vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u
xmi2n out x gnd gnd sg13_lv_nmos w=6u l=0.13u
xmi2p out x vdd_d vdd_d sg13_lv_pmos w=12u l=0.13u

* WIRE LOADS
* 5 fF on each inner node until the layout is extracted
cwbase_p base_p gnd 5f
cwbase_n base_n gnd 5f
cwfp fp gnd 5f
cwfn fn gnd 5f
cwon on gnd 5f
cwop op gnd 5f
cwx x gnd 5f
cwft ft gnd 5f

.ends cml2cmos
