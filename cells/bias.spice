.subckt bias vdd vss en vbn_m vbp_m vbn_g vbp_g

* enable
xenp en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static logic, minimum
xenn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum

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
