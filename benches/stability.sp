necstep bias loop gains, each loop broken at its own high-impedance node with the others closed

* break elements of bias_loops: closed by default, opened one loop at a time
.param l_r=1p c_r=1e-18 l_m=1p c_m=1e-18 l_g=1p c_g=1e-18
.param drive_r=0 drive_m=0 drive_g=0 ripple=1

vdd vdd 0 dc {vdd} ac {ripple}
vss vss 0 0
ven en vdd 0
vcode3 l3 vdd 0
vcode2 l2 0 0
vcode1 l1 0 0
vcode0 l0 0 0
vinject_r inject_r 0 dc 0 ac {drive_r}
vinject_m inject_m 0 dc 0 ac {drive_m}
vinject_g inject_g 0 dc 0 ac {drive_g}

* the cell, and the copy with its loops broken
xcell vdd vss en vss l3 l2 l1 l0 cell_nr cell_pr cell_nm cell_pm cell_ng cell_pg bias
xcopy vdd vss en vss l3 l2 l1 l0 copy_nr copy_pr copy_nm copy_pm copy_ng copy_pg inject_r inject_m inject_g bias_loops

* consumer loads at 0.6 V drain-source on both
vdrain drain 0 0.6
vdrain_p vdd drain_p 0.6
.subckt rail_loads vdd vss drain drain_p nr pr nm pm ng pg
xload_nr drain nr vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=12
xload_pr drain_p pr vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=2
xload_nm drain nm vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xload_pm drain_p pm vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=2
xload_ng drain ng vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=12
xload_pg drain_p pg vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xwire_nr nr vss cparasitic c=20f
xwire_pr pr vss cparasitic c=20f
xwire_nm nm vss cparasitic c=20f
xwire_pm pm vss cparasitic c=20f
xwire_ng ng vss cparasitic c=20f
xwire_pg pg vss cparasitic c=20f
.ends
xcell_loads vdd vss drain drain_p cell_nr cell_pr cell_nm cell_pm cell_ng cell_pg rail_loads
xcopy_loads vdd vss drain drain_p copy_nr copy_pr copy_nm copy_pm copy_ng copy_pg rail_loads

.control
setplot const
let copy_error_pct = 0
let copy_dc_error_mv = 0
let margin_r = 0
let margin_m = 0
let margin_g = 0
let unity_r = 0
let unity_m = 0
let unity_g = 0
let low_r = 0
let low_m = 0
let low_g = 0
let peak_r = 0
let peak_m = 0
let peak_g = 0
let found_r = 0
let found_m = 0
let found_g = 0

* copy against the cell: supply ripple into both with every loop closed
ac dec 20 1 10g
let error = abs(v(copy_nr) - v(cell_nr)) / abs(v(cell_nr))
let error = error + abs(v(copy_pr) - v(cell_pr)) / abs(v(cell_pr))
let error = error + abs(v(copy_nm) - v(cell_nm)) / abs(v(cell_nm))
let error = error + abs(v(copy_pm) - v(cell_pm)) / abs(v(cell_pm))
let error = error + abs(v(copy_ng) - v(cell_ng)) / abs(v(cell_ng))
let error = error + abs(v(copy_pg) - v(cell_pg)) / abs(v(cell_pg))
let const.copy_error_pct = vecmax(error) * 100
setplot const
op
let dc_error = abs(v(copy_nr) - v(cell_nr)) + abs(v(copy_pr) - v(cell_pr)) + abs(v(copy_nm) - v(cell_nm))
let dc_error = dc_error + abs(v(copy_pm) - v(cell_pm)) + abs(v(copy_ng) - v(cell_ng)) + abs(v(copy_pg) - v(cell_pg))
let const.copy_dc_error_mv = dc_error * 1e3
setplot const

* i_r core, broken at the follower gate
alterparam l_r=1g
alterparam c_r=1
alterparam drive_r=1
alterparam l_m=1p
alterparam c_m=1e-18
alterparam drive_m=0
alterparam l_g=1p
alterparam c_g=1e-18
alterparam drive_g=0
alterparam ripple=0
reset
ac dec 40 1 10g
let gain = -v(xcopy.a) / v(xcopy.a_loop)
let magnitude = db(gain)
let phase = cph(gain) * 180 / pi
let hertz = real(frequency)
let points = length(magnitude)
let k = 1
let cross = -1
while k < points
  if cross lt 0
    if magnitude[k] le 0
      if magnitude[k - 1] gt 0
        let cross = k
      end
    end
  end
  let k = k + 1
