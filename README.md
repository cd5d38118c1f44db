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

Every figure below comes from the schematic (no layout exists yet), simulated in ngspice with the kit's models, through `signoff sim signoff/necstep.toml BENCH --corner CORNER` on the committed sources.

RESULTS_TABLE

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
