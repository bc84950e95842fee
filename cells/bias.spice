.subckt bias ibias vbn gnd

* MIRROR MASTER
* one bias unit, 20u/0.5u in four fingers, 50 uA at about 0.87 V at slow_cold so the
* tails stay saturated with 0.2 V across them
xmdio ibias ibias gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4

* DECOUPLING
* The gate line sees the diode's 1/gm of about 2 kohm, so 0.6 pF of MIM is needed to hold
* the kicks of 170 tail gates below 0.1 mV.
xrdec ibias vbn gnd rppd w=1u l=0.5u
xcdec vbn gnd cap_cmim w=20u l=20u
cwvbn vbn gnd 50f

.ends bias
