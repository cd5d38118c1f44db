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

The datasheet, with the pins, timing, power-up, the tester procedure and the characteristics at every corner, is [doc/datasheet.md](doc/datasheet.md).

## Bias and trims

`bias` makes three currents on rppd, each with its own start-up path, and `en` low turns them all off.

| Current | Made from | Feeds |
|---|---|---|
| I_R | V_R / R, where V_R is the gate-source voltage of one NMOS (1 um by 2 um at about 1 uA) held across rppd by a source follower | the delay pair's tails and floors |
| I_M | V_M / R, where V_M is a replica of the logic inverter's threshold | the amplifier's offset delay, the TDC and the timeout |
| I_G | a constant-gm loop with k = 4 | the latches |

V_R does not follow the supply (0.23 to 0.45 % from 1.08 to 1.32 V) and falls by about 0.55 mV/K, which holds I0 Rs_eff of the lines flat while a third of Rs_eff is the input pair's 2 / g_m. `lsb_trim[3:0]` adds or removes fingers of the I_R output mirror, 1.5 % a code from -12 % at code 0 to +10.5 % at code 15, and a higher code gives a larger LSB. A code change settles to 0.2 % within 12 ns.

The offset trim loads line P's output with five NMOS channels whose gates take `trim[4:0]`, and line N carries a fixed copy at code 16. A channel switches charge as W (L - 0.09 um), so the bits are weighted by channel length as well as width. The `trim_span` bench converts a map of levels at code 16 and zero input at nine other codes, at 27 C and 1.2 V on the corner's process, and takes each code's move of the 7/8 transition as the input that gives the same amplifier output (`stop` minus `start`) at code 16. The lines' crossings at vdd/2 show less, because the load acts on the lower part of the edge, to which the amplifier responds. A bit's delay goes as its charge over the output inverter's pull-up, whose strength follows the process while K holds within 5 % through the bias, so a bit weighs least on fast silicon, and the channels are sized for 1.5 mV a unit there. On the extracted core, in the `signoff run` of a clean clone of 1745b0b:

| Process | Bits 0 to 4 (mV) | Code 0 to code 31 (mV) | Least margin of a bit over all lower bits (mV) |
|---|---|---|---|
| typical | 1.74, 3.48, 6.91, 13.72, 28.91 | 55.3 | 1.43 |
| slow, wcs passives | 1.82, 3.78, 7.57, 15.20, 32.91 | 61.8 | 1.82 |
| fast, bcs passives | 1.52, 3.04, 5.98, 11.77, 24.07 | 46.8 | 1.13 |

Every process spans the 46 mV that ±23 mV needs. The typical step is 16 % above the specified 1.5 mV, which the tester's half step of 0.75 mV still centres within a millivolt, except between codes 15 and 16, where bit 4 outweighs bits 0 to 3 together by more than two steps, so a part whose offset at code 16 lies a little above the half step is left at code 15, more than 3 mV below zero.

The tester procedure runs at 27 C and 1.2 V with `cal` high, in three steps:

1. Offset search in the logic. With `vcal_p` 0.75 mV above `vcal_n`, half the specified trim step of 1.5 mV (bit 0 weighs 1.52 mV on fast and 1.74 mV on typical silicon, table above), `trim_start` starts a successive-approximation search from code 16. The search keeps the highest code whose 7/8 transition lies below the inputs, so the half step centres the residue on zero, except between codes 15 and 16 (see the sentence below the trim table). The trim code moves on the falling edge of `clk`, so each bit takes two cycles: one conversion, and one to register its code.
2. LSB search by the tester, bit 3 first. For each bit the tester converts at +52.5 mV and at -52.5 mV, the outer transitions of an ideal converter, and clears the bit when the mean span of the two codes is below 14.
3. Offset search again, at the final LSB code. The LSB code moves a nulled offset by about one trim step, so the tester loads the codes on either side of the first result through `trim_load`, converts each once at the same inputs, and keeps the same rule. Where an end of the three still wins, it moves the three codes on and repeats.

Both codes are stored and loaded at every power-up through `trim_load`, `trim_value[4:0]` and `lsb_trim[3:0]`. The procedure took 31 conversions and 2 warm-ups in every staircase run of the sign-off below, with one read of each end.

