necstep core alone, time amplifier chord gains over the skews of the delay pair
.param lsb_code=8
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.spice
.include cells/clkgen.spice
.include cells/tdc.spice

* No logic runs here, so no XSPICE device forces trtol to 1; it is set to 1 as in the code benches,
* because the latches start from imbalances near the solver's tolerance.
.option klu trtol=1

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* lsb code 8 and offset trim code 16
vlsb3 l3 0 {vdd*(floor(lsb_code/8) - 2*floor(lsb_code/16))}
vlsb2 l2 0 {vdd*(floor(lsb_code/4) - 2*floor(lsb_code/8))}
vlsb1 l1 0 {vdd*(floor(lsb_code/2) - 2*floor(lsb_code/4))}
vlsb0 l0 0 {vdd*(lsb_code - 2*floor(lsb_code/2))}

* clock through a kit inverter, first rising edge at 10 ns
vclock clock_n 0 pulse({vdd} 0 10n 30p 30p 4.97n 10n)
xclockdriver clk clock_n vdd vss sg13g2_inv_1

* bias and clock generator as in the macro
xbias vdd vss en vss l3 l2 l1 l0 vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g bias
xclock vdd vss clk vbn_m vbp_m go rst tmo clkgen

* inputs at 0.7 V common mode through 1 kOhm, pairs at +-8.33 to +-66.7 mV after two warm-ups
vlevel level 0 pwl(0 0 26n 0
+ 26.05n 8.3333m 36n 8.3333m
+ 36.05n -8.3333m 46n -8.3333m
+ 46.05n 16.6667m 56n 16.6667m
+ 56.05n -16.6667m 66n -16.6667m
+ 66.05n 25.0000m 76n 25.0000m
+ 76.05n -25.0000m 86n -25.0000m
+ 86.05n 33.3333m 96n 33.3333m
+ 96.05n -33.3333m 106n -33.3333m
+ 106.05n 41.6667m 116n 41.6667m
+ 116.05n -41.6667m 126n -41.6667m
+ 126.05n 50.0000m 136n 50.0000m
+ 136.05n -50.0000m 146n -50.0000m
+ 146.05n 58.3333m 156n 58.3333m
+ 156.05n -58.3333m 166n -58.3333m
+ 166.05n 66.6667m 176n 66.6667m
+ 176.05n -66.6667m 186n -66.6667m)
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2
rinp source_p inp 1k
rinn source_n inn 1k

xcore vdd vss inp inn go rst vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g vdd vss vss vss vss start stop ovp ovn core

* the TDC as the core's load, its flops on their pin wiring
xtdc vdd vss start stop tmo rst vbn_m vbp_m q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
xlq1 q1 vss cparasitic c=4f
xlq2 q2 vss cparasitic c=4f
xlq3 q3 vss cparasitic c=4f
xlq4 q4 vss cparasitic c=4f
xlq5 q5 vss cparasitic c=4f
xlq6 q6 vss cparasitic c=4f
xlq7 q7 vss cparasitic c=4f
xlq8 q8 vss cparasitic c=4f
xlq9 q9 vss cparasitic c=4f
xlq10 q10 vss cparasitic c=4f
xlq11 q11 vss cparasitic c=4f
xlq12 q12 vss cparasitic c=4f
xlq13 q13 vss cparasitic c=4f
xlq14 q14 vss cparasitic c=4f
xlq15 q15 vss cparasitic c=4f

* wiring between the blocks, as in the macro
xwbn_r vbn_r vss cparasitic c=20f
xwbn_m vbn_m vss cparasitic c=20f
xwbp_m vbp_m vss cparasitic c=20f
xwbn_g vbn_g vss cparasitic c=10f
xwbp_g vbp_g vss cparasitic c=10f
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f
xwgo go vss cparasitic c=6f
xwrst rst vss cparasitic c=25f
xwtmo tmo vss cparasitic c=8f
xwstart start vss cparasitic c=5f
xwstop stop vss cparasitic c=5f
xwovp ovp vss cparasitic c=4f
xwovn ovn vss cparasitic c=4f

.save v(level) v(xcore.a) v(xcore.b) v(start) v(stop)
.tran 50p 186n

