necstep bias start-up after a supply ramp
.include cells/core.spice
.include cells/necstep.spice
.param ramp=1u

* supply ramp, clock held low so every block sits in its reset phase
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
ven en vdd 0
vclock clk 0 0
vsource_p source_p 0 0.7
vsource_n source_n 0 0.7
rinp source_p vin_p 1k
rinn source_n vin_n 1k
rcalp source_p vcal_p 1k
rcaln source_n vcal_n 1k
vcal cal 0 0
vtrim4 t4 vdd 0
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
xdut vdd vss vin_p vin_n vcal_p vcal_n clk en cal t4 t3 t2 t1 t0
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ovp ovn necstep

* one unit device on each bias net, drain held at 0.5 V, reads that net's current
vprobe_nm probe_nm 0 0.5
xprobe_nm probe_nm xdut.vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_pm probe_pm 0 0.5
xprobe_pm probe_pm xdut.vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
vprobe_ng probe_ng 0 0.5
xprobe_ng probe_ng xdut.vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_pg probe_pg 0 0.5
xprobe_pg probe_pg xdut.vbp_g vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.option method=gear reltol=1e-4
.save v(vdd) i(vprobe_nm) i(vprobe_pm) i(vprobe_ng) i(vprobe_pg)
.control
alterparam ramp=1u
reset
tran 2n 21u 0 5n
wrdata startup_1us.dat v(vdd) i(vprobe_nm) i(vprobe_pm) i(vprobe_ng) i(vprobe_pg)
alterparam ramp=100u
reset
tran 20n 120u 0 50n
wrdata startup_100us.dat v(vdd) i(vprobe_nm) i(vprobe_pm) i(vprobe_ng) i(vprobe_pg)
.endc
.end
