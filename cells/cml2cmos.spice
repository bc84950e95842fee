.subckt cml2cmos inp inn vbn vcc vdd_d gnd out

* LEVEL SHIFT
* Emitter followers drop the slave levels by one VBE, so the lv pair below sees
* gates near 0.75 to 1.1 V and no lv terminal pair exceeds 1.65 V.
xqfp vcc inp fp gnd npn13G2 Nx=1
xqfn vcc inn fn gnd npn13G2 Nx=1
* one bias unit each, 50 uA
xmfp fp vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=1
xmfn fn vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=1

* DIFFERENTIAL TO SINGLE ENDED
* 6u/0.13u at 75 uA sits near weak inversion, so 0.15 V of input switches it fully
xmdn on fp ft gnd sg13_lv_nmos w=6u l=0.13u
xmdp op fn ft gnd sg13_lv_nmos w=6u l=0.13u
* three bias units, since op must slew 1 V into about 10 fF within 60 ps at slow_cold
xmdt ft vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=3
* mirror load on the digital supply
xmln on on vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u
xmlp op on vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u

* OUTPUT BUFFER
* two inverters tapered by three; the last one drives 50 fF of encoder input and wiring
* to 90% in about 60 ps at slow_cold
xmi1n x op gnd gnd sg13_lv_nmos w=2u l=0.13u
xmi1p x op vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u
xmi2n out x gnd gnd sg13_lv_nmos w=6u l=0.13u
xmi2p out x vdd_d vdd_d sg13_lv_pmos w=12u l=0.13u

.ends cml2cmos
