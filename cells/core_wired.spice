.subckt core vdd vss inp inn go rst vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g t4 t3 t2 t1 t0 start stop ovp ovn

* the core of schematic runs, with the estimated wire loads that the drawn core has in metal
xlines vdd vss inp inn go rst vbn_r vbp_r t4 t3 t2 t1 t0 a b delay_pair
xamp vdd vss a b rst vbn_m vbp_m vbn_g vbp_g start stop ovp ovn offa offb time_amp

* line outputs to both latches
xcwa a vss cparasitic c=5f
xcwb b vss cparasitic c=5f

* t_off stage nodes
xcwoffa offa vss cparasitic c=1f
xcwoffb offb vss cparasitic c=1f

.ends
