.subckt cal_mux vdd vss vin_p vin_n vcal_p vcal_n cal inp inn

* select inverter
xselp cal_b cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static select, minimum
xseln cal_b cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static select, minimum

* signal arm p
xsigpn inp cal_b vin_p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak at 0.7 V on a low supply, helps the pmos
xsigpp inp cal vin_p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries most of the current at 0.7 V, ron about twice the source at tt

* calibration arm p
xcalpn inp cal vcal_p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the signal arm
xcalpp inp cal_b vcal_p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the signal arm

* signal arm n
xsignn inn cal_b vin_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as arm p
xsignp inn cal vin_n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as arm p

* calibration arm n
xcalnn inn cal vcal_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as arm p
xcalnp inn cal_b vcal_n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as arm p

.ends
