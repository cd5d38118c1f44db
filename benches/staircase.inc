* 16 levels at code centres, (k - 7.5) x 7.5 mV, two warm-up conversions at the first
.include benches/harness.inc
.include benches/cosim.inc
.include build/logic/logic_model.inc
.include benches/stored_trim.inc

vlevel level 0 pwl(0 -56.25m 36n -56.25m 36.05n -48.75m 46n -48.75m 46.05n -41.25m
+ 56n -41.25m 56.05n -33.75m 66n -33.75m 66.05n -26.25m 76n -26.25m 76.05n -18.75m
+ 86n -18.75m 86.05n -11.25m 96n -11.25m 96.05n -3.75m 106n -3.75m 106.05n 3.75m
+ 116n 3.75m 116.05n 11.25m 126n 11.25m 126.05n 18.75m 136n 18.75m 136.05n 26.25m
+ 146n 26.25m 146.05n 33.75m 156n 33.75m 156.05n 41.25m 166n 41.25m 166.05n 48.75m
+ 176n 48.75m 176.05n 56.25m)
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2

.save v(code) v(level)
.tran 50p 196n

* conversion n starts at 10n ns and its code is registered at the next rising edge
.meas tran code00 find v(code) at=45n
.meas tran code01 find v(code) at=55n
.meas tran code02 find v(code) at=65n
.meas tran code03 find v(code) at=75n
.meas tran code04 find v(code) at=85n
.meas tran code05 find v(code) at=95n
.meas tran code06 find v(code) at=105n
.meas tran code07 find v(code) at=115n
.meas tran code08 find v(code) at=125n
.meas tran code09 find v(code) at=135n
.meas tran code10 find v(code) at=145n
.meas tran code11 find v(code) at=155n
.meas tran code12 find v(code) at=165n
.meas tran code13 find v(code) at=175n
.meas tran code14 find v(code) at=185n
.meas tran code15 find v(code) at=195n
