cml2cmos levels, static current and delay behind the slave's pair

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd vdd_d 0 {vdd_d}
ibias 0 ibias 50u
* group 1's line, as for the slice at tap 16 in the resolve bench
xbias ibias vbn0 vbn1 vbn2 vbn3 vbn_clock vcc 0 bias

* DRIVER
* The slave's pair with its loads and tail. Its bases swing as the master's outputs do, from
* just below vcc by 0.25 V, through about the master's 520 ohm load. The pair switches at 2 ns
* and back at 5 ns, and each state is held 3 ns so that op and the supply current settle.
vbase_p base_p_source 0 pulse({vdd-0.3} {vdd-0.05} 2n 40p 40p 2.96n 10n)
vbase_n base_n_source 0 pulse({vdd-0.05} {vdd-0.3} 2n 40p 40p 2.96n 10n)
rbase_p base_p_source base_p 520
rbase_n base_n_source base_n 520
xqp inn base_p tail 0 npn13G2 Nx=1
xqn inp base_n tail 0 npn13G2 Nx=1
xrp vcc inp 0 rppd w=1u l=3.6u
xrn vcc inn 0 rppd w=1u l=3.6u
xtail tail vbn1 0 0 sg13_hv_nmos w=20u l=0.5u ng=4 m=3
* slave wire loads as estimated in the slice
cwp inp 0 5f
cwn inn 0 5f

* DUT
* The converter's file is included by name, since signoff supplies the slice's files only to a
* deck that holds a slice.
.include cells/cml2cmos.spice
xdut inp inn vbn1 vcc vdd_d 0 out cml2cmos
* encoder input and wiring
cout out 0 50f

.control
set num_threads=1
* op drives the output inverter, whose NMOS carries its whole crossover current in either state.
save v(inp) v(inn) v(out) v(vdd_d) v(xdut.op) i(vdd) @n.xdut.xmon.nsg13_lv_nmos[ids]
tran 2p 8n
let high = 0.9*mean(v(vdd_d))
let low = 0.1*mean(v(vdd_d))
let input = v(inp) - v(inn)
let supply = -i(vdd)
meas tran cross_up when input=0 rise=1 from=1.5n
meas tran cross_down when input=0 fall=1 from=4.5n
meas tran out_up when v(out)=$&high rise=1 from=1.5n
meas tran out_down when v(out)=$&low fall=1 from=4.5n
* LEVELS
* op after a real transition, not the operating point. op is low while inp is above inn and out
* is high, from 2 to 5 ns.
meas tran op_low avg v(xdut.op) from=4.5n to=5n
meas tran op_high avg v(xdut.op) from=7.5n to=8n
meas tran current_low avg supply from=4.5n to=5n
meas tran current_high avg supply from=7.5n to=8n
meas tran inverter_low avg @n.xdut.xmon.nsg13_lv_nmos[ids] from=4.5n to=5n
meas tran inverter_high avg @n.xdut.xmon.nsg13_lv_nmos[ids] from=7.5n to=8n
let rise_ns = 1e9*(out_up - cross_up)
let fall_ns = 1e9*(out_down - cross_down)
let worst_ns = rise_ns
if fall_ns gt rise_ns
  let worst_ns = fall_ns
end
let low_ua = 1e6*current_low
let high_ua = 1e6*current_high
let current_ua = low_ua
if high_ua gt low_ua
  let current_ua = high_ua
end
let inverter_ua = 1e6*abs(inverter_low)
if abs(inverter_high) gt abs(inverter_low)
  let inverter_ua = 1e6*abs(inverter_high)
end
echo op_low_v = $&op_low
echo op_high_v = $&op_high
echo static_current_low_ua = $&low_ua
echo static_current_high_ua = $&high_ua
echo static_current_ua = $&current_ua
echo first_inverter_ua = $&inverter_ua
echo delay_rise_ns = $&rise_ns
echo delay_fall_ns = $&fall_ns
echo delay_ns = $&worst_ns
.endc

.end
