.subckt bias ibias vbn0 vbn1 vbn2 vbn3 vbn_clock vcc gnd

* FIRST STEP
* The master and the step are tail units, mirrored up seven times. Their cascodes hold both
* drains at one voltage. Uncascoded, the step's drain sat at the PMOS diode's level, and
* channel-length modulation gave it about 5% too much current at tt and 10% at fast_hot.
xmaster master ibias gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=1            ; one tail unit at the bench's 50 uA
xmaster_cascode ibias cascode master gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=1 ; unit, same VGS as the step's cascode
xstep step ibias gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=7                 ; 350 uA, the first step of seven
xstep_cascode ptop cascode step gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=7      ; seven units at seven times the current
* 0.58 of vcc leaves the master 0.12 V of drain at slow_cold and 0.43 V at fast_hot. The bench
* current finds no path until vcc is up, so a bench that ramps vcc ramps ibias with it.
xcascode_top vcc cascode gnd rppd w=0.5u l=32u                              ; 40 to 53 uA through the pair
xcascode_bottom cascode gnd gnd rppd w=0.5u l=45u                           ; ratio 0.584 at every corner

* SECOND STEP
* The feeds sit here beside their diode, so the PMOS gate line stays short, and each sends its
* current down its own wire to its group.
xpdiode ptop ptop vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 m=7           ; 350 uA, 50 uA a unit as in the feeds
xfeed0 vbn0 ptop vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 m=12          ; 600 uA, 0.88 V of VSD left at slow_cold
xfeed1 vbn1 ptop vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 m=12          ; as xfeed0
xfeed2 vbn2 ptop vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 m=12          ; as xfeed0
xfeed3 vbn3 ptop vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 m=11          ; 550 uA for the diode of group 3
xfeed_clock vbn_clock ptop vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 m=6 ; 300 uA for the clock tree's diode

* GROUP DIODES
* These sit in this subcircuit but are drawn beside their groups, each with its cmim. Every
* group has about 14 tail units a diode unit, so all have a time constant near 1 ns.
xdiode0 vbn0 vbn0 gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=12          ; slices 1 to 8, 168 tail units, 1% current sigma
xdiode1 vbn1 vbn1 gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=12          ; slices 9 to 16, as xdiode0
xdiode2 vbn2 vbn2 gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=12          ; slices 17 to 24, as xdiode0
xdiode3 vbn3 vbn3 gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=11          ; slices 25 to 31, 147 tail units
xdiode_clock vbn_clock vbn_clock gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=6   ; clock tree, 76 tail units
* A larger cmim would lengthen the time constant, and with it the input memory.
xcap0 vbn0 gnd cap_cmim w=20u l=20u                                    ; 0.6 pF, a tenth of the group's gates
xcap1 vbn1 gnd cap_cmim w=20u l=20u                                    ; as xcap0
xcap2 vbn2 gnd cap_cmim w=20u l=20u                                    ; as xcap0
xcap3 vbn3 gnd cap_cmim w=20u l=20u                                    ; as xcap0
xcap_clock vbn_clock gnd cap_cmim w=20u l=20u                          ; as xcap0

* WIRE LOADS
* each line along its group and the feed's wire from here, about 1 mm
cw0 vbn0 gnd 150f
cw1 vbn1 gnd 150f
cw2 vbn2 gnd 150f
cw3 vbn3 gnd 150f
cw_clock vbn_clock gnd 150f

.ends bias
