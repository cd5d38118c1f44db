necstep full-scale steps out of over-range
.param trim_code=16 lsb_code=8
.include benches/harness.inc
.include benches/cosim.inc
.include build/logic/logic_model.inc
.include benches/stored_trim.inc

* two warm-ups, references at the centres of codes 1 and 14, then over-range to the far centre
vlevel level 0 pwl(0 -48.75m 36n -48.75m 36.05n 48.75m 46n 48.75m 46.05n 500m 
+ 56n 500m 56.05n -48.75m 66n -48.75m 66.05n -500m 76n -500m 76.05n 48.75m)
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2

.save v(code) v(level)
.tran 50p 96n

.meas tran code00 find v(code) at=45n
.meas tran code01 find v(code) at=55n
.meas tran code02 find v(code) at=65n
.meas tran code03 find v(code) at=75n
.meas tran code04 find v(code) at=85n
.meas tran code05 find v(code) at=95n
.end
