# Necstep datasheet

Necstep is a 4-bit, 100 MS/s time-domain flash digitizer for IHP SG13G2. It is a hard macro that watches analog nodes and supply droop inside a microcontroller, and converts a differential input of ±60 mV around a common mode of 0.7 V with an LSB of 7.5 mV. The input sets the currents of a pair of current-starved delay lines, so a clock edge leaves the pair as an edge skew. An SR-latch time amplifier with a built-in offset delay stretches the skew by 8, and a 15-stage inverter-chain TDC with sense-amplifier flip-flops counts it in units of one stage delay. The logic turns the thermometer into a binary code and holds the successive-approximation search of the offset trim.

Two trims are set once per part by the tester at 27 C and 1.2 V and stored on the chip. The offset trim is a 5-bit binary-weighted switched MOS load on one delay line, sized so that its bits move the input-referred offset by 1.52, 3.04, 5.98, 11.77 and 24.07 mV on fast silicon, where they weigh least, and by 1.74, 3.48, 6.91, 13.72 and 28.91 mV at typical. From code 0 to code 31 it spans 46.8 mV on fast, 55.3 mV on typical and 61.8 mV on slow silicon (`trim_span`, extracted core, 27 C and 1.2 V, sign-off of 1745b0b). The LSB trim is a 4-bit trim of the lines' bias current I_R, 1.5 % a code from -12 % at code 0 to +10.5 % at code 15 (`tracking_bias`, schematic, run during the bias design). A real-number SystemVerilog model of the channel (`model/necstep_model.sv`, with the logic in `model/necstep_channel.sv`) is provided for the chip's simulations in Icarus Verilog and Verilator.

Every figure in this datasheet comes from simulation, in ngspice with the kit's models for the circuits and in Icarus Verilog for the logic and the real-number model, or from the OpenROAD flow of the logic. Each one names the run that made it and says whether it comes from the schematic, an extracted layout or the model.

## Block diagram

```
 vin_p, vin_n ───┐
                 ├─ cal_mux ─ delay_pair ─ time_amp ─ tdc ── q1..q15 ──┐
 vcal_p, vcal_n ─┘    │           │  t4..t0    │ ovp, ovn              ├─ necstep_logic ── code[3:0]
                     cal          │            └───────────────────────┘       │
 clk ── clkgen (start edge, reset phase, timeout) ── core, tdc                  └── trim[4:0] ── t4..t0
 en, wide, l3..l0 ── bias (I_R with the LSB trim, I_M, I_G) ── every analog block
```

| Block | Function |
|---|---|
| `bias` | Three currents on rppd resistors, each with its own start-up path: I_R for the delay lines (4-bit LSB trim on pins `l3` to `l0`, raised by 1.19 with `wide` high), I_M for the offset delay, the TDC and the timeout, and a constant-gm current I_G for the latches. `en` low turns all of them off. |
| `cal_mux` | Transmission gates that pass `vin_p`/`vin_n`, or with `cal` high `vcal_p`/`vcal_n`, to the delay pair. |
| `delay_pair` | Signal line P and reference line N, starved by a resistor-degenerated input pair. Line P carries the 5-bit offset trim load and line N a fixed copy of it at code 16. |
| `time_amp` | Two SR latches with the built-in offset delay, and the over-range flags `ovp` and `ovn`. |
| `tdc` | 15 starved stages and 15 strongarm sense amplifiers with a small inverter on each output. The stop edge reaches every flip-flop through a balanced tree. |
| `clkgen` | Clock buffer, start edge, reset phase and the timeout that clocks the flip-flops when the amplifier gives no stop edge. |
| `necstep_logic` | Thermometer and flag registers, bubble suppression by a vote of three neighbours, over-range forcing to 15 or 0, the output register and the offset search `trim_search`. |

