necstep starved cell, tdc and clkgen at one corner
* Figures: t_inv_ps, the stage delay in the tdc's own chain with its output loads; t_g_ps and
* t_s_ps, the plain and slewing parts of t = t_g + C V / I fitted over two currents on copies
* of the stage, with lsb_factor = 1 + t_g / t_s and elasticity = -d ln t / d ln I;
* timeout_stages, tmo after the first amplifier output in stage delays, and tmo_ns and q15_ns
* after the rising edge with that output at 2.5 ns; spacing_min and spacing_max, the spacing of
* all 15 thresholds in t_inv, and odd_even_pct; hold_ok (q15 just before the next rising edge,
* over vdd), clear_ps and clear8_ps (q1 and q8 cleared after it); backstop_ns; thr7_ps,
* thr8_ps, step_78 and midscale_lsb, the q7 and q8 transitions found by bisection of the
* start/stop skew and the mid-scale point's distance from zero skew in lsb.
* Each .control run is one conversion from the operating point, the bias at lsb code 8.
.param ts=3.5n tp=3.5n ens=1 enp=0

vdd vdd 0 {vdd}
vss vss 0 0

* bias, lsb trim at code 8
xbias vdd vss vdd vdd vss vss vss vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g bias

* clock: one rising edge at 1 ns, falling at 6 ns, through two inverters
vclock clock 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
xck1p clock_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck1n clock_b clock vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck2p clk clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck2n clk clock_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start and stop as the latches give them: rising at ts and tp (when ens and enp are 1), falling
* when rst rises, each through an inverter and a nor with rst (the edge and its skew are taken
* at start and stop themselves)
vs sraw 0 pwl(0 0 {ts} 0 {ts+30p} {vdd*ens} 8n {vdd*ens} 8.03n 0)
vp praw 0 pwl(0 0 {tp} 0 {tp+30p} {vdd*enp} 8n {vdd*enp} 8.03n 0)
xs1p sb sraw vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1n sb sraw vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p sm sb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2q start rst sm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2n start sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2o start rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1p pb praw vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1n pb praw vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2p pm pb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2q stop rst pm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2n stop pb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2o stop rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the blocks, with the top level's wire loads
xclock vdd vss clk start stop vbn_r vbp_r go rst tmo clkgen
xtdc vdd vss start stop tmo rst vbn_r vbp_r q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
xwgo go vss cparasitic c=36f
xwrst rst vss cparasitic c=25f
xwtmo tmo vss cparasitic c=8f
xwstart start vss cparasitic c=5f
xwstop stop vss cparasitic c=5f
xlq1 q1 vss cparasitic c=4f
xlq2 q2 vss cparasitic c=4f
xlq3 q3 vss cparasitic c=4f
xlq4 q4 vss cparasitic c=4f
xlq5 q5 vss cparasitic c=4f
xlq6 q6 vss cparasitic c=4f
xlq7 q7 vss cparasitic c=4f
xlq8 q8 vss cparasitic c=4f
xlq9 q9 vss cparasitic c=4f
xlq10 q10 vss cparasitic c=4f
xlq11 q11 vss cparasitic c=4f
xlq12 q12 vss cparasitic c=4f
xlq13 q13 vss cparasitic c=4f
xlq14 q14 vss cparasitic c=4f
xlq15 q15 vss cparasitic c=4f

