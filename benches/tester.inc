* tester and logic in one d_cosim: the tester drives the level, the lsb trim and the offset
* search, the level source and the cal pin are the deck's
abridge_in [clk rst_n ovp ovn q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [d_clk d_rst_n d_ovp d_ovn d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1]
+ to_logic
atester [d_clk d_rst_n d_ovp d_ovn d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1]
+ [d_finished d_code3 d_code2 d_code1 d_code0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done
+ d_lsb3 d_lsb2 d_lsb1 d_lsb0 d_level13 d_level12 d_level11 d_level10 d_level9 d_level8 d_level7 d_level6
+ d_level5 d_level4 d_level3 d_level2 d_level1 d_level0] null tester_program
abridge_out [d_finished d_code3 d_code2 d_code1 d_code0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done
+ d_lsb3 d_lsb2 d_lsb1 d_lsb0 d_level13 d_level12 d_level11 d_level10 d_level9 d_level8 d_level7 d_level6
+ d_level5 d_level4 d_level3 d_level2 d_level1 d_level0]
+ [finished code3 code2 code1 code0 t4 t3 t2 t1 t0 trim_done l3 l2 l1 l0 level13 level12 level11 level10
+ level9 level8 level7 level6 level5 level4 level3 level2 level1 level0] from_logic

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

* level word in units of 1/64 mV, two's complement
blevel level 0 v=(-8192*v(level13) + 4096*v(level12) + 2048*v(level11) + 1024*v(level10) + 512*v(level9)
+ + 256*v(level8) + 128*v(level7) + 64*v(level6) + 32*v(level5) + 16*v(level4) + 8*v(level3) + 4*v(level2)
+ + 2*v(level1) + v(level0)) / {vdd} / 64000