In production each end is read eight times, and noise can still reverse a decision of a single search. The `linearity` bench therefore also runs the procedure on 100 model parts in the corner's input-referred noise (from .noise, at least 1 mV rms), once as above and once with the offset search repeated nine times and the median loaded through `trim_load` (`benches/tester/median_tester.sv`, which also repeats the search nine times at the final LSB code). The parts' offsets before trim are drawn uniformly from -24.6 to +15.4 mV and their LSB from 0.88 to 1.12 times the model's, with a fixed seed. These are made-up parts, and no bar is set on them.

The `trim` bench (`make trim`, outside the sign-off for its time) runs this procedure on each mismatch sample and then bisects, at the corner, the mid-scale transition at the code found (the offset after trim, within ±16 mV in 0.5 mV steps) and at code 16 (the offset before trim). The search error is the distance from the code found to the code with the least offset at the corner, taken with the step between those two codes.

Every run of `staircase` and `trim` runs its own procedure, and no bench reads another's results.

## Wide mode

The static input `wide` switches a second rppd leg (55 um, with a 0.5 um by 0.13 um switch) across the lowest of the four segments of the resistor that sets I_R. I_R rises by a factor of 1.193 at tt and 27 C (1.18 to 1.22 over the corners and temperatures), and every finger of the I_R output mirror scales with it, so the LSB trim keeps its steps. The chain's LSB follows I_R to about the 1.7th power, not in proportion as the plan's factor of 4/3 assumes, so this factor was found by simulation: with the codes that the procedure finds in the normal mode, the LSB becomes 10.0 mV over ±80 mV at tt. The timeout does not move, because `clkgen` runs it from the clock on I_M; at +80 mV in the wide mode it comes 1.65 ns after the stop at the root of the TDC's clock tree.

The `stretch` bench runs the procedure in the normal mode, then converts 16 levels 10 mV apart in the wide mode and bisects the outer transitions around ±70 mV, and last holds +80 mV to time the stop against the timeout. Its rows are stretch rows at tt and gate nothing, and it runs outside the sign-off (`make stretch`, about 26 CPU minutes), because its rows come last in the sign-off's order and it would end CI past its hour. On the schematic at tt (`signoff sim` with the wired core, while the mode was built) it found no missing code and no step where the code falls, an LSB of 10.0 mV (first and last transitions at -69.5 and +70.5 mV) and a timeout margin of 1.65 ns. On the extracted core, in the sign-off of 186828b that still ran it, it again found no missing code and no fall. The model has no `wide` input.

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

The parameters come from block runs at the corner (`benches/model_blocks.py`). One transient of the whole macro, without the logic and with static trim codes, converts 21 levels: nine inputs from -200 to +200 mV at codes 16 and 8, one conversion for each offset-trim bit, and ±60 mV at LSB codes 0 and 15. Each conversion is probed at the amplifier's input and output, at every TDC tap and flop clock, and at the flags. K, the bend and the offset are fitted to the input skews, tau and T_off to the amplifier's transfer, the thresholds to the tap and flop-clock times with one flop offset taken from the decisions that the conversions made, and the exponent e to the two LSB codes. `model/nominal.params` is the tt set that the logic bench uses, written by the same script (`make nominal-params`, on the extracted core).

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

## Layout of the core

The delay pair and the time amplifier are drawn as one leaf, `core`, by `layout/core.py` (`make layout`, which writes `build/gds/core.gds`). The script reads the sizes and nets of `cells/core.spice`, `cells/delay_pair.spice` and `cells/time_amp.spice`, places one PCell of the kit's `SG13_dev` library for each device, and draws the wires. Each PMOS sits over its NMOS partner, and each detector chain, latch core and t_off path is drawn as one cluster beside the latch it feeds. The right half of every row is the mirror image of the left about one axis, so line N, latch 2 and its t_off path see the same wires as line P, latch 1 and theirs. The tail units and the input pair are split and placed ABBA|BAAB, which is both mirrored and common-centroid. The trim load of line P and its fixed copy on line N form one array (xtr4 to xtr0, then xtc0 to xtc4) with a shorted dummy at each end. Every port is a pin on Metal3 in the top cell, and the lines' outputs `a` and `b`, which `ta` probes, are labelled there too.

The drawn core has no estimated wire load in its schematic, since LVS refuses ideal elements. Schematic runs take them from `cells/core_wired.spice` (`-D core_schematic=cells/core_wired.spice` with `--schematic`), which defines the same core with 5 fF on `a` and `b` and 1 fF on each t_off node. `core` is the listed leaf of `signoff/necstep.toml` with its layout, so every converter row runs on its extraction (capacitance only), and no bench includes `cells/core.spice` itself. A command bench whose ngspice log reports a redefined subcircuit fails.