end
let const.low_r = magnitude[0]
let const.peak_r = vecmax(magnitude)
if cross gt 0
  let share = magnitude[cross - 1] / (magnitude[cross - 1] - magnitude[cross])
  let unity = hertz[cross - 1] * (hertz[cross] / hertz[cross - 1]) ^ share
  let lag = phase[cross - 1] + (phase[cross] - phase[cross - 1]) * share
  let lag = lag - 360 * floor((lag + 180) / 360)
  let const.unity_r = unity / 1e6
  let const.margin_r = 180 - abs(lag)
  let const.found_r = 1
end
setplot const

* i_m amplifier, broken at the gates it drives
alterparam l_m=1g
alterparam c_m=1
alterparam drive_m=1
alterparam l_r=1p
alterparam c_r=1e-18
alterparam drive_r=0
alterparam l_g=1p
alterparam c_g=1e-18
alterparam drive_g=0
alterparam ripple=0
reset
ac dec 40 1 10g
let gain = -v(copy_pm) / v(xcopy.vbp_m_loop)
let magnitude = db(gain)
let phase = cph(gain) * 180 / pi
let hertz = real(frequency)
let points = length(magnitude)
let k = 1
let cross = -1
while k < points
  if cross lt 0
    if magnitude[k] le 0
      if magnitude[k - 1] gt 0
        let cross = k
      end
    end
  end
  let k = k + 1
end
let const.low_m = magnitude[0]
let const.peak_m = vecmax(magnitude)
if cross gt 0
  let share = magnitude[cross - 1] / (magnitude[cross - 1] - magnitude[cross])
  let unity = hertz[cross - 1] * (hertz[cross] / hertz[cross - 1]) ^ share
  let lag = phase[cross - 1] + (phase[cross] - phase[cross - 1]) * share
  let lag = lag - 360 * floor((lag + 180) / 360)
  let const.unity_m = unity / 1e6
  let const.margin_m = 180 - abs(lag)
  let const.found_m = 1
end
setplot const

* constant-gm core, broken at the gate of xgp1
alterparam l_g=1g
alterparam c_g=1
alterparam drive_g=1
alterparam l_r=1p
alterparam c_r=1e-18
alterparam drive_r=0
alterparam l_m=1p
alterparam c_m=1e-18
alterparam drive_m=0
alterparam ripple=0
reset
ac dec 40 1 10g
let gain = -v(copy_pg) / v(xcopy.vbp_g_loop)
let magnitude = db(gain)
let phase = cph(gain) * 180 / pi
let hertz = real(frequency)
let points = length(magnitude)
let k = 1
let cross = -1
while k < points
  if cross lt 0
    if magnitude[k] le 0
      if magnitude[k - 1] gt 0
        let cross = k
      end
    end
  end
  let k = k + 1
end
let const.low_g = magnitude[0]
let const.peak_g = vecmax(magnitude)
if cross gt 0
  let share = magnitude[cross - 1] / (magnitude[cross - 1] - magnitude[cross])
  let unity = hertz[cross - 1] * (hertz[cross] / hertz[cross - 1]) ^ share
  let lag = phase[cross - 1] + (phase[cross] - phase[cross - 1]) * share
  let lag = lag - 360 * floor((lag + 180) / 360)
  let const.unity_g = unity / 1e6
  let const.margin_g = 180 - abs(lag)
  let const.found_g = 1
end
setplot const

* A loop without a unity crossing (the positive loop of the constant-gm core) enters the least
* margin as 180 degrees when its gain stays 3 dB below unity at every frequency, and as 0 otherwise.
* The regulating loops r and m count 0 unless they cross.
if found_g eq 0
  if peak_g lt -3
    let margin_g = 180
  end
end
let least = (margin_r + margin_m - abs(margin_r - margin_m)) / 2
let phase_margin_deg = (least + margin_g - abs(least - margin_g)) / 2
if copy_error_pct gt 0.1
  echo "the loop copy no longer matches the bias cell"
  let phase_margin_deg = 0
end
if copy_dc_error_mv gt 0.1
  echo "the loop copy no longer matches the bias cell"
  let phase_margin_deg = 0
end
let loop_r_margin_deg = margin_r
let loop_r_unity_mhz = unity_r
let loop_r_low_db = low_r
let loop_m_margin_deg = margin_m
let loop_m_unity_mhz = unity_m
let loop_m_low_db = low_m
let loop_g_margin_deg = margin_g
let loop_g_low_db = low_g
let loop_g_peak_db = peak_g
print loop_r_margin_deg loop_r_unity_mhz loop_r_low_db loop_m_margin_deg loop_m_unity_mhz loop_m_low_db
print loop_g_margin_deg loop_g_low_db loop_g_peak_db copy_error_pct copy_dc_error_mv phase_margin_deg
.endc

* bias_loops is cells/bias.spice with three breaks, made by benches/bias_loops.py at build time
.include build/bias/bias_loops.spice
.end