The delay pair and the time amplifier form the `core`, which is drawn as one leaf with common-centroid lines and mirrored latches (`layout/core.py`). Every figure of a converter row comes from the core's extracted layout (capacitance only) with the other blocks as schematics. The analog top is `cells/necstep.spice` and the logic is `rtl/necstep_logic.sv`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | One supply for the analog blocks and the logic |
| `vin_p`, `vin_n` | analog input | Monitored input, converted while `cal` is low |
| `vcal_p`, `vcal_n` | analog input | Tester levels, converted while `cal` is high |
| `clk` | input | Conversion clock, 100 MHz, 50 % duty |
| `en` | input | Enables the bias when high |
| `rst_n` | input | Asynchronous reset of the logic, active low |
| `cal` | input | Selects `vcal_p`/`vcal_n` when high, static during conversion |
| `wide` | input | Wide mode when high: a 10 mV LSB over ±80 mV with the same trim codes, static |
| `l3` to `l0` (`lsb_trim[3:0]`) | input | LSB trim code, static, from the chip's trim register. A higher code gives a larger LSB. |
| `trim_start` | input | Starts the offset search. It is taken on a falling edge of `clk` at which it is high after being low. |
| `trim_load` | input | Loads `trim_value[4:0]` into the offset trim on a falling edge of `clk` |
| `trim_value[4:0]` | input | Stored offset trim code |
| `code[3:0]` | output | Output code, registered on the rising edge of `clk` |
| `trim[4:0]` | output | Offset trim code in use |
| `trim_done` | output | High from the end of an offset search until the next search or load |

Inside the macro the logic and the analog top are connected as follows.

| Analog top (`necstep`) | Logic (`necstep_logic`) | Function |
|---|---|---|
| `q1` to `q15` | `therm[1]` to `therm[15]` | Thermometer from the TDC flip-flops, valid while `clk` is high |
| `ovp`, `ovn` | `over_pos`, `over_neg` | Over-range flags of the time amplifier |
| `t4` to `t0` | `trim[4]` to `trim[0]` | Offset trim code, line P's switched load |


## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Junction temperature | -40 to 105 C |
| Input range | ±60 mV differential |
| Input common mode | 0.7 V |
| Clock | 100 MHz, 50 % duty |
| Trim conditions | 27 C, 1.2 V, `cal` high |

The characteristics are given at five corners.

| Corner | MOS | Supply (V) | Temperature (C) | Resistors, capacitors and HBT |
|---|---|---|---|---|
| tt | typical | 1.2 | 27 | typical |
| ss_hot | slow | 1.08 | 105 | wcs |
| ss_cold | slow | 1.08 | -40 | wcs |
| ff_hot | fast | 1.32 | 105 | bcs |
| ff_cold | fast | 1.32 | -40 | bcs |

The testbenches drive each input through 1 kOhm and the clock through a kit inverter (`sg13g2_inv_1`), load every thermometer and flag pin with 4 fF, and simulate the schematics with junction areas and estimated wire loads.

## Characteristics

Every conversion testbench first runs the tester procedure at 27 C and 1.2 V on the corner's process and then converts at the corner with the two codes found, so the figures are those of a trimmed part. The input-referred noise is an estimate from .noise of the delay pair and the latch, because ngspice has no periodic noise analysis and its devices are silent in transient. The trim rows run on 8 fixed-seed mismatch samples at each corner, in a run outside the sign-off (`make trim`).

<!-- generated by doc/datasheet.py: begin -->

The tables below were written by `doc/datasheet.py` from the values of the sign-off of 1745b0b. In the Source column, schematic means that at least one analog block was simulated from its SPICE netlist with estimated wire loads (the drawn core runs from its extraction in every bench that holds it, beside the other blocks' netlists), extracted means that every block came from its extracted layout, and configured means that the run holds no analog block (the logic's RTL around the model, or its routed netlist). A model row gives the real-number model, whose parameters come from block runs on the netlist named. A row with samples gives the least and the greatest sample. A figure that the values do not hold reads not run, and a corner at which the specification sets no figure reads not specified. Stretch rows gate nothing.

### Conversion after the tester procedure

From the sign-off of 1745b0b.

| Characteristic | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| Staircase codes not exact, 16 levels at code centres, 100 MS/s | codes | at most 0 | 0 | not specified | not specified | not specified | not specified | schematic |
| Staircase steps where the code falls | steps | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| Codes never produced on the staircase | codes | at most 0 | 0 | 6 | 8 | 2 | 0 | schematic |
| Largest code error on the staircase | LSB | at most 1 | 0 | 3 | 4 | 1 | 0 | schematic |
| LSB by end-point fit | mV | 6.375 to 8.625 | not run | not run | not run | not run | not run | not run |
| Wrong codes after steps to +0.5 V and -0.5 V and back | codes | at most 0 | 0 | 1 | 4 | 0 | 2 | schematic |
| Wrong codes after full-scale steps out of over-range | codes | at most 0 | 0 | 0 | 3 | 0 | 2 | schematic |