* two copies of the stage for the fit t = t_g + C V / I: six stages at I (two i_r units into
* the tdc's diode) and six at about 1.25 I (2.5 units into the same diode), with the tdc's
* loads; the fit takes the ratio of the two diode currents as measured, 1.21 at tt
vma vdd copya 0
xca vbna vbp_r copya vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xda vbna vbna vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
vmb vdd copyb 0
xcb vbnb vbp_r copyb vdd sg13_lv_pmos w=15u l=0.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xdb vbnb vbnb vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
vl lraw 0 pwl(0 {vdd} 1.5n {vdd} 1.53n 0)
xlp l0 lraw vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xln l0 lraw vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1 vdd vss l0 a1 vbna vss tdc_stage
xa2 vdd vss a1 a2 vbna vss tdc_stage
xa3 vdd vss a2 a3 vbna vss tdc_stage
xa4 vdd vss a3 a4 vbna vss tdc_stage
xa5 vdd vss a4 a5 vbna vss tdc_stage
xa6 vdd vss a5 a6 vbna vss tdc_stage
xb1 vdd vss l0 b1 vbnb vss tdc_stage
xb2 vdd vss b1 b2 vbnb vss tdc_stage
xb3 vdd vss b2 b3 vbnb vss tdc_stage
xb4 vdd vss b3 b4 vbnb vss tdc_stage
xb5 vdd vss b4 b5 vbnb vss tdc_stage
xb6 vdd vss b5 b6 vbnb vss tdc_stage
xwa1 a1 vss cparasitic c=4f
xwa2 a2 vss cparasitic c=4f
xwa3 a3 vss cparasitic c=4f
xwa4 a4 vss cparasitic c=4f
xwa5 a5 vss cparasitic c=4f
xwa6 a6 vss cparasitic c=7f
xwb1 b1 vss cparasitic c=4f
xwb2 b2 vss cparasitic c=4f
xwb3 b3 vss cparasitic c=4f
xwb4 b4 vss cparasitic c=4f
xwb5 b5 vss cparasitic c=4f
xwb6 b6 vss cparasitic c=7f

.option method=trap reltol=1e-4 klu
* checked once at tt against reltol=1e-5: t_inv, thr7 and thr8 moved by under 0.1 ps
.save i(vma) i(vmb) v(vdd) v(clk) v(start) v(stop) v(tmo) v(xtdc.en) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(a2) v(a6) v(b2) v(b6)

.control
* run 1: start at 2.5 ns after the clock edge and no stop, so the chain runs free until the
* timeout; the next rising edge at 11 ns clears it, from q1 on
tran 2p 15n 0 10p
let vh = v(vdd)[0]/2
meas tran tclk when v(clk)=$&vh rise=1
meas tran tstart when v(start)=$&vh rise=1
meas tran ttmo when v(tmo)=$&vh rise=1 from=$&tstart
meas tran ta2 when v(a2)=$&vh rise=1
meas tran ta6 when v(a6)=$&vh rise=1
meas tran tb2 when v(b2)=$&vh rise=1
meas tran tb6 when v(b6)=$&vh rise=1
let tq = vector(16)
meas tran tk1 when v(q1)=$&vh rise=1 from=$&tstart
let tq[1] = tk1
meas tran tk2 when v(q2)=$&vh rise=1 from=$&tstart
let tq[2] = tk2
meas tran tk3 when v(q3)=$&vh rise=1 from=$&tstart
let tq[3] = tk3
meas tran tk4 when v(q4)=$&vh rise=1 from=$&tstart
let tq[4] = tk4
meas tran tk5 when v(q5)=$&vh rise=1 from=$&tstart
let tq[5] = tk5
meas tran tk6 when v(q6)=$&vh rise=1 from=$&tstart
let tq[6] = tk6
meas tran tk7 when v(q7)=$&vh rise=1 from=$&tstart
let tq[7] = tk7
meas tran tk8 when v(q8)=$&vh rise=1 from=$&tstart
let tq[8] = tk8
meas tran tk9 when v(q9)=$&vh rise=1 from=$&tstart
let tq[9] = tk9
meas tran tk10 when v(q10)=$&vh rise=1 from=$&tstart
let tq[10] = tk10
meas tran tk11 when v(q11)=$&vh rise=1 from=$&tstart
let tq[11] = tk11
meas tran tk12 when v(q12)=$&vh rise=1 from=$&tstart
let tq[12] = tk12
meas tran tk13 when v(q13)=$&vh rise=1 from=$&tstart
let tq[13] = tk13
meas tran tk14 when v(q14)=$&vh rise=1 from=$&tstart
let tq[14] = tk14
meas tran tk15 when v(q15)=$&vh rise=1 from=$&tstart
let tq[15] = tk15
* the outputs must hold through the reset phase and change only after the next rising edge
meas tran qhold find v(q15) at=10.95n
meas tran tclk2 when v(clk)=$&vh rise=2
meas tran tclear when v(q1)=$&vh fall=1 from=7n
meas tran tclear8 when v(q8)=$&vh fall=1 from=7n
let t_inv = (tq[13] - tq[3]) / 10
let t1 = (ta6 - ta2) / 4
let t2 = (tb6 - tb2) / 4
let ratio = i(vmb)[0] / i(vma)[0]
let t_s = (t1 - t2) / (1 - 1/ratio)
let t_g = t1 - t_s
* spacing of all 15 thresholds: each q is read where its tap crosses vdd/2, so the thresholds
* are spaced as the taps' crossings
let sp = vector(14)
let k = 0
while k < 14
  let sp[k] = (tq[k+2] - tq[k+1]) / t_inv
  let k = k + 1
end
let spmax = vecmax(sp)
let spmin = vecmin(sp)
let odd = (sp[0] + sp[2] + sp[4] + sp[6] + sp[8] + sp[10] + sp[12]) / 7
let even = (sp[1] + sp[3] + sp[5] + sp[7] + sp[9] + sp[11] + sp[13]) / 7
let t_inv_ps = t_inv * 1e12
let t_g_ps = t_g * 1e12
let t_s_ps = t_s * 1e12
let lsb_factor = 1 + t_g / t_s
let elasticity = ln(t1 / t2) / ln(ratio)
let timeout_stages = (ttmo - tstart) / t_inv
let tmo_ns = (ttmo - tclk) * 1e9
let q15_ns = (tq[15] - tclk) * 1e9
let spacing_min = spmin
let spacing_max = spmax
let odd_even_pct = 100 * (odd - even) / ((odd + even) / 2)
let hold_ok = qhold / v(vdd)[0]
let clear_ps = (tclear - tclk2) * 1e12
let clear8_ps = (tclear8 - tclk2) * 1e12
echo "t_inv_ps = $&t_inv_ps"
echo "t_g_ps = $&t_g_ps"
echo "t_s_ps = $&t_s_ps"
echo "lsb_factor = $&lsb_factor"
echo "elasticity = $&elasticity"
echo "current_ratio = $&ratio"
echo "timeout_stages = $&timeout_stages"
echo "tmo_ns = $&tmo_ns"
echo "q15_ns = $&q15_ns"
echo "spacing_min = $&spacing_min"
echo "spacing_max = $&spacing_max"
echo "odd_even_pct = $&odd_even_pct"
echo "hold_ok = $&hold_ok"
echo "clear_ps = $&clear_ps"
echo "clear8_ps = $&clear8_ps"
* plain numbers carry into the next runs' plots
set tinv = "$&t_inv"
set tclk0 = "$&tclk"

* run 2: neither start nor stop, so only the backstop fires
alterparam ens=0
reset
tran 2p 7n 0 10p
let vh = v(vdd)[0]/2
meas tran tback when v(tmo)=$&vh rise=1
let backstop_ns = (tback - $tclk0) * 1e9
echo "backstop_ns = $&backstop_ns"

alterparam ens=1
alterparam enp=1

* runs 3 on: bisection of the skew, six steps over three stage delays, (stop - start, both around 2.5 ns after the clock edge)
* for the transitions of q7 and q8, read in the reset phase
let t_inv = $tinv
let vh = v(vdd)[0]/2
let lo7 = -2 * t_inv
let hi7 = 1 * t_inv
let lo8 = -1 * t_inv
let hi8 = 2 * t_inv
set lo7 = "$&lo7"
set hi7 = "$&hi7"
set lo8 = "$&lo8"
set hi8 = "$&hi8"
set vhs = "$&vh"
repeat 6
  let lo = $lo7
  let hi = $hi7
  let mid = (lo + hi) / 2
  let tsv = 3.5e-9 - mid / 2
  let tpv = 3.5e-9 + mid / 2
  set mid = "$&mid"
  alterparam ts=$&tsv
  alterparam tp=$&tpv
  reset
  tran 2p 6.8n 0 10p
  meas tran qk find v(q7) at=6.7n
  if qk > $vhs
    set hi7 = "$mid"
  else
    set lo7 = "$mid"
  end
  let lo = $lo8
  let hi = $hi8
  let mid = (lo + hi) / 2
  let tsv = 3.5e-9 - mid / 2
  let tpv = 3.5e-9 + mid / 2
  set mid = "$&mid"
  alterparam ts=$&tsv
  alterparam tp=$&tpv
  reset
  tran 2p 6.8n 0 10p
  meas tran qk find v(q8) at=6.7n
  if qk > $vhs
    set hi8 = "$mid"
  else
    set lo8 = "$mid"
  end
end
let t_inv = $tinv
let thr7 = ($lo7 + $hi7) / 2
let thr8 = ($lo8 + $hi8) / 2
let step_78 = (thr8 - thr7) / t_inv
let midscale_lsb = -(thr7 + thr8) / 2 / t_inv
let thr7_ps = thr7 * 1e12
let thr8_ps = thr8 * 1e12
echo "thr7_ps = $&thr7_ps"
echo "thr8_ps = $&thr8_ps"
echo "step_78 = $&step_78"
echo "midscale_lsb = $&midscale_lsb"
.endc
.end
