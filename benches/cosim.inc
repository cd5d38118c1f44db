* logic in d_cosim
* logic: clk rst_n trim_start trim_load trim_value[4:0] over_pos over_neg therm[15:1]
abridge_in [clk rst_n trim_start trim_load trim_value4 trim_value3 trim_value2 trim_value1 trim_value0 ovp ovn
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [d_clk d_rst_n d_start d_load d_value4 d_value3 d_value2 d_value1 d_value0 d_ovp d_ovn
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1] to_logic
alogic [d_clk d_rst_n d_start d_load d_value4 d_value3 d_value2 d_value1 d_value0 d_ovp d_ovn
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1]
+ [d_code3 d_code2 d_code1 d_code0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done] null necstep_logic
abridge_out [d_code3 d_code2 d_code1 d_code0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done]
+ [code3 code2 code1 code0 t4 t3 t2 t1 t0 trim_done] from_logic

* one threshold per bridge, so that an edge never passes through unknown
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

* output code as one voltage, for measurement only
bcode code 0 v=(8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/{vdd}

