.subckt bias vdd vss en wide l3 l2 l1 l0 vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g

* enable
xenp en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static logic, minimum
xenn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum

* i_r core, v_r is the gate-source voltage of xrv across the resistor
xrv a x vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 uA a square sets the tc of v_r near -0.17 %/K, a wider xrv gives a lower v_r and a more negative tc
xrf g a x vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ follower into the resistor, wide for headroom at ss_cold
xrd g g vdd vdd sg13_lv_pmos w=1u l=2u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ every ratio on g is a count of this finger because the model's current per um falls with width
xrb a g vdd vdd sg13_lv_pmos w=1u l=4u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of i_r into xrv, long against the supply
xrr1 x rr1 vss rppd w=0.5u l=76.6u $ four segments, about 162 kohm for 2 uA, which puts the lsb code at tt near mid-range
xrr2 rr1 rr2 vss rppd w=0.5u l=76.6u $ see xrr1
xrr3 rr2 rr3 vss rppd w=0.5u l=76.6u $ see xrr1
xrr4 rr3 vss vss rppd w=0.5u l=76.6u $ see xrr1
xrca a vss cap_cmim w=12u l=12u $ dominant pole of the core loop

* wide mode
* The leg parallels the lowest segment, so every finger of the output, trim fingers too, scales by
* one factor and the trim steps keep their ratios. The switch sits on rr3 so that in normal mode
* the core loop sees one small drain and not the leg's capacitance.
xrws rr3 wide rw vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and short for leakage, a longer one leaks more here, about 1.5 kohm on
xrwl rw vss vss rppd w=0.5u l=55u $ about 29 kohm with xrws, i_r x 1.19 at tt, which the lsb follows as i_r^1.7 to 4/3

* trimmed output
xro ob g vdd vdd sg13_lv_pmos w=1u l=2u m=54 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 54 of the 62 fingers at code 8, the diode's compression brings the step to 1.5 %
xroc vbn_r vcas ob vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, holds xro a fixed drop below the supply like xrd
xrch vcas vcas vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long diode, about 0.2 V more than xrd
xrcs vcas x vss vss sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a fifth of xrv's current, taken from the core so that the cascode opens at start-up
xrcv vcas vdd cap_cmim w=12u l=12u $ holds vcas against the drain steps of xroc

* lsb trim
* Each trim finger is steered between vbn_r and a dump node held near vbn_r, so its drain hardly
* moves on a code change. With the dump at vss the drains moved by 0.4 V, which kicked g and took
* 80 ns to settle.
xrt0 rs0 g vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger
xrt1 rs1 g vdd vdd sg13_lv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two fingers
xrt2 rs2 g vdd vdd sg13_lv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four fingers
xrt3 rs3 g vdd vdd sg13_lv_pmos w=1u l=2u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight fingers
xrs0 vbn_r lb0 rs0 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pmos, its source rises until it passes the finger current at ss_cold
xrs1 vbn_r lb1 rs1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xrs0
xrs2 vbn_r lb2 rs2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xrs0
xrs3 vbn_r lb3 rs3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xrs0
xrk0 dump l0 rs0 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xrs0
xrk1 dump l1 rs1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xrs1
xrk2 dump l2 rs2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xrs2
xrk3 dump l3 rs3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xrs3
xrod dump vbp_g vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ from i_g, not g, so that the dump node's steps stay off the mirror gate
xrdd dump dump vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow for the dump current's lower density
xrip0 lb0 l0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static logic, minimum
xrin0 lb0 l0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum
xrip1 lb1 l1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static logic, minimum
xrin1 lb1 l1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum
xrip2 lb2 l2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static logic, minimum
xrin2 lb2 l2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum
xrip3 lb3 l3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static logic, minimum
xrin3 lb3 l3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum

