.subckt time_amp_path vdd vss x vbn_m vbp_m x0 x0b x0e xd xdb xde

* direct path
xdp1 x0b x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the latch switches
xdn1 x0b x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the latch switches
xdp2 x0 x0b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the latch switches
xdn2 x0 x0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the latch switches
xdp5 x0e x0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one switch gate
xdn5 x0e x0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one switch gate

* offset delay, falling stage on i_m
xs1p n1 x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset only
xs1n n1 x m1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, small drop at 30 uA
xs1a m1 vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_m unit
xs1b m1 vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_m unit
xs1c m1 vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_m unit

* offset delay, rising stage on i_m
xs2n n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ reset only
xs2p n2 n1 m2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop at 30 uA
xs2a m2 vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ vbp_m unit
xs2b m2 vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ vbp_m unit
xs2c m2 vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ vbp_m unit

* delayed outputs, same buffers as the direct path
xdp3 xdb n2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xdp1
xdn3 xdb n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xdn1
xdp4 xd xdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xdp2
xdn4 xd xdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xdn2
xdp6 xde xd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xdp5
xdn6 xde xd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xdn5

.ends

.subckt time_amp_detect vdd vss x rst out

* nor with x, trips low
* The series pull-up is long, so an equalized latch near mid-rail keeps the nor low.
xnp1 q1 rst vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, sets a low trip point
xnp2 nor x q1 vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, sets a low trip point
xnn1 nor x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on the latch
xnn2 nor rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset

* The booster pulls x to ground once the nor has tripped, so the slow tail-limited slew ends early.
xbst x nor vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ several times the tail current

* output buffer
xbp1 nb nor vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ taper
xbn1 nb nor vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ taper
xbp2 out nb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 15 fF load
xbn2 out nb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 15 fF load

.ends

.subckt time_amp_latch vdd vss u ub ue v vb ve rst vbn_g win lose

* regenerative pair on the constant-gm current
* The pmos pair has no tail of its own because two tails do not fit in 1.08 V. It carries the nmos tail current and sets the common mode.
xtn tn vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_g unit
xp1 x y vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, so gate area does not set tau
xp2 y x vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, so gate area does not set tau
xn1 x y tn vss sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short, so gate area does not set tau
xn2 y x tn vss sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short, so gate area does not set tau
xcx x vss cap_cmim w=3.3u l=3.3u $ sets tau with the pair gm
xcy y vss cap_cmim w=3.3u l=3.3u $ sets tau with the pair gm

* equalizer, open from the first input edge
xeqn1 x ub eq vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on-resistance well below 1/gm of the latch
xeqn2 eq vb y vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on-resistance well below 1/gm of the latch
xeqp1 x u ep vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ on-resistance well below 1/gm of the latch
xeqp2 ep v y vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ on-resistance well below 1/gm of the latch

* separating currents, each only while its input leads
* The window closes on the late complement of the other input, which lengthens the useful part of t_off.
xsu1 x u ku vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
xsu2 ku ve ju vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
xsua ju vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_g unit
xsub ju vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_g unit
xsv1 y v kv vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
xsv2 kv ue jv vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
xsva jv vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_g unit
xsvb jv vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_g unit

* outputs
xdw vdd vss x rst win time_amp_detect
xdl vdd vss y rst lose time_amp_detect

.ends

.subckt time_amp vdd vss a b rst vbn_m vbp_m vbn_g vbp_g start stop ovp ovn

xpa vdd vss a vbn_m vbp_m a0 a0b a0e ad adb ade time_amp_path
xpb vdd vss b vbn_m vbp_m b0 b0b b0e bd bdb bde time_amp_path

* latch 1 sees a against b + t_off, latch 2 sees b against a + t_off
xl1 vdd vss a0 a0b a0e bd bdb bde rst vbn_g start ovn time_amp_latch
xl2 vdd vss b0 b0b b0e ad adb ade rst vbn_g stop ovp time_amp_latch

.ends
