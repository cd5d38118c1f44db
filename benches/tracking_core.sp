necstep core tracking: delay pair and time amplifier at one corner
.include cells/core.spice
.param k_guess=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* bias, lsb trim at code 8
xbias vdd vss vdd vdd vss vss vss vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g bias

* clock, reset and launch through real inverters
vclock clock 0 pulse(0 {vdd} 10n 30p 30p 4.97n 10n)
xck1p clock_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck1n clock_b clock vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck2p clk clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck2n clk clock_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstp rst clk vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrstn rst clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgop go rst vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgon go rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwgo go vss cparasitic c=10f
xwrst rst vss cparasitic c=20f

* inputs around 0.7 V through 1 kOhm
* Conversions 1 and 2 are at zero, 3 to 12 are skews of +-5 to +-25 ps from the guessed k,
* and 13 and 14 are at +-60 mV. Levels change in the reset phase.
.param s5={5/k_guess*1m} s10={10/k_guess*1m} s15={15/k_guess*1m} s20={20/k_guess*1m} s25={25/k_guess*1m}
vlevel level 0 pwl(0 0 28.5n 0 28.55n {s5} 38.5n {s5} 38.55n {-s5}
+ 48.5n {-s5} 48.55n {s10} 58.5n {s10} 58.55n {-s10} 68.5n {-s10} 68.55n {s15}
+ 78.5n {s15} 78.55n {-s15} 88.5n {-s15} 88.55n {s20} 98.5n {s20} 98.55n {-s20}
+ 108.5n {-s20} 108.55n {s25} 118.5n {s25} 118.55n {-s25} 128.5n {-s25} 128.55n 60m
+ 138.5n 60m 138.55n -60m)
bsourcep sourcep 0 v=0.7+v(level)/2
bsourcen sourcen 0 v=0.7-v(level)/2
rinp sourcep inp 1k
rinn sourcen inn 1k

* offset trim at code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xcore vdd vss inp inn go rst vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g t4 t3 t2 t1 t0 start stop ovp ovn core

* latch 1 difference, probe only
bgrowth growth 0 v=v(xcore.xamp.xl1.y)-v(xcore.xamp.xl1.x)

* tdc inputs
xlstart start vss cparasitic c=10f
xlstop stop vss cparasitic c=10f
xlovp ovp vss cparasitic c=10f
xlovn ovn vss cparasitic c=10f

* copy of the tdc stage, for t_inv
* Each stage is the starved cell on eight i_r units with its detector, and each tap drives the
* next stage and a q output's wire, as in the tdc.
.subckt tracking_stage vdd vss in tap vbn_r
xcell vdd vss in s nsrc vdd starved_cell
xsrc nsrc vbn_r vss vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdp tap s vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdn tap s vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xws s vss cparasitic c=0.5f
xwt tap vss cparasitic c=5f
.ends
xchain1 vdd vss go chain1 vbn_r tracking_stage
xchain2 vdd vss chain1 chain2 vbn_r tracking_stage
xchain3 vdd vss chain2 chain3 vbn_r tracking_stage
xchain4 vdd vss chain3 chain4 vbn_r tracking_stage
xchain5 vdd vss chain4 chain5 vbn_r tracking_stage
xchain6 vdd vss chain5 chain6 vbn_r tracking_stage

.option method=gear
* Checked once at tt against xtrtol=7 and against reltol=1e-5: every chord gain within 1.1 %.
.save v(growth) v(go) v(rst) v(xcore.a) v(xcore.b) v(start) v(stop) v(chain1) v(chain5)
.save v(xcore.xamp.xl1.x) v(xcore.xamp.xl1.y) v(xcore.xamp.xl2.x) v(xcore.xamp.xl2.y) v(xcore.xamp.cm)
.save v(xcore.xamp.a1f) v(xcore.xamp.a2f)
.save @n.xcore.xlines.xinp.nsg13_lv_nmos[ids] @n.xcore.xlines.xinp.nsg13_lv_nmos[gm] @n.xcore.xlines.xflp.nsg13_lv_nmos[ids]
.tran 10p 150n

