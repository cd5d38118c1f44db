* logic and tester bisection in one d_cosim: the tester drives the input level and loads a
* trim code before every conversion
vtrim_start trim_start 0 0
vcal cal 0 0
vsource_cal_p source_cal_p 0 0.7
vsource_cal_n source_cal_n 0 0.7

abridge_in [clk rst_n trim_start ovp ovn q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [d_clk d_rst_n d_start d_ovp d_ovn d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+ d_q2 d_q1] to_logic
asearch [d_clk d_rst_n d_start d_ovp d_ovn d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4
+ d_q3 d_q2 d_q1]
+ [d_code3 d_code2 d_code1 d_code0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done s_level13 s_level12 s_level11
+ s_level10 s_level9 s_level8 s_level7 s_level6 s_level5 s_level4 s_level3 s_level2 s_level1 s_level0] null level_search
abridge_out [d_code3 d_code2 d_code1 d_code0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done s_level13 s_level12
+ s_level11 s_level10 s_level9 s_level8 s_level7 s_level6 s_level5 s_level4 s_level3 s_level2 s_level1 s_level0]
+ [code3 code2 code1 code0 t4 t3 t2 t1 t0 trim_done level13 level12 level11 level10 level9 level8 level7 level6
+ level5 level4 level3 level2 level1 level0] from_logic

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

* level word in units of 1/64 mV, two's complement
blevel level 0 v=(-8192*v(level13) + 4096*v(level12) + 2048*v(level11) + 1024*v(level10) + 512*v(level9)
+ + 256*v(level8) + 128*v(level7) + 64*v(level6) + 32*v(level5) + 16*v(level4) + 8*v(level3) + 4*v(level2)
+ + 2*v(level1) + v(level0)) / {vdd} / 64000
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2
bcode code 0 v=(8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/{vdd}
