necstep capture margins of the thermometer and flags at the logic's pins
.param trim_code=16 lsb_code=8
.include benches/harness.inc
.include benches/static_codes.inc

* two warm-ups at mid-scale, then mid-scale, both full scales, codes 1 and 14, both over-range sides
vlevel level 0 pwl(0 3.75m 26n 3.75m 26.05n 3.75m 36n 3.75m 36.05n 60m 46n 60m 46.05n -60m
+ 56n -60m 56.05n -48.75m 66n -48.75m 66.05n 48.75m 76n 48.75m 76.05n 500m 86n 500m 86.05n -500m)
bsource_p source_p 0 v=0.7+v(level)/2
bsource_n source_n 0 v=0.7-v(level)/2

.save v(vdd) v(clk) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(ovp) v(ovn)

.control
tran 5p 100n 0 50p
linearize
let half = v(vdd)[0] / 2
let grid = 5e-12
let setup_margin_ns = 1e3
let hold_margin_ns = 1e3
let settlings = 0
let clearings = 0

* conversion n is launched at 10 ns + n x 10 ns, the first two are warm-ups
let conversion = 2
while conversion < 9
  let launch = 10e-9 + conversion * 10e-9
  let rise = floor(launch / grid)
  let first = floor((launch + 4e-9) / grid)
  let last = floor((launch + 6e-9) / grid)
  let clock = v(clk)[first, last]
  let fall = first + mean(clock gt half) * length(clock)
  let edge = time[fall - 1] + grid * (v(clk)[fall - 1] - half) / (v(clk)[fall - 1] - v(clk)[fall])
  let limit = fall + floor(4.5e-9 / grid)

  foreach signal q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ovp ovn
    let level = v($signal)[rise, limit] gt half
    let count = length(level) - 1
    let change = level[1, count] - level[0, count - 1]
    let index = vector(count)
    let after = index ge (fall - 1 - rise)

    * settling: any crossing before the edge and a rise after it, taken at the grid point after it
    let settling = (1 - after) * abs(change) + after * (change gt 0)
    if vecmax(settling) > 0
      let margin = (edge - time[rise + 1 + vecmax(settling * index)]) * 1e9
      if margin < setup_margin_ns
        let setup_margin_ns = margin
      end
      let settlings = settlings + 1
    end

    * clearing: a fall after the edge, taken at the grid point before it
    let clearing = after * (change lt 0)
    if vecmax(clearing) > 0
      let margin = (time[rise + vecmin(clearing * index + (1 - clearing) * 1e6)] - edge) * 1e9
      if margin < hold_margin_ns
        let hold_margin_ns = margin
      end
      let clearings = clearings + 1
    end
  end
  let conversion = conversion + 1
end

* a run without any settling or clearing prints no margin, so its figures are missing
if settlings = 0
  unlet setup_margin_ns
end
if clearings = 0
  unlet hold_margin_ns
end
print setup_margin_ns hold_margin_ns settlings clearings
.endc
.end
