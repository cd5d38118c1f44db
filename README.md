# Necstep

Necstep is a 4-bit, 100 MS/s time-domain flash digitizer for IHP SG13G2. It is a hard macro that watches analog nodes and supply droop inside a microcontroller. A differential input of ±60 mV around 0.7 V is converted with an LSB of 7.5 mV. A current-starved delay pair turns the input into an edge skew, an SR-latch time amplifier with a built-in offset delay stretches the skew by 8, and a 15-stage inverter-chain TDC with sense-amplifier flip-flops counts it in units of one stage delay. Two trims are set once by the tester at 27 C and 1.2 V: a 5-bit switched MOS load on one delay line nulls the offset, and a 4-bit trim of the lines' bias current sets the LSB.

```
 vin_p/vin_n ──┐                                       ┌── q1..q15 ──┐
               ├─ cal_mux ─ delay_pair ─ time_amp ─ tdc ┤             ├─ necstep_logic ── code[3:0]
 vcal_p/vcal_n ┘   (cal)     │ trim[4:0]  │ ovp/ovn    └─────────────┘   (count, over-range,
                             │            └──────────────────────────────  register, trim_search)
 clk ── clkgen (go, rst, tmo)
 lsb_trim[3:0] ── bias (I_R = V_R / R for the lines, I_M = V_M / R, constant-gm) ── every block
```

The blocks are hand-written SPICE subcircuits in `cells/`, one block a file, and `cells/necstep.spice` connects them with the estimated wire loads between blocks. The logic is synthesisable SystemVerilog in `rtl/` and runs in every bench that reads codes through ngspice's `d_cosim` with Icarus Verilog. The power bench simulates its synthesised netlist on the kit's standard cells instead, and `ta`, `capture` and the model's block runs, which read no codes, run without it. A real-number model of the analog channel in `model/` serves the linearity records and the chip's own simulations.

## Bias and trims

`bias` makes three currents on rppd, each with its own start-up path, and `en` low turns them all off.

| Current | Made from | Feeds |
|---|---|---|
| I_R | V_R / R, where V_R is the gate-source voltage of one NMOS (1 um by 2 um at about 1 uA) held across rppd by a source follower | the delay pair's tails and floors |
| I_M | V_M / R, where V_M is a replica of the logic inverter's threshold | the amplifier's offset delay, the TDC and the timeout |
| I_G | a constant-gm loop with k = 4 | the latches |

V_R does not follow the supply (0.23 to 0.45 % from 1.08 to 1.32 V) and falls by about 0.55 mV/K, which holds I0 Rs_eff of the lines flat while a third of Rs_eff is the input pair's 2 / g_m. `lsb_trim[3:0]` adds or removes fingers of the I_R output mirror, 1.5 % a code from -12 % at code 0 to +10.5 % at code 15, and a higher code gives a larger LSB. A code change settles to 0.2 % within 12 ns.

The tester procedure runs at 27 C and 1.2 V with `cal` high, in three steps:

1. Offset search in the logic. With `vcal_p` half a nominal trim step (0.75 mV) above `vcal_n`, `trim_start` starts a successive-approximation search from code 16. The search keeps the highest code whose 7/8 transition lies below the inputs, so the half step centres the residue on zero. The trim code moves on the falling edge of `clk`, so each bit takes two cycles: one conversion, and one to register its code.
2. LSB search by the tester, bit 3 first. For each bit the tester converts at +52.5 mV and at -52.5 mV, the outer transitions of an ideal converter, and clears the bit when the mean span of the two codes is below 14.
3. Offset search again, at the final LSB code. The LSB code moves a nulled offset by about one trim step, so the tester loads the codes on either side of the first result through `trim_load`, converts each once at the same inputs, and keeps the same rule. Where an end of the three still wins, it moves the three codes on and repeats.

Both codes are stored and loaded at every power-up through `trim_load`, `trim_value[4:0]` and `lsb_trim[3:0]`. The procedure took PROCEDURE_CONVERSIONS conversions in the benches of the sign-off below, with one read of each end.