* i_r rails, no decoupling so that a code change settles in 20 ns
xrdn vbn_r vbn_r vss vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 5 uA, widened for 10 uA in a unit at vds = 0.6 V
xrcn rc vbn_r vss vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ copies xrdn, since a narrower copy moves by 10 % over the corners
xrcc vbp_r a rc vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode biased from the core, keeps xrcn near v_r at any supply
xrdp vbp_r vbp_r vdd vdd sg13_lv_pmos w=2.85u l=0.5u as=0.969p ad=0.969p ps=6.38u pd=6.38u $ half unit diode, trimmed for 10 uA in a unit at vsd = 0.6 V

* start-up of i_r
xrsp sense_r en_b vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, tens of nA when settled
xrss sense_r vbn_r vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overpowers xrsp once vbn_r is up
xrsk sense_r en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the start-up off when disabled
xrsi g sense_r vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ kick on the mirror gate

* replica threshold
xrepp vm vm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the logic inverter
xrepn vm vm foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the logic inverter
xrepf foot en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide so its drop moves vm by about 1 mV

* error amplifier
xota1 mirror vr tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion for headroom at ss_cold, 2 mV offset
xota2 vbp_m vm tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xota1
xota3 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for output resistance
xota4 vbp_m mirror vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xota3
xota5 tail vbn_m vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 2 uA, sets the loop bandwidth

* threshold over resistor
xmsrc vr vbp_m vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit, 5 uA into the resistor
xrm1 vr rm1 vss rppd w=0.5u l=59.5u $ four segments make 124 kohm for 5 uA
xrm2 rm1 rm2 vss rppd w=0.5u l=59.5u $ see xrm1
xrm3 rm2 rm3 vss rppd w=0.5u l=59.5u $ see xrm1
xrm4 rm3 vss vss rppd w=0.5u l=59.5u $ see xrm1

* nmos copy of i_m
xmcp vbn_m vbp_m vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit
xmdn vbn_m vbn_m vss vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ wider than half unit so a unit at vds = 0.6 V gets 10 uA

* start-up of i_m
xmsp sense_m en_b vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, tens of nA when settled
xmss sense_m vbn_m vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overpowers xmsp once vbn_m is up
xmsk sense_m en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the start-up off when disabled
xmsi vbp_m sense_m vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ kick strong enough for 5 us start-up

* constant-gm core
xgn1 vbn_g vbn_g vss vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 5 uA, widened for 10 uA in a unit at vds = 0.6 V
xgn2a vbp_g vbn_g rg1 vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ four copies of xgn1 for k = 4
xgn2b vbp_g vbn_g rg1 vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ see xgn2a
xgn2c vbp_g vbn_g rg1 vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ see xgn2a
xgn2d vbp_g vbn_g rg1 vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ see xgn2a
xgp1 vbn_g vbp_g vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit
xgp2 vbp_g vbp_g vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit, diode
xrg rg1 vss vss rppd w=0.5u l=32u $ sets 5 uA with k = 4

* start-up of i_g
xgsp sense_g en_b vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, tens of nA when settled
xgss sense_g vbn_g vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overpowers xgsp once vbn_g is up
xgsk sense_g en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the start-up off when disabled
xgsi vbp_g sense_g vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ kick strong enough for 5 us start-up

* disable clamps
xoffr1 g en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xoffr2 a en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xoffr3 vbn_r en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xoffr4 vbp_r en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xoffm1 vbp_m en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, leakage only when on
xoffm2 vbn_m en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xoffg1 vbp_g en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xoffg2 vbn_g en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum

* decoupling
xcbpm vbp_m vdd cap_cmim w=30u l=30u $ 1.35 pF, three times the consumer gates
xcbnm vbn_m vss cap_cmim w=30u l=30u $ 1.35 pF, three times the consumer gates
xcbpg vbp_g vdd cap_cmim w=20u l=20u $ 0.6 pF, four times the consumer gates
xcbng vbn_g vss cap_cmim w=20u l=20u $ 0.6 pF, four times the consumer gates

.ends
