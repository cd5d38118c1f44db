necstep transfer, first and last transitions
.include benches/harness.inc
.include benches/search.inc

* two interleaved bisections of 9 steps over 105 mV windows, 0.21 mV resolution, which also
* bracket the outer transitions at the corners
.model level_search d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/tester/search_cosim.vvp", "+searches=2", "+steps=9", "+warmup=2",
+ "+low0=-125", "+high0=-20", "+threshold0=1", "+trim0=16", "+name0_first_mv",
+ "+low1=20", "+high1=125", "+threshold1=15", "+trim1=16", "+name1_last_mv"]

.option method=trap reltol=1e-4 klu
.save v(code) v(level) v(xdut.xtdc.tap3) v(xdut.xtdc.tap13)
.tran 50p 216n
.meas tran level_end find v(level) at=215n

* stage delay of the chain, from ten stages of the first conversion
.meas tran tap_span trig v(xdut.xtdc.tap3) val={vdd/2} cross=1 targ v(xdut.xtdc.tap13) val={vdd/2} cross=1
.meas tran t_inv_ps param='tap_span/10*1e12'
.end
