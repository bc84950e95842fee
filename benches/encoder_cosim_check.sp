encoder cosimulation check

.param vdd_d = 1.2
.include encoder_cosim.inc
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["./build/encoder.vvp"] delay=1e-12

* SUPPLY AND CONTROL
vsupply vdd_d 0 {vdd_d}
vclock clock_source 0 pulse(0 {vdd_d} 1n 30p 30p 970p 2n)
rclock clock_source clk_half 50
vreset reset_source 0 pwl(0 0 4n 0 4.03n {vdd_d})
rreset reset_source rst_n 200

* THERMOMETER
* Samples 0 to 5 are captured at 5, 6, ... 10 ns with codes 5, 26, 17 (tap 14 low), 0, 31 and
* 9 (tap 11 high). Taps that share a waveform share a source.
vpattern_a pattern_a 0 pwl(0 0 4.5n 0 4.53n {vdd_d} 7.5n {vdd_d} 7.53n 0 8.5n 0 8.53n {vdd_d})
vpattern_b pattern_b 0 pwl(0 0 5.5n 0 5.53n {vdd_d} 7.5n {vdd_d} 7.53n 0 8.5n 0 8.53n {vdd_d})
vpattern_c pattern_c 0 pwl(0 0 5.5n 0 5.53n {vdd_d} 7.5n {vdd_d} 7.53n 0 8.5n 0 8.53n {vdd_d}
+ 9.5n {vdd_d} 9.53n 0)
vpattern_d pattern_d 0 pwl(0 0 5.5n 0 5.53n {vdd_d} 6.5n {vdd_d} 6.53n 0 8.5n 0 8.53n {vdd_d}
+ 9.5n {vdd_d} 9.53n 0)
vpattern_e pattern_e 0 pwl(0 0 8.5n 0 8.53n {vdd_d} 9.5n {vdd_d} 9.53n 0)
rt1 pattern_a t1 200
rt2 pattern_a t2 200
rt3 pattern_a t3 200
rt4 pattern_a t4 200
rt5 pattern_a t5 200
rt6 pattern_b t6 200
rt7 pattern_b t7 200
rt8 pattern_b t8 200
rt9 pattern_b t9 200
rt10 pattern_c t10 200
rt11 pattern_b t11 200
rt12 pattern_c t12 200
rt13 pattern_c t13 200
rt14 pattern_d t14 200
rt15 pattern_c t15 200
rt16 pattern_c t16 200
rt17 pattern_c t17 200
rt18 pattern_d t18 200
rt19 pattern_d t19 200
rt20 pattern_d t20 200
rt21 pattern_d t21 200
rt22 pattern_d t22 200
rt23 pattern_d t23 200
rt24 pattern_d t24 200
rt25 pattern_d t25 200
rt26 pattern_d t26 200
rt27 pattern_e t27 200
rt28 pattern_e t28 200
rt29 pattern_e t29 200
rt30 pattern_e t30 200
rt31 pattern_e t31 200
* ENCODER
xencoder clk_half rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 c0_0 c0_1 c0_2 c0_3 c0_4 c1_0 c1_1 c1_2 c1_3 c1_4
+ vdd_d 0 encoder_cosim

* DECODED CODES
bcode0 code0 0 v = (v(c0_0) > vdd_d / 2) + 2 * (v(c0_1) > vdd_d / 2) + 4 * (v(c0_2) > vdd_d / 2)
+ + 8 * (v(c0_3) > vdd_d / 2) + 16 * (v(c0_4) > vdd_d / 2)
bcode1 code1 0 v = (v(c1_0) > vdd_d / 2) + 2 * (v(c1_1) > vdd_d / 2) + 4 * (v(c1_2) > vdd_d / 2)
+ + 8 * (v(c1_3) > vdd_d / 2) + 16 * (v(c1_4) > vdd_d / 2)

.control
set num_threads=1
save code0 code1
tran 10p 20n

* Codes are read 1 ns after the rising edge of clk_half that registers them. The encoder
* latency is 4 cycles, so the pair of samples captured at 5 and 6 ns appears at 13 ns.
meas tran reset_code0 find v(code0) at=12n
meas tran reset_code1 find v(code1) at=12n
meas tran sample0_code find v(code0) at=14n
meas tran sample1_code find v(code1) at=14n
meas tran sample2_code find v(code0) at=16n
meas tran sample3_code find v(code1) at=16n
meas tran sample4_code find v(code0) at=18n
meas tran sample5_code find v(code1) at=18n

let got = vector(8)
let got[0] = reset_code0
let got[1] = reset_code1
let got[2] = sample0_code
let got[3] = sample1_code
let got[4] = sample2_code
let got[5] = sample3_code
let got[6] = sample4_code
let got[7] = sample5_code
compose expected values 0 0 5 26 17 0 31 10
echo got $&got
echo expected $&expected
let wrong_codes = 0
let index = 0
while index < 8
  if abs(got[index] - expected[index]) > 0.5
    let wrong_codes = wrong_codes + 1
  end
  let index = index + 1
end
print wrong_codes
.endc

.end
