.subckt tdc_stage vdd vss in out vbn vbp
xpbias up vbp vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; with the local diode sets the stage current
xpswitch out in up vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; against the nmos for equal rise and fall
xnswitch out in down vss sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; sets t_inv with the tap load
xnbias down vbn vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; with the local diode sets the stage current
xcw1 out vss cparasitic c=2f
.ends

.subckt tdc_flop vdd vss clk inp inn q
* strongarm
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets regeneration speed
xinp xm inp tail vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small to load the tap lightly
xinn xp inn tail vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small to load the tap lightly
xcrossnm outm outp xm vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; regeneration pair
xcrossnp outp outm xp vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; regeneration pair
xcrosspm outm outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; regeneration pair
xcrosspp outp outm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; regeneration pair
xprem outm clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; precharge
xprep outp clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; precharge

* output inverters
* one on each side, so both strongarm outputs carry the same load whatever was decided last;
* q is valid while clk is high and the logic takes it when the reset phase starts
xoutpq q outm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load on the strongarm output
xoutnq q outm vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; trips low, so only a settled fall sets q
xoutpb qb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of the q side
xoutnb qb outp vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; copy of the q side
.ends

.subckt tdc vdd vss start stop tmo rst vbn_m vbp_m q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* local mirror
xcopyn vbp vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit of i_m
xdiodep vbp vbp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short diode so the stage devices mirror at equal length
xcopyp vbn vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; one unit of i_m
xdioden vbn vbn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short diode so the stage devices mirror at equal length

* launch gates, cleared by rst
xstopinvp stopn stop vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the start side
xstopinvn stopn stop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the start side
xstopgatepa stopgatemid rst vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair carries the launch edge
xstopgatepb stopgo stopn stopgatemid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair carries the launch edge
xstopgatena stopgo rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset edge only
xstopgatenb stopgo stopn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset edge only
xstartinvp startn start vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the stop side
xstartinvn startn start vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the stop side
xstartgatepa startgatemid rst vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair carries the launch edge
xstartgatepb startgo startn startgatemid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair carries the launch edge
xstartgatena startgo rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset edge only
xstartgatenb startgo startn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset edge only
xstopgorootn vss stopgo vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the root input
xstopgorootp vdd stopgo vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the root input
xstartgostagen vss startgo vss vss sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; copy of a stage input
xstartgostagep vdd startgo vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of a stage input
xstartgoflop vdd startgo vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xcw1 stopgo vss cparasitic c=2f
xcw2 startgo vss cparasitic c=2f

* mid-scale delay
xmid1 vdd vss stopgo mid1 vbn vbp tdc_stage
xmid1load vdd mid1 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid2 vdd vss mid1 mid2 vbn vbp tdc_stage
xmid2load vdd mid2 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid3 vdd vss mid2 mid3 vbn vbp tdc_stage
xmid3load vdd mid3 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid4 vdd vss mid3 mid4 vbn vbp tdc_stage
xmid4load vdd mid4 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid5 vdd vss mid4 mid5 vbn vbp tdc_stage
xmid5load vdd mid5 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid6 vdd vss mid5 treein vbn vbp tdc_stage
xmid6load vdd treein vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input

* clock tree
* tmo joins at the root, so a missing stop does not wait for the mid-scale stages
xrootpa rootmid treein vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; reset edge only
xrootpb treemid tmo rootmid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; reset edge only
xrootna treemid treein vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives three branch inputs
xrootnb treemid tmo vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives three branch inputs
xcw3 treemid vss cparasitic c=2f
xbranch0p clk0 treemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; drives five flop clocks
xbranch0n clk0 treemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives five flop clocks
xcw4 clk0 vss cparasitic c=2f
xbranch1p clk1 treemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; drives five flop clocks
xbranch1n clk1 treemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives five flop clocks
xcw5 clk1 vss cparasitic c=2f
xbranch2p clk2 treemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; drives five flop clocks
xbranch2n clk2 treemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives five flop clocks
xcw6 clk2 vss cparasitic c=2f

