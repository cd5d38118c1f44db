Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete
cases through it and reported only faults that they could show. R1 to R11 are the findings of
the first review, and S1 to S4 the cases of a second reading of the plan. R12 to R24 come from
reading the first cut's netlists and waveforms at five corners, from a reviewer who read the
revised plan, and from reading the first cut's bias against the specification's check. R25 to
R30 come from a rerun of the sign-off in a clean clone after the corner work and from a reviewer
who read the specification, the plan and the project for faults in the next steps. Each row
gives the failing case, its severity, the fix or the reason for none, the bench or run that
covers it and its result today, on the schematic or on the extracted core. Results name the run
that made them; figures of the sign-off run are in ``README.md`` and ``doc/datasheet.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 12 17

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result today
   * - R1
     - The gain 2 tau / T_off is no delay ratio when tau = C_L / g_m comes from an
       arbitrary bias, so A spreads from 5.7 to 11 over the corners.
     - high
     - Latches on a constant-gm current on rppd, T_off starved by I_M = V_M / R on the same
       rppd.
     - ``ta`` at every corner
     - Open. At tt A = 7.91 to 8.16, but 2.4 at ss_cold and 9.5 at ss_hot (``ta``, all corners): the latch and T_off do not follow the same R C yet.
   * - R2
     - A self-biased rppd reference does not hold I R over temperature, so the LSB runs from
       5.8 to 9.5 mV.
     - high
     - The chain is made ratiometric so that the LSB follows V_M only.
     - ``transfer`` at every corner
     - Open. LSB 7.50 mV at tt and 7.41 mV at ff_cold after the LSB trim, more than 15 % off
       at the other three corners (``transfer``, all corners).
   * - R3
     - With a small-signal gain of 8 the artanh bend moves the outer transitions inwards and
       any offset over 0.87 mV breaks the exact codes at tt.
     - high
     - Size for a chord gain of 8 between the full-scale skews, T_off at least 2.5 t_inv.
     - ``staircase`` at tt, ``ta``
     - Met at tt. Chord gains 7.91 to 8.16 up to 25 ps, every staircase code exact with trim code 16 (``staircase``, ``ta`` at tt).
   * - R4
     - A starved stage with a flip-flop load cannot reach 24 ps, so a fixed K makes the LSB
       10.9 mV.
     - high
     - Measure t_inv first and set K = t_inv / 60 mV from it.
     - first ``tdc`` stage run, ``transfer``
     - Done. t_inv measured at 49 ps on one tapped stage and 50.3 ps in the converter, K set to t_inv / 60 mV = 0.83 ps/mV (0.826 measured).
   * - R5
     - The stop tree's insertion delay sat in the stop path only, a 15.6 mV offset.
     - high
     - The chain's first stage is fed through a replica of one tree branch with the same
       dummy load.
     - ``staircase``, ``trim``
     - Done. Transitions at -51.7 and +50.6 mV at tt, a midpoint offset of -0.5 mV at code 16 (``transfer`` at tt).
   * - R6
     - Matched area on the starved node made a 14 ns pole, so the staircase lagged.
     - high
     - Input pair drains starve the modulated stage directly, matched area in the tail sources.
     - ``staircase``, ``step``
     - Met at tt and at three corners. In the last sign-off one code after a full-scale step
       was wrong at ss_hot and one at ss_cold (``step``, all corners). At the ss corners the
       bench's levels sit near transitions of the large LSB, so what is left of the chain's
       memory decides them; the TDC flop's latch, one source of that memory, is gone
       (``doc/failures.md``).
   * - R7
     - A trim step of 0.6 ps at a starved node needs 25 to 50 aF, below any device.
     - high
     - The trim load hangs on line P's output buffer, line N carries the copy at code 16.
     - ``trim`` (``step_mv``)
     - Bits of 1.74, 3.48, 6.91, 13.72 and 28.91 mV at tt and 1.52 to 24.07 mV at ff on the
       extracted core (``trim_span``, sign-off of 1745b0b); see R31.
   * - R8
     - A search repeated at every corner hides the drift of a part trimmed once at 27 C.
     - medium
     - The trim bench searches at 27 C and 1.2 V and measures the offset at the corner on the
       same sample.
     - ``trim``
     - Built. ``trim`` searches at 27 C and 1.2 V and measures at the corner on the same
       sample, and the hot and cold corners of a process share the one search, as a part
       does. On the extracted core the offset after trim fails at tt, where samples carry
       offsets before trim beyond the trim's reach. On the schematic (sign-off of 5619bcf) the
       drift away from 27 C was visible: up to +6.25 mV at ff_hot, and at the ss corners most
       samples beyond ±16 mV (``trim``, all corners, ``README.md``).
   * - R9
     - Inputs beyond full scale fold back or repeat a stale code.
     - medium
     - Floor current in each line, over-range flags force 0 or 15, a timeout edge clocks the
       flip-flops in every conversion.
     - ``overrange``, ``step``
     - Met at every corner but ss_cold, where one code was wrong in the last sign-off
       (``overrange``, all corners). The wrong code at ff_hot went with the TDC flop's latch.
       The timeout fires 5.05 ns into the conversion at ss_cold, after the falling edge on
       which the logic now takes the flops, so there it backs up no missing stop edge
       (``doc/failures.md``).
   * - R10
     - Sign-off CPU time does not close at 10 CPU seconds a conversion.
     - high
     - Cost measured first, logic in ``d_cosim``, short benches, faults on short benches.
     - CI time per bench
     - Open. 12 to 16 CPU seconds a conversion against the 3 planned, most of it in the TDC,
       and 62 minutes for the spec check on eight cores in the last sign-off, 26,461 CPU
       seconds of runs (``README.md``).
   * - R11
     - 25 uA lines give 3 mV rms of noise, two trim steps.
     - medium
     - Lines at about 40 uA, noise printed beside the trim step.
     - ``noise``
     - Open. Estimated at 1.54 mV rms at tt and 1.24 to 2.18 mV over the corners (``noise``), over the 1 mV budget, mostly from the delay pair.
   * - R12
     - The lines' current came from the constant-gm current, so the LSB's voltage scale I0 Rs
       went as 1 / (mu Cox R) and K spread from 0.35 to 1.93 ps/mV over the corners.
     - high
     - I0 is a copy of I_R = V_R / R, with V_R supply-independent and a temperature coefficient
       that holds I0 Rs_eff flat.
     - ``tracking_bias``, ``ta``, ``transfer`` at every corner
     - Built. ``bias`` makes I_R from the gate-source voltage of one device across rppd (V_R
       -0.17 %/K at tt, I_R within 0.5 % over the supply range at tt), and the delay pair's tails and floors
       now take I_R. K and the LSB at each corner are in ``README.md``; the LSB row is still
       open.
   * - R13
     - The TDC stage was a gate delay: 20 % more current shortened it by 3 %, so t_inv followed
       no current and no ratio.
     - high
     - One starved cell for the TDC stages and the lines' modulated stages, with a delay
       elasticity of at least 0.85.
     - the rebuilt TDC's ``tracking_cell`` run
     - Open. The rebuilt stage reached an elasticity of 0.40 to 0.51 only, and the rebuilt
       chain did not convert at tt, so the first cut's TDC stays (``doc/failures.md``).
   * - R14
     - The latches' time constant did not follow T_off, and their reset left 136 mV of the last
       decision at ss_cold.
     - high
     - Regenerative g_m from copies of the bias device, a reset within 1 mV of the replica at
       every corner.
     - the rebuilt amplifier's ``tracking_core`` run, ``ta``
     - Open in the converter. The rebuilt amplifier (latches on I_M, T_off as a difference of
       two stages) gave chord gains of 6.82 to 9.10 and a reset residue of at most 0.18 mV at
       every corner in the rebuilt tree. Put alone into the first cut's chain it gave 6.75 to
       9.28 at every corner (``ta``, run outside the sign-off), but each conversion cost about
       twice as much, which the sign-off's time cannot carry, so the first cut's amplifier ships
       (``doc/failures.md``). Put in once more with the latch-free TDC flop, it met the gain
       rows again but answered too late at ss_hot for the falling edge on which the logic
       takes the flops, and codes read 0 (``step``, ``overrange``, run outside the sign-off).
   * - R15
     - No MOS reference holds 7.5 mV over process: V_R moves about ±10 % between ss and ff.
     - high
     - A 4-bit LSB trim of I_R set once at 27 C and 1.2 V, and an LSB search in the tester
       procedure.
     - ``tracking_bias``, ``transfer``
     - Built. The trim steps by 1.48 to 1.58 % a code over -12 to +10.5 %, monotonic at every
       corner, settling within 12 ns (``tracking_bias``). V_R measured +14.5 % at ss and
       -13.9 % at ff against tt at 27 C, more than the trim covers on V_R alone.
   * - R16
     - The corner staircase used a trim code found on the typical circuit.
     - medium
     - Every conversion bench runs the tester procedure at 27 C and 1.2 V on the corner's
       process, then converts at the corner with the codes found.
     - ``staircase``, ``transfer``, ``trim``
     - Built (``benches/converter.py``). The codes found are printed by each bench.
   * - R17
     - The offset trim was not monotonic: bit 0 added no visible step at code 16.
     - high
     - Every step between 0.75 and 2.25 mV at 27 C and 1.2 V.
     - ``trim`` (``step_mv``)
     - Open in the converter. The rebuilt delay pair's 31 identical units gave steps of 1.36
       to 1.97 mV at every code, but the first cut's trim load ships.
   * - R18
     - The sign-off took 36,000 to 50,000 CPU seconds and would not fit a 2-core machine.
     - high
     - A budget of 12,000 CPU seconds, fewer conversions a run, solver settings checked once.
     - CI's time per bench
     - Open. 26,461 CPU seconds of runs in the last sign-off. The solver settings were
       checked against reltol=1e-5 on ``ta`` at tt (chord gains up to 2.3 % high), and no
       cheaper setting held the gains. On ``staircase`` and ``transfer`` at tt, reltol=1e-5
       kept the codes and moved the transitions by at most 0.03 LSB with the 50 ps step limit
       that ships (and with a 500 ps limit, dropped because it stopped one trim run). The
       bench times are in ``README.md``.
   * - R19
     - Plain gate delay does not cancel, so the LSB goes as 1 + t_g / t_s, which drifts with
       temperature at ss.
     - high
     - T_off as a difference of two identical stages, a TDC stage with the smallest plain share.
     - the rebuilt blocks' ``tracking_cell`` and ``tracking_core`` runs
     - Open. The rebuilt stage's LSB factor was 1.87 to 2.39, a drift of -7 to +15 % from
       27 C and 1.2 V (``doc/failures.md``).
   * - R20
     - 2 / g_m is a third of Rs_eff and rises with absolute temperature.
     - high
     - V_R with the temperature coefficient that holds I0 Rs_eff flat, about -0.17 %/K.
     - ``tracking_bias``, ``transfer``
     - Built in ``bias``: -0.17 %/K at tt, -0.14 %/K at ss and -0.21 %/K at ff.
   * - R21
     - The plan's own conversion counts came to about 35,000 CPU seconds.
     - high
     - Two cycles an offset bit, offsets by short bisections, counts fixed from the measured
       cost of a conversion.
     - CI's time per bench
     - Partly done. The offset search takes two cycles a bit, the second search tries only
       the codes beside the first result, and the procedure takes 31 conversions. Without shared
       runs the sign-off's runs took 14,762 CPU seconds and 42 minutes of CI on eight cores, with
       the trim bench and the model's agreement left out for their time (``README.md``).
   * - R22
     - The LSB search was biased and moved the offset.
     - medium
     - Each bit reads both ends n times and is cleared when the mean span is below 14; the
       offset search runs again at the final LSB code.
     - ``tests/test_tester.py``; ``linearity``
     - Built in ``benches/tester/tester.sv`` and checked on a converter stand-in
       (``tests/test_tester.py``), including a trim step that follows the LSB code. The second
       search tries the codes beside the first result. On the model in noise the LSB search,
       reading each end eight times, left 0 to 1 of 100 parts more than one LSB code from their
       optimum at tt and ff_hot (``linearity``).
   * - R23
     - In ``wide`` mode the timeout came before the stop.
     - medium
     - The timeout starts from the amplifier's first output and fires about 17 stage delays
       later on I_R, with a backstop from the clock.
     - ``stretch`` (not built yet)
     - Open. The rebuilt clock generator did this (16.5 to 24.3 stage delays), but the first
       cut's timeout ships. It fires 5.05 ns after the rising edge at ss_cold, after the
       falling edge on which the logic now takes the flops (``doc/failures.md``).
   * - R24
     - No row showed the bias's feedback loops stable.
     - medium
     - A locked row ``bias_stability``, each loop broken at its own node with the others
       closed.
     - ``stability`` at every corner
     - Met. Least margin 54 to 78 degrees over the corners; the constant-gm loop's gain stays
       6 dB below unity.
   * - R25
     - The conversion benches shared their tester procedure runs through a store beside the
       sign-off's folders, so a figure of one run could come from a simulation made for another
       bench.
     - high
     - Every run simulates all that it reports, and no bench writes outside its own folder.
     - ``staircase``, ``trim``; ``benches/converter.py``
     - Done. The store is gone, every ``staircase`` and ``trim`` run runs its own procedure, and
       ``transfer``, whose transitions ``staircase`` now bisects, left the sign-off
       (``make transfer``).
   * - R26
     - The sign-off cannot close at 12 to 16 CPU seconds a conversion without shared runs.
     - high
     - Solver settings checked per bench, one ``staircase`` run for the staircase and LSB rows,
       fewer conversions, fewer TDC devices if still short.
     - CI's time per bench in ``README.md``
     - Open. No looser setting passed its check against reltol=1e-5 (``doc/failures.md``), a
       conversion's cost goes with its device count, and the TDC was not changed. The trim,
       agreement and stretch benches run outside the sign-off (``make trim``, ``make agreement``,
       ``make stretch``). The sign-off's runs take about 16,000 CPU s with the drawn core's
       configuration, and the ``.ci/run`` of 2f38d68 took 45 minutes on eight cores.
   * - R27
     - The core's schematic holds ideal wire loads that LVS refuses, and ``ta`` probes nets
       inside the core.
     - high
     - Wire loads in a wrapper for schematic runs only, and ``a`` and ``b`` labelled in the
       core's top cell.
     - ``signoff run signoff/necstep_core.toml`` (DRC, LVS, extraction); the layout fault's run
     - Done. ``cells/core.spice`` carries no load, ``cells/core_wired.spice`` holds the
       estimates for schematic runs, and the drawn core passes DRC with no marker and LVS with
       127 devices and 21 ports matched. ``ta`` and ``ta_core`` probe ``a`` and ``b`` on the
       extracted core. The extraction put 21 to 23 fF on ``a`` and ``b`` and 16 fF on each latch
       node, against the 5 fF and no load of the estimates (``doc/failures.md``).
   * - R28
     - The converter rows could keep simulating the schematic core beside an extracted one.
     - high
     - No bench includes the core's schematic, ``core`` in every ``cell`` list once drawn, and a
       run that redefines a subcircuit fails.
     - the converter benches on the extracted core
     - Done. ``core`` is the listed leaf with its layout in ``signoff/necstep.toml`` and
       ``benches/sweeps.toml``, a test fails if any bench names ``cells/core.spice``, and
       ``benches/converter.py`` fails a run whose log reports a redefined subcircuit. Every
       converter row of the sign-off of 186828b ran on the extracted core.
   * - R29
     - ``ta`` never applied ±25 ps at the slow corners, so ``ta_gain_max`` was shown at ss_hot
       over ±17 ps only.
     - medium
     - Levels to ±50 mV, rows judged on the pairs within ±25 ps and on the chord at 25 ps, and a
       run fails where no pair reaches 25 ps.
     - ``ta`` at every corner
     - Done. The greatest chord gain within ±25 ps is 9.56 at ss_hot, where ±50 mV reaches
       ±25.3 ps, and the least 2.73 at ss_cold (``ta``, all corners, sign-off of b448f1c).
   * - R30
     - The logic takes the thermometer and the flags on the falling edge that starts their reset,
       and no file measured that analog-to-logic path.
     - medium
     - A deck measures both margins at every corner, and the logic's constraints carry them.
     - ``capture`` at every corner; the flow's slack rows
     - Open. The setup margin is -0.74 ns at ss_cold and -0.21 ns at ss_hot, the hold margin
       0.35 ns at ff_cold (``capture``), and the flow's slack -0.72 ns at both libraries; both
       slack rows stay in ``signoff/pending`` (``doc/failures.md``).
   * - R31
     - Trim bits sized on the schematic moved the transition only 34.1 mV on the extracted core.
     - high
     - Longer trim channels, sized on the extracted core for fast silicon, where bits weigh least.
     - ``trim_span``
     - Met: 55.3, 61.8 and 46.8 mV at tt, ss and ff (sign-off of 1745b0b).
   * - R32
     - Documents gave offset after trim as met at tt and ff_cold from schematic runs, and a
       reset at every corner.
     - medium
     - Those figures are marked schematic; the extracted core fails at tt; reset and missing
       codes narrowed.
     - documents
     - Done.
   * - R33
     - Documents said the half step centres every trimmed part within a millivolt.
     - medium
     - Between codes 15 and 16 bit 4 outweighs bits 0 to 3 by over two steps, leaving
       such parts more than 3 mV below zero; stated.
     - documents
     - Done.
   * - S1
     - An LSB that follows the supply by ±10 % leaves codes 0 and 15 out at 1.32 V and skips
       a code at 1.08 V, because 16 levels at code centres allow only about ±7 %.
     - high
     - Starve the lines and the TDC from a voltage that does not follow the supply, keep V_M / R
       for T_off, and budget the whole LSB error within ±7 %.
     - ``staircase``, ``transfer`` at every corner
     - Open and listed in ``signoff/pending``. The lines now run on I_R, which moves 0.5 % over
       the supply range, but the first cut's TDC and timeout still run on V_M / R, and the LSB
       leaves the ±15 % band at ss_hot, ss_cold and ff_hot (``staircase``, ``transfer``).
   * - S2
     - The latches' voltage offset shifts their timing by Vos tau g_m / I, about 3.4 ps at the
       amplifier input, so the offset sigma nears 10 mV against a ±23 mV trim range.
     - high
     - Separate the latch outputs during T_off with a current several times the regenerative
       pair's bias, and budget the latch offset through C_L / I.
     - ``trim`` with mismatch
     - Open. The first cut's latches ship, with their common mode reset to a replica each
       conversion. On the schematic before trim the 8 tt samples of an earlier sign-off measured
       -26.7 to +12.4 mV at code 16, and one sample ran the search to code 31. On the extracted
       core offsets before trim at tt lie beyond the trim's reach. The rebuilt latches
       (push-pull separating current of six times the latch bias) were not taken into the
       converter.
   * - S3
     - Noise reverses one decision of a single search in about 9 % of parts near a half step,
       so the search can land two codes off while noiseless transients pass.
     - medium
     - The tester procedure runs the search several times and loads the median through
       ``trim_load``, checked in the logic bench with 1 mV rms of noise on the model.
     - ``logic`` (case ``median``); ``linearity`` (the procedure in noise on 100 model parts)
     - Built. The logic bench's median case passes, and on the model in the corner's noise
       a single search left 3 to 11 of 100 made-up parts more than one code from their
       optimum, and the median of nine 0 to 4 (``linearity``, all corners, sign-off of b448f1c).
   * - S4
     - The input pair's current has no path while its stage is reset, so its source nodes
       collapse and the next edge starts by charge sharing.
     - medium
     - Steer each drain current to vdd through a matched dummy until the launch edge.
     - ``staircase``, ``step``
     - Done in ``delay_pair``. The amplifier's input skew for +10 mV stayed within 0.2 ps after conversions at +50 and -50 mV.
