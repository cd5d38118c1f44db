.subckt clkgen vdd vss clk start stop vbn_r vbp_r go rst tmo

* reset phase: rst rises at the falling edge of clk or, while a conversion is still running
* then (an amplifier output has risen and tmo has not), at tmo; it falls at the rising edge.
* The stage delay at the slow corners does not let the longest conversion end inside the 5 ns
* high phase at the slow corners. With clk low and no conversion running, rst is high, and so
* it is at the operating point.
xrua rm firstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ running = nor(firstb, tmo)
xrub running tmo rm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xruc running firstb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrud running tmo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsa sm clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ x = nor(clk, running)
xrsb x running sm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsc x clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsd x running vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1p rb x vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xr1n rb x vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xrstp rst rb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 100 fF load in one stage
xrstn rst rb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 100 fF load in one stage

* start edge
* go is taken from rst, so it can only rise after the reset is released
xgop go rst vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sharp edge into 30 fF of line inputs and wire
xgon go rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sharp edge into 30 fF of line inputs and wire

* timeout: a starved ramp on i_r, started by the amplifier's first output (the earlier of start
* and stop) and read by a detector like the tdc's, so it follows the stage delay and the lsb
* trim; it fires 17 to 24 stage delays after the first output over the corners (16.6 at ss_hot)
xfpa fm start vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nor of start and stop
xfpb firstb stop fm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfna firstb start vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfnb firstb stop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfip first firstb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first rises with the first amplifier output
xfin first firstb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xramp vdd vss first ramp rn vdd starved_cell $ the tdc's cell
xrsrc rn vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one i_r unit, 10 uA
xrcap vss ramp vss vss sg13_lv_nmos w=2.15u l=1u as=0.731p ad=0.731p ps=4.98u pd=4.98u $ mos gate, so the slewed load is of the same kind as a stage's
xrdp tr ramp vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ the tdc's detector
xrdn tr ramp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the tdc's detector

* backstop: a ramp from the clock that fires before the falling edge when neither latch resolves
xinp clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light, only the ramp switches
xinn clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light, only the ramp switches
xtgate tsrc clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide, small drop in series with the source
xtsrc tramp vbp_r tsrc vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit, 5 uA from i_r
xtclr tramp clk_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the ramp early in the reset phase
xtcap vss tramp vss vss sg13_lv_nmos w=1.7u l=1u as=0.578p ad=0.578p ps=4.08u pd=4.08u $ mos gate; the backstop fires 3.2 to 4.7 ns after the rising edge
xtinp timer_b tramp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter sizing
xtinn timer_b tramp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter sizing
xbpa bm timer_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ backstop = timer and not first
xbpb backstop first bm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbna backstop timer_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbnb backstop first vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tmo is the earlier of the two
xopa om tr vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nor of the ramp detector and the backstop
xopb tmo_b backstop om vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xona tmo_b tr vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xonb tmo_b backstop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtop tmo tmo_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 40 fF of gates in the tdc and here
xton tmo tmo_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 40 fF of gates in the tdc and here

.ends