`signoff/necstep_core.toml` judges the core alone: DRC, LVS and the `ta_core` bench, which drives the core with its bias, clock generator and the TDC as its load over input pairs of ±8.3 to ±66.7 mV and prints the largest deviation of the chord gains within ±25 ps from 8.

![The drawn core](doc/core_layout.png)

## Results

The converter rows below were simulated in ngspice with the kit's models on the drawn core's extraction (capacitance only, `signoff/necstep.toml` with `core` as its listed leaf) and the other analog blocks' schematics, with estimated wire loads and junction areas, or on the real-number model where a line says so. Unless a line says otherwise, the figures come from the `signoff run` of both configurations in a clean clone of commit 1745b0b, on this machine with eight cores.

The converter in this release is the first cut's chain with the rebuilt bias: the delay pair's tails and floors take I_R, the TDC and the timeout run on I_M, and the latches on I_G. The TDC's flip-flops are strongarm sense amplifiers with a small inverter on each output and no latch behind them, so the logic registers their thermometer on the falling edge of `clk`, together with the over-range flags, before the reset phase clears them. Every conversion bench first runs the tester procedure at 27 C and 1.2 V on the corner's process, then converts at the corner with the two codes found.

### Schematic and extraction at tt

| Figure | Schematic | Extracted core |
|---|---|---|
| K at LSB code 8 (ps/mV), `ta` | 0.804 | 0.907 |
| amplifier chord gain within ±25 ps, least / greatest, `ta` | 8.44 / 8.60 | 7.60 / 7.65 |
| amplifier alone, chord gains / largest deviation from 8, `ta_core` | 8.47 to 8.60 / 7.5 % | 7.57 to 7.67 / 5.4 % |
| codes found by the procedure, offset / LSB, `staircase` | 16 / 10 | 16 / 10 |
| staircase codes wrong, missing, largest error (LSB), `staircase` | 0, 0, 0 | 0, 0, 0 |
| LSB by end-point fit, trimmed (mV), `staircase` | 7.34 | 7.34 |
| first / last transition (mV), `staircase` | -52.13 / +50.63 | -51.38 / +51.38 |
| offset, mid-point of the first and last transitions (mV), `staircase` | -0.75 | 0.00 |

The schematic column comes from `signoff sim --schematic -D core_schematic=cells/core_wired.spice` of `ta`, `ta_core` and `staircase` at tt on commit 1745b0b. The extracted column is the sign-off of 1745b0b. The extraction puts 21 to 23 fF of wiring on the lines' outputs against the 5 fF estimated, which raises K by 13 %, and loads the t_off nodes, which lowers the amplifier's gain by 10 %. Their product, and so the LSB at a given trim, moves by only 2 %, and the procedure takes the same codes on both.

