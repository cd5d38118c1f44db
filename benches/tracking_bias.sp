necstep bias currents over code, supply and temperature

vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd vdd_bias 0
ven en 0 {vdd}
vcode3 l3s 0 0
vcode2 l2s 0 {vdd}
vcode1 l1s 0 {vdd}
vcode0 l0s 0 {vdd}

* code steps 7, 8, 7, 0, 15, 0 every 100 ns, added to the static code 7
vstep3 l3 l3s pwl(0 0 100n 0 100.05n {vdd} 200n {vdd} 200.05n 0 400n 0 400.05n {vdd} 500n {vdd} 500.05n 0)
vstep2 l2 l2s pwl(0 0 100n 0 100.05n {-vdd} 200n {-vdd} 200.05n 0 300n 0 300.05n {-vdd} 400n {-vdd} 400.05n 0 500n 0 500.05n {-vdd})
vstep1 l1 l1s pwl(0 0 100n 0 100.05n {-vdd} 200n {-vdd} 200.05n 0 300n 0 300.05n {-vdd} 400n {-vdd} 400.05n 0 500n 0 500.05n {-vdd})
vstep0 l0 l0s pwl(0 0 100n 0 100.05n {-vdd} 200n {-vdd} 200.05n 0 300n 0 300.05n {-vdd} 400n {-vdd} 400.05n 0 500n 0 500.05n {-vdd})

xdut vdd_bias vss en vss l3 l2 l1 l0 vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g bias

* consumer loads at 0.6 V drain-source, one unit of each rail probed
vdrain drain 0 0.6
vdrain_p vdd drain_p 0.6
xload_nr drain vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=11
xload_pr drain_p vbp_r vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload_nm drain vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=3
xload_pm drain_p vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload_ng drain vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=11
vprobe_nr probe_nr 0 0.6
xprobe_nr probe_nr vbn_r vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_pr vdd probe_pr 0.6
xprobe_pr probe_pr vbp_r vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
vprobe_nm probe_nm 0 0.6
xprobe_nm probe_nm vbn_m vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_pm vdd probe_pm 0.6
xprobe_pm probe_pm vbp_m vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
vprobe_ng probe_ng 0 0.6
xprobe_ng probe_ng vbn_g vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_pg vdd probe_pg 0.6
xprobe_pg probe_pg vbp_g vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* rail wiring
xwire_nr vbn_r vss cparasitic c=20f
xwire_pr vbp_r vss cparasitic c=20f
xwire_nm vbn_m vss cparasitic c=20f
xwire_pm vbp_m vss cparasitic c=20f
xwire_ng vbn_g vss cparasitic c=20f
xwire_pg vbp_g vss cparasitic c=20f

* checked once against reltol=1e-5, which left the steps and the settling time unchanged
.option method=gear
.control
setplot const
let supply = 0
let current = vector(16)
let probe = 0
let v_r_mv = 0
let i_r8_ua = 0
let i_rp_ua = 0
let i_m_ua = 0
let i_mp_ua = 0
let i_g_ua = 0
let i_gp_ua = 0
let bias_ua = 0
let low = 0
let low_p = 0
let low_v = 0
let high = 0
let high_p = 0
let high_v = 0
let off = 0
let wave = 0
op
let const.supply = v(vdd)
setplot const

* every code at the corner supply
let k = 0
while k < 16
  let bit3 = floor(k / 8)
  let bit2 = floor(k / 4) - 2 * bit3
  let bit1 = floor(k / 2) - 2 * floor(k / 4)
  let bit0 = k - 2 * floor(k / 2)
  let level3 = bit3 * supply
  let level2 = bit2 * supply
  let level1 = bit1 * supply
  let level0 = bit0 * supply
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let const.probe = -i(vprobe_nr)
  setplot const
  let current[k] = probe
  let k = k + 1
end
let i_r0_ua = current[0] * 1e6
let i_r15_ua = current[15] * 1e6
let step = (current[1,15] / current[0,14] - 1) * 100
let trim_step_pct = ((current[15] / current[0]) ^ (1 / 15) - 1) * 100
let trim_step_min_pct = vecmin(step)
let trim_step_max_pct = vecmax(step)
let trim_low_pct = (current[0] / current[8] - 1) * 100
let trim_high_pct = (current[15] / current[8] - 1) * 100

* every rail at code 8
alter vcode3 dc = $&supply
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
op
let const.v_r_mv = v(xdut.x) * 1000
let const.i_r8_ua = -i(vprobe_nr) * 1e6
let const.i_rp_ua = -i(vprobe_pr) * 1e6
let const.i_m_ua = -i(vprobe_nm) * 1e6
let const.i_mp_ua = -i(vprobe_pm) * 1e6
let const.i_g_ua = -i(vprobe_ng) * 1e6
let const.i_gp_ua = -i(vprobe_pg) * 1e6
let const.bias_ua = i(vbias) * 1e6
setplot const

* supply ends at code 8
alter vcode3 dc = 1.08
alter vdd dc = 1.08
alter ven dc = 1.08
op
let const.low = -i(vprobe_nr)
let const.low_p = -i(vprobe_pr)
let const.low_v = v(xdut.x)
alter vcode3 dc = 1.32
alter vdd dc = 1.32
alter ven dc = 1.32
op
let const.high = -i(vprobe_nr)
let const.high_p = -i(vprobe_pr)
let const.high_v = v(xdut.x)
setplot const
let supply_sensitivity_pct = (high - low) / (i_r8_ua * 1e-6) * 100
let supply_sensitivity_p_pct = (high_p - low_p) / (i_rp_ua * 1e-6) * 100
let v_r_supply_pct = (high_v - low_v) / (v_r_mv * 1e-3) * 100

* disabled
alter vcode3 dc = $&supply
alter vdd dc = $&supply
alter ven dc = 0
op
let const.off = i(vbias)
setplot const
let disabled_na = off * 1e9

* code steps, settling to 0.2 % of the value each step ends at
alter ven dc = $&supply
alter vcode3 dc = 0
alter vcode2 dc = $&supply
alter vcode1 dc = $&supply
alter vcode0 dc = $&supply
tran 20p 600n 0 0.2n
linearize
let const.wave = -i(vprobe_nr)
setplot const
let settle = vector(5)
let index = vector(5000)
let change = 1
while change < 6
  let first = change * 5000
  let last = first + 4999
  let window = wave[first, last]
  let outside = abs(window / wave[last] - 1) gt 0.002
  let settle[change - 1] = vecmax(outside * (index + 1)) * 20e-3
  let change = change + 1
end
let trim_settle_ns = vecmax(settle)

print v_r_mv i_r0_ua i_r8_ua i_r15_ua trim_step_pct trim_step_min_pct trim_step_max_pct trim_low_pct trim_high_pct
print i_rp_ua i_m_ua i_mp_ua i_g_ua i_gp_ua bias_ua disabled_na
print supply_sensitivity_pct supply_sensitivity_p_pct v_r_supply_pct trim_settle_ns
.endc
.end
