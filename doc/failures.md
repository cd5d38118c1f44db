# Design failures

Each entry gives what failed, its cause and the fix. Figures are from the schematic at tt unless a corner is named.

## TDC stage delay above the planned range

One tapped starved stage with its flip-flop load and 2 fF of wire measured 46 ps, and 49 ps in the finished chain, against the 24 to 35 ps of the plan. An unstarved inverter at a fan-out of one already takes 26 to 27 ps in this kit, and the stage delay was found to be mostly ordinary gate delay: 20 % more bias current shortened it by only 3 %.

Fix: t_inv = 49 ps was accepted and the rest of the chain was scaled to it, with K = t_inv / 60 mV = 0.817 ps/mV and the full-scale skew at the amplifier input at ±49 ps. The weak dependence on I_M means that t_inv does not follow C R across corners (74 ps at ss_cold, 38 ps at ff_hot in the block run), which stays open for the corner work.

## Odd and even TDC thresholds apart

The first chain compared each tap with its own complement. Rising and falling taps crossed their complements at different voltages, so the thresholds of the even flip-flops sat about 30 ps (0.6 t_inv) earlier than those of the odd ones. The first whole-converter staircase showed it as missing codes 1, 7, 11 and 13.

Fix: see the current `tdc` cell. The rising and falling stage delays were equalised and the comparison made symmetric.

## Expansive time-amplifier transfer

The first amplifier had chord gains of 6.6 to 6.8 between 5 and 25 ps and 8.1 at 46 ps, because its offset delay was short against the full-scale skew. The end-point LSB came out at 7.99 mV, and the inner codes were wider than the outer ones.

Fix: T_off was lengthened towards 2.5 t_inv with tau scaled to keep the gain, so that the artanh bend stays small over ±49 ps.

## Amplifier characterised on the first conversion only

The amplifier was first sized in runs that held a single conversion started from the DC operating point, where its chord gain was 8.0. In the converter, with a conversion every 10 ns, the same cells gave 6.0, and K fell from 0.816 to 0.754 ps/mV. The latch nodes do not return to their operating-point state within the reset phase, so the first conversion is not representative.

Fix: every block figure is now taken from repeated conversions in the converter's own benches, and the amplifier was resized there.

## Amplifier remembered the last decision

With a +10 mV input the amplifier's output skew was 97 ps after a conversion at +50 mV and 47 ps after one at -50 mV, while the skew at its input stayed at 8.4 ps. The two latch nodes were equalised by the input edges only, and their common mode kept about 1 mV of the previous decision, which the detectors turn into tens of picoseconds. Shorting the two nodes in reset left a 28 ps difference.

Fix: in reset both nodes of each latch are tied to a replica of the latch's own common mode (one latch PMOS on half a constant-gm unit). The output for +10 mV then stayed within 1.7 ps over the same sequence, and the load capacitors were reduced from 84 fF to 41 fF to bring the gain back to 8.

## Trim bits below 1 um did not weigh in

The trim search at tt landed on code 16 with offsets at codes 16 and 17 equal within 0.25 mV. Offsets measured at single-bit codes in the converter gave bit weights of 0, 2.5, 4.7, 12.5 and 24.7 mV for bits 0 to 4 against 1.5, 3, 6, 12 and 24 mV. The trim devices are MOS capacitors on a fast edge, and the narrow ones (0.3 um) switched no visible load at all. The first sizes had been checked with single conversions from the operating point only.

Fix: bits 0 to 2 were resized from their measured steps (bit 0 at 0.6 um by 0.13 um, bit 1 at 0.26 um length, bit 2 at 0.27 um), and the same devices were placed in line N's fixed copy. The weights depend steeply on the device length (bit 1 went from 2.5 to 4.7 mV between 0.25 and 0.30 um), so the step has to be followed over the corners. Bit 0 is still not fixed: on the nominal circuit at tt the search lands on code 16 and codes 16 and 17 give the same offset (-0.25 mV) within the 0.5 mV resolution of that run, while a 0.6 um by 0.16 um bit 0 had moved the offset by 2.5 mV between codes 0 and 1. Its weight seems to depend on which other bits load the buffer.

## Timeout too late at the slow corners

With the timeout ramp sized for 4.0 ns at tt, the timeout rose at 5.09 ns at ss_hot and never fired at ss_cold before the reset phase cleared the ramp, because the ramp delay follows C R, which spreads by -20 to +35 % over the corners.

Fix: the ramp capacitor was reduced to 3.27 um x 3.27 um, giving 3.6 ns at tt and 4.9 ns at ss_cold. The TDC's own delay from timeout to flip-flop clock still has to fit before the reset at ss_cold.

## Bias current follows a slow supply ramp

With a 100 us supply ramp the bias currents came within 2 % of their final values only 6.3 to 8.3 us after the supply reached 90 %, against the start-up limit of 5 us. The reference itself starts in 0.1 to 0.16 us. I_M = V_M / R follows V_M, which follows the supply, so the current keeps rising until the ramp ends 10 us after the 90 % point.

Fix: none yet. A reference that does not follow the supply for the starved stages would cure this and the supply dependence of the LSB together.

## Trim bench stopped on most mismatch samples

In the first sign-off run only three of the eight tt samples gave trim figures. The bench measures the offset at the corner in windows of ±8 mV centred on what the search's conditions predict. Where bit 0 was dead the predicted step was zero, so the code-16 window missed, and at ss_hot and ss_cold the offset moved by more than 8 mV from 27 C because K and A move that far. Such a sample stops, and its rows count as not measured.