In production each end is read eight times, and noise can still reverse a decision of a single search. The `linearity` bench therefore also runs the procedure on 100 model parts in the corner's input-referred noise (from .noise, at least 1 mV rms), once as above and once with the offset search repeated nine times and the median loaded through `trim_load` (`benches/tester/median_tester.sv`, which also repeats the search nine times at the final LSB code). The parts' offsets before trim are drawn uniformly from -24.6 to +15.4 mV and their LSB from 0.88 to 1.12 times the model's, with a fixed seed. These are made-up parts, and no bar is set on them.

The `trim` bench runs this procedure on each mismatch sample and then bisects, at the corner, the mid-scale transition at the code found (the offset after trim, within ±16 mV in 0.5 mV steps) and at code 16 (the offset before trim). The search error is the distance from the code found to the code with the least offset at the corner, taken with the step between those two codes.

Every run of `staircase` and `trim` runs its own procedure, and no bench reads another's results.

## Model

`model/necstep_model.sv` is a real-number SystemVerilog model of the analog channel, from the inputs to the thermometer and the over-range flags. `model/necstep_channel.sv` puts the real `necstep_logic` behind it, with the macro's logic pins, for the chip's own simulations. Both run in Icarus Verilog (`iverilog -g2012`) and in Verilator (`verilator --binary`). On each rising edge of `clk` the model converts `vin` (or `vcal` with `cal` high), in volts:

| Stage | Equation |
|---|---|
| delay pair | dt_in = K(l) [x (1 + b2 x + b3 x^2)] - Σ trim steps of the bits set, with x = v - v_os and K(l) = K (1 + 0.015 (l - 8))^(-e) at LSB code l |
| over-range | over_pos when dt_in > dt_pos, over_neg when dt_in < dt_neg |
| amplifier | dt_out = dt_a + 2 tau artanh(dt_in / T_off) |
| TDC | therm[k] = dt_out > th_k, k = 1 to 15 |

The thermometer appears `output_delay_ps` after the rising edge and clears `clear_delay_ps` after the falling edge, as the flops do. Input-referred noise of `noise_uv_rms` is added to every conversion from a seeded generator that gives the same sequence in both simulators.

| Plusarg | Meaning |
|---|---|
| `+model_params=PATH` | parameter file, `name = number` lines; a missing, unknown, repeated or garbled entry stops the simulation |
| `+model_seed=N` | seed of the noise, 1 by default |
| `+model_noise_uv=X` | noise in uV rms in place of the file's, 0 for a noiseless model |

The parameters come from block runs at the corner (`benches/model_blocks.py`). One transient of the whole macro, without the logic and with static trim codes, converts 21 levels: nine inputs from -200 to +200 mV at codes 16 and 8, one conversion for each offset-trim bit, and ±60 mV at LSB codes 0 and 15. Each conversion is probed at the amplifier's input and output, at every TDC tap and flop clock, and at the flags. K, the bend and the offset are fitted to the input skews, tau and T_off to the amplifier's transfer, the thresholds to the tap and flop-clock times with one flop offset taken from the decisions that the conversions made, and the exponent e to the two LSB codes. `model/nominal.params` is the tt set that the logic bench uses, written by the same script.

## Logic and its flow

`rtl/necstep_logic.sv` registers the thermometer and the over-range flags on the falling edge of `clk`, decodes them with a majority vote over three neighbours and forces 15 or 0 on a flag, registers the code on the rising edge, and holds `trim_search`. The `logic` bench (`benches/logic.py`) checks it in Icarus around the model with `model/nominal.params`:

| Case | Checked |
|---|---|
| `ramp` | codes over a ramp follow the model's transfer |
| `over_range` | ±0.5 V gives 15 and 0 |
| `forcing` | a flag forces its end code whatever the thermometer |
| `bubbles` | a single bubble two or more places from the edge is voted away |
| `trim_range` | the trim moves the 7/8 transition monotonically over its codes |
| `search_low`, `search_high` | the offset search lands within one code of the best for a known offset |
| `median` | nine searches in noise and the median loaded through `trim_load` |
| `trim_load` | a loaded code is taken and held |
| `lsb_trim` | a higher LSB code gives a narrower span at the same inputs |

The reset test (`benches/logic_reset_tb.sv`) drives every input unknown or toggling before `rst_n` rises and counts the output bits still unknown after reset. A vote of three can only clear a bubble that lies at least two places from the thermometer's edge, which is how the decoder is meant to work.