* skews at the amplifier's input and output, conversion n is edge n
.meas tran in_p1 trig v(xcore.a) val={vdd/2} rise=3 targ v(xcore.b) val={vdd/2} rise=3
.meas tran out_p1 trig v(start) val={vdd/2} rise=3 targ v(stop) val={vdd/2} rise=3
.meas tran in_m1 trig v(xcore.a) val={vdd/2} rise=4 targ v(xcore.b) val={vdd/2} rise=4
.meas tran out_m1 trig v(start) val={vdd/2} rise=4 targ v(stop) val={vdd/2} rise=4
.meas tran in_p2 trig v(xcore.a) val={vdd/2} rise=5 targ v(xcore.b) val={vdd/2} rise=5
.meas tran out_p2 trig v(start) val={vdd/2} rise=5 targ v(stop) val={vdd/2} rise=5
.meas tran in_m2 trig v(xcore.a) val={vdd/2} rise=6 targ v(xcore.b) val={vdd/2} rise=6
.meas tran out_m2 trig v(start) val={vdd/2} rise=6 targ v(stop) val={vdd/2} rise=6
.meas tran in_p3 trig v(xcore.a) val={vdd/2} rise=7 targ v(xcore.b) val={vdd/2} rise=7
.meas tran out_p3 trig v(start) val={vdd/2} rise=7 targ v(stop) val={vdd/2} rise=7
.meas tran in_m3 trig v(xcore.a) val={vdd/2} rise=8 targ v(xcore.b) val={vdd/2} rise=8
.meas tran out_m3 trig v(start) val={vdd/2} rise=8 targ v(stop) val={vdd/2} rise=8
.meas tran in_p4 trig v(xcore.a) val={vdd/2} rise=9 targ v(xcore.b) val={vdd/2} rise=9
.meas tran out_p4 trig v(start) val={vdd/2} rise=9 targ v(stop) val={vdd/2} rise=9
.meas tran in_m4 trig v(xcore.a) val={vdd/2} rise=10 targ v(xcore.b) val={vdd/2} rise=10
.meas tran out_m4 trig v(start) val={vdd/2} rise=10 targ v(stop) val={vdd/2} rise=10
.meas tran in_p5 trig v(xcore.a) val={vdd/2} rise=11 targ v(xcore.b) val={vdd/2} rise=11
.meas tran out_p5 trig v(start) val={vdd/2} rise=11 targ v(stop) val={vdd/2} rise=11
.meas tran in_m5 trig v(xcore.a) val={vdd/2} rise=12 targ v(xcore.b) val={vdd/2} rise=12
.meas tran out_m5 trig v(start) val={vdd/2} rise=12 targ v(stop) val={vdd/2} rise=12
.meas tran in_p6 trig v(xcore.a) val={vdd/2} rise=13 targ v(xcore.b) val={vdd/2} rise=13
.meas tran out_p6 trig v(start) val={vdd/2} rise=13 targ v(stop) val={vdd/2} rise=13
.meas tran in_m6 trig v(xcore.a) val={vdd/2} rise=14 targ v(xcore.b) val={vdd/2} rise=14
.meas tran out_m6 trig v(start) val={vdd/2} rise=14 targ v(stop) val={vdd/2} rise=14
.meas tran in_p7 trig v(xcore.a) val={vdd/2} rise=15 targ v(xcore.b) val={vdd/2} rise=15
.meas tran out_p7 trig v(start) val={vdd/2} rise=15 targ v(stop) val={vdd/2} rise=15
.meas tran in_m7 trig v(xcore.a) val={vdd/2} rise=16 targ v(xcore.b) val={vdd/2} rise=16
.meas tran out_m7 trig v(start) val={vdd/2} rise=16 targ v(stop) val={vdd/2} rise=16
.meas tran in_p8 trig v(xcore.a) val={vdd/2} rise=17 targ v(xcore.b) val={vdd/2} rise=17
.meas tran out_p8 trig v(start) val={vdd/2} rise=17 targ v(stop) val={vdd/2} rise=17
.meas tran in_m8 trig v(xcore.a) val={vdd/2} rise=18 targ v(xcore.b) val={vdd/2} rise=18
.meas tran out_m8 trig v(start) val={vdd/2} rise=18 targ v(stop) val={vdd/2} rise=18
.meas tran volt_p8 find v(level) at=171n
.meas tran volt_m8 find v(level) at=181n
.end