Fix: none yet. The windows should follow the measured bit weights and the corner's own K once those track.

## Codes stuck at 15 after over-range at ss_cold

In the first sign-off run the over-range and step benches gave two wrong codes each at ss_cold and none at the other corners: after a step to +0.5 V or -0.5 V, the centre of code 8 read 15 in the conversions that followed, while it read 8 before the step.

Fix: none yet, the cause has not been analysed. The timeout rises about 0.1 ns before the reset phase at ss_cold, which is the first suspect.

## Simulation cost of one conversion

The first whole-converter staircase took 398 s for 19 conversions at tt (about 20 s each) with gear integration and a 10 ps step limit. Relaxing reltol to 1e-3 was tried and rejected: it moved the amplifier's output skew from 99 ps to 54 ps.

Fix: trapezoidal integration with a 50 ps step limit and KLU, which moved the amplifier output skews by at most 1.7 ps (0.035 t_inv) against gear with a 10 ps limit and cut the time by about 40 %. The TDC and the amplifier were then reduced in device count.

A later split on a short staircase at tt (8.6 conversions, gear integration, xtrtol 7, a 200 ps step limit) took 114 CPU seconds for the whole macro, 76 s with the flops' NAND latches taken out and 56 s with the fifteen flops taken out. The flops carry half of the time and their stacked latches a third, more than their share of devices, while the PSP model's evaluation takes about three quarters of all the time. A TDC with fewer flop devices and no stacked latch nodes is where the budget must come from.

## Co-simulation cannot be reset or shared

A second `tran` after `reset` hung in the Icarus co-simulation, and a second Icarus `d_cosim` in the same run refused to start ("This VVP simulation has already run and can not be reused").

Fix: each search runs as a bisection inside one transient, with the tester model compiled into the same Icarus simulation as the logic (now `benches/tester/tester_cosim.sv`). Separate searches run as separate ngspice runs.

## Plus-arguments read as parameters

ngspice evaluated `"+name0=first_mv"` in a `sim_args` list as a parameter expression and stopped on the undefined name. Plus-arguments that carry names are written without the equals sign (`+name0_first_mv`).

## LSB trim ratios set by device width

The first LSB trim scaled I_R with PMOS outputs of binary widths, and the steps came out uneven. In the kit's model the PMOS current per micrometre of width falls from 0.35 to 0.24 uA/um between 0.3 um and 17.6 um at the same gate voltage.

Fix: every ratio in the I_R output is a count of one 1 um by 2 um finger.

## LSB trim settled too slowly

Trim fingers that were switched off into vss moved their drains by 0.4 V, which kicked the reference's gate node through the gate-drain capacitance, so a large code change took 63 to 79 ns to settle against the 20 ns the tester allows. NMOS steering switches then failed at ss_cold, where their gate-source voltage of about 0.6 V could not pass the top bit (a step of -3.8 %). A dump node biased from the reference's gate still swung 74 mV and left a 0.2 % tail over 80 ns, and the output cascode's bias added a 22 ns tail at ff_hot.

Fix: each finger is steered by PMOS switches between vbn_r and a dump node held near the vbn_r level from vbp_g, and the cascode bias carries 0.2 pF. A code change now settles within 8 to 12 ns at every corner.

## I_R followed the supply by 1 %

The output PMOS saw a varying source-drain voltage while the mirror diode's was fixed, so I_R moved by 1 % between 1.08 and 1.32 V. A narrower copy for vbp_r moved by a further 10 % against vbn_r over the corners.

Fix: the output is cascoded from a supply-referenced bias (0.48 % over the supply range at tt), and vbp_r is made by an identical copy of the vbn_r diode into a half-unit PMOS diode.

## Reference amplifier needed a large compensation capacitor

A PMOS driving the rppd resistor from an error amplifier has a gain of about 8 at the resistor node, and would have needed 5 to 10 pF of compensation for 45 degrees of margin.

Fix: the I_R core drives the resistor from an NMOS source follower (xrf), whose loop needs 0.2 pF at one node and has 95 to 103 degrees of margin.

## Start-up measured from the 90 % point of the ramp

The first start-up figure counted the settling from the moment the supply reached 90 % of its final value. I_M = V_M / R follows the supply by design (it sets T_off with the replica threshold), so with a 100 us ramp it could not settle before the ramp ended 10 us later, whatever the bias did.

Fix: the start-up figure now counts from the end of the ramp, when the supply reaches its final value, which is what the row's "after the supply ramp" means. With the rebuilt bias every current settles within 0.5 us of the 1 us ramp and before the end of the 100 us ramp.

## Rebuilt chain: starved stage still half plain delay

The rebuilt TDC stage was one starved cell (a 2.5 um NMOS switch and a 1.5 um PMOS precharge) on 80 uA of I_R, loaded by one detector inverter. In the `tracking_cell` bench of that design it measured t_inv = 132 ps at tt (105 to 174 ps over the corners), with a plain part t_g of 48 to 98 ps against a slewing part t_s of 48 to 75 ps. The elasticity was 0.40 to 0.51 against the 0.85 aimed at, and the LSB factor 1 + t_g / t_s moved by -7 to +15 % from its value at 27 C and 1.2 V, against a budget of ±1 %. The plain part is one loaded inverter delay: the detector's output edge is slow, so the next switch turns on slowly. Stage sweeps reached an elasticity of 0.6 to 0.65 only at 150 to 200 ps a stage, and faster stages were worse. An alternating NMOS and PMOS chain in which each stage steers a constant current and is detected against a DC reference reached 0.91 to 0.95 at every corner with 3 to 4 % drift, but at about 300 ps and 10 to 12 devices an LSB.

