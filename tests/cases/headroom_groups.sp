* headroom group case, two stages with a cascoded reference and an lv converter
.lib cornerHBT.lib hbt_typ
.include headroom_cells.spice
.include headroom_group_cells.spice
vcc vcc 0 1.8
vdd vdd_d 0 1.2
xbias ibias vbn 0 bias
xs1 vin vref ck ckb vbn vcc vdd_d 0 stage
xs2 vin vref ckb ck vbn vcc vdd_d 0 stage
xref iref vcc vdd_d 0 reference
xfront fp fn vdd_d 0 front
.control
tran 1n 8n
.endc
.end