### Every corner, extracted core

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| V_R (mV), bias alone | 329.7 | 330.7 | 408.0 | 232.9 | 318.4 | `tracking_bias` (1) |
| I_R at LSB codes 0 / 8 / 15 (uA a unit), bias alone | 8.98 / 10.21 / 11.28 | 8.11 / 9.20 / 10.15 | 9.88 / 11.27 / 12.48 | 7.34 / 8.32 / 9.16 | 9.64 / 11.00 / 12.18 | `tracking_bias` (1) |
| codes found, offset / LSB | 16 / 10 | 16 / 8 | 16 / 8 | 16 / 12 | 16 / 12 | `staircase` |
| staircase: codes wrong, missing, largest error (LSB) | 0, 0, 0 | 14, 6, 3 | 15, 8, 4 | 9, 2, 1 | 0, 0, 0 | `staircase` |
| staircase: steps where the code falls | 0 | 0 | 0 | 0 | 0 | `staircase` |
| LSB by end-point fit, trimmed (mV) | 7.34 | (2) | (2) | 6.27 | 7.07 | `staircase` |
| K at LSB code 8 (ps/mV) | 0.907 | 0.704 | 0.859 | 0.896 | 0.942 | `ta` |
| amplifier chord gain within ±25 ps, least / greatest | 7.60 / 7.65 | 8.63 / 8.74 | 2.43 / 3.29 | 7.13 / 7.25 | 6.11 / 6.18 | `ta` |
| amplifier alone: largest deviation of the chord gains from 8 (%) | 5.4 | 9.0 | 69.3 | 11.4 | 24.2 | `ta_core` |
| start-up after 1 us and 100 us ramps (us) | 0.06 | 0.47 | 0.43 | 0.16 | 0.03 | `startup` |
| least phase margin of the bias loops (degrees) | 68.5 | 78.0 | 71.9 | 66.7 | 54.1 | `stability` |
| offset trim, code 0 to code 31 at 27 C and 1.2 V (mV) | 55.3 | 61.8 | (6) | 46.8 | (6) | `trim_span` |
| over-range steps to ±0.5 V and back: wrong codes | 0 | 1 | 4 | 0 | 2 | `overrange` |
| full-scale steps out of over-range: wrong codes | 0 | 0 | 3 | 0 | 2 | `step` |
| input-referred noise, estimate from .noise (mV rms) | 1.79 | 2.52 | 2.11 | 1.60 | 1.41 | `noise` |
| capture setup margin, last flop decision to the falling edge (ns) | 0.99 | -0.21 | -0.19 | 1.80 | 1.87 | `capture` |
| capture hold margin, falling edge to the first output cleared (ns) | 0.54 | 0.85 | 1.33 | 0.38 | 0.35 | `capture` |
| model: INL / DNL after the procedure, end-point fit (LSB) | 0.07 / 0.03 | 0.07 / 0.03 | (3) | 0.07 / 0.04 | 0.12 / 0.07 | `linearity` (model) |
| model: codes found by the procedure at the corner, offset / LSB | 16 / 10 | 15 / 0 | (3) | 17 / 15 | 16 / 15 | `linearity` (model) |
| model: LSB after the procedure (mV) | 7.41 | 9.39 | (3) | 6.66 | 7.60 | `linearity` (model) |
| model parts in noise, single search: offset code more than one from the optimum, of 100 | 0 | 7 | (3) | 3 | 3 | `linearity` (model) |
| model parts in noise, median of nine: the same, of 100 | 0 | 0 | (3) | 0 | 0 | `linearity` (model) |
| model against transistors at codes 16 and 8, worst transition (LSB) | 0.10 | 0.30 | 0.8 | 0.10 | 0.10 | `model` (4) |
| trim samples with an offset after trim, of 8, schematic | 8 | 5 | 1 | 8 | 8 | `trim` (5) |
| offset after trim (mV), schematic | -1.25 to +0.75 | -7.25 to +11.75 | +13.25 | -3.75 to +6.25 | -2.75 to +0.25 | `trim` (5) |
| samples within ±3 mV after trim, schematic | 8 | 1 | 0 | 6 | 8 | `trim` (5) |
| offset before trim, code 16 (mV), schematic | -24.6 to +15.4 | -9.8 (1 sample) | +39.5 (1 sample) | -20.4 to +8.9 | -17.0 to +6.2 | `trim` (5) |
| search error against the optimum at the corner (codes), schematic | 0 to 1 | 0 (1 sample) | 6 (1 sample) | 0 to 5 | 0 to 3 | `trim` (5) |

(1) From `signoff sim signoff/necstep.toml tracking_bias` at each corner on commit 7566c9b, whose bias has not changed since; the sign-off runs only benches that a row reads.
(2) Not measured: at ss_hot and ss_cold the outer transitions lay outside the staircase's windows (±12 mV around ±52.5 mV), so the LSB there is more than 20 % from 7.5 mV.
(3) No model: the fit of the block runs stopped, because one flop offset common to the fifteen flip-flops misplaced 51 of 300 decisions. On the schematic the model's INL was 1.11 LSB at ss_cold (sign-off of b448f1c).
(4) From `signoff sim` runs of `benches/model.py` on the schematic, outside CI: ss_hot and ff_cold on commit 85c4fce and tt, ss_cold and ff_hot on the working tree just before it. `make agreement` runs it now. With ±6 mV windows in three steps the figure resolves about 0.2 LSB; at ss_cold 12 of the 15 transistor transitions lay outside the bracketed part of the windows, which the bench counts as 0.8 LSB. It was not run on the extracted core.
(5) From the sign-off of commit 5619bcf, on the schematic before the core was drawn, the last that ran the trim bench; the bench has not changed since, except that every run now simulates its own procedure, and `make trim` runs it now. They stand for no corner of the extracted core. There the offset after trim fails at tt: fixed-seed mismatch samples carry offsets before trim beyond the trim's reach, and the search ends at code 0 or 31.
(6) Not run: the bench runs at 27 C and 1.2 V on the corner's process and passives, so a cold corner would repeat its hot one.