Fix: none in this release. The plain share of an inverter-chain stage is the limit named in R19, and the options left (the steered-current chain, a Vernier chain, or a slower converter) change the architecture.

## Rebuilt chain: lines out of headroom at the slow corners

In the rebuilt delay pair each line was the starved cell at 80 uA with its nsrc on the input pair's drain. The switch's gate is at vdd, so the drain sits one gate-source drop below it, about 0.32 V at ss_cold, while the pair's source sits at 0.7 V less its own gate-source voltage, about 0.25 V. The input pair was left with 54 mV of drain-source voltage and worked in triode. K measured 1.32 ps/mV at tt (t_inv / 60 mV asks 1.27) but 0.49 to 0.61 at the ss corners and 1.66 to 1.95 at the ff corners, against 0.91 to 1.84 for t_inv / 60 mV, so the LSB that these figures predict ran from 1.5 to 28 mV. A narrower pair (15 um) helped only partly.

Fix: none in this release. The input transistor can itself discharge the line's node, which keeps it saturated until the detector trips, at the cost of a line stage that is no longer the TDC's cell.

## Rebuilt chain: latch on the constant-gm current

With the regenerative pair on I_G the chord gain ran from 5.8 at ff_hot to 10.1 at ss_cold. The rising latch node is charged only by its load current for most of the decision, so the latch slews at I / C rather than growing at g_m / C, and its pace follows I_G, which halves at ss_cold.

Fix: the rebuilt latch took its loads and pair bias from I_M, like the T_off stages, and its chord gains then ran from 6.82 to 9.10 over the corners. A one-sided separating current dragged the common mode down and doubled tau, so the separation was made push-pull. A wide NMOS short across the latch nodes brought the reset residue at ss_cold from 1.1 to 1.5 mV down to 0.04 mV.

## Rebuilt chain: plain delay left in T_off

The first rebuilt T_off stage switched its current source at the drain, and the source's drain charge was shared onto the stage node, so the direct stage crossed V_M by charge sharing alone and T_off grew 78 % from tt to ss_cold against about 19 % in R C. Switching at the PMOS source instead kicked vbp_m through the large gate and moved the I_R copy by about 10 %.

Fix: each T_off stage drains its current to vss until its edge and gates it onto the node with a transmission gate. T_off then grew 50 % from tt to ss_cold, still more than R C.

## Rebuilt chain did not convert at tt

With the rebuilt bias, delay pair, amplifier and TDC connected, the procedure at tt landed on offset code 6 and LSB code 11, and the 16-level staircase read 2, 3, 4, 5, 6, 6, 6, 7, 9, 9, 10, 11, 13, 14, 15, 15: ten codes wrong and four missing, where the first cut had every code exact. The TDC's t_inv (132 ps) was about twice the 76 ps for which the delay pair's K and the amplifier's T_off had been sized, the staircase took 970 s for 59 conversions (16 s each), and the offset search found a systematic offset of about -15 mV.

Fix: this release converts with the first cut's delay pair, amplifier, TDC and clock generator, and takes only the rebuilt bias. The delay pair's tail and floor currents now come from I_R, so that the LSB trim acts on K. The rebuilt blocks are kept in the repository's history with their benches.

## Rebuilt chain: block figures at the corners

A second version of the chain was built on the plan's tracking rules: one starved cell for the TDC stages and the lines, the lines' tails on I_R, an amplifier whose T_off is the difference of two identical I_M stages, and a TDC that freezes its detectors in place of flip-flops (169 devices against 450). Each block was simulated alone at the five corners in its own bench (`tracking_cell`, `tracking_core`, schematic, during its design, not repeated in a sign-off).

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

The amplifier met both gain rows at every corner, and the third delay pair's K followed its bench's TDC stage within 10 %. The TDC stage stayed half plain delay, which alone moves the LSB by -7 to +15 % from 27 C, and the joined chain did not convert at tt (ten of the sixteen staircase codes wrong, see the notes above).

Fix: none in this release. The blocks remain in the repository's history.

## Faster solver settings moved the amplifier

With the logic in `d_cosim` ngspice sets trtol to 1. On the ta bench at tt with the rebuilt blocks, xtrtol = 7 cut the Newton iterations from 51,300 to 29,500 but moved the amplifier's output for its smallest input by 4 % and the chord gain of a symmetric pair by 8 %, and xtrtol = 3 moved them by 10 % and 7 %. A maximum step of 200 ps in place of 50 ps saved nothing (50,700 iterations). The conversion benches keep trtol at 1 and the 50 ps step. A later check on the first cut's amplifier at tt against reltol=1e-5 found the sign-off's own settings up to 2.3 % high in chord gain, and gear integration with xtrtol of 3, 7 or 15 up to 13 % off, and the rebuilt amplifier in the first cut's chain moved by up to 7 % with xtrtol = 7, so both amplifiers still need trtol at 1.

## Rebuilt chain: K against the TDC stage, with the pair on the node

A third version of the rebuilt delay pair put the input pair's drain on the line's node itself, with no switch, so the pair current flows to vdd through the precharge PMOS during reset and discharges the node after go. It was run in the rebuilt tree only (`tracking_core` with the rebuilt amplifier and bias), and not in the converter. Its choices:

| Part | Size | Reason |
|---|---|---|
| precharge PMOS | 1.35 um by 0.13 um | a narrower one tracked better (3 um gave an ff_cold to ss_hot K ratio of 1.29, 1.5 um 1.21), 1 um broke ss_cold |
| detector | 5 um PMOS pull-up, 1 um NMOS reset on gob only | its trip follows the PMOS threshold and not vdd |
| output | 1.5 um by 2.5 um buffer, then a 2 um by 1 um inverter into the trim load | a 5 um driver cut the trim step to 0.58 mV |
| pair, tails, Rs | 15 um by 0.5 um, four two-unit tails of I_R, rppd 5.25 um long (about 3.7 kOhm) | as the second version |

K / (t_inv / 60 mV) came to 1.022 at tt, 0.907 at ss_hot, 1.063 at ss_cold, 1.037 at ff_hot and 1.083 at ff_cold, with the modulation at 14.5 to 18 %, the trim steps 1.46 to 1.49 mV at 27 C and 1.2 V, and the chord gains 6.54 to 8.93. Note that t_inv here came from the bench's own copy of the TDC stage (76 ps at tt), which lacks the real stage's header PMOS and local bias, so tracking against the real rebuilt TDC (132 ps at tt) was not shown. The line drew 196 uW at tt against 150 uW, and the pair kept only 0.151 V of drain-source voltage at ss_cold when its detector tripped. With the old CMOS detector driving the output directly the node fell to 0.2 to 0.35 V before the output edge, the pair went into triode at ss, and the ratio ran from 0.96 to 2.55.

Fix: none in this release, because the rebuilt chain did not convert as a whole. This version of the lines is the starting point for the next attempt.

## Offset search lands one code below the optimum

In the sign-off's trim runs at tt the search landed with the 7/8 transition 2.8 to 3.1 mV below zero on three of the first five samples, against the ±3 mV limit of the offset after trim, while the next code up sat at -0.3 mV. The search keeps a bit whenever the code at zero input reads 8 or more, so it ends on the highest code whose transition lies at or below zero. The residue then lies between minus one step and zero, not within half a step.

Fix: the tester holds the calibration inputs at half a nominal trim step (+0.75 mV) during both offset searches, which centres the residue on zero. The tester's own tests now require the nearest code, not one within a code.

## Trim sample stopped on an optional search

The trim bench treats the code-16 search at the corner as optional: where it is not bracketed, only the offset before trim and the step should be missing. In the sign-off run the sample tt_sample_3, whose search had run to code 31 with codes 30 and 31 at the same offset, stopped altogether instead, because `benches/converter.py` counted every line that the tester printed as an error, including its "not bracketed" report.

Fix: the tester reports an unbracketed search as "not bracketed: NAME", and only its fatal messages start with "tester:". A required search that is missing still stops the bench through its figure.

## TDC flops held the last decision

A trace of one trim run at tt (sample 1) showed that a conversion at zero input with trim code 29 read 7 when the conversion before it had code 30, and 8 when it had code 28, which was first put down to the trim load. Bisecting the code-16 transition at tt with an idle conversion at +40 mV or -40 mV between the steps showed the real cause. With the first cut's NAND latch behind each strongarm the transition moved by 1.9 mV between the two cases, and with a latch set by PMOS devices straight from the strongarm outputs it moved by 9 mV. The analog nodes of the delay pair, the amplifier and the chain agreed within 0.4 mV before each conversion, while the flops near the edge decided for their previous state. The latch's own edge couples back into the strongarm outputs through the set devices while they regenerate, and that edge only occurs when the decision differs from the last one.

Fix: not in this release. With each strongarm output driving a small inverter, and the inverters setting a keeper latch through NMOS devices, the transition moved by 1.1 mV between the two cases, and the one wrong code after over-range at ff_hot and after a full-scale step at ss_hot went away (`overrange`, `step`). Its transient then stopped with "timestep too small" 0.44 ns into the over-range run at ff_cold under trapezoidal integration, where the NAND latch runs and gear integration ran it too. The NAND latch ships until the buffered latch runs at every corner. The offset search, whose conversions all sit at one level, sees this history only when its own decisions change.

## Rebuilt amplifier too costly for the sign-off

The rebuilt amplifier (latches on I_M with a push-pull separating current, T_off as the difference of two I_M stages) was put into the first cut's chain in place of the first cut's amplifier. On `ta` (trapezoidal integration, reltol 1e-4, a 200 ps step limit) its least and greatest chord gains were 7.81 / 8.25 at tt, 8.64 / 9.28 at ss_hot, 6.75 / 7.27 at ss_cold, 7.13 / 7.58 at ff_hot and 7.26 / 7.47 at ff_cold, inside both gain rows at every corner. The tt procedure then landed on codes 17 and 10. It left one wrong code after over-range at ss_cold and at ff_hot and one after a full-scale step at ss_cold, and its conversions cost about 24 CPU seconds each at tt in a run beside seven others, against 12 to 16 s for the first cut's in the last sign-off, which the sign-off's time cannot carry.

Fix: none in this release. The first cut's amplifier ships, and the rebuilt one waits for the cheaper TDC that the simulation budget needs anyway.

## Cheaper flop latch that remembered

A ratioed latch set by two PMOS devices from the strongarm outputs cut the conversion's simulation time by about a third against the first cut's NAND latch on a short staircase, but it moved the code-16 transition by 9 mV with the previous conversion (see "TDC flops held the last decision"). The buffered latch of that note cost about as much as the NAND latch.