`flow/run_flow.py` runs the kit's stock OpenROAD flow (`make -f $FLOW_HOME/Makefile`, platform ihp-sg13g2, `flow/config.mk`) to the routed and filled layout, repairing at the slow and the fast library, and then times the result in OpenSTA with each library alone and a derate of 0.95 early and 1.05 late. `flow/necstep_logic.sdc` gives the thermometer and flag inputs the capture margins of `benches/capture.sp`: an input delay of 5 ns minus the least setup margin against the rising edge, and the least hold margin against the falling edge. The other inputs and the outputs belong to the chip's registers and get ordinary delays.

The `capture` deck converts mid-scale, both full scales, codes 1 and 14 and both over-range sides at stored codes, and measures at the logic's pins the time from the last flop output or flag settling to the falling edge (setup) and from the falling edge to the first output cleared (hold).

## Results

Every figure below comes from the schematic, with estimated wire loads and junction areas, simulated in ngspice with the kit's models. No layout has been drawn or extracted yet. Unless a line says otherwise, the figures come from the `signoff run signoff/necstep.toml` of one `.ci/run` in a clean clone of commit 5619bcf, on this machine with eight cores. The later commits change only `signoff/pending`, this file and `doc/`.

The converter in this release is the first cut's chain with the rebuilt bias: the delay pair's tails and floors take I_R, the TDC and the timeout run on I_M, and the latches on I_G. The TDC's flip-flops are strongarm sense amplifiers with a small inverter on each output and no latch behind them, so the logic registers their thermometer on the falling edge of `clk`, together with the over-range flags, before the reset phase clears them. Every conversion bench first runs the tester procedure at 27 C and 1.2 V on the corner's process, then converts at the corner with the two codes found.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| V_R (mV), bias alone | 328.3 | 329.0 | 407.0 | 231.2 | 317.3 | `tracking_bias` (1) |
| I_R at LSB codes 0 / 8 / 15 (uA a unit), bias alone | 8.82 / 10.03 / 11.08 | 7.96 / 9.03 / 9.96 | 9.72 / 11.08 / 12.27 | 7.20 / 8.15 / 8.98 | 9.47 / 10.81 / 11.97 | `tracking_bias` (1) |
| I_M / I_G (uA a unit), bias alone | 10.00 / 10.08 | 8.07 / 9.91 | 8.24 / 6.31 | 11.99 / 15.52 | 12.34 / 10.46 | `tracking_bias` (1) |
| codes found, offset / LSB | 17 / 10 | 17 / 6 | 17 / 6 | 17 / 13 | 17 / 13 | `staircase` |
| TDC stage delay t_inv (ps) | 49.9 | (2) | (2) | (2) | 38.4 | `transfer` |
| K at LSB code 8 (ps/mV) | 0.825 | 0.511 | 0.645 | 0.880 | 0.905 | `ta` |
| amplifier chord gain, least / greatest up to 25 ps | 8.22 / 8.34 | 8.97 / 9.44 | 2.77 / 2.90 | 7.52 / 7.66 | 5.98 / 6.20 | `ta` |
| LSB, trimmed / untrimmed at code 8 (mV) | 7.46 / 7.10 | (2) | (2) | (2) | 7.36 / 6.62 | `transfer` |
| staircase: codes wrong, missing, largest error (LSB) | 0, 0, 0 | 14, 8, 4 | 14, 12, 6 | 9, 2, 1 | 0, 0, 0 | `staircase` |
| staircase: steps where the code falls | 0 | 0 | 0 | 0 | 0 | `staircase` |
| start-up after 1 us and 100 us ramps (us) | 0.06 | 0.48 | 0.44 | 0.16 | 0.03 | `startup` |
| least phase margin of the bias loops (degrees) | 68.5 | 78.0 | 71.9 | 66.7 | 54.1 | `stability` |
| over-range steps to ±0.5 V and back: wrong codes | 0 | 0 | 1 | 0 | 0 | `overrange` |
| full-scale steps out of over-range: wrong codes | 0 | 1 | 1 | 0 | 0 | `step` |
| input-referred noise, estimate from .noise (mV rms) | 1.54 | 2.18 | 1.82 | 1.40 | 1.24 | `noise` |
| trim samples with an offset after trim, of 8 | 8 | 5 | 1 | 8 | 8 | `trim` |
| offset after trim (mV) | -1.25 to +0.75 | -7.25 to +11.75 | +13.25 | -3.75 to +6.25 | -2.75 to +0.25 | `trim` |
| samples within ±3 mV after trim | 8 | 1 | 0 | 6 | 8 | `trim` |
| offset before trim, code 16 (mV) | -24.6 to +15.4 | -9.8 (1 sample) | +39.5 (1 sample) | -20.4 to +8.9 | -17.0 to +6.2 | `trim` |
| search error against the optimum at the corner (codes) | 0 to 1 | 0 (1 sample) | 6 (1 sample) | 0 to 5 | 0 to 3 | `trim` |
| trim step between the code found and code 16 (mV) | 1.35 to 1.87 | 4.04 (1 sample) | 2.19 (1 sample) | 0.80 to 1.40 | 0.88 to 1.25 | `trim` |

