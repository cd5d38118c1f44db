necstep over-range, steps to +-0.5 V and back
.param trim_code=16 lsb_code=8
.include benches/harness.inc
.include benches/cosim.inc
.include build/logic/logic_model.inc
.include benches/stored_trim.inc

* two warm-ups, the code 8 centre as reference, then each over-range side twice and back
vlevel level 0 pwl(0 3.75m 36n 3.75m 36.05n 500m 56n 500m 56.05n 3.75m 66n 3.75m 66.05n -500m 
+ 86n -500m 86.05n 3.75m)
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2

.save v(code) v(level)
.tran 50p 106n

.meas tran code00 find v(code) at=45n
.meas tran code01 find v(code) at=55n
.meas tran code02 find v(code) at=65n
.meas tran code03 find v(code) at=75n
.meas tran code04 find v(code) at=85n
.meas tran code05 find v(code) at=95n
.meas tran code06 find v(code) at=105n
.end