## Flop latch removed, rebuilt amplifier too slow for it

The NAND latch behind each TDC strongarm (eight devices with two stacked nodes a side) was replaced by one small inverter on each strongarm output. The inverters load both outputs alike whatever was decided last, and q holds its decision only while the flop's clock is high, so the logic now registers the thermometer on the falling edge of `clk`, with the over-range flags, before the reset phase precharges the flops. On the `overrange` deck at tt (one run outside the sign-off, one thread, 106 ns) the run took 125 CPU s against 135 s, with the same codes. With the 500 ps step limit of the next note, the over-range run at ff_hot then gave no wrong code (8, 15, 15, 8, 0, 0, 8, where the NAND latch gave one), at ss_cold it kept its one, and the `step` deck at ss_cold now reads 6 for its first low reference and 7 after the high step, where the NAND latch read 7 both times: that level sits on a transition at ss_cold, so any memory left in the chain decides it. The sign-offs of commits 3bc9369 (500 ps limit) and 5619bcf (50 ps limit) gave these same codes, and equal codes in both benches at every corner. The staircase at tt stayed exact, and the synthesised logic grew by 15 flip-flops (0.128 mW against 0.060 mW at tt, `power`).

The earliest sampling edge leaves a margin that the first cut's amplifier meets: at ss_cold its last flop decision settled 3.9 ns after the rising edge in an over-range conversion, 1.2 ns before the falling edge. The clock generator's timeout fires 5.05 ns after the rising edge at ss_cold, after the falling edge, so it no longer backs up a missing stop edge there; in the over-range run traced at ss_cold the first cut's amplifier gave its stop edge in every conversion, the latest at 2.74 ns. At ff_hot the stop edge was missing in the positive over-range conversions, and the timeout clocked the flops at 3.0 ns, with their decisions settled at 3.24 ns. ss_hot and ff_cold were not traced. The rebuilt amplifier, put into this chain once more, did not: at ss_hot its outputs came 3.9 to 4.2 ns after the rising edge, the flops decided after the falling edge, and the codes read 0 at +48.75 mV and at the over-range reference (`step`, `overrange`, run outside the sign-off, both with a 50 ps and a 500 ps step limit). On `ta` with a 500 ps step limit it still met both gain rows at every corner (6.82 / 7.21 at ss_cold, 8.86 / 9.26 at ss_hot, 7.81 / 8.19 at tt).

Fix: the inverter flop ships with the first cut's amplifier. The rebuilt amplifier needs the timeout of the plan (R23), started from the amplifier's first output, and a sampling edge after its regeneration; neither is built.

## Step limit of the code benches

The conversion benches judged by their codes (`staircase`, `transfer`, `trim`, `overrange`, `step`) have the 50 ps step limit that ngspice takes from the print step, so the quiet parts of each conversion run in 50 ps steps. With a 500 ps limit the `overrange` deck at tt took 106 CPU s against 125 s with the same codes, while the tester runs gained only about 5 % (procedure at tt 444 s against 465 s, run beside five others). The codes of `staircase` and the four bisected transitions of `transfer` at tt came out the same with both limits (`signoff sim`, outside the sign-off). Against reltol=1e-5, both with the 500 ps limit at tt, the procedure found the same codes (17 and 10), every staircase code stayed exact and the transfer's transitions moved by at most 0.25 mV (0.03 LSB); reltol=1e-5 cost 1.6 times the CPU time. On `ta` the 500 ps limit moved the chord gains at tt by up to 2.3 % on the first cut's amplifier.

The sign-off of commit 3bc9369, which had the 500 ps limit, then lost one of its 40 trim runs: the corner run of ff_hot sample 4 stopped with "timestep too small" 72 ns in. The same deck ran to the end with a 200 ps or a 50 ps limit and gave the same two offsets (-2.25 and -5.92 mV).

Fix: every bench keeps the 50 ps limit. The few percent that the larger limit saved in the tester runs do not pay for a run that may stop. The reltol=1e-5 check was repeated with the 50 ps limit at tt (`signoff sim` of commit 5619bcf with reltol=1e-5): the same codes 17 and 10, every staircase code exact, the transfer's transitions at -51.875 and +52.375 mV against -51.875 and +52.625 mV in the sign-off (0.03 LSB), and the untrimmed LSB the same.

## Procedure runs shared between benches

The conversion benches kept a store of tester procedure logs beside the sign-off's folders, keyed by a digest of each procedure deck and guarded by a file lock, so that the hot and cold corners of one process, and `staircase` and `transfer`, ran one procedure between them. A figure of one run could then come from a simulation made for another bench, and at the start of a clean-clone sign-off five of the eight runs waited on the lock while three procedures ran.

Fix: the store is gone. Every run of `staircase` and `trim` runs its own procedure, and no bench writes anything outside its own folder. `staircase` now also bisects the outer transitions after its 16 levels and prints the LSB, so the `transfer` bench, which ran a procedure of its own for the same transitions, left the sign-off and became `make transfer`.

## Looser solver settings moved the procedure's codes

Each setting was run once on the tester procedure, outside the sign-off, beside three to five other simulations on this machine, so the CPU times compare only within one group.