(1) From `signoff sim signoff/necstep.toml tracking_bias` at each corner while the bias was designed; the sign-off runs only benches that a row reads.
(2) Not measured: at ss_hot, ss_cold and ff_hot the outer transitions lay outside the transfer bench's windows (±8 mV around ±52.5 mV trimmed, ±18 mV untrimmed), so the LSB there is more than 15 % from 7.5 mV. The staircase shows the same spread.

At tt every staircase code is exact and the LSB trim moves the LSB from 7.10 to 7.46 mV. At ff_cold the trimmed converter is exact too. At the ss corners the LSB search lowers the code to 6 at 27 C, and at 105 C and -40 C the LSB grows far beyond the trim's reach: K falls to 0.51 to 0.65 ps/mV while the first cut's TDC stage, a gate delay, slows by about half, and at ss_cold the first cut's amplifier gain falls to 2.8 (see `doc/failures.md`). The converter draws 0.512 mW at tt and 100 MS/s with the logic at transistor level (0.385 mW macro, 0.128 mW logic); the logic's share doubled with the 15 flip-flops that now register the thermometer.

The trim bench gives figures on its mismatch samples wherever the offset stays in the corner run's ±16 mV window. At tt every sample ends within -1.25 to +0.75 mV and within one code of its optimum, with steps of 1.35 to 1.87 mV, and at ff_cold all eight end within ±3 mV, though up to three codes from their optimum. Away from 27 C and 1.2 V the offset drifts with the LSB spread: at ff_hot two samples end beyond ±3 mV (+6.25 and -3.75 mV), at ss_hot three samples and at ss_cold seven lie beyond ±16 mV, and where the code-16 search was not bracketed the offset before trim, the step and the search error are not measured. Every one of the 40 trim runs ran to its end. The noise is an estimate from .noise of the delay pair and the first latch, not a transient figure, because ngspice has no periodic noise analysis and its devices are silent in transient.

The first cut's NAND latch behind each TDC flop kept part of its last decision (the code-16 transition at tt moved by 1.9 mV between conversions that followed +40 mV and -40 mV inputs, `doc/failures.md`). With the inverter flop the wrong code after over-range at ff_hot is gone. One wrong code stays after over-range at ss_cold, and after a full-scale step at ss_hot and, new with this flop, at ss_cold: at the ss corners the LSB is so large that the bench's levels, the code centres of a 7.5 mV LSB, sit near transitions, where what is left of the chain's memory decides the code. The memory left with the inverter flop was not measured on its own.

## Simulation cost

One conversion of the whole macro costs 12 to 16 CPU seconds in a sign-off, with eight runs on eight cores: the procedure took 404 to 483 s for its 31 conversions and 2 warm-ups, the trim bench's corner runs 210 to 252 s for 17 conversions, and the transfer's bisections 517 s for 32. Alone on the machine a conversion at tt costs about 12 s (one `overrange` run of 106 ns, 125 CPU s). The runs use trapezoidal integration, reltol 1e-4, a 50 ps step limit, KLU and trtol at 1, which ngspice forces with the `d_cosim` logic present. The settings were checked on `ta` at tt against reltol=1e-5: the chord gains came out up to 2.3 % higher, not within the 1 % aimed at, and xtrtol of 3, 7 or 15 moved them by up to 13 %, so no cheaper setting is used; a 500 ps step limit, tried on the code benches, stopped one trim run (`doc/failures.md`). On `staircase` and `transfer` at tt, reltol=1e-5 kept the procedure's codes and every staircase code, and moved the transfer's transitions by at most 0.25 mV (0.03 LSB).