At tt every staircase code is exact with an LSB of 7.34 mV on the extracted core, as on the schematic, and at ff_cold the trimmed converter is exact too. At the ss corners the LSB grows beyond the trim's reach away from 27 C, and at ss_cold the chord gains of the first cut's amplifier fall to 2.4 to 3.3 (see `doc/failures.md`). At ss_cold the amplifier's latches keep their last decision through the reset phase, so the converter can read 15 on every conversion, depending on the state in which they start, and the gain there depends on the conversion before. Typical silicon also misses codes at the ends of the supply and temperature ranges. Over ±25 ps the amplifier's greatest chord gain is 8.74 at ss_hot, inside the 9.6 of ta_gain_max. The converter draws 0.544 mW at tt and 100 MS/s with the logic at transistor level (0.410 mW macro, 0.133 mW logic).

The over-range and step benches read 2 wrong codes each at ff_cold on the extracted core, where the schematic read none before the core was drawn, and both rows were already open at the slow corners. The last flop decision comes 0.21 ns after the falling edge at ss_hot and 0.19 ns after it at ss_cold, and `flow/necstep_logic.sdc` still carries the -0.90 ns that the capture bench read at ss_hot in the sign-off of 2f38d68, before the offset trim was resized. These are kept in `doc/failures.md`.