* skews at the amplifier input and output, conversion n is edge n
.meas tran in2 trig v(xcore.a) val={vdd/2} rise=2 targ v(xcore.b) val={vdd/2} rise=2
.meas tran out2 trig v(start) val={vdd/2} rise=2 targ v(stop) val={vdd/2} rise=2
.meas tran in3 trig v(xcore.a) val={vdd/2} rise=3 targ v(xcore.b) val={vdd/2} rise=3
.meas tran out3 trig v(start) val={vdd/2} rise=3 targ v(stop) val={vdd/2} rise=3
.meas tran in4 trig v(xcore.a) val={vdd/2} rise=4 targ v(xcore.b) val={vdd/2} rise=4
.meas tran out4 trig v(start) val={vdd/2} rise=4 targ v(stop) val={vdd/2} rise=4
.meas tran in5 trig v(xcore.a) val={vdd/2} rise=5 targ v(xcore.b) val={vdd/2} rise=5
.meas tran out5 trig v(start) val={vdd/2} rise=5 targ v(stop) val={vdd/2} rise=5
.meas tran in6 trig v(xcore.a) val={vdd/2} rise=6 targ v(xcore.b) val={vdd/2} rise=6
.meas tran out6 trig v(start) val={vdd/2} rise=6 targ v(stop) val={vdd/2} rise=6
.meas tran in7 trig v(xcore.a) val={vdd/2} rise=7 targ v(xcore.b) val={vdd/2} rise=7
.meas tran out7 trig v(start) val={vdd/2} rise=7 targ v(stop) val={vdd/2} rise=7
.meas tran in8 trig v(xcore.a) val={vdd/2} rise=8 targ v(xcore.b) val={vdd/2} rise=8
.meas tran out8 trig v(start) val={vdd/2} rise=8 targ v(stop) val={vdd/2} rise=8
.meas tran in9 trig v(xcore.a) val={vdd/2} rise=9 targ v(xcore.b) val={vdd/2} rise=9
.meas tran out9 trig v(start) val={vdd/2} rise=9 targ v(stop) val={vdd/2} rise=9
.meas tran in10 trig v(xcore.a) val={vdd/2} rise=10 targ v(xcore.b) val={vdd/2} rise=10
.meas tran out10 trig v(start) val={vdd/2} rise=10 targ v(stop) val={vdd/2} rise=10
.meas tran in11 trig v(xcore.a) val={vdd/2} rise=11 targ v(xcore.b) val={vdd/2} rise=11
.meas tran out11 trig v(start) val={vdd/2} rise=11 targ v(stop) val={vdd/2} rise=11
.meas tran in12 trig v(xcore.a) val={vdd/2} rise=12 targ v(xcore.b) val={vdd/2} rise=12
.meas tran out12 trig v(start) val={vdd/2} rise=12 targ v(stop) val={vdd/2} rise=12
.meas tran in13 trig v(xcore.a) val={vdd/2} rise=13 targ v(xcore.b) val={vdd/2} rise=13
.meas tran out13 trig v(start) val={vdd/2} rise=13 targ v(stop) val={vdd/2} rise=13
.meas tran in14 trig v(xcore.a) val={vdd/2} rise=14 targ v(xcore.b) val={vdd/2} rise=14
.meas tran out14 trig v(start) val={vdd/2} rise=14 targ v(stop) val={vdd/2} rise=14

* chord gains of symmetric pairs
.meas tran gain_5 param='(out3-out4)/(in3-in4)'
.meas tran gain_10 param='(out5-out6)/(in5-in6)'
.meas tran gain_15 param='(out7-out8)/(in7-in8)'
.meas tran gain_20 param='(out9-out10)/(in9-in10)'
.meas tran gain_25 param='(out11-out12)/(in11-in12)'
.meas tran gain_full param='(out13-out14)/(in13-in14)'
.meas tran gain_min param='min(min(min(gain_5,gain_10),min(gain_15,gain_20)),gain_25)'
.meas tran gain_max param='max(max(max(gain_5,gain_10),max(gain_15,gain_20)),gain_25)'

