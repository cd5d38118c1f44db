.subckt delay_pair vdd vss inp inn go rst vbn_r vbp_r t4 t3 t2 t1 t0 outp outn

* launch and reset drivers
xgon gob go vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two steering gates
xgop gob go vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with xgon
xrsn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two reset gates
xrsp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced with xrsn

* tail sources, 40 uA each from i_r
* The matched area sits here and not in the pair, so no large gate hangs on the starved node.
xtp1 sp vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_r unit
xtp2 sp vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_r unit
xtp3 sp vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_r unit
xtp4 sp vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_r unit
xtn1 sn vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_r unit
xtn2 sn vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_r unit
xtn3 sn vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_r unit
xtn4 sn vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vbn_r unit

* degenerated input pair
xinp dp inp sp vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 um2 for vth match, small drain cap
xinn dn inn sn vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 um2 for vth match, small drain cap
xrs sp sn vss rppd w=0.5u l=7.8u $ sets k with the line current

* floor currents
xflp dp vbn_r vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, edge arrives at full steer
xfln dn vbn_r vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, edge arrives at full steer

* steering
* Each drain current goes to vdd through its dummy until go, so the tail nodes stay settled between conversions.
xswp mp go dp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ small gate, less launch kick
xdup vdd gob dp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches xswp
xswn mn go dn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ small gate, less launch kick
xdun vdd gob dn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matches xswn

* modulated stage
xrp mp rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small drain cap on starved node
xrn mn rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small drain cap on starved node

* output buffers
* A small first inverter keeps the Miller charge of the output edge off the starved node.
xfpp fp mp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips high, before the pair leaves saturation
xfpn fp mp vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, only holds fp low in reset
xfnp fn mn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips high, before the pair leaves saturation
xfnn fn mn vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, only holds fn low in reset
xgpp gp fp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only holds gp high in reset
xgpn gp fp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast fall into the output stage
xgnp gn fn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only holds gn high in reset
xgnn gn fn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast fall into the output stage
xopp outp gp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the trim step per unit load
xopn outp gp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only holds outp low in reset
xonp outn gn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the trim step per unit load
xonn outn gn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only holds outn low in reset

* trim load on line p
* The channel of each device is the load while its gate is high, so higher code gives a later outp.
* A channel switches charge as W (L - 0.09 um), so the bits keep their widths and take longer
* channels, which leaves the lines' junction load as it was. Narrow devices switch far less than
* their area suggests, so bit 0 stays 0.6 um wide on a shorter channel.
* A bit's delay goes as its charge over the output pull-up, whose strength follows the process,
* so the bits are sized for 1.5 mV a unit on fast silicon and weigh more at tt and ss.
xtr4 outp t4 outp vss sg13_lv_nmos w=4.8u l=0.36u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 16 units, longer since its own load slows the edge
xtr3 outp t3 outp vss sg13_lv_nmos w=2.4u l=0.32u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 8 units
xtr2 outp t2 outp vss sg13_lv_nmos w=1.2u l=0.32u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 4 units
xtr1 outp t1 outp vss sg13_lv_nmos w=0.6u l=0.32u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2 units
xtr0 outp t0 outp vss sg13_lv_nmos w=0.6u l=0.21u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 1 unit

* fixed copy on line n at code 16
xtc4 outn vdd outn vss sg13_lv_nmos w=4.8u l=0.36u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ matches xtr4
xtc3 outn vss outn vss sg13_lv_nmos w=2.4u l=0.32u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ matches xtr3
xtc2 outn vss outn vss sg13_lv_nmos w=1.2u l=0.32u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matches xtr2
xtc1 outn vss outn vss sg13_lv_nmos w=0.6u l=0.32u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xtr1
xtc0 outn vss outn vss sg13_lv_nmos w=0.6u l=0.21u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xtr0

.ends
