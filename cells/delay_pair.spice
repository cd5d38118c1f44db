.subckt delay_pair vdd vss inp inn go rst vbn_r vbp_r t4 t3 t2 t1 t0 outp outn

* launch
xgobp gob go vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both dummies and xginp
xgobn gob go vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both dummies and xginp
xginp gin gob vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector size, so the stages see a tap's edge
xginn gin gob vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector size
xwgin gin vss cparasitic c=2f

* tail sources, 80 uA each
* The matched area sits here and not in the pair, so no large gate hangs on the starved node.
xtp1 sp vbn_r vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two vbn_r units
xtp2 sp vbn_r vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two vbn_r units
xtp3 sp vbn_r vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two vbn_r units
xtp4 sp vbn_r vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two vbn_r units
xtn1 sn vbn_r vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two vbn_r units
xtn2 sn vbn_r vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two vbn_r units
xtn3 sn vbn_r vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two vbn_r units
xtn4 sn vbn_r vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two vbn_r units

* degenerated input pair
xinp dp inp sp vss sg13_lv_nmos w=15u l=0.5u as=2.55p ad=2.55p ps=30.68u pd=30.68u $ narrow for more vgs, so the pair keeps some drain headroom under the cell at ss
xinn dn inn sn vss sg13_lv_nmos w=15u l=0.5u as=2.55p ad=2.55p ps=30.68u pd=30.68u $ narrow for more vgs, so the pair keeps some drain headroom under the cell at ss
xrs sp sn vss rppd w=0.5u l=5.2u $ about 3.7 kohm, k = t_inv / 60 mV at tt

* floor currents
xflp dp vbn_r vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, the edge still arrives at full steer
xfln dn vbn_r vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, the edge still arrives at full steer

* steering
* Until go each drain current flows to vdd through a dummy cell whose nmos matches the modulated one,
* so the starved node sits at its running level and no conversion starts from the last one's charge.
xdump vdd vss gob vdd dp vdd starved_cell $ nmos copy of the modulated stage
xdumn vdd vss gob vdd dn vdd starved_cell $ nmos copy of the modulated stage

* modulated stages
xmodp vdd vss gin mp dp vdd starved_cell $ the tdc's cell at its current
xmodn vdd vss gin mn dn vdd starved_cell $ the tdc's cell at its current

* outputs and three more detector loads on each modulated node
* Each modulated node carries the load of four tdc stages, so a line's slewed delay is four
* stages' worth and the full-scale skew reaches one t_inv at a current swing under 30 %.
xopp outp mp vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector
xopn outp mp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector
xlp1p lp1 mp vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector as load
xlp1n lp1 mp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector as load
xlp2p lp2 mp vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector as load
xlp2n lp2 mp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector as load
xlp3p lp3 mp vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector as load
xlp3n lp3 mp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector as load
xwmp mp vss cparasitic c=2f
xonp outn mn vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector
xonn outn mn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector
xln1p ln1 mn vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector as load
xln1n ln1 mn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector as load
xln2p ln2 mn vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector as load
xln2n ln2 mn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector as load
xln3p ln3 mn vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tdc detector as load
xln3n ln3 mn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tdc detector as load
xwmn mn vss cparasitic c=2f

* trim load on line p
* Every bit is made of one unit device, so the small bits switch the same load per unit as the large ones.
xtr4 outp t4 outp vss sg13_lv_nmos w=0.6u l=0.22u m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 16 units
xtr3 outp t3 outp vss sg13_lv_nmos w=0.6u l=0.22u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 8 units
xtr2 outp t2 outp vss sg13_lv_nmos w=0.6u l=0.22u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 4 units
xtr1 outp t1 outp vss sg13_lv_nmos w=0.6u l=0.22u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2 units
xtr0 outp t0 outp vss sg13_lv_nmos w=0.6u l=0.22u m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 1 unit

* fixed copy on line n at code 16
xtc4 outn vdd outn vss sg13_lv_nmos w=0.6u l=0.22u m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xtr4
xtc3 outn vss outn vss sg13_lv_nmos w=0.6u l=0.22u m=8 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xtr3
xtc2 outn vss outn vss sg13_lv_nmos w=0.6u l=0.22u m=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xtr2
xtc1 outn vss outn vss sg13_lv_nmos w=0.6u l=0.22u m=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xtr1
xtc0 outn vss outn vss sg13_lv_nmos w=0.6u l=0.22u m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xtr0

.ends