Against the last release the sign-off's runs took 44 % less CPU time. Most of it comes from running each distinct procedure once (3 for `staircase` and `transfer` in place of 10, 24 for `trim` in place of 40); the TDC flop without its latch took about 7 % off a conversion. The sign-off of the `.ci/run` above took 3,713 s of wall time in its spec check on eight cores (the whole `.ci/run` 62 minutes), and its runs took, from `cpu_s` of the command benches (CPU time of their ngspice runs) and from ngspice's own time for the others:

| Bench | Runs | Procedures run | Conversions a run | Each (s) | Total (s) |
|---|---|---|---|---|---|
| `trim` | 40 | 24 | procedure 31 to 36 where run, corner offsets 17 | 114 to 688 | 17,949 |
| `transfer` | 5 | 1 | procedure 31 where run, four bisections 32 | 467 to 983 | 2,975 |
| `staircase` | 5 | 2 | procedure 31 where run, levels 19 | 288 to 780 | 2,480 |
| `ta` | 5 | | 12 | 166 to 208 | 951 |
| `overrange` | 5 | | 10 | 156 to 186 | 846 |
| `step` | 5 | | 9 | 134 to 161 | 750 |
| `power` | 1 | | 13, logic at transistor level | 440 | 440 |
| `startup`, `stability`, `noise` | 15 | | | 2 to 8 | 70 |
| sum | 81 | 27 | | | 26,461 |

For the runs that stopped on an unbracketed search (`transfer` at ss_hot, ss_cold and ff_hot, and 10 trim runs), which print no `cpu_s`, the time is taken from the time stamps of their decks and logs. That is still more than twice the 12,000 CPU seconds that a 2-core machine allows within CI's limit, and the longest trim, staircase and transfer runs take 11 to 16 minutes, over the 10 minutes aimed at. `signoff/pending` carries this as `sign_off_budget`.

## Crossed corners

The block benches were also run once, outside CI, at the crossings that the locked corners leave out (`make crossed`, schematic). These runs were made before the TDC flop lost its latch and were not repeated; of their figures only the amplifier's gains and K come from a bench with the TDC in it. Each crossing names the MOS corner, the supply, the temperature and the passives.

| Figure | ff, 1.08 V, 105 C, bcs | ss, 1.32 V, -40 C, wcs | tt, wcs | tt, bcs | ss, 1.08 V, 105 C, bcs | ff, 1.32 V, -40 C, wcs | Bench |
|---|---|---|---|---|---|---|---|
| V_R (mV) | 230.1 | 408.0 | 320.5 | 337.4 | 351.8 | 304.4 | `tracking_bias` |
| I_R at LSB code 8 (uA a unit) | 8.09 | 11.16 | 9.01 | 11.31 | 11.48 | 8.68 | `tracking_bias` |
| LSB trim step, least / greatest (%) | 1.33 / 1.67 | 1.41 / 1.79 | 1.37 / 1.72 | 1.38 / 1.73 | 1.36 / 1.71 | 1.40 / 1.77 | `tracking_bias` |
| I_R settling after a code change (ns) | 11.9 | 8.1 | 10.3 | 8.8 | 9.9 | 9.5 | `tracking_bias` |
| least phase margin (degrees) | 71.7 | 65.5 | 69.6 | 67.4 | 76.4 | 56.6 | `stability` |
| start-up (us) | 0.20 | 0.24 | 0.17 | 0.08 | 0.22 | 0.06 | `startup` |
| amplifier chord gain, least / greatest | 8.30 / 8.42 | 7.24 / 7.73 | 7.94 / 8.31 | 7.70 / 7.97 | 7.97 / 8.13 | 5.86 / 6.09 | `ta` |
| K at LSB code 8 (ps/mV) | 0.585 | 0.931 | 0.937 | 0.713 | 0.365 | 1.152 | `ta` |

Nothing in the bias failed at a crossing: every step of the LSB trim stays monotonic, every loop keeps more than 45 degrees and every current settles well within 5 us. The first cut's amplifier misses the 6.4 of ta_gain_min at ff, 1.32 V, -40 C with wcs passives (5.86), as it does at ff_cold, and the case is listed in `signoff/pending`; it ran at every other crossing.