* start side copy of the root and one branch
xrrootpa rrootmid startgo vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of root
xrrootpb rtreemid vss rrootmid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of root
xrrootna rtreemid startgo vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of root
xrrootnb rtreemid vss vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of root
xrbranchdn vss rtreemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; gate of an unused branch
xrbranchdp vdd rtreemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; gate of an unused branch
xcw7 rtreemid vss cparasitic c=2f
xrbranchp chainin rtreemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; copy of one branch
xrbranchn chainin rtreemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; copy of one branch
* the complement chain starts through a pass gate timed like the branch inverter
xsplitn chaininb vdd rtreemid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; delay matched to the branch inverter
xsplitp chaininb vss rtreemid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; delay matched to the branch inverter
xcw8 chainin vss cparasitic c=2f
xcw9 chaininb vss cparasitic c=2f

* chain
xchain1 vdd vss chainin tap1 vbn vbp tdc_stage
xchainb1 vdd vss chaininb comp1 vbn vbp tdc_stage
xchain2 vdd vss tap1 tap2 vbn vbp tdc_stage
xchainb2 vdd vss comp1 comp2 vbn vbp tdc_stage
xchain3 vdd vss tap2 tap3 vbn vbp tdc_stage
xchainb3 vdd vss comp2 comp3 vbn vbp tdc_stage
xchain4 vdd vss tap3 tap4 vbn vbp tdc_stage
xchainb4 vdd vss comp3 comp4 vbn vbp tdc_stage
xchain5 vdd vss tap4 tap5 vbn vbp tdc_stage
xchainb5 vdd vss comp4 comp5 vbn vbp tdc_stage
xchain6 vdd vss tap5 tap6 vbn vbp tdc_stage
xchainb6 vdd vss comp5 comp6 vbn vbp tdc_stage
xchain7 vdd vss tap6 tap7 vbn vbp tdc_stage
xchainb7 vdd vss comp6 comp7 vbn vbp tdc_stage
xchain8 vdd vss tap7 tap8 vbn vbp tdc_stage
xchainb8 vdd vss comp7 comp8 vbn vbp tdc_stage
xchain9 vdd vss tap8 tap9 vbn vbp tdc_stage
xchainb9 vdd vss comp8 comp9 vbn vbp tdc_stage
xchain10 vdd vss tap9 tap10 vbn vbp tdc_stage
xchainb10 vdd vss comp9 comp10 vbn vbp tdc_stage
xchain11 vdd vss tap10 tap11 vbn vbp tdc_stage
xchainb11 vdd vss comp10 comp11 vbn vbp tdc_stage
xchain12 vdd vss tap11 tap12 vbn vbp tdc_stage
xchainb12 vdd vss comp11 comp12 vbn vbp tdc_stage
xchain13 vdd vss tap12 tap13 vbn vbp tdc_stage
xchainb13 vdd vss comp12 comp13 vbn vbp tdc_stage
xchain14 vdd vss tap13 tap14 vbn vbp tdc_stage
xchainb14 vdd vss comp13 comp14 vbn vbp tdc_stage
xchain15 vdd vss tap14 tap15 vbn vbp tdc_stage
xchainb15 vdd vss comp14 comp15 vbn vbp tdc_stage
xtapendn vss tap15 vss vss sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; next stage gate
xtapendp vdd tap15 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; next stage gate
xcompendn vss comp15 vss vss sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; next stage gate
xcompendp vdd comp15 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; next stage gate

* flops, tap rises at even taps and comp at the others
xflop1 vdd vss clk0 comp1 tap1 q1 tdc_flop
xflop2 vdd vss clk0 tap2 comp2 q2 tdc_flop
xflop3 vdd vss clk0 comp3 tap3 q3 tdc_flop
xflop4 vdd vss clk0 tap4 comp4 q4 tdc_flop
xflop5 vdd vss clk0 comp5 tap5 q5 tdc_flop
xflop6 vdd vss clk1 tap6 comp6 q6 tdc_flop
xflop7 vdd vss clk1 comp7 tap7 q7 tdc_flop
xflop8 vdd vss clk1 tap8 comp8 q8 tdc_flop
xflop9 vdd vss clk1 comp9 tap9 q9 tdc_flop
xflop10 vdd vss clk1 tap10 comp10 q10 tdc_flop
xflop11 vdd vss clk2 comp11 tap11 q11 tdc_flop
xflop12 vdd vss clk2 tap12 comp12 q12 tdc_flop
xflop13 vdd vss clk2 comp13 tap13 q13 tdc_flop
xflop14 vdd vss clk2 tap14 comp14 q14 tdc_flop
xflop15 vdd vss clk2 comp15 tap15 q15 tdc_flop
.ends