| Setting | Deck | Codes found | CPU s |
|---|---|---|---|
| reltol 1e-4, 50 ps step limit (as shipped) | trim procedure, tt sample 1 | 29, 14 | 689 |
| reltol 2e-4 | the same | 28, 13 | 570 |
| reltol 5e-4 | the same | 29, 14 | 415 |
| xtrtol 2 | the same | 29, 12 | 632 |
| 200 ps step limit | the same | 29, 14 | 736 (another group) |
| reltol 1e-4, 50 / 100 / 200 ps step limit | staircase procedure, tt | 17, 10 each | 755 / 734 / 722 |
| reltol 1e-5 | staircase procedure, tt | 17, 10 | |
| reltol 5e-4 | whole `staircase`, tt | 17, 9 | 862 |

The LSB search's decisions are integer spans compared with 14, so a small change in the chain can flip one bit. With reltol 5e-4 the whole staircase bench at tt read two codes wrong and gave an LSB of 8.04 mV against 7.39 mV at 1e-4. At reltol 1e-5 the procedure found the same codes as at 1e-4 and every staircase code stayed exact, with the first transition 0.75 mV lower (one step of the bisection's grid, 0.1 LSB) and the last one the same, at twice the CPU time of the corner run. On `ta` at tt, which now runs without the logic and sets trtol to 1 itself, reltol 1e-5 gave chord gains of 8.16 to 8.23 against 8.34 to 8.37 at 1e-4 (2.6 %), and the default trtol of 7 scattered them from 8.34 to 9.84.

Fix: none. Every bench keeps reltol 1e-4, trapezoidal integration, trtol 1 and the 50 ps step limit. The larger step limits saved 3 to 4 %, which does not pay for the run that the 500 ps limit once stopped.

## Where a conversion's time goes

A run of four conversions at tt without the logic (trtol 1, 50 ps limit) took about 594 time points a period: about 100 in the 0.75 ns after the rising edge, 180 while the amplifier and the chain work, 180 in the 1.25 ns after the falling edge, where every block resets, and about 120 where the 50 ps limit alone sets the step. Removing the fifteen strongarms (keeping their output inverters) left the points the same and cut the CPU time by 29 %, and removing the complement chain cut it by 14 %. The time therefore goes as the number of devices times the points that the busy phases need, and neither the step limit nor the logic's co-simulation is a large part of it.

## Thermometer taken after the falling edge at the slow corners

The logic takes the thermometer and the over-range flags on the falling edge of `clk`, the edge that also starts their reset. `benches/capture.sp` (schematic, `signoff sim` at each corner, trim code 16 and LSB code 8) measured the margin from the last flop output or flag settling to that edge, and from the edge to the first output cleared:

| Corner | Setup margin (ns) | Hold margin (ns) |
|---|---|---|
| tt | 0.993 | 0.537 |
| ss_hot | -0.209 | 0.849 |
| ss_cold | -0.737 | 1.292 |
| ff_hot | 1.805 | 0.380 |
| ff_cold | 1.866 | 0.349 |

At ss_hot the flops clocked by the timeout at +0.5 V settled 0.2 ns after the edge, where the flag already forces 15. At ss_cold the flop nearest its threshold at -48.75 mV (q7) decided 0.73 ns after the edge. With these margins in `flow/necstep_logic.sdc` the routed logic has -0.72 ns of slack at both libraries, on the path from the thermometer pins straight into their flip-flops, which no repair can shorten. No fixed later edge serves every corner either: a capture 0.74 ns after the falling edge is later than the 0.35 ns for which the outputs hold at ff_cold.

Fix: none in this release; `slack_slow` and `slack_fast` stay in `signoff/pending`. The plan's timeout from the amplifier's first output (R23) and a sampling edge that follows the chain's delay are needed, with the corner work.

## Over-range flags silent at ss_cold

In the same capture runs at ss_cold neither over-range flag fired at +0.5 V or -0.5 V. The thermometer read all ones and all zeros, so the codes came out as 15 and 0 without the forcing. The model's block runs found the same and raise the flags in the model only beyond the widest skew measured there.

Fix: none in this release. The first cut's amplifier, whose gain falls to 2.8 at ss_cold, also decides its flags there, and it is replaced in the corner work.

## Model against the transistors at ss_cold

The model met its agreement with the transistors within 0.10 LSB over all 15 transitions at tt and at ff_hot (`make agreement`, schematic), but at ss_cold only transitions 6, 8 and 10 lay inside the ±6 mV windows around the model's, which the bench counts as 0.8 LSB. At ss_cold the chain's gain is 2.75 and t_inv 74 ps, so at LSB code 8 its transitions spread from about -210 to +210 mV, and the flags never fire. The likeliest cause is flop thresholds that differ from one flop to the next there, which one common flop offset in the model does not hold; this was not confirmed.

Fix: none in this release. `model_agreement` stays in `signoff/pending`.

## Trim bench too long for the sign-off

Without shared procedure runs, a sign-off of commit ab1fa40 in a clean clone ran each trim run at tt for 1,131 to 1,137 CPU seconds (about 19 minutes each, against 614 to 688 s in the sign-off of 5619bcf on the same machine), and the staircase runs for about 23 minutes. At that rate the 40 trim runs alone needed some 45,000 CPU seconds, and the whole `.ci/run` would have passed CI's 120 minutes, so the run was stopped after 34 minutes.

Fix: the trim bench and the model's agreement bench run from `benches/sweeps.toml` (`make trim`, `make agreement`), outside the sign-off, and their rows stay in `signoff/pending`. The sign-off of b448f1c then took 42 minutes. A TDC with fewer devices is needed to bring them back.