### Time amplifier

From the sign-off of 1745b0b.

| Characteristic | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| Least chord gain over a ±25 ps input | s/s | at least 6.4 | 7.598 | 8.633 | 2.433 | 7.126 | 6.114 | schematic |
| Greatest chord gain over a ±25 ps input | s/s | at most 9.6 | 7.65 | 8.739 | 3.287 | 7.247 | 6.184 | schematic |

### Offset trim at 27 C and 1.2 V on the process of the corner

From the sign-off of 1745b0b.

| Characteristic | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| Move of the 7/8 transition from trim code 0 to code 31 | mV | at least 46 | 55.35 | 61.77 | not specified | 46.83 | not specified | schematic |
| Least margin of a trim bit over all lower bits together | mV | at least 0 | 1.435 | 1.819 | not specified | 1.131 | not specified | schematic |
| Move by trim bit 0 alone | mV | printed | 1.742 | 1.819 | not specified | 1.519 | not specified | schematic |
| Move by trim bit 1 alone | mV | printed | 3.483 | 3.779 | not specified | 3.041 | not specified | schematic |
| Move by trim bit 2 alone | mV | printed | 6.906 | 7.566 | not specified | 5.976 | not specified | schematic |
| Move by trim bit 3 alone | mV | printed | 13.72 | 15.2 | not specified | 11.77 | not specified | schematic |
| Move by trim bit 4 alone | mV | printed | 28.91 | 32.91 | not specified | 24.07 | not specified | schematic |

### Offset trim on mismatch samples

From the sign-off of 1745b0b.

| Characteristic | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| Input offset after the tester procedure | mV | -3 to 3 | not run | not run | not run | not run | not run | not run |
| Offset code found against the optimum at the corner | codes | at most 1 | not run | not run | not run | not run | not run | not run |
| Input offset at offset code 16 | mV | printed | not run | not run | not run | not run | not run | not run |

No trim run was given to `doc/datasheet.py`, so these rows hold only what the sign-off of 1745b0b recorded, and `doc/trim_offsets.png` was not made. The trim bench runs outside the sign-off (`make trim`, 8 mismatch samples at each corner).

### Noise and linearity

From the sign-off of 1745b0b.

| Characteristic | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| Input-referred noise, estimate from .noise of the delay pair and latch | uV | printed | 1785 | 2518 | 2107 | 1602 | 1407 | schematic |
| Static INL after the tester procedure, end-point fit | LSB | at most 0.75 | not run | not run | not run | not run | not run | not run |
| Model against transistors, worst of 15 transitions | LSB | at most 0.5 | not run | not run | not run | not run | not run | not run |

### Bias

From the sign-off of 1745b0b.

| Characteristic | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| Bias settled within 2 % after the supply ramp | us | at most 5 | 0.0575 | 0.4725 | 0.4325 | 0.1575 | 0.0275 | schematic |
| Least phase margin of the bias loops | deg | at least 45 | 68.54 | 78.04 | 71.87 | 66.68 | 54.11 | schematic |

### Capture of the thermometer

From the sign-off of 1745b0b.

| Characteristic | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|
| Last flop decision or flag to the falling edge that takes it | ns | at least 0 (stretch) | 0.9928 | -0.2092 | -0.1914 | 1.805 | 1.866 | schematic |
| Falling edge to the first flop output or flag cleared | ns | at least 0 (stretch) | 0.5372 | 0.8542 | 1.331 | 0.3801 | 0.3542 | schematic |

### Power and logic

From the sign-off of 1745b0b.

| Characteristic | Value | Unit | Limit | Where | Source |
|---|---|---|---|---|---|
| Supply power at 100 MS/s, logic at transistor level | 0.5436 | mW | at most 0.7 | tt | schematic |
| Failed cases of the logic bench around the model | 0 | cases | at most 0 | tt | configured |
| Output bits unknown after reset, in Icarus | 0 | bits | at most 0 | tt | configured |
| Routing violations after the OpenROAD flow | 0 | violations | at most 0 | tt | configured |
| Worst slack, slow library, 5 % derate | -0.8843 | ns | at least 0 | tt | configured |
| Worst slack, fast library, 5 % derate | -0.8901 | ns | at least 0 | tt | configured |
| Static INL at tt, the row that the planted circuit fault reruns | 0.07322 | LSB | at most 0.75 | tt | model on schematic block runs |

