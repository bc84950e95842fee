divider check

.include sg13g2_stdcell.spice
.include ../cells/divider.spice

* SOURCES
vsupply vdd_d 0 {vdd_d}
vclock clock_source 0 pulse(0 {vdd_d} 0.5n 30p 30p 470p 1n)
rclock clock_source ckd 50
vreset reset_source 0 pwl(0 0 4n 0 4.03n {vdd_d})
rreset reset_source rst_n 200

* DIVIDER
xdivider ckd rst_n vdd_d 0 clk_half divider
cload clk_half 0 30f  ; bridge input and wiring

.control
set num_threads=1
save ckd clk_half vdd_d
tran 2p 20n

* MEASUREMENTS
* Reset ends at 4 ns, so the edges from 6 ns on are steady. The first ckd rising edge after
* 6 ns sets clk_half and the one after 7 ns clears it.
let half = v(vdd_d)[0] / 2
meas tran five_periods trig v(clk_half) val=$&half rise=1 td=6n targ v(clk_half) val=$&half rise=6 td=6n
meas tran high_time trig v(clk_half) val=$&half rise=1 td=6n targ v(clk_half) val=$&half fall=1 td=6n
meas tran rise_delay trig v(ckd) val=$&half rise=1 td=6n targ v(clk_half) val=$&half rise=1 td=6n
meas tran fall_delay trig v(ckd) val=$&half rise=1 td=7n targ v(clk_half) val=$&half fall=1 td=7n
let period_ns = five_periods / 5 * 1e9
let duty_cycle = high_time / (five_periods / 5)
let rise_delay_ns = rise_delay * 1e9
let fall_delay_ns = fall_delay * 1e9
print period_ns duty_cycle rise_delay_ns fall_delay_ns
.endc

.end
