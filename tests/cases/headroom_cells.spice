.subckt stage vin vref ck ckb vbn vcc vdd_d gnd
xq1 c1 vin e gnd npn13G2 Nx=1
xq2 c2 vref e gnd npn13G2 Nx=1
xr1 vcc c1 gnd rppd w=1u l=1u
xr2 vcc c2 gnd rppd w=1u l=1u
xmsw e ck t gnd sg13_lv_nmos w=4u l=0.13u
xmdummy gnd ck gnd gnd sg13_lv_nmos w=2u l=0.13u  ; gate load, not a switch
xmtail t vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4
xout o x vdd_d gnd output
.ends stage

.subckt output in out vdd_d gnd
xmp out in vdd_d vdd_d sg13_lv_pmos w=1u l=0.13u
xmn out vdd_d gnd gnd sg13_lv_nmos w=0.5u l=0.13u  ; always on
.ends output

.subckt bias ibias vbn gnd
xmdio ibias ibias gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4
xrdec ibias vbn gnd rppd w=1u l=0.5u
.ends bias
