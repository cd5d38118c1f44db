.subckt time_amp_path vdd vss x vbn_m xb xd xdb n1

* complement of the direct edge
xcp xb x vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closes the other latch window
xcn xb x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ closes the other latch window

* t_off, one falling stage on i_m
xop n1 x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset only
xon n1 x m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop
xos m1 vbn_m vss vss sg13_lv_nmos w=3.5u l=0.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 17 uA from i_m, t_off near 3.5 t_inv keeps the artanh bend under 3 %

* delayed edge and its complement
xdp xd n1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sharp edge for the latch
xdn xd n1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sharp edge for the latch
xep xdb xd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ closes the window
xen xdb xd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ closes the window

.ends

.subckt time_amp_latch vdd vss u ub v vb vbn_g win lose rst rstb cm

* reset to the replica common mode
* Left to equalise on its own, the common mode kept about 1 mV of the last decision, which moved
* the next output by up to 50 ps. Both nodes are therefore tied to the replica level in reset.
xrsn x rst y vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts the pair in reset
xrsp x rstb y vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ shorts the pair in reset
xcmn x rst cm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the common mode in reset
xcmp x rstb cm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the common mode in reset

* regenerative pair on the constant-gm current
xtl tl vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_g unit
xn1 x y tl vss sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short, so the cmim load sets tau
xn2 y x tl vss sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short, so the cmim load sets tau
xp1 x y vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, so the cmim load sets tau
xp2 y x vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, so the cmim load sets tau
xcx x vss cap_cmim w=5.15u l=5.15u $ 41 fF, tau for a chord gain of 8
xcy y vss cap_cmim w=5.15u l=5.15u $ 41 fF, tau for a chord gain of 8

* equalizer, open from the first edge
xe1 x u e vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ well below 1/gm of the latch
xe2 e v y vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ well below 1/gm of the latch

* separating current, on the side that leads, until the other edge
xsx1 x u kx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
xsx2 kx vb j vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
xsy1 y v ky vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
xsy2 ky ub j vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch
xsj j vbn_g vss vss sg13_lv_nmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u $ 37 uA, sized with the cmim load since the gain follows their ratio

* detectors
* Each sense device mirrors the latch load current and trips once it exceeds its sink, so the threshold follows the latch common mode.
xws wn x vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirrors a fraction of the load
xwk wn vbn_g vss vss sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sink, about twice the mirrored current
xw1p wb wn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on wn
xw1n wb wn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on wn
xw2p win wb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 15 fF load
xw2n win wb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 15 fF load
xls ln y vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xws
xlk ln vbn_g vss vss sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xwk
xl1p lb ln vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xw1p
xl1n lb ln vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xw1n
xl2p lose lb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches xw2p
xl2n lose lb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xw2n

.ends

.subckt time_amp vdd vss a b rst vbn_m vbp_m vbn_g vbp_g start stop ovp ovn offa offb

xpa vdd vss a vbn_m ab ad adb offa time_amp_path
xpb vdd vss b vbn_m bb bd bdb offb time_amp_path

* reset and the replica of the latch common mode
xrstp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives four switch gates
xrstn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives four switch gates
xcmr cm cm vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of one latch pmos
xcms cm vbn_g vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, the current of one latch side

* latch 1 sees a against b + t_off, latch 2 sees b against a + t_off
xl1 vdd vss a ab bd bdb vbn_g start ovn rst rstb cm time_amp_latch
xl2 vdd vss b bb ad adb vbn_g stop ovp rst rstb cm time_amp_latch

.ends
