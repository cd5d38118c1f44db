.subckt core vdd vss inp inn go rst vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g t4 t3 t2 t1 t0 start stop ovp ovn

xlines vdd vss inp inn go rst vbn_r vbp_r t4 t3 t2 t1 t0 a b delay_pair
xamp vdd vss a b rst vbn_m vbp_m vbn_g vbp_g start stop ovp ovn time_amp

* wire loads
xcw1 a vss cparasitic c=5f
xcw2 b vss cparasitic c=5f

.ends