### Wide mode

From the sign-off of 1745b0b.

| Characteristic | Value | Unit | Limit | Where | Source |
|---|---|---|---|---|---|
| Codes never produced with a 10 mV LSB over ±80 mV | not run | codes | at most 0 (stretch) | tt | not run |
| Steps where the code falls with a 10 mV LSB over ±80 mV | not run | steps | at most 0 (stretch) | tt | not run |

### Plots

![LSB by end-point fit over the corners, sign-off of 1745b0b](lsb_corners.png)

![Time-amplifier chord gains over the corners, sign-off of 1745b0b](ta_gain_corners.png)

![Staircase at tt, sign-off of 1745b0b](transfer_tt.png)

<!-- generated by doc/datasheet.py: end -->

The tables and plots above are regenerated from a sign-off's values by `python3 doc/datasheet.py VALUES_CSV RUN_NAME`, with a trim run's values and name as optional third and fourth arguments.

## Rows not met

The rows below are not met in this release, and each stands in `signoff/pending` with its record. Figures name their run. Unless a row says otherwise they come from the sign-off of 1745b0b, on the drawn core's extraction beside the other blocks' schematics.

| Row | Limit | Figures | Run |
|---|---|---|---|
| No missing code | none missing | 6 missing at ss_hot, 8 at ss_cold and 2 at ff_hot. At ss_cold the converter can read 15 on every conversion, depending on the state in which the amplifier's latches start. Typical silicon also misses codes at the ends of the supply and temperature ranges. | sign-off of 1745b0b |
| Code error | at most 1 LSB | 3 LSB at ss_hot and 4 LSB at ss_cold. At ss_cold the converter can read 15 on every conversion, depending on the state in which the amplifier's latches start. Typical silicon also misses codes at the ends of the supply and temperature ranges. | sign-off of 1745b0b |
| LSB | 6.375 to 8.625 mV | No value recorded by the sign-off. The staircase's own logs give 7.34 mV at tt, 6.27 mV at ff_hot and 7.07 mV at ff_cold. At ss_hot and ss_cold an outer transition lay outside the ±12 mV window of its bisection, so the LSB there is more than 20 % from 7.5 mV. | sign-off of 1745b0b, `staircase` logs |
| Least time-amplifier gain | at least 6.4 | 2.43 at ss_cold and 6.11 at ff_cold. At ss_cold the latches keep their last decision through the reset phase, so the gain there depends on the conversion before. | sign-off of 1745b0b |
| Time amplifier of the drawn core alone | within 20 % of 8 | 69.3 % at ss_cold and 24.2 % at ff_cold (5.4 % at tt, 9.0 % at ss_hot, 11.4 % at ff_hot) | sign-off of 1745b0b, `signoff/necstep_core.toml` |
| Offset after trim | -3 to 3 mV | Fails at tt on the extracted core: fixed-seed mismatch samples there carry offsets before trim beyond the trim's reach, and the search ends at code 0 or 31. Within the trim's reach, a part at tt whose offset at code 16 lies a little above the 0.75 mV half step is left at code 15, more than 3 mV below zero, because bit 4 outweighs bits 0 to 3 together by more than two steps. On the schematic, before the core was drawn: -1.25 to +0.75 mV at tt and -2.75 to +0.25 mV at ff_cold (8 of 8 samples each), -3.75 to +6.25 mV at ff_hot (6 of 8 within the limit), -7.25 to +11.75 mV on the 5 samples measured at ss_hot (1 within), +13.25 mV on the one sample measured at ss_cold | extracted core: fails at tt, in words; schematic: sign-off of 5619bcf, the last that ran the trim bench |
| Trim search | at most 1 code from the optimum | On the extracted core at tt the search runs to code 0 or 31 on samples whose offset lies beyond the trim's reach. On the schematic, before the core was drawn: 0 to 1 at tt, 0 to 5 at ff_hot, 0 to 3 at ff_cold, 0 on the one sample measured at ss_hot and 6 on the one at ss_cold | schematic: sign-off of 5619bcf |
| Model agreement | at most 0.5 LSB | 0.10 LSB at tt, ff_hot and ff_cold, 0.30 LSB at ss_hot. At ss_cold 12 of the 15 transistor transitions lay outside the ±6 mV windows around the model's, which the testbench counts as 0.8 LSB. | `benches/model.py` outside CI, schematic (ss_hot and ff_cold on commit 85c4fce, the other corners on the working tree just before it) |
| Static INL, model | at most 0.75 LSB | 0.07 LSB at tt, ss_hot and ff_hot and 0.12 LSB at ff_cold. At ss_cold no model was made, because one flop offset common to the fifteen flip-flops misplaced 51 of 300 decisions of the block runs. | sign-off of 1745b0b, model on block runs of the extracted core |
| Logic slack, slow and fast library | at least 0 | -0.884 ns and -0.890 ns, on the path from the thermometer pins into their flip-flops, with the capture margins of the sign-off of 2f38d68 in the constraints | sign-off of 1745b0b |
| Over-range recovery | no wrong code | 1 wrong code at ss_hot, 4 at ss_cold and 2 at ff_cold | sign-off of 1745b0b |
| Step recovery | no wrong code | 3 wrong codes at ss_cold and 2 at ff_cold | sign-off of 1745b0b |
| Capture setup margin (stretch) | at least 0 | -0.21 ns at ss_hot and -0.19 ns at ss_cold | sign-off of 1745b0b |

