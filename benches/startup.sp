necstep bias start-up after a supply ramp
.param ramp=1u

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
ven en vdd 0
vcode3 l3 vdd 0
vcode2 l2 0 0
vcode1 l1 0 0
vcode0 l0 0 0
xdut vdd vss en vss l3 l2 l1 l0 vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g bias

* consumer loads at 0.6 V drain-source
vdrain drain 0 0.6
vdrain_p vdd drain_p 0.6
xload_nr drain vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=11
xload_pr drain_p vbp_r vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload_nm drain vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=3
xload_pm drain_p vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload_ng drain vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=11
xwire_nr vbn_r vss cparasitic c=20f
xwire_pr vbp_r vss cparasitic c=20f
xwire_nm vbn_m vss cparasitic c=20f
xwire_pm vbp_m vss cparasitic c=20f
xwire_ng vbn_g vss cparasitic c=20f
xwire_pg vbp_g vss cparasitic c=20f

* one probed unit on every rail
vprobe_nr probe_nr 0 0.6
xprobe_nr probe_nr vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_pr vdd probe_pr 0.6
xprobe_pr probe_pr vbp_r vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
vprobe_nm probe_nm 0 0.6
xprobe_nm probe_nm vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_pm vdd probe_pm 0.6
xprobe_pm probe_pm vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
vprobe_ng probe_ng 0 0.6
xprobe_ng probe_ng vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_pg vdd probe_pg 0.6
xprobe_pg probe_pg vbp_g vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* checked once against reltol=1e-5 at ss_hot, which moved the settling time by 7 ns
.option method=gear
.save v(vdd) i(vprobe_nr) i(vprobe_pr) i(vprobe_nm) i(vprobe_pm) i(vprobe_ng) i(vprobe_pg)
.control
alterparam ramp=1u
reset
tran 2n 11u 0 5n
wrdata startup_1us.dat v(vdd) i(vprobe_nr) i(vprobe_pr) i(vprobe_nm) i(vprobe_pm) i(vprobe_ng) i(vprobe_pg)
alterparam ramp=100u
reset
tran 20n 110u 0 50n
wrdata startup_100us.dat v(vdd) i(vprobe_nr) i(vprobe_pr) i(vprobe_nm) i(vprobe_pm) i(vprobe_ng) i(vprobe_pg)
.endc
.end
