necstep supply power at 100 MS/s, logic at transistor level
.param trim_code=16 lsb_code=8
.include benches/harness.inc
.include benches/stored_trim.inc
.include build/logic/necstep_logic.spice

* the logic on its own supply, so that its share is read apart
vdd_logic vdd_logic 0 {vdd}
xlogic_clock clk_logic clk vdd_logic vss sg13g2_buf_4
xlogic clk_logic rst_n q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ovp ovn trim_start trim_load
+ trim_value0 trim_value1 trim_value2 trim_value3 trim_value4 code0 code1 code2 code3 t0 t1 t2 t3 t4 trim_done
+ vdd_logic vss necstep_logic
xlcode0 code0 vss cparasitic c=5f
xlcode1 code1 vss cparasitic c=5f
xlcode2 code2 vss cparasitic c=5f
xlcode3 code3 vss cparasitic c=5f

* mid-scale, the centre of code 8
vlevel level 0 3.75m
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2

.save i(vdd) i(vdd_logic) v(code0) v(code1) v(code2) v(code3)
.tran 50p 131n

* ten whole periods after two warm-up conversions
.meas tran macro_current avg i(vdd) from=30n to=130n
.meas tran logic_current avg i(vdd_logic) from=30n to=130n
.meas tran macro_mw param='-macro_current*vdd*1000'
.meas tran logic_mw param='-logic_current*vdd*1000'
.meas tran total_mw param='macro_mw+logic_mw'
.meas tran code_bit3 find v(code3) at=125n
.end
