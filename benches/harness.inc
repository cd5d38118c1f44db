* conversion harness: supply, clock, inputs through 1 kOhm, the macro and its loads
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/necstep.spice

* sparse solver of every conversion bench, integration settings in signoff/necstep.toml
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* wide mode, set by a bench after this file
.param wide_mode=0
vwide wide 0 {vdd*wide_mode}

* clock: first rising edge at 10 ns, through a kit inverter
vclock clock_n 0 pulse({vdd} 0 10n 30p 30p 4.97n 10n)
xclockdriver clk clock_n vdd vss sg13g2_inv_1

* inputs at 0.7 V common mode through 1 kOhm
rinp source_p vin_p 1k
rinn source_n vin_n 1k
rcalp source_cal_p vcal_p 1k
rcaln source_cal_n vcal_n 1k

xdut vdd vss vin_p vin_n vcal_p vcal_n clk en cal wide t4 t3 t2 t1 t0 l3 l2 l1 l0
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ovp ovn necstep

* logic input pins and their wiring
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
xlovp ovp vss cparasitic c=4f
xlovn ovn vss cparasitic c=4f

* logic reset
vrst_n rst_n 0 pwl(0 0 2n 0 2.05n {vdd})
