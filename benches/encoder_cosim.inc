.subckt encoder_cosim clk_half rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 c0_0 c0_1 c0_2 c0_3 c0_4 c1_0 c1_1 c1_2 c1_3
+ c1_4 vdd_d gnd

* The deck defines the d_cosim model encoder_rtl, since the path of the compiled encoder depends
* on the folder that ngspice runs in. Both bridges take the supply from the vdd_d parameter, so
* the vdd_d pin carries no current.
.model encoder_input adc_bridge in_low={vdd_d / 2} in_high={vdd_d / 2}
+ rise_delay=1e-12 fall_delay=1e-12
.model encoder_output dac_bridge out_low=0 out_high={vdd_d} out_undef={vdd_d / 2}
+ t_rise=30e-12 t_fall=30e-12

* BRIDGES
* d_cosim fills the ports in order and each msb first, so the taps go from t31 down to t1
ainput [%vd(clk_half gnd) %vd(rst_n gnd) %vd(t31 gnd) %vd(t30 gnd) %vd(t29 gnd) %vd(t28 gnd)
+ %vd(t27 gnd) %vd(t26 gnd) %vd(t25 gnd) %vd(t24 gnd) %vd(t23 gnd) %vd(t22 gnd) %vd(t21 gnd)
+ %vd(t20 gnd) %vd(t19 gnd) %vd(t18 gnd) %vd(t17 gnd) %vd(t16 gnd) %vd(t15 gnd) %vd(t14 gnd)
+ %vd(t13 gnd) %vd(t12 gnd) %vd(t11 gnd) %vd(t10 gnd) %vd(t9 gnd) %vd(t8 gnd) %vd(t7 gnd)
+ %vd(t6 gnd) %vd(t5 gnd) %vd(t4 gnd) %vd(t3 gnd) %vd(t2 gnd) %vd(t1 gnd)]
+ [bit_clk_half bit_rst_n bit_t31 bit_t30 bit_t29 bit_t28 bit_t27 bit_t26 bit_t25 bit_t24 bit_t23
+ bit_t22 bit_t21 bit_t20 bit_t19 bit_t18 bit_t17 bit_t16 bit_t15 bit_t14 bit_t13 bit_t12 bit_t11
+ bit_t10 bit_t9 bit_t8 bit_t7 bit_t6 bit_t5 bit_t4 bit_t3 bit_t2 bit_t1]
+ encoder_input
acore [bit_clk_half bit_rst_n bit_t31 bit_t30 bit_t29 bit_t28 bit_t27 bit_t26 bit_t25 bit_t24
+ bit_t23 bit_t22 bit_t21 bit_t20 bit_t19 bit_t18 bit_t17 bit_t16 bit_t15 bit_t14 bit_t13 bit_t12
+ bit_t11 bit_t10 bit_t9 bit_t8 bit_t7 bit_t6 bit_t5 bit_t4 bit_t3 bit_t2 bit_t1]
+ [code_c1_4 code_c1_3 code_c1_2 code_c1_1 code_c1_0 code_c0_4 code_c0_3 code_c0_2 code_c0_1
+ code_c0_0]
+ encoder_rtl
aoutput [code_c1_4 code_c1_3 code_c1_2 code_c1_1 code_c1_0 code_c0_4 code_c0_3 code_c0_2 code_c0_1
+ code_c0_0]
+ [%vd(c1_4 gnd) %vd(c1_3 gnd) %vd(c1_2 gnd) %vd(c1_1 gnd) %vd(c1_0 gnd) %vd(c0_4 gnd) %vd(c0_3 gnd)
+ %vd(c0_2 gnd) %vd(c0_1 gnd) %vd(c0_0 gnd)]
+ encoder_output
.ends encoder_cosim
