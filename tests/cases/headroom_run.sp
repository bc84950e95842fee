* headroom measurement case, stage 1 first
.lib cornerHBT.lib hbt_typ
.include headroom_cells.spice
vcc vcc 0 1.8
vdd vdd_d 0 1.2
xbias ibias vbn 0 bias
xs1 vin vref ck ckb vbn vcc vdd_d 0 stage
xs2 vin vref ckb ck vbn vcc
+ vdd_d 0 stage
* deck-level load, left out of the figures
xload vcc ck 0 0 sg13_lv_nmos w=4u l=0.13u
.control
tran 1n 8n
.endc
.end
