.subckt vin_term vin vcm gnd

* 50 ohm to vcm, so the 50 ohm source sees a matched line and the slices a 25 ohm source
xrterm vin vcm gnd rppd w=4u l=0.5u

.ends vin_term