At ss_hot and ss_cold the LSB grows far beyond the reach of the LSB trim. The delay pair's gain does not follow the TDC stage, which is mostly plain gate delay, and at ss_cold the amplifier's chord gains fall to 2.4 to 3.3, so codes go missing there. The trim bench last ran in the sign-off of 5619bcf, on the schematic, because the trim bench takes about 45,000 CPU seconds, more than the sign-off's time allows, and the same holds for the model's agreement. The slack rows follow from the capture of the thermometer on the falling edge, which the flow's constraints carry as an input delay that no repair inside the logic can shorten. `doc/failures.md` gives the causes in full.

The wide mode's rows are stretch rows, and its bench runs outside the sign-off (`make stretch`). At tt it found no missing code and no step where the code falls, both on the schematic (LSB 10.0 mV, timeout 1.65 ns after the stop at +80 mV, `signoff sim` while the mode was built) and on the extracted core (sign-off of 186828b, which still ran it).

## Drawn core

The delay pair and the time amplifier are drawn as one leaf of 4,904 um2 with the kit's PCells (`layout/core.py`). It passes the kit's DRC with no marker and LVS with 127 devices and 21 ports matched (sign-off of 1745b0b). The right half of every row mirrors the left, the tail units and the input pair are placed ABBA|BAAB, and the trim load of line P and its copy on line N form one array with a shorted dummy at each end.

![The drawn core](core_layout.png)

## Timing

One conversion takes one period of `clk`. The falling edge resets every analog block, so each conversion starts from reset, except at ss_cold, where the amplifier's latches keep their last decision through the reset phase.

| Event | Edge of `clk` |
|---|---|
| The start edge enters both delay lines, and the input sets their skew. | rising edge n |
| The amplifier resolves, and its stop edge or the timeout clocks the TDC flip-flops. | while `clk` is high |
| The logic registers the thermometer and the over-range flags, and the reset phase of the analog blocks starts. | falling edge after n |
| `code[3:0]` is registered and stays valid for one period. | rising edge n + 1 |

The latency is one clock period. The code of the conversion launched at rising edge n is valid from rising edge n + 1 to rising edge n + 2. The input should be settled at the rising edge that launches its conversion. The tester changes its levels on the falling edge, half a period ahead.

The thermometer is an analog-to-logic path. Its setup margin is the time from the last flip-flop decision or flag to the falling edge that takes it, and its hold margin the time from that falling edge to the first output cleared by the reset. Both are listed under Capture of the thermometer above.

The offset trim code changes only on falling edges of `clk`, so it is settled for the whole reset phase before the next conversion. A code on `trim_value[4:0]` is taken on the falling edge at which `trim_load` is high. An offset search takes two cycles a bit, one to convert and one to register the code, and `trim_done` rises on the tenth falling edge after the one that takes `trim_start`. `lsb_trim[3:0]` is static. A change of its code settles to 0.2 % within 8 to 12 ns at every corner (`tracking_bias`, schematic, run during the bias design), and within 8.1 to 11.9 ns at the crossed corners (`make crossed`, schematic).

