.subckt reference iref vcc vdd_d gnd
xmaster master iref gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4
xcascode iref cascode master gnd sg13_hv_nmos w=20u l=0.5u ng=4
xstep step iref gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=7
xstep_cascode ptop cascode step gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=7
xrtop vcc cascode gnd rppd w=0.5u l=32u
xrbottom cascode gnd gnd rppd w=0.5u l=45u
xpdiode ptop ptop vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 m=7
xfeed line ptop vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 m=2
xdiode line line gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=2  ; diode, not a tail
xsink sink vcc gnd gnd sg13_hv_nmos w=0.3u l=10u  ; gate on vcc, not a tail
xinv_n drive sink gnd gnd sg13_lv_nmos w=1u l=0.13u  ; logic, not a tail
xinv_p drive sink vdd_d vdd_d sg13_lv_pmos w=2u l=0.13u
xdummy gnd drive gnd gnd sg13_lv_nmos w=2u l=0.13u  ; gate load, not a tail
.ends reference

.subckt front inp inn vdd_d gnd
xconv inp inn vdd_d gnd converter
.ends front

.subckt converter inp inn vdd_d gnd
xrfeed vdd_d nbias gnd rppd w=1u l=10u
xmdiode nbias nbias gnd gnd sg13_lv_nmos w=1u l=0.13u
xmconvert_tail ft nbias gnd gnd sg13_lv_nmos w=4u l=0.13u
xmdn on inp ft gnd sg13_lv_nmos w=6u l=0.13u
xmdp op inn ft gnd sg13_lv_nmos w=6u l=0.13u
xmln on on vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u
xmlp op on vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u
.ends converter
