* trim codes straight on the macro's pins, for benches that run without the logic
vt4 t4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
vt3 t3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vt2 t2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt1 t1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt0 t0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vlsb3 l3 0 {vdd*(floor(lsb_code/8) - 2*floor(lsb_code/16))}
vlsb2 l2 0 {vdd*(floor(lsb_code/4) - 2*floor(lsb_code/8))}
vlsb1 l1 0 {vdd*(floor(lsb_code/2) - 2*floor(lsb_code/4))}
vlsb0 l0 0 {vdd*(lsb_code - 2*floor(lsb_code/2))}
vcal cal 0 0
vsource_cal_p source_cal_p 0 0.7
vsource_cal_n source_cal_n 0 0.7