## Power-up

1. Apply the supply with `en` high. The bias currents start through their own start-up paths and settle as given by the bias start-up row above, which is counted from the end of supply ramps of 1 us and 100 us with `en` tied to `vdd`.
2. Hold `rst_n` low and release it before the first rising edge of `clk`. The reset sets `code` to 0, `trim` to 16 and `trim_done` low. The testbenches release `rst_n` 8 ns before the first rising edge.
3. Set `lsb_trim[3:0]` to the stored LSB code, and load the stored offset code by `trim_value[4:0]` with `trim_load` high at one falling edge.
4. Discard the first two conversions, as the conversion testbenches do. No figure in this datasheet was taken from them.

`en` low turns every bias current off. No conversion was simulated with `en` low.

## Tester procedure

The procedure runs once per part, at 27 C and 1.2 V, with `cal` high and the tester's DC levels on `vcal_p` and `vcal_n`. It sets the offset code `t4` to `t0` in the logic and the LSB code `l3` to `l0` from the tester. Levels are differential, and the tester changes them on falling edges of `clk`.

1. Start with `lsb_trim` at 8, and convert twice at 0 mV.
2. Offset search. Hold `vcal_p` 0.75 mV above `vcal_n`, half the specified trim step of 1.5 mV (bit 0 of the drawn core weighs 1.52 mV on fast and 1.74 mV on typical silicon, see the opening), and assert `trim_start`. The logic starts from code 16 and decides bits 4 to 0 in turn. It keeps a bit when the code registered for its trial is 8 or more, which keeps the highest code whose 7/8 transition lies below the input, so the half step centres the residue on zero, except between codes 15 and 16 (see Rows not met). Repeat the search nine times and load the median code through `trim_load`.
3. LSB search, bit 3 first. Set the bits found so far and the bit under test. Convert +52.5 mV and -52.5 mV, the outer transitions of an ideal converter, eight times each, alternating. Keep the bit when the code at +52.5 mV less the code at -52.5 mV is 14 or more on average, and clear it otherwise, because the LSB then came out too large. Reading both ends cancels the offset to first order.
4. Offset search again at the final LSB code, as in step 2, with nine searches and the median loaded. The LSB code moves a nulled offset by about one trim step, so the search must be repeated.
5. Store `trim[4:0]` and the LSB code. Both are loaded at every power-up.

The conversion testbenches on transistors run the same steps without noise and with single decisions: one offset search, one read of each end, and in step 4 a refinement in place of a second search. For that refinement the tester loads the codes on either side of the first result and the result itself, converts each once at the same level, and takes the first code minus two plus the number of codes that read 8 or more. While all three or none read 8 or more it moves the three codes on by two and repeats. In every staircase run of the sign-off of 1745b0b this procedure took 31 cycles of `clk`, its two first conversions included, and found these codes (extracted core).

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Offset code | 16 | 16 | 16 | 16 | 16 |
| LSB code | 10 | 8 | 8 | 12 | 12 |

The procedure runs at 27 C and 1.2 V in each case, so ss_hot and ss_cold find the same codes, as do ff_hot and ff_cold.

Noise can reverse a single decision, and a search that makes one decision a bit can then miss by two codes. The `linearity` testbench therefore runs the procedure on 100 model parts in the corner's input-referred noise, once with single searches and eight reads of each end, and once with the median of nine searches (`benches/tester/median_tester.sv`). The parts are drawn with a fixed seed, with offsets uniform from -24.6 to +15.4 mV and an LSB uniform from 0.88 to 1.12 times the model's. They are made-up parts, and no limit applies to them. In that testbench the procedure runs at the corner's own temperature and supply.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Noise in the model (mV rms) | 1.79 | 2.52 | no model | 1.60 | 1.41 |
| Parts more than one offset code from the optimum, single search, of 100 | 0 | 7 | no model | 3 | 3 |
| The same, median of nine searches, of 100 | 0 | 0 | no model | 0 | 0 |

These figures come from the `linearity` logs of the sign-off of 1745b0b, from the model with its parameters taken from block runs on the extracted core. At ss_cold the fit of those block runs stopped, so no model was made there (see Rows not met).