The logic bench passed all 10 of its cases with no output bit unknown after reset. The flow routed the logic with no violation, and with the capture margins of the sign-off of 2f38d68 in its constraints it times at -0.884 ns of slack at the slow library and -0.890 ns at the fast one, on the path from the thermometer pins into their flip-flops. Both slack rows stay in `signoff/pending`. The four planted faults were caught: a wrong neighbour in the bubble vote (`logic`), the bias pins of the last TDC stage swapped on both lines (the model's INL at tt), one latch device of the drawn core given three fingers (LVS) and the t_off current source at half its width (`ta_core` at tt).

The trim bench gives figures on its mismatch samples wherever the offset stays in the corner run's ±16 mV window. The noise is an estimate from .noise of the delay pair and the first latch, not a transient figure, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Simulation cost

A conversion of the whole macro costs 8 to 14 CPU seconds in the sign-off of 7566c9b, with eight runs on eight cores, and the extracted core costs about the same as its schematic (529 CPU s for the staircase at tt in the sign-off against 515 s on the schematic in a `signoff sim` run on the same tree). The sign-off of 2f38d68 took 1.7 to 2.9 times as long for the same benches, on a machine of the same kind. The runs use trapezoidal integration, reltol 1e-4, a 50 ps step limit, KLU and trtol at 1, which ngspice forces where the `d_cosim` logic is present and the benches without it set themselves. Each looser setting that was tried (reltol 2e-4 and 5e-4, xtrtol 2, step limits of 100, 200 and 500 ps) either moved the procedure's codes or saved under 5 %, and a conversion's time goes with its device count, about a third in the fifteen strongarms (`doc/failures.md`).

Three benches run outside the sign-off, from `benches/sweeps.toml`: the trim bench (40 runs of about 19 CPU minutes, `make trim`), the model's agreement (about 30 CPU minutes a corner, `make agreement`) and the wide mode's `stretch` (about 26 CPU minutes, `make stretch`). The trim and agreement rows stay in `signoff/pending`, and the stretch rows, which gate nothing, are noted as not measured. The stretch bench left because the sign-off starts its runs in the order of the rows, and the stretch rows come last: in the `.ci/run` of 186828b it started 28 minutes in, ran alone for its last 15 minutes, and the spec check took 51 minutes. `transfer` stays a make target too, and `make nominal-params` runs the block runs at tt from the same file. The runs of the `signoff run` in a clean clone of commit 1745b0b took, from `cpu_s` of the command benches (CPU time of their ngspice runs) and from ngspice's own time for the decks:

| Bench | Runs | Conversions a run | Each (s) | Total (s) |
|---|---|---|---|---|
| `staircase` | 5 | procedure 31 and 2 warm-ups, then 2 warm-ups, 2 at the first level, 16 levels and two bisections of 5 steps | 549 to 648 | 2,954 |
| `linearity` | 5 | block runs 21 without the logic, then the model in Icarus | 205 to 241 (4 runs; the one whose fit stopped not counted) | 896 |
| `ta` | 5 | 14 without the logic | 104 to 135 | 596 |
| `trim_span` | 3 | 20 without the logic, trim pins through kit buffers | 201 to 203 | 605 |
| `overrange` | 5 | 10 | 81 to 111 | 487 |
| `step` | 5 | 9 | 85 to 101 | 470 |
| `power` | 1 | 13, logic at transistor level | 328 | 328 |
| `capture` | 5 | 9 without the logic | 49 to 57 (wall) | 265 |
| `flow` | 1 | OpenROAD flow and OpenSTA | 78 | 78 |
| `startup`, `stability`, `noise`, `logic` | 16 | | under 10 (wall) | about 60 |
| `ta_core` (`necstep_core.toml`) | 5 | 18 without the logic, core, bias, clock generator and TDC | 151 to 173 | 800 |
| sum | 56 | | | about 7,500 |

The converter's faults (the logic bench, and `linearity` at tt under the circuit fault) and the core's (LVS, and `ta_core` at tt under the circuit fault) took 201 and 143 seconds of wall time, and the core's DRC 6 seconds. The whole sum lies under the 12,000 CPU seconds that a 2-core machine allows within CI's limit. The spec check of `signoff/necstep.toml` took 16 minutes. The longest runs are the five staircases, 9 to 11 minutes each.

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
| K at LSB code 8 (ps/mV) | 0.906 | 0.703 | 0.858 | 0.894 | 0.941 | `ta` |

Nothing in the bias failed at a crossing: every step of the LSB trim stays monotonic, every loop keeps more than 45 degrees and every current settles well within 5 us. The first cut's amplifier misses the 6.4 of ta_gain_min at ff, 1.32 V, -40 C with wcs passives (5.86), as it does at ff_cold, and the case is kept in `doc/failures.md`; it ran at every other crossing.

## Getting started

The project needs the tools of this machine's `chip` image: ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Verilator 5, Yosys with `read_slang`, OpenROAD and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic and Netgen (which `signoff` runs for LVS and extraction), Python 3 with pytest and matplotlib (for the datasheet's plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off, and `signoff/pending` lists every row that is not met yet.

| Command | What it does |
|---|---|
| `make staircase` | builds the logic and the tester, and runs the procedure and the 16-level staircase at tt (the main job) |
| `make test` | builds everything and runs the project's own tests (the command that `.ci/run` calls) |
| `make layout` | draws the core into `build/gds/core.gds` (also part of `make all`) |
| `make layout-plot` | writes `doc/core_layout.png` from the drawn core |
| `make signoff` | runs `signoff run` whole on `signoff/necstep.toml` and `signoff/necstep_core.toml` |
| `make transfer` | bisects the outer transitions trimmed and at LSB code 8 at every corner, outside CI, into `build/transfer/` |
| `make trim` | runs the trim bench on its 8 mismatch samples at every corner, outside CI, into `build/trim/` |
| `make agreement` | runs the model against the transistors at every corner, outside CI, into `build/agreement/` |
| `make nominal-params` | rewrites `model/nominal.params` from the block runs at tt, into `build/blocks/` first |
| `make stretch` | runs the procedure and the 16-level staircase in the wide mode at tt, outside CI, into `build/stretch/` |
| `make crossed` | runs the block benches at the crossed corners, outside CI, into `build/crossed/` |
| `python3 doc/datasheet.py VALUES_CSV RUN_NAME` | rewrites the characteristics tables and plots of `doc/datasheet.md` from a sign-off's `spec/values.csv`, with a trim run's values and name as optional third and fourth arguments |

`bash .ci/run` installs what is missing, builds from source, runs the tests and every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top `necstep.spice` |
| `rtl/` | `necstep_logic.sv` and its parts, and the `d_cosim` wrapper |
| `model/` | the real-number model, the model with the logic behind it, and the tt parameter set |
| `benches/` | ngspice decks, the command benches (`converter.py` with `staircase`, `stretch`, `transfer` and `trim`, `model.py`, `linearity.py`, `logic.py`), the model's block runs, the figure scripts, and the tester in `benches/tester/` |
| `flow/` | the synthesis script for the power bench, the converter to a SPICE netlist in the kit's pin order, and the OpenROAD flow with its constraints |
| `layout/` | the core's layout script and the script of its picture |
| `signoff/` | `necstep.toml` (the converter) and `necstep_core.toml` (the drawn core alone), the copied limits and `pending` |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its script and plots, `design_review.rst` and `failures.md` |
