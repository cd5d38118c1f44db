necstep time amplifier, skews made by the delay pair
.param trim_code=16 lsb_code=8
.param k_ps_mv=0.75 skew_step=5
.include benches/harness.inc
.include benches/cosim.inc
.include build/logic/logic_model.inc
.include benches/stored_trim.inc

* skews of +-5 to +-25 ps at the amplifier input, in pairs, after two warm-ups at zero
vlevel level 0 pwl(0 0 26n 0 26.05n {1*skew_step/k_ps_mv*1m} 
+ 36n {1*skew_step/k_ps_mv*1m} 36.05n {-1*skew_step/k_ps_mv*1m} 
+ 46n {-1*skew_step/k_ps_mv*1m} 46.05n {2*skew_step/k_ps_mv*1m} 
+ 56n {2*skew_step/k_ps_mv*1m} 56.05n {-2*skew_step/k_ps_mv*1m} 
+ 66n {-2*skew_step/k_ps_mv*1m} 66.05n {3*skew_step/k_ps_mv*1m} 
+ 76n {3*skew_step/k_ps_mv*1m} 76.05n {-3*skew_step/k_ps_mv*1m} 
+ 86n {-3*skew_step/k_ps_mv*1m} 86.05n {4*skew_step/k_ps_mv*1m} 
+ 96n {4*skew_step/k_ps_mv*1m} 96.05n {-4*skew_step/k_ps_mv*1m} 
+ 106n {-4*skew_step/k_ps_mv*1m} 106.05n {5*skew_step/k_ps_mv*1m} 
+ 116n {5*skew_step/k_ps_mv*1m} 116.05n {-5*skew_step/k_ps_mv*1m})
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2

.save v(level) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.start) v(xdut.stop)
* with the sign-off's solver settings the chord gains at tt lie up to 2.3 % above a reltol=1e-5 run
.tran 50p 126n

* skews probed at the amplifier's own input and output, conversion n is edge n
.meas tran in_p1 trig v(xdut.xcore.a) val={vdd/2} rise=3 targ v(xdut.xcore.b) val={vdd/2} rise=3
.meas tran out_p1 trig v(xdut.start) val={vdd/2} rise=3 targ v(xdut.stop) val={vdd/2} rise=3
.meas tran in_m1 trig v(xdut.xcore.a) val={vdd/2} rise=4 targ v(xdut.xcore.b) val={vdd/2} rise=4
.meas tran out_m1 trig v(xdut.start) val={vdd/2} rise=4 targ v(xdut.stop) val={vdd/2} rise=4
.meas tran in_p2 trig v(xdut.xcore.a) val={vdd/2} rise=5 targ v(xdut.xcore.b) val={vdd/2} rise=5
.meas tran out_p2 trig v(xdut.start) val={vdd/2} rise=5 targ v(xdut.stop) val={vdd/2} rise=5
.meas tran in_m2 trig v(xdut.xcore.a) val={vdd/2} rise=6 targ v(xdut.xcore.b) val={vdd/2} rise=6
.meas tran out_m2 trig v(xdut.start) val={vdd/2} rise=6 targ v(xdut.stop) val={vdd/2} rise=6
.meas tran in_p3 trig v(xdut.xcore.a) val={vdd/2} rise=7 targ v(xdut.xcore.b) val={vdd/2} rise=7
.meas tran out_p3 trig v(xdut.start) val={vdd/2} rise=7 targ v(xdut.stop) val={vdd/2} rise=7
.meas tran in_m3 trig v(xdut.xcore.a) val={vdd/2} rise=8 targ v(xdut.xcore.b) val={vdd/2} rise=8
.meas tran out_m3 trig v(xdut.start) val={vdd/2} rise=8 targ v(xdut.stop) val={vdd/2} rise=8
.meas tran in_p4 trig v(xdut.xcore.a) val={vdd/2} rise=9 targ v(xdut.xcore.b) val={vdd/2} rise=9
.meas tran out_p4 trig v(xdut.start) val={vdd/2} rise=9 targ v(xdut.stop) val={vdd/2} rise=9
.meas tran in_m4 trig v(xdut.xcore.a) val={vdd/2} rise=10 targ v(xdut.xcore.b) val={vdd/2} rise=10
.meas tran out_m4 trig v(xdut.start) val={vdd/2} rise=10 targ v(xdut.stop) val={vdd/2} rise=10
.meas tran in_p5 trig v(xdut.xcore.a) val={vdd/2} rise=11 targ v(xdut.xcore.b) val={vdd/2} rise=11
.meas tran out_p5 trig v(xdut.start) val={vdd/2} rise=11 targ v(xdut.stop) val={vdd/2} rise=11
.meas tran in_m5 trig v(xdut.xcore.a) val={vdd/2} rise=12 targ v(xdut.xcore.b) val={vdd/2} rise=12
.meas tran out_m5 trig v(xdut.start) val={vdd/2} rise=12 targ v(xdut.stop) val={vdd/2} rise=12
.meas tran volt_p5 find v(level) at=115n
.meas tran volt_m5 find v(level) at=125n
.end
