* trim search through the calibration inputs at zero input, with the stored code ignored
vtrim_load trim_load 0 0
vtrim_start trim_start 0 pwl(0 0 3n 0 3.05n {vdd})
vtrim_value4 trim_value4 0 0
vtrim_value3 trim_value3 0 0
vtrim_value2 trim_value2 0 0
vtrim_value1 trim_value1 0 0
vtrim_value0 trim_value0 0 0
vcal cal 0 {vdd}
vsource_cal_p source_cal_p 0 0.7
vsource_cal_n source_cal_n 0 0.7
vsource_p source_p 0 0.7
vsource_n source_n 0 0.7
