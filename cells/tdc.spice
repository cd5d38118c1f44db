.subckt tdc_stage vdd vss in tap vbn enb
* one TDC stage: the starved cell on 80 uA and its detector, read at tap
xcell vdd vss in s ns vdd starved_cell
xsrc ns vbn vss vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8 units of i_r from the local diode; 0.5 um long for output resistance
xhead h enb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ freeze: cuts the detector off its supply when enb rises
xdp tap s h vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ detector pull-up; its gate is most of the slewed load
xdn tap s vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ so the detector trips high, while the source still has headroom
xws s vss cparasitic c=0.5f
xwt tap vss cparasitic c=1f
.ends
.subckt tdc_frac vdd vss in tap vbn enb
* a stage at 0.72 times the current, about 1.2 stages at tt: with five stages and the
* freeze path's own delay it puts the mid-scale point between q7 and q8
xcell vdd vss in s ns vdd starved_cell
xsrc ns vbn vss vss sg13_lv_nmos w=4.3u l=0.5u as=1.462p ad=1.462p ps=9.28u pd=9.28u $ 5.7 units
xhead h enb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as in tdc_stage
xdp tap s h vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as in tdc_stage
xdn tap s vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in tdc_stage
xws s vss cparasitic c=0.5f
xwt tap vss cparasitic c=1f
.ends

.subckt tdc vdd vss start stop tmo rst vbn_r vbp_r q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* The start edge runs down a chain of 15 starved stages. The stop edge, delayed by 7.5 stages,
* or the timeout, cuts every stage's detector off its supply at once: each tap then keeps the
* level it had, and the taps are the outputs (q_k is high once the start has passed k stages).
* They hold through the reset phase, and the chain is cleared only when the next conversion
* begins, so no flip-flops are needed. A tap caught mid-edge holds a level between the rails,
* which the logic's input resolves as a flip-flop would.

* local bias: 20 uA from two i_r units into a quarter-size copy of one stage's source
xcopy vbn vbp_r vdd vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ two vbp_r units
xdiode vbn vbn vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ quarter of xsrc, so a stage runs at 80 uA

* hold: the freeze itself charges h through a capacitor, and h holds the chain's input through
* the reset phase; h is cleared in the next conversion, from about 80 ps after rst falls (after
* the logic has taken the outputs) until start or stop rises. conv drops as soon as rst rises,
* before the amplifier's outputs can fall. A leak of about 75 nA sets h low at the operating
* point, so the chain rests cleared there and no node of it floats
xrd1p rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd1n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrd2p rstd rstb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the freeze gate and conv
xrd2n rstd rstb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrd3a rdm rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ conv = nor(rst, rstd): falls at once when rst rises,
xrd3b conv rstd rdm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ and rises about 80 ps after rst falls
xrd3c conv rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrd3d conv rstd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* launch buffers, the same on both sides; the second inverter gives a tap's edge
xstart1p startn start vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the amplifier
xstart1n startn start vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart2p startx startn vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as a detector
xstart2n startx startn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstop1p stopn stop vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the amplifier
xstop1n stopn stop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstop2p stopx stopn vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as a detector
xstop2n stopx stopn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstopxd vdd stopx vdd vdd sg13_lv_pmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u $ so stopx carries the same gate load as startx

* mid-scale delay: about 6.2 stages, never frozen; the freeze path adds the rest of 7.5
xmid0 vdd vss stopx m0 vbn vss tdc_frac
xmid1 vdd vss m0 m1 vbn vss tdc_stage
xmid2 vdd vss m1 m2 vbn vss tdc_stage
xmid3 vdd vss m2 m3 vbn vss tdc_stage
xmid4 vdd vss m3 m4 vbn vss tdc_stage
xmid5 vdd vss m4 treein vbn vss tdc_stage
xqm0 m0 vss cparasitic c=4f $ stands in for a q output's wire
xqm1 m1 vss cparasitic c=4f $ stands in for a q output's wire
xqm2 m2 vss cparasitic c=4f $ stands in for a q output's wire
xqm3 m3 vss cparasitic c=4f $ stands in for a q output's wire
xqm4 m4 vss cparasitic c=4f $ stands in for a q output's wire
xqm5 treein vss cparasitic c=4f $ stands in for a q output's wire

* freeze: en falls at the delayed stop, at tmo, or at the latest with the reset phase (rstd);
* enb then cuts every detector off its supply, so each tap keeps the level it had
xfzpa fzm1 rstd vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ series pull-up, only at the clear
xfzpb fzm2 tmo fzm1 vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xfzpc en treein fzm2 vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xfzna en treein vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ the timed edge
xfznb en tmo vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfznc en rstd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfzip enb en vdd vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ about 40 ps into the 15 headers
xfzin enb en vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xwenb enb vss cparasitic c=10f
xhc enb h cap_cmim w=8u l=8u $ about 100 fF against about 30 fF on h, so the freeze lifts h by 0.75 vdd
xhc1 h conv hc1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ clear: conv, startn and stopn all high, that is a new conversion
xhc2 hc1 startn hc2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ before either amplifier output has risen
xhc3 hc2 stopn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhleak h vbn_r vss vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 75 nA, 5 mV of droop in a hold, and h rests low at the operating point

* the chain's input through copies of the freeze gate and its load, so start and stop differ by
* the mid-scale stages and the two inverters' delays; h holds the chain's input through the
* reset phase
xcipa cim1 h vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up, only at the clear
xcipb cim2 vss cim1 vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xcipc chainin startx cim2 vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xcina chainin startx vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ the timed edge
xcinb chainin vss vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcinc chainin h vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcidp vdd chainin vdd vdd sg13_lv_pmos w=35u l=0.13u as=11.9p ad=11.9p ps=70.68u pd=70.68u $ with xin0p, the gate load of xfzip
xcidn vss chainin vss vss sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ with xin0n, the gate load of xfzin
xin0p tap0 chainin vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ a detector, so stage 1 sees a tap
xin0n tap0 chainin vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq0 tap0 vss cparasitic c=4f $ stands in for a q output's wire

* the chain
xst1 vdd vss tap0 q1 vbn enb tdc_stage
xst2 vdd vss q1 q2 vbn enb tdc_stage
xst3 vdd vss q2 q3 vbn enb tdc_stage
xst4 vdd vss q3 q4 vbn enb tdc_stage
xst5 vdd vss q4 q5 vbn enb tdc_stage
xst6 vdd vss q5 q6 vbn enb tdc_stage
xst7 vdd vss q6 q7 vbn enb tdc_stage
xst8 vdd vss q7 q8 vbn enb tdc_stage
xst9 vdd vss q8 q9 vbn enb tdc_stage
xst10 vdd vss q9 q10 vbn enb tdc_stage
xst11 vdd vss q10 q11 vbn enb tdc_stage
xst12 vdd vss q11 q12 vbn enb tdc_stage
xst13 vdd vss q12 q13 vbn enb tdc_stage
xst14 vdd vss q13 q14 vbn enb tdc_stage
xst15 vdd vss q14 q15 vbn enb tdc_stage
xend vdd vss q15 endout vss vdd starved_cell $ the next stage's input, so q15 carries a tap's load
xendw endout vss cparasitic c=2f
.ends
