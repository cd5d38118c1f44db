.subckt core vdd vss inp inn go rst vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g t4 t3 t2 t1 t0 start stop ovp ovn

* The drawn core's wires are its own, so this schematic carries no estimated load.
* Schematic runs take them from cells/core_wired.spice.
xlines vdd vss inp inn go rst vbn_r vbp_r t4 t3 t2 t1 t0 a b delay_pair
xamp vdd vss a b rst vbn_m vbp_m vbn_g vbp_g start stop ovp ovn offa offb time_amp

.ends
