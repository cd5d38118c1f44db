.subckt clkgen vdd vss clk vbn_m vbp_m go rst tmo

* reset phase
xrstp rst clk vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 100 fF load in one stage, about 13 fF on the inv_1 driver
xrstn rst clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 100 fF load in one stage, about 13 fF on the inv_1 driver

* start edge
* go is taken from rst, so it can only rise after the reset is released
xgop go rst vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sharp edge into 30 fF of line inputs and wire
xgon go rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sharp edge into 30 fF of line inputs and wire

* ramp control
xinp clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light, only the ramp switches
xinn clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light, only the ramp switches

* timeout ramp
* the ramp source is gated off while clk is low, so no current flows through the clear switch during the reset phase
xtgate tsrc clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide, small drop in series with the source
xtsrc ramp vbp_m tsrc vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half unit, 5 uA from i_m
xtclr ramp clk_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the ramp early in the reset phase
xtcap ramp vss cap_cmim w=3.27u l=3.27u $ 3.6 ns at tt, so the timeout still fires before 5 ns at ss_cold

* timeout output
xtinp tmo_b ramp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter sizing, trips at the replica threshold
xtinn tmo_b ramp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter sizing, trips at the replica threshold
xtop tmo tmo_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 fF tdc load
xton tmo tmo_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 fF tdc load

.ends
