.subckt divider ckd rst_n vdd_d gnd clk_half
xtoggle q q_n ckd q_n rst_n vdd_d gnd sg13g2_dfrbp_1  ; kit flop with asynchronous reset, Q_N back to D
xdriver clk_half q vdd_d gnd sg13g2_buf_2  ; Q sees one gate, 30 fF load gets sharp edges
.ends divider
