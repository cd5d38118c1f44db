.subckt time_amp_stage vdd vss in inb vbp_m n rise fall

* starved rise on i_m
* Until the edge the source current is drained to vss, so its drain waits near 0 V like n and
* nothing is shared onto n when the gate opens, and vbp_m sees no step from this stage.
xsrc s vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ vbp_m unit, 10 uA
xdrain s inb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the current until the edge
xgaten n in s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate to n, conducts from 0 V
xgatep n inb s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate to n, conducts near v_m at ss_cold
xclr n inb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds n low until the edge

* threshold at v_m
* The detector is the bias's replica inverter, so n is charged to v_m and the extra delay
* of c_off is c_off v_m / i_m = r c_off. It drives one inverter, so the slower ramp on the
* c_off side adds little lag.
xthp det n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica inverter
xthn det n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica inverter
xbp mid det vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ light load on det
xbn mid det vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load on det
xfp fall mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives three switch gates and xrp
xfn fall mid vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ drives three switch gates and xrp
xrp rise fall vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives three switch gates and a precharge
xrn rise fall vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives three switch gates and a precharge

.ends

.subckt time_amp_path vdd vss x vbp_m direct_rise direct_fall delayed_rise delayed_fall

xinp xb x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the line output
xinn xb x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the line output

* two identical stages, one carrying c_off
xdirect vdd vss x xb vbp_m nd direct_rise direct_fall time_amp_stage
xdelayed vdd vss x xb vbp_m nl delayed_rise delayed_fall time_amp_stage
xcoff nl vss cap_cmim w=1.3u l=1.3u $ 2.9 fF, t_off of 2.6 t_inv at tt

.ends

.subckt time_amp_latch vdd vss pr pf qr qf vbn vbp cm ref rst rstb win lose

* regenerative pair on i_m
* The latch slews for most of its decision, so its pace goes as c_l / i. Biasing it from i_m,
* like the t_off stages, keeps the gain a capacitor ratio. On the constant-gm current the
* gain ran from 5.8 at ff_hot to 10.1 at ss_cold.
xnx x y vss vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ density of the bias's i_m diode, 5 uA
xny y x vss vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ density of the bias's i_m diode, 5 uA
xpx x vbp vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit, 5 uA
xpy y vbp vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit, 5 uA
xcx x vss cap_cmim w=2.7u l=2.7u $ 11 fF, sets tau for a chord gain of 8 with the device load
xcy y vss cap_cmim w=2.7u l=2.7u $ 11 fF, sets tau for a chord gain of 8 with the device load

* reset to the replica common mode
* The nmos conducts at every corner since the nodes sit below 0.5 V. The pmos conducts little
* but takes back most of the nmos channel charge when the reset ends.
xrx x rst cm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the common mode
xry y rst cm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the common mode
xrxy x rst y vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, the pair within 0.1 mV at ss_cold against leakage of the current devices
xrxp x rstb cm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charge balance for xrx
xryp y rstb cm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charge balance for xry

* equalizer, open from the first edge
xex x pf e vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ well below 1/gm of the pair
xey e qf y vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ well below 1/gm of the pair

* separating current on the leading side, until the other edge
* The leading node is pulled down and the other pushed up by equal currents, so the common
* mode stays put. Each current device sits on its latch node and is
* switched at its source, so no switch node shares charge with the latch when the window opens.
xsxn x vbn hx vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three units, six times the latch bias
xsxn1 hx qf kx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closes the window
xsxn2 kx pr vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the window
xsyp y vbp gy vdd sg13_lv_pmos w=18u l=0.5u as=6.12p ad=6.12p ps=36.68u pd=36.68u $ three units, matches xsxn
xsyp1 gy qr jy vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ closes the window
xsyp2 jy pf vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the window
xsyn y vbn hy vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xsxn
xsyn1 hy pf ky vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closes the window
xsyn2 ky qr vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the window
xsxp x vbp gx vdd sg13_lv_pmos w=18u l=0.5u as=6.12p ad=6.12p ps=36.68u pd=36.68u $ matches xsyp
xsxp1 gx pr jx vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ closes the window
xsxp2 jx qf vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the window

* detectors
* Each sense device holds its gate at the replica level and its source on a latch node, so it
* trips once that node has fallen some 100 mV below the common mode, long before the slow
* rising node would turn on a device across the pair. Its drain is precharged until its own
* edge arrives, so its idle current does not matter.
xwsen wx ref x vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ a quarter of the ref diode
xwpre wx pr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ precharge until the own edge
xw1p wb wx vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ skewed, trips while wx has fallen little
xw1n wb wx vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ skewed, trips while wx has fallen little
xw2p wc wb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ light load on wb
xw2n wc wb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load on wb
xw3p win wc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 fF tdc input
xw3n win wc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 fF tdc input
xlsen ly ref y vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches xwsen
xlpre ly qr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xwpre
xl1p lb ly vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xw1p
xl1n lb ly vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xw1n
xl2p lc lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xw2p
xl2n lc lb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xw2n
xl3p lose lc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xw3p
xl3n lose lc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xw3n

.ends

.subckt time_amp vdd vss a b rst vbn_m vbp_m vbn_g vbp_g start stop ovp ovn

xpatha vdd vss a vbp_m a1r a1f a2r a2f time_amp_path
xpathb vdd vss b vbp_m b1r b1f b2r b2f time_amp_path

* reset and the replica of the latch common mode
* The replica carries what a latch node carries in reset: one load, one sense device's idle
* current and one pair nmos.
xrstp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives four reset gates
xrstn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives four reset gates
xcmp cm vbp_m vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ copy of one latch load
xcms vdd ref cm vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copy of one sense device
xcmn cm cm vss vss sg13_lv_nmos w=1.25u l=0.5u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ copy of one latch nmos
xcmc cm vss cap_cmim w=5u l=5u $ 38 fF, holds cm while four latch nodes are reset onto it

* detector gate level, one sense threshold above the latch common mode
* The ref diode sits on a second replica whose nmos is widened for the ref current on top.
xrefp ref vbp_m vdd vdd sg13_lv_pmos w=2.4u l=0.5u as=0.816p ad=0.816p ps=5.68u pd=5.68u $ 4 uA
xrefn ref ref cmr vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ four sense devices
xrefc ref vss cap_cmim w=5u l=5u $ holds ref against the sense gates' coupling
xcrp cmr vbp_m vdd vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xcmp
xcrs vdd ref cmr vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as xcms
xcrn cmr cmr vss vss sg13_lv_nmos w=2.1u l=0.5u as=0.714p ad=0.714p ps=5.48u pd=5.48u $ as xcmn, widened by the 4 uA of xrefn

* latch 1 sees a against b + t_off, latch 2 sees b against a + t_off
xl1 vdd vss a1r a1f b2r b2f vbn_m vbp_m cm ref rst rstb start ovn time_amp_latch
xl2 vdd vss b1r b1f a2r a2f vbn_m vbp_m cm ref rst rstb stop ovp time_amp_latch

.ends
