* decoder from its SystemVerilog, run by Icarus through d_cosim

.subckt decoder_cosim CLK RST_N CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0

* single threshold at mid-rail, so that a slow edge never passes through an unknown state
.model decoder_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model decoder_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
* delay of 200 ps stands for the clock-to-output time of the kit flop (sg13g2_dfrbpq_1) at typical
.model decoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/decoder"] delay=200p

* the first node of each bracket is the most significant bit of the module's vector
ainput [RST_N CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [rst_n_d clk_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] decoder_in

artl [rst_n_d clk_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d b3_d b2_d b1_d b0_d]
+ decoder_rtl

aoutput [t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d b3_d b2_d b1_d b0_d]
+ [T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0] decoder_out

.ends
