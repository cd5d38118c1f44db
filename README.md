# Necstep

Necstep is a 4-bit, 100 MS/s time-domain flash digitizer for IHP SG13G2. It is a hard macro that watches analog nodes and supply droop inside a microcontroller. A differential input of ±60 mV around 0.7 V is converted with an LSB of 7.5 mV. A current-starved delay pair turns the input into an edge skew, an SR-latch time amplifier with a built-in offset delay stretches the skew by 8, and a 15-stage inverter-chain TDC with sense-amplifier flip-flops counts it in units of one stage delay. A 5-bit switched MOS load on one delay line trims the offset, and a successive-approximation search in the logic sets it through the calibration inputs.

```
 vin_p/vin_n ──┐                                       ┌── q1..q15 ──┐
               ├─ cal_mux ─ delay_pair ─ time_amp ─ tdc ┤             ├─ necstep_logic ── code[3:0]
 vcal_p/vcal_n ┘   (cal)     │ trim[4:0]  │ ovp/ovn    └─────────────┘   (count, over-range,
                             │            └──────────────────────────────  register, trim_search)
 clk ── clkgen (go, rst, tmo)          bias (I_M = V_M / R, constant-gm) ── every block
```

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file, and `cells/necstep.spice` connects them with the estimated wire loads between blocks. The logic is synthesisable SystemVerilog in `rtl/` and runs in every conversion bench through ngspice's `d_cosim` with Icarus Verilog. The power bench simulates its synthesised netlist on the kit's standard cells instead.

## Results

Every figure below comes from the schematic, with estimated wire loads and junction areas, simulated in ngspice with the kit's models. No layout has been drawn or extracted yet. They come from the `signoff run signoff/necstep.toml` of `.ci/run` on the committed sources, and the same figures were seen in `signoff sim` runs of each bench.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Amplifier gain A, centre (5 ps) | 7.91 | 9.49 | 2.52 | 7.20 | 5.85 | `ta` |
| Amplifier chord gain, least / greatest up to 25 ps | 7.91 / 8.16 | 9.21 / 9.49 | 2.38 / 2.53 | 7.20 / 7.52 | 5.85 / 6.03 | `ta` |
| K (ps/mV) | 0.826 | 0.472 | 1.927 | 0.351 | 0.901 | `ta` |
| t_inv (ps) | 50.3 | 72.7 | 74.5 | 38.3 | 38.7 | `transfer` |
| LSB by end-point fit (mV) | 7.31 | 15.94 | 13.52 | 14.08 | 6.83 | `transfer` |
| First / last transition (mV) | -51.7 / 50.6 | -114.6 / 108.5 | -95.8 / 93.5 | -101.5 / 95.6 | -47.2 / 48.4 | `transfer` |

At tt the 16-level staircase gives every code exactly (codes 0 to 15 at the 16 code centres, trim code 16), the converter draws 0.405 mW at 100 MS/s with the logic at transistor level (0.353 mW macro, 0.052 mW logic), steps to ±0.5 V and back and full-scale steps out of over-range give no wrong code (but two wrong codes each at ss_cold), and the input-referred noise is estimated at 1.54 mV rms (1.39 mV from the delay pair, 0.65 mV from the latch, 1.24 to 2.18 mV over the corners). The bias settles within 0.11 us of a 1 us supply ramp but only 8.1 us after the 90 % point of a 100 us ramp, against the start-up limit of 5 us.

The corners do not track yet. The amplifier gain falls to 2.5 at ss_cold, K spreads by a factor of 5.5 and t_inv by 1.9, so the LSB moves from 6.8 to 15.9 mV. These rows stand in `signoff/pending` with their figures, together with every part of the specification that is not built yet.

One conversion of the whole macro costs about 14 CPU seconds at tt and 15 at ss_cold in the CI run, with eight runs sharing eight cores (the staircase took 283 s and 291 s for its 19.6 conversions, with trapezoidal integration, a 50 ps step limit and KLU). That is far more than the 3 s planned. Most of it is the TDC, 450 of the macro's 627 MOS devices: a staircase run with the TDC replaced by resistors took a fifth of the time. The benches were therefore cut to the conversions their figures need: 18 for the staircase, 20 for the transfer (two bisections interleaved, one step a conversion), 12 for the amplifier, and about 67 for one trim sample (the search, then two pairs of bisections with a settling conversion before each trim change).

The whole sign-off of `.ci/run` took 75 minutes of its spec check on eight cores, against the 30 minutes aimed at, most of it in the 40 trim runs. Each bench's runs took, in that run:

| Bench | Runs | Each (s) | Total (s) |
|---|---|---|---|
| `staircase` | 5 | 253 to 295 | 1396 |
| `transfer` | 5 | 256 to 333 | 1492 |
| `ta` | 5 | 129 to 163 | 737 |
| `power` | 1 | 359 | 359 |
| `startup` | 5 | 71 to 138 | 445 |
| `trim` | 40 | 461 to 994 | 30482 |
| `overrange` | 5 | 83 to 97 | 446 |
| `step` | 5 | 77 to 87 | 410 |
| `noise` | 5 | 1 | 5 |

The trim runs include those that stopped early (see `doc/failures.md`), so a full trim sample costs up to about 17 minutes, more than the 10 minutes a run was planned to take.

## Getting started

The project needs the tools of this machine's `chip` image: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys with `read_slang`, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off, and `signoff/pending` lists every row that is not met yet.

| Command | What it does |
|---|---|
| `make staircase` | builds the logic and runs the 16-level staircase at tt (the main job) |
| `make test` | builds everything and runs the project's own tests (the command that `.ci/run` calls) |
| `make signoff` | runs `signoff run signoff/necstep.toml` whole |

`bash .ci/run` installs what is missing, builds from source, runs the tests and every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top `necstep.spice` |
| `rtl/` | `necstep_logic.sv` and its parts, and the `d_cosim` wrapper |
| `benches/` | ngspice decks, the figure scripts and the tester model used by the searches |
| `flow/` | synthesis script and the converter to a SPICE netlist in the kit's pin order |
| `signoff/` | `necstep.toml`, the copied limits and `pending` |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` |
| `doc/` | `design_review.rst` and `failures.md` |
