* necstep top: blocks and the wire loads between them

.subckt necstep vdd vss vin_p vin_n vcal_p vcal_n clk en cal wide t4 t3 t2 t1 t0 l3 l2 l1 l0
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ovp ovn

xbias vdd vss en wide l3 l2 l1 l0 vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g bias
xmux vdd vss vin_p vin_n vcal_p vcal_n cal inp inn cal_mux
xclock vdd vss clk vbn_m vbp_m go rst tmo clkgen
xcore vdd vss inp inn go rst vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g t4 t3 t2 t1 t0 start stop ovp ovn core
xtdc vdd vss start stop tmo rst vbn_m vbp_m q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

* bias rails run across the macro
xwbn_r vbn_r vss cparasitic c=20f
xwbn_m vbn_m vss cparasitic c=20f
xwbp_m vbp_m vss cparasitic c=20f
xwbn_g vbn_g vss cparasitic c=10f
xwbp_g vbp_g vss cparasitic c=10f

* mux to core, kept short and equal
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f

* clock generator to core and tdc
xwgo go vss cparasitic c=6f
xwrst rst vss cparasitic c=25f
xwtmo tmo vss cparasitic c=8f

* core to tdc, matched
xwstart start vss cparasitic c=5f
xwstop stop vss cparasitic c=5f
xwovp ovp vss cparasitic c=4f
xwovn ovn vss cparasitic c=4f
.ends necstep
