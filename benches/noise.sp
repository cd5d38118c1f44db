necstep input-referred noise estimate from .noise of the core's delay pair and latch
.param vswitch=0.8 vlatch=0.6

* Transistors are silent in transient, so the noise is estimated from .noise at the switching points.
* The delay-pair nodes and the first latch's nodes are held by sources, and the noise current into
* them, integrated over 1 / (2 t), is the charge noise of one decision window of length t: the
* modulated part of the line delay (141 ps) and the latch window t_off (174 ps). K = 0.816 ps/mV.
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vdd vss vdd vss vss vss vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g bias

* input at mid-scale through noiseless 1 kOhm sources, so only the macro's own noise is counted
vin_noise level 0 dc 0 ac 1
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2
rinp source_p vin_p 1k noisy=0
rinn source_n vin_n 1k noisy=0
xmux vdd vss vin_p vin_n vin_p vin_n vss inp inn cal_mux

* delay pair launched, its starved nodes held at the buffer's switching point
vgo go 0 {vdd}
vrst rst 0 0
xcore vdd vss inp inn go rst vbn_r vbp_r vbn_m vbp_m vbn_g vbp_g vdd vss vss vss vss start stop ovp ovn core
vhold_p xcore.xlines.mp 0 {vswitch}
vhold_n xcore.xlines.mn 0 {vswitch}
hlines_p lines_p 0 vhold_p 1
hlines_n lines_n 0 vhold_n 1

* first latch inside its window: a has arrived, b has not, so the separating current flows
va xcore.a 0 {vdd}
vb xcore.b 0 0
vhold_x xcore.xamp.xl1.x 0 {vlatch}
vhold_y xcore.xamp.xl1.y 0 {vlatch}
hlatch_x latch_x 0 vhold_x 1
hlatch_y latch_y 0 vhold_y 1

.option method=gear reltol=1e-4
.control
op
let separating = abs(i(vhold_x) - i(vhold_y))
let line_current = abs(i(vhold_p))
set separating_value = "$&separating"
set line_value = "$&line_current"

* bands 1 / (2 tmod) and 1 / (2 twindow)
noise v(lines_p, lines_n) vin_noise dec 20 1e3 3.546e9
let lines_uv = inoise_total * 1e6
set lines_value = "$&lines_uv"
noise v(latch_x, latch_y) vin_noise dec 20 1e3 2.874e9
let latch_skew = onoise_total * 174e-12 / $separating_value

* the two latches decide the two edges, so each adds half its skew noise at the amplifier input
let latch_uv = latch_skew / sqrt(2) / 0.816e-9 * 1e6
let input_uv = sqrt($lines_value^2 + latch_uv^2)
let separating_ua = $separating_value * 1e6
let line_ua = $line_value * 1e6
echo "delay_pair_uv_rms = $lines_value"
echo "latch_uv_rms = $&latch_uv"
echo "input_uv_rms = $&input_uv"
echo "separating_ua = $&separating_ua"
echo "line_current_ua = $&line_ua"
.endc
.end
