necstep time amplifier, skews made by the delay pair
.param trim_code=16 lsb_code=8
.include benches/harness.inc
.include benches/static_codes.inc

* No logic runs here, so no XSPICE device forces trtol to 1; it is set to 1 as in the code benches,
* because the latches start from imbalances near the solver's tolerance.
.option trtol=1

* input pairs at +-8.33 to +-50 mV, after two warm-ups at zero
vlevel level 0 pwl(0 0 26n 0
+ 26.05n 8.3333m 36n 8.3333m
+ 36.05n -8.3333m 46n -8.3333m
+ 46.05n 16.6667m 56n 16.6667m
+ 56.05n -16.6667m 66n -16.6667m
+ 66.05n 25.0000m 76n 25.0000m
+ 76.05n -25.0000m 86n -25.0000m
+ 86.05n 33.3333m 96n 33.3333m
+ 96.05n -33.3333m 106n -33.3333m
+ 106.05n 41.6667m 116n 41.6667m
+ 116.05n -41.6667m 126n -41.6667m
+ 126.05n 50.0000m 136n 50.0000m
+ 136.05n -50.0000m 146n -50.0000m)
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2

.save v(level) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.start) v(xdut.stop)
.tran 50p 146n

* skews at the amplifier's own input and output, conversion n is edge n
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
.meas tran in_p6 trig v(xdut.xcore.a) val={vdd/2} rise=13 targ v(xdut.xcore.b) val={vdd/2} rise=13
.meas tran out_p6 trig v(xdut.start) val={vdd/2} rise=13 targ v(xdut.stop) val={vdd/2} rise=13
.meas tran in_m6 trig v(xdut.xcore.a) val={vdd/2} rise=14 targ v(xdut.xcore.b) val={vdd/2} rise=14
.meas tran out_m6 trig v(xdut.start) val={vdd/2} rise=14 targ v(xdut.stop) val={vdd/2} rise=14
.meas tran volt_p6 find v(level) at=131n
.meas tran volt_m6 find v(level) at=141n
.end