## Capture margin at ss_cold moved between two sign-offs

`capture` at ss_cold gave a setup margin of -0.737 ns in the sign-off of b448f1c and +1.203 ns in that of ec482c0, on the same circuits (the deck only took its static codes from `benches/static_codes.inc` in between). The earlier run counted 54 flop decisions and the later 53: the flop nearest its threshold at -48.75 mV (q7) decided 0.73 ns after the falling edge in one run and not within the window in the other, so the figure rests on one flop that is close to metastable, and a small numerical difference moves it.

Fix: none in this release. `flow/necstep_logic.sdc` keeps the worse figure, and the margins stay project stretch rows.

## First drawn core wired too heavily

The first `layout/core.py` placed the core's devices in eight rows in schematic order and took every terminal on Metal2 to a Metal3 track in a channel, with a Metal4 spine for each net that spans channels. It passed DRC and LVS, but its extraction put 10 to 52 fF on nearly every internal net (`a` 41 fF, the latch nodes 28 to 32 fF, the detector nodes 18 to 28 fF, the t_off nodes 10 to 18 fF) against the 5 fF and 1 fF that the schematic estimated. On `ta_core` at tt the detectors, whose sinks carry well under a microamp, could not discharge their wiring within the 5 ns reset, so `start` and `stop` stayed high after the first conversion and no skew was measured. With the detectors mended, the t_off node's wiring lengthened T_off and the chord gain fell to 2.8 to 3.5 (offa at 5.6 fF gave 3.3, at 3.4 fF 4.4), while without any wiring capacitance the same extracted devices gave 13 to 14.

Fix: the script now stacks each PMOS over its NMOS partner, draws each detector chain, latch core and t_off path as one cluster next to the latch it feeds, and places the right half of each row as the mirror image of the left. The detector nodes came to 3.9 to 4.3 fF, the t_off nodes to 4.1 fF and `ad`/`bd` to 5.1 fF, and `ta_core` gives chord gains of 7.57 to 7.66 at tt on the extracted core (5.4 % from 8). The latch nodes still carry 15.9 fF and `a`/`b` 21 to 23 fF, because each latch takes its inputs from both t_off paths and one group of nets has to cross the axis.

## Drawn halves that were not mirror images

A version of the drawn core that placed line N's and latch 2's devices in the same order as line P's and latch 1's, rather than as their mirror image, gave the two halves different wires, and `ta_core` measured an input skew offset of -12.8 ps at zero input, which squashed the measured chord gains.

Fix: every row's right half is placed by reflecting its left half about the common axis, and mirrored nets take the same or adjacent lanes.

## Latch capacitor fault drawn open

A planted circuit fault first entered both latch capacitors at 3.65 um a side. `layout/core.py` drew the smaller MIM plates, but its top-plate stack stayed where a 5.15 um plate has its top, so the four capacitors' top plates were left unconnected, and `ta_core` stopped at its operating point (a crash, which a fault run does not count as a catch).

Fix: the planted circuit fault halves the t_off current source in its place (`tests/faults/circuit_toff_source.patch`), which the script draws like any transistor; `ta_core` at tt then gives chord gains of 2.64 to 2.67 (67 % from 8). The script still draws the MIM top-plate connection for one plate size only.

## Amplifier gain at the crossed corner ff, 1.32 V, -40 C

At the crossing of the ff process, 1.32 V, -40 C and wcs passives (`make crossed`, schematic, before the TDC flop lost its latch) the first cut's amplifier gave chord gains of 5.86 to 6.09, under the 6.4 of ta_gain_min, as it does at ff_cold. It ran at every other crossing.

Fix: none in this release. The case rests with the amplifier that the corner work replaces, and `ta_gain_min` stays in `signoff/pending` for ff_cold and ss_cold.

## Figures that the extracted core moved

On the extracted core (sign-off of 2f38d68) four figures that the schematic met were missed:

| Figure | Schematic | Extracted core |
|---|---|---|
| `overrange` wrong codes at ff_cold | 0 | 2 |
| `step` wrong codes at ff_cold | 0 | 2 |
| `capture` setup margin at tt (ns) | +0.99 | -0.59 |
| model INL at ss_hot (LSB) | 0.07 | no model |

The drawn wires raise K by 12 % and lower the amplifier's gain by 9 %, and they load the lines and the latches, so the amplifier's outputs, and the flops behind them, come later. The capture margin then falls after the falling edge at tt too, and the recovery benches, whose levels are the code centres of a 7.5 mV LSB, read codes near transitions wrongly at ff_cold. At ss_hot the model's fit, which gives all fifteen flip-flops one offset, misplaced 15 of 180 decisions of the block runs and stopped. None of these was mended in this release: the rows stay in `signoff/pending` with the extracted figures, and the capture margin of the extracted core is what `flow/necstep_logic.sdc` now carries. The causes named here were read from the figures and were not confirmed by a run of their own.

## Model block runs on the flat extracted core

The first sign-off on the extracted core stopped every `linearity` run at the model's noise run: `benches/model_blocks.py` runs `benches/noise.sp` itself, and its held nodes (`xcore.xlines.mp`, `xcore.xamp.xl1.x`) do not exist in the flat extraction, whose inner nets are `xcore.xlines_mp` and `xcore.xamp_xl1_x`. The sources were left on empty nodes, and the latch's separating current came out as zero.

Fix: `noise_body` renames those paths as signoff does in its own decks whenever the netlist holds a flat core.

## Staircase at ss_cold past its time-out on the extracted core