* delay pair
.meas tran k_ps_mv param='(in13-in14)*1e12/120'
.meas tran edge_time trig v(go) val={vdd/2} rise=2 targ v(xcore.b) val={vdd/2} rise=2
.meas tran edge_ns param='edge_time*1e9'
.meas tran pair_zero find @n.xcore.xlines.xinp.nsg13_lv_nmos[ids] at=19.9n
.meas tran pair_plus find @n.xcore.xlines.xinp.nsg13_lv_nmos[ids] at=129.9n
.meas tran pair_minus find @n.xcore.xlines.xinp.nsg13_lv_nmos[ids] at=139.9n
.meas tran floor_current find @n.xcore.xlines.xflp.nsg13_lv_nmos[ids] at=19.9n
.meas tran gm_pair find @n.xcore.xlines.xinp.nsg13_lv_nmos[gm] at=19.9n
.meas tran line_ua param='(pair_zero+floor_current)*1e6'
.meas tran modulation_pct param='100*max(abs(pair_plus-pair_zero),abs(pair_minus-pair_zero))/(pair_zero+floor_current)'
.meas tran rs_eff_kohm param='0.12/(pair_plus-pair_minus)/1000'
.meas tran gm_share param='2/gm_pair/(0.12/(pair_plus-pair_minus))'

* time amplifier
.meas tran t_off trig v(xcore.xamp.a1f) val={vdd/2} fall=2 targ v(xcore.xamp.a2f) val={vdd/2} fall=2
.meas tran t_off_ps param='t_off*1e12'
.meas tran grow1 when v(growth)=0.1 rise=1 td=20n
.meas tran grow3 when v(growth)=0.3 rise=1 td=20n
.meas tran tau_ps param='(grow3-grow1)/log(3)*1e12'
.meas tran resolve_time trig v(go) val={vdd/2} rise=2 targ v(start) val={vdd/2} rise=2
.meas tran resolve_ns param='resolve_time*1e9'

* latch state at the end of reset, after a small, a large and a full-scale decision
.meas tran d1a find par('v(xcore.xamp.xl1.x)-v(xcore.xamp.xl1.y)') at=40n
.meas tran d2a find par('v(xcore.xamp.xl2.x)-v(xcore.xamp.xl2.y)') at=40n
.meas tran d1b find par('v(xcore.xamp.xl1.x)-v(xcore.xamp.xl1.y)') at=130n
.meas tran d2b find par('v(xcore.xamp.xl2.x)-v(xcore.xamp.xl2.y)') at=130n
.meas tran d1c find par('v(xcore.xamp.xl1.x)-v(xcore.xamp.xl1.y)') at=140n
.meas tran d2c find par('v(xcore.xamp.xl2.x)-v(xcore.xamp.xl2.y)') at=140n
.meas tran c1a find par('(v(xcore.xamp.xl1.x)+v(xcore.xamp.xl1.y))/2-v(xcore.xamp.cm)') at=40n
.meas tran c2a find par('(v(xcore.xamp.xl2.x)+v(xcore.xamp.xl2.y))/2-v(xcore.xamp.cm)') at=40n
.meas tran c1b find par('(v(xcore.xamp.xl1.x)+v(xcore.xamp.xl1.y))/2-v(xcore.xamp.cm)') at=130n
.meas tran c2b find par('(v(xcore.xamp.xl2.x)+v(xcore.xamp.xl2.y))/2-v(xcore.xamp.cm)') at=130n
.meas tran c1c find par('(v(xcore.xamp.xl1.x)+v(xcore.xamp.xl1.y))/2-v(xcore.xamp.cm)') at=140n
.meas tran c2c find par('(v(xcore.xamp.xl2.x)+v(xcore.xamp.xl2.y))/2-v(xcore.xamp.cm)') at=140n
.meas tran reset_diff_mv param='1000*max(max(max(abs(d1a),abs(d2a)),max(abs(d1b),abs(d2b))),max(abs(d1c),abs(d2c)))'
.meas tran reset_cm_mv param='1000*max(max(max(abs(c1a),abs(c2a)),max(abs(c1b),abs(c2b))),max(abs(c1c),abs(c2c)))'

* tdc stage copy and the lsb it gives
.meas tran chain4 trig v(chain1) val={vdd/2} rise=2 targ v(chain5) val={vdd/2} rise=2
.meas tran t_inv_ps param='chain4/4*1e12'
.meas tran lsb_mv param='t_inv_ps/(gain_full*k_ps_mv)'
.end