## Rebuilt chain, not in this release

A second version of the chain was built on the plan's tracking rules: one starved cell for the TDC stages and the lines, the lines' tails on I_R, an amplifier whose T_off is the difference of two identical I_M stages, and a TDC that freezes its detectors in place of flip-flops (169 devices against 450). Each block was simulated alone at the five corners in its own bench (`tracking_cell`, `tracking_core`, schematic, during its design; these runs were not repeated in the sign-off):

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| TDC stage t_inv (ps) | 132 | 174 | 166 | 122 | 105 |
| plain / slewing part t_g / t_s (ps) | 64 / 60 | 98 / 70 | 87 / 75 | 50 / 58 | 48 / 48 |
| elasticity of the stage delay | 0.46 | 0.40 | 0.44 | 0.51 | 0.48 |
| LSB factor 1 + t_g / t_s | 2.06 | 2.39 | 2.17 | 1.87 | 1.99 |
| amplifier T_off (ps) | 193 | 252 | 288 | 150 | 148 |
| amplifier tau (ps) | 759 | 1078 | 884 | 720 | 556 |
| chord gain, least / greatest up to 25 ps | 7.78 / 8.15 | 8.75 / 9.10 | 6.82 / 7.36 | 7.43 / 7.97 | 7.01 / 7.57 |
| latch reset residue, difference / common mode (mV) | 0.002 / 0.028 | 0.006 / 0.060 | 0.039 / 0.177 | 0.001 / 0.016 | 0.0005 / 0.011 |
| K of the second delay pair (ps/mV) | 1.32 | 0.61 | 0.49 | 1.95 | 1.66 |
| 2 / g_m share of Rs_eff | 0.38 | 0.35 | 0.28 | 0.47 | 0.36 |
| K / (t_inv / 60 mV), third delay pair | 1.02 | 0.91 | 1.06 | 1.04 | 1.08 |

The amplifier met the gain rows at every corner and the third delay pair's K followed its bench's TDC stage within 10 %, but the TDC stage stayed half plain delay, which alone moves the LSB by -7 to +15 % from 27 C, and the chain did not convert at tt when the blocks were joined (ten of the sixteen staircase codes wrong). `doc/failures.md` gives the causes, and the blocks remain in the repository's history. The rebuilt amplifier was also put alone into this release's chain once more: it met both gain rows on `ta` at every corner (6.82 / 7.21 at ss_cold, 8.86 / 9.26 at ss_hot, with a 500 ps step limit), but at ss_hot its outputs came 3.9 to 4.2 ns after the rising edge of `clk`, the flops decided after the falling edge on which the logic takes them, and codes read 0 at +48.75 mV (`step`, `overrange`, run outside the sign-off). It needs the timeout of the plan (R23) and a later sampling edge.

## Getting started

The project needs the tools of this machine's `chip` image: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Verilator 5, Yosys with `read_slang`, OpenROAD and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off, and `signoff/pending` lists every row that is not met yet.

| Command | What it does |
|---|---|
| `make staircase` | builds the logic and the tester, and runs the procedure and the 16-level staircase at tt (the main job) |
| `make test` | builds everything and runs the project's own tests (the command that `.ci/run` calls) |
| `make signoff` | runs `signoff run signoff/necstep.toml` whole |
| `make transfer` | bisects the outer transitions trimmed and at LSB code 8 at every corner, outside CI, into `build/transfer/` |
| `make agreement` | runs the model against the transistors at every corner, outside CI, into `build/agreement/` |
| `make crossed` | runs the block benches at the crossed corners, outside CI, into `build/crossed/` |

`bash .ci/run` installs what is missing, builds from source, runs the tests and every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top `necstep.spice` |
| `rtl/` | `necstep_logic.sv` and its parts, and the `d_cosim` wrapper |
| `model/` | the real-number model, the model with the logic behind it, and the tt parameter set |
| `benches/` | ngspice decks, the command benches (`converter.py`, `model.py`, `linearity.py`, `logic.py`), the model's block runs, the figure scripts, and the tester in `benches/tester/` |
| `flow/` | the synthesis script for the power bench, the converter to a SPICE netlist in the kit's pin order, and the OpenROAD flow with its constraints |
| `signoff/` | `necstep.toml`, the copied limits and `pending` |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | `design_review.rst` and `failures.md` |
