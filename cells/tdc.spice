.subckt tdc_stage vdd vss in out vbn vbp
xpbias up vbp vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; wide so the mirrored current, not the stack, limits
xpswitch out in up vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice nmos for equal rise and fall
xnswitch out in down vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stage near 49 ps with its tap load
xnbias down vbn vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide so the mirrored current, not the stack, limits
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

* output latch
xlatchpq q outm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand pull-up
xlatchpq2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand pull-up
xlatchnq q outm sq vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; series pair
xlatchnq2 sq qb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; series pair
xlatchpb qb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand pull-up
xlatchpb2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nand pull-up
xlatchnb qb outp sb vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; series pair
xlatchnb2 sb q vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; series pair
.ends

.subckt tdc vdd vss start stop tmo rst vbn_m vbp_m q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* local mirror
xcopyn vbp vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit of i_m
xdiodep vbp vbp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short diode so the stage devices mirror at equal length
xcopyp vbn vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; one unit of i_m
xdioden vbn vbn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short diode so the stage devices mirror at equal length

* earlier of stop and tmo, cleared by rst
xstoporpa stopormid stop vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only the reset edge rises here
xstoporpb stopn tmo stopormid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only the reset edge rises here
xstoporna stopn stop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes the rising input
xstopornb stopn tmo vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes the rising input
xstopgatepa stopgatemid rst vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair carries the launch edge
xstopgatepb stopgo stopn stopgatemid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair carries the launch edge
xstopgatena stopgo rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset edge only
xstopgatenb stopgo stopn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset edge only

* start side copy of the gate
xstartorpa startormid start vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only the reset edge rises here
xstartorpb startn vss startormid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only the reset edge rises here
xstartorna startn start vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes the rising input
xstartornb startn vss vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes the rising input
xstartgatepa startgatemid rst vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair carries the launch edge
xstartgatepb startgo startn startgatemid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair carries the launch edge
xstartgatena startgo rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset edge only
xstartgatenb startgo startn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset edge only

* equal loads on both launch nodes
xstopgorootn vss stopgo vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the root input
xstopgorootp vdd stopgo vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the root input
xstartgostagen vss startgo vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of a stage input
xstartgostagep vdd startgo vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of a stage input
xstartgobp startgob startgo vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xstartgobn startgob startgo vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xstartgoload vdd startgo vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xstartgobload vdd startgob vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xcw8 startgo vss cparasitic c=2f
xcw9 stopgo vss cparasitic c=2f

* mid-scale delay
xmid1 vdd vss stopgo mid1 vbn vbp tdc_stage
xmid1bp mid1b mid1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xmid1bn mid1b mid1 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xmid1load vdd mid1 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid1bload vdd mid1b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid2 vdd vss mid1 mid2 vbn vbp tdc_stage
xmid2bp mid2b mid2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xmid2bn mid2b mid2 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xmid2load vdd mid2 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid2bload vdd mid2b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid3 vdd vss mid2 mid3 vbn vbp tdc_stage
xmid3bp mid3b mid3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xmid3bn mid3b mid3 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xmid3load vdd mid3 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid3bload vdd mid3b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid4 vdd vss mid3 mid4 vbn vbp tdc_stage
xmid4bp mid4b mid4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xmid4bn mid4b mid4 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xmid4load vdd mid4 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid4bload vdd mid4b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid5 vdd vss mid4 mid5 vbn vbp tdc_stage
xmid5bp mid5b mid5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xmid5bn mid5b mid5 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xmid5load vdd mid5 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid5bload vdd mid5b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid6 vdd vss mid5 mid6 vbn vbp tdc_stage
xmid6bp mid6b mid6 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xmid6bn mid6b mid6 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xmid6load vdd mid6 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid6bload vdd mid6b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid7 vdd vss mid6 mid7 vbn vbp tdc_stage
xmid7bp mid7b mid7 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xmid7bn mid7b mid7 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xmid7load vdd mid7 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid7bload vdd mid7b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid8 vdd vss mid7 treein vbn vbp tdc_stage
xmid8bp mid8b treein vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xmid8bn mid8b treein vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xmid8load vdd treein vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xmid8bload vdd mid8b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input

* clock tree
xrootp treemid treein vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives three branch inputs
xrootn treemid treein vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives three branch inputs
xcw2 treemid vss cparasitic c=2f
xbranch0p clk0 treemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; drives five flop clocks
xbranch0n clk0 treemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives five flop clocks
xcw3 clk0 vss cparasitic c=2f
xbranch1p clk1 treemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; drives five flop clocks
xbranch1n clk1 treemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives five flop clocks
xcw4 clk1 vss cparasitic c=2f
xbranch2p clk2 treemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; drives five flop clocks
xbranch2n clk2 treemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives five flop clocks
xcw5 clk2 vss cparasitic c=2f