In the same sign-off the `staircase` run at ss_cold was stopped by signoff's 30-minute limit during its staircase part, after a 14-minute procedure. The other corners took 21 to 25 minutes.

Fix: the bench's limit is 60 minutes; the run at ss_cold then took 1,474 CPU seconds in the sign-off of 2f38d68.

## Layout build broken by a second build at once

In a `.ci/run` the two planted faults of the core rebuilt the layout at the same moment, and one build stopped: the kit's PCell library writes a preprocessed module under one fixed name in the temporary folder and removes it after use, so the other build found it gone. The fault then counted as not caught.

Fix: every layout build runs with a temporary folder of its own under `build/gds/`.

## Offset trim light on the drawn core

The trim bits were sized on the schematic, with 5 fF estimated on line P's output. The drawn core's wiring puts 21 to 23 fF there, and on the extracted core at tt, 27 C and 1.2 V the bits moved the 7/8 transition by 0.59, 2.47, 5.16, 8.96 and 16.77 mV (`trim_span`), 34.1 mV from code 0 to code 31 against the 46 mV that ±23 mV needs. Bit 4 weighed 0.01 mV less than bits 0 to 3 together, and bit 0 less than the tester's half step of 0.75 mV. Bit 0, on a 0.13 um channel, switched little charge at any wiring, because a channel's switched charge goes as W (L - 0.09 um), not as its area. The lines' crossings at vdd/2 show the trim lighter than the amplifier does, since the load acts on the lower part of the edge, so `trim_span` reads it at the amplifier's output.

Fix: bits 1 to 3 keep their widths on 0.3 um channels, bit 4 on 0.33 um, because its own load slows the edge that it acts on, and bit 0 on 0.2 um, so the lines' junction load stays as it was. The larger channel of bit 4, which is on at code 16 on line P and in its copy on line N, loads both outputs a little more, and the amplifier's gain rose by 1.5 % at tt. In the `.ci/run` of 6768759 the procedure's LSB code at tt went from 11 to 12, the `step` bench, which converts at LSB code 8, read 2 wrong codes at tt, and the staircase at ff_cold read 1 missing code, each at a level within about a millivolt of a transition. The four segments of the I_R resistor were then shortened from 77.8 to 76.6 um, one step of the LSB trim. In the `.ci/run` of 7566c9b the LSB code at tt is 10, `step` and `overrange` read what they read before the trim changed at every corner, and the staircases at tt and ff_cold are exact. The bits weigh 1.60, 3.20, 6.30, 12.44 and 25.73 mV at tt, a span of 49.7 mV, and the span is 55.9 mV at ss and 42.3 mV at ff. The staircase at ss_cold reads 9 missing codes where it read 8.

Fast silicon stayed short of 46 mV with those sizes. The trim's delay comes from the output inverter's pull-up, whose strength follows the process (in `signoff sim` runs before the I_R change, code 0 moved the lines' skew at vdd/2 by 12.3 ps at ff, 15.5 ps at tt and 19.0 ps at ss), while K holds within 5 % through the bias. Bits sized for 46 mV on fast silicon would weigh 1.7 mV at tt.

A second attempt moved the trim load to the first inverter's output fp (and fn for the copy), whose rise follows the ramp of the starved node, so that a step follows K. With bits of 0.3, 0.6, 1.2 and 2.4 um on 0.3 um channels and bit 0 at 0.3 um by 0.2 um the span was 48.8, 47.9 and 46.7 mV at tt, ss and ff, within 4 % of each other. The load on fp raised K by 16 % and lowered the amplifier's gain at tt from 7.5 to 7.0, and the procedure's LSB code rose to 15 at ff_cold, where 2 codes went missing. With the I_R resistor shortened by 4.4 % to bring the LSB codes back to mid-range (and 0.32 um channels), ff_cold took LSB code 12 and still read 2 missing codes at an LSB of 6.54 mV, ff_hot 3 and ss_cold 10, because the first inverter's delay with its heavier load follows temperature and supply more than the starved node does. Two of its layouts failed DRC first: a 0.15 um wide bit 0 put the layout script's Metal1 and Metal2 pads closer than their spacing, and 0.315 um channels put the PCells' contacts off the 5 nm grid, so the bits were drawn at least 0.3 um wide on lengths of whole hundredths of a micron. That attempt was not taken. The same devices on the second inverter's output gp moved the transition only 20.7 mV at tt, with 23.9 mV at ss and 18.9 mV at ff, and lowered the amplifier's gain at tt to 7.0. These runs were `signoff sim` runs of `trim_span`, `ta` and `staircase` on working trees that were not committed.

A third attempt kept the trim on line P's output and sized it for fast silicon, where each bit is lightest: 0.32 um channels for bits 1 to 3, 0.36 um for bit 4 and 0.21 um for bit 0, with the layout's end dummies following bit 4. In `signoff sim` runs of `trim_span` on the extracted core the span is 46.8 mV at ff and 55.3 mV at tt, with bits of 1.52, 3.04, 5.98, 11.77 and 24.07 mV at ff and 1.74, 3.48, 6.91, 13.72 and 28.91 mV at tt. The typical step is therefore 16 % above the specified 1.5 mV, which the tester's half step of 0.75 mV still centres within a millivolt. The procedure found the same codes as before at tt and ff_cold, and `staircase`, `ta`, `step`, `overrange` and `capture` gave at tt, ff_cold and ss_hot what they gave before. This attempt ships.
