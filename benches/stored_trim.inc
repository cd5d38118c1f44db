* stored codes: the offset code is loaded on the first falling edge, the lsb code is static
vtrim_load trim_load 0 pwl(0 0 3n 0 3.05n {vdd} 17n {vdd} 17.05n 0)
vtrim_start trim_start 0 0
vtrim_value4 trim_value4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
vtrim_value3 trim_value3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim_value2 trim_value2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim_value1 trim_value1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim_value0 trim_value0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vlsb3 l3 0 {vdd*(floor(lsb_code/8) - 2*floor(lsb_code/16))}
vlsb2 l2 0 {vdd*(floor(lsb_code/4) - 2*floor(lsb_code/8))}
vlsb1 l1 0 {vdd*(floor(lsb_code/2) - 2*floor(lsb_code/4))}
vlsb0 l0 0 {vdd*(lsb_code - 2*floor(lsb_code/2))}
vcal cal 0 0
vsource_cal_p source_cal_p 0 0.7
vsource_cal_n source_cal_n 0 0.7
