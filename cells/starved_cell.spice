.subckt starved_cell vdd vss in out nsrc psrc
* One starved stage. out is precharged high through the pmos while in is low, and falls at I / C
* once in rises and the current fed into nsrc flows. The TDC's stages, its mid-scale stages and
* the lines' modulated stages run it at 80 uA into nsrc, with out loaded by one detector
* inverter (pmos 5u behind an 8u header, nmos 1u, both 0.13u long) and 0.5 fF of wire, and in
* driven by such a detector's output (10 to 90 % in 70 to 100 ps over the corners).
xpswitch out in psrc vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ precharge only; clears a stage in about 40 ps
xnswitch out in nsrc vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ wide, so the source rather than the switch sets the current soon after in rises
.ends