* start side copy of one tree branch
xrrootp rtreemid startgo vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of root
xrrootn rtreemid startgo vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of root
xrbranchdn0 vss rtreemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; gate of an unused branch
xrbranchdp0 vdd rtreemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; gate of an unused branch
xrbranchdn1 vss rtreemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; gate of an unused branch
xrbranchdp1 vdd rtreemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; gate of an unused branch
xcw6 rtreemid vss cparasitic c=2f
xrbranchp chainin rtreemid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; copy of one branch
xrbranchn chainin rtreemid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; copy of one branch
xrclockn vss chainin vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; five flop tails
xrclockp vdd chainin vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ten flop precharge gates
xcw7 chainin vss cparasitic c=2f

* chain
* the untapped first stage moves every tap one stage later, which with the flop decision time puts q8 at zero skew
xchain0 vdd vss chainin tap0 vbn vbp tdc_stage
xtap0bp tap0b tap0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap0bn tap0b tap0 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap0load vdd tap0 vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xtap0bload vdd tap0b vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of one flop input
xchain1 vdd vss tap0 tap1 vbn vbp tdc_stage
xchain2 vdd vss tap1 tap2 vbn vbp tdc_stage
xchain3 vdd vss tap2 tap3 vbn vbp tdc_stage
xchain4 vdd vss tap3 tap4 vbn vbp tdc_stage
xchain5 vdd vss tap4 tap5 vbn vbp tdc_stage
xchain6 vdd vss tap5 tap6 vbn vbp tdc_stage
xchain7 vdd vss tap6 tap7 vbn vbp tdc_stage
xchain8 vdd vss tap7 tap8 vbn vbp tdc_stage
xchain9 vdd vss tap8 tap9 vbn vbp tdc_stage
xchain10 vdd vss tap9 tap10 vbn vbp tdc_stage
xchain11 vdd vss tap10 tap11 vbn vbp tdc_stage
xchain12 vdd vss tap11 tap12 vbn vbp tdc_stage
xchain13 vdd vss tap12 tap13 vbn vbp tdc_stage
xchain14 vdd vss tap13 tap14 vbn vbp tdc_stage
xchain15 vdd vss tap14 tap15 vbn vbp tdc_stage
xendp vdd tap15 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; next stage gate
xendn vss tap15 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; next stage gate

* flops, odd taps rise and even taps fall
xtap1bp tapb1 tap1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap1bn tapb1 tap1 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap2bp tapb2 tap2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap2bn tapb2 tap2 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap3bp tapb3 tap3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap3bn tapb3 tap3 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap4bp tapb4 tap4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap4bn tapb4 tap4 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap5bp tapb5 tap5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap5bn tapb5 tap5 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap6bp tapb6 tap6 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap6bn tapb6 tap6 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap7bp tapb7 tap7 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap7bn tapb7 tap7 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap8bp tapb8 tap8 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap8bn tapb8 tap8 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap9bp tapb9 tap9 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap9bn tapb9 tap9 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap10bp tapb10 tap10 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap10bn tapb10 tap10 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap11bp tapb11 tap11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap11bn tapb11 tap11 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap12bp tapb12 tap12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap12bn tapb12 tap12 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap13bp tapb13 tap13 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap13bn tapb13 tap13 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap14bp tapb14 tap14 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap14bn tapb14 tap14 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xtap15bp tapb15 tap15 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; balanced with the nmos
xtap15bn tapb15 tap15 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; light load on the tap
xflop1 vdd vss clk0 tap1 tapb1 q1 tdc_flop
xflop2 vdd vss clk0 tapb2 tap2 q2 tdc_flop
xflop3 vdd vss clk0 tap3 tapb3 q3 tdc_flop
xflop4 vdd vss clk0 tapb4 tap4 q4 tdc_flop
xflop5 vdd vss clk0 tap5 tapb5 q5 tdc_flop
xflop6 vdd vss clk1 tapb6 tap6 q6 tdc_flop
xflop7 vdd vss clk1 tap7 tapb7 q7 tdc_flop
xflop8 vdd vss clk1 tapb8 tap8 q8 tdc_flop
xflop9 vdd vss clk1 tap9 tapb9 q9 tdc_flop
xflop10 vdd vss clk1 tapb10 tap10 q10 tdc_flop
xflop11 vdd vss clk2 tap11 tapb11 q11 tdc_flop
xflop12 vdd vss clk2 tapb12 tap12 q12 tdc_flop
xflop13 vdd vss clk2 tap13 tapb13 q13 tdc_flop
xflop14 vdd vss clk2 tapb14 tap14 q14 tdc_flop
xflop15 vdd vss clk2 tap15 tapb15 q15 tdc_flop
.ends
