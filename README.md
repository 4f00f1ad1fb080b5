# EUCSAR

EUCSAR is a 10-bit, 1 MS/s fully differential SAR ADC macro on IHP SG13G2 at 1.2 V. It
digitises the multiplexed channels of a biopotential acquisition chip in a wearable monitor.
Full scale is 2.0 Vpp differential, set by a 1.0 V reference at any supply from 1.08 to 1.32 V,
and the input common mode is 0.5 V. The capacitor array uses split-MSB, discharge-only
switching: the MSB capacitor is split into a bank that starts at VREF and can only discharge and
a bank that starts at VSS and can only charge, so a down-transition only discharges a capacitor,
and VREF restores that charge when the steps are cleared at the end of the conversion. A single
unit (C0) switched on one side resolves the last bit without a dummy capacitor or a half
reference.

```
 VINP -200R-> [bootstrap P] --TOPP--+-----------------------------+
                                     |                             v
                      [cdac P: v-bank 256u, g-bank 256u]   [comparator]
                                                             preamp 1 -> preamp 2 -> latch (trim<3:0>, SR hold) -> OUTP
                      [cdac N: v-bank 256u, g-bank 256u]     ^ VBP     (outputs shorted by PRST)   ^ CLKC
 VINN -200R-> [bootstrap N] --TOPN--+-----------------------------+
                                                           [bias: beta multiplier + start-up]
 sequencer.sv (d_cosim, Verilator, 12 MHz): TRK, CLKC, PDN/PUP/NDN/NUP -> transistor drivers; OUTP -> D<9:0>
```

## Results

Figures from the CI run of commit c0401e1 (`.ci/run` on a fresh clone with an empty HOME, on an
idle 8-core machine, 2026-12-26), which ended SIGNOFF PASS for all four configurations in
signoff/. Every analog block is drawn and simulated from its extracted layout: the comparator
and bias (layout/comparator.py, layout/bias.py), the two capacitor arrays (layout/cdac.py) and
the two samplers (layout/bootstrap.py). Only the wires between the blocks are still estimates
(cells/eucsar.spice). doc/datasheet.md lists every row with its source; doc/layout.md sets each
row beside the run in which the arrays and samplers were schematics; doc/design_review.rst,
doc/model.md, doc/flow.md, doc/logic.md, doc/crossings.md and the failure notes in
doc/failures/ give the runs behind them.

| row (the specification's limit) | figure | tt | slow | fast | from |
|---|---|---|---|---|---|
| enob_model (>= 9.0 bit, worst of 50 draws; stretch 9.5) | enob | 9.920 | 9.926 | 9.875 | model, on the extracted arrays' weights |
| function_tt, function_corners (>= 9.0 bit, 31-sample sine fit) | enob_fit | 9.819 | 9.877 | 9.996 | extracted |
| model_agreement (<= 2 LSB) | code_diff_lsb | 1 | 1 | 1 | model and extracted |
| comp_offset_trimmed (<= 1.2 mV, 30 draws a corner) | offset_mv, worst | 0.219 | 0.531 | 0.531 | extracted |
| comp_noise (<= 600 uV) | noise_uv | 141.1 | 119.6 | 163.1 | extracted |
| sampler_sfdr (>= 70 dB at slow) | sfdr_db | | 96.24 | | extracted |
| bias_startup (<= 2 us) | t_start_us | 0.569 | 0.695 | 0.497 | extracted |
| power (<= 60 uW; stretch 30 uW) | total_uw | 29.615 | | | extracted, and the routed sequencer (9.235) |
| logic_bench, logic_reset (0) | failures, reset_unknowns | 0, 0 | | | RTL |
| flow_setup_slack, flow_hold_slack (>= 0), flow_violations (0) | ns, ns, count | 0.609, 0.090, 0 | | | routed |
| recovery_wrong_decisions (own row, 0 at slow) | count | | 0 | | extracted |
| oxide_over_vdd (own row, <= 100 mV) | oxide_over_vdd_mv | 47.67 | 47.95 | 47.86 | extracted |
| tail_vsd (own row, >= 100 mV) | tail_vsd_mv | 343.3 | 161.1 | 526.6 | extracted |
| first_conversion_error (own row, <= 1 LSB: the first code after a power-on reset against the two after it) | first_code_error_lsb | 0 | 0 | 0 | extracted |
| weight_error (own row of signoff/cdac.toml, <= 0.1 LSB) | weight_error_lsb | 0.0169 | 0.0155 | 0.0185 | extracted array |
| oxide_over_vdd_drawn (own rows of signoff/bootstrap.toml, <= 100 mV; also ff, 1.08 V, 85 C: 41.56) | oxide_over_vdd_mv | 47.66 | 47.94 | 47.86 | extracted sampler, schematic load |

All six planted faults were caught. The drawn blocks, with their size: comparator 132.5 x 185.4
um, bias 110.3 x 67.9 um, capacitor array (one side) 137.4 x 109.4 um, sampler (one side) 86.7 x
42.7 um. The run took 17.0 min and 105.6 CPU-min. signoff/pending lists three items that no row
judges: the routed sequencer's 9.24 uW against its 6 uW block budget, the analog part's 20.38 uW
against its 18 uW (the drawn array's bottom-plate coupling), and a trim run's 13.3 s of CPU
against the architecture's 10 s.

## Commands

| command | does |
|---|---|
| `make` | makes the Python environment (build/venv from requirements.txt), builds the sequencer for ngspice (`ngspice vlnggen`) and the model (Verilator), the generated netlists, the layouts, and runs the flow |
| `make demo` | the main job: converts the test sine at typical, prints the codes and ENOB, plots them into build/plots/convert_tt.png |
| `make datasheet` | redraws the datasheet's curves in doc/plots from the last whole sign-off run (build/signoff/eucsar), each naming its run |
| `make check` | the test command: unit tests, then `signoff run` whole on each configuration in signoff/ |
| `make flow` | the sequencer through the stock OpenROAD flow on ihp-sg13g2, timed at the slow and fast libraries (doc/flow.md) |
| `make layout` | draws the comparator, bias, capacitor array and sampler with KLayout's Python ($PYTHON_EXE) into build/gds and renders doc/plots |
| `make inl CORNER=fast` | INL and DNL from a slow ramp through the model, noise off (doc/model.md) |
| `make enob-draws CORNER=fast` | the model's ENOB over 200 capacitor draws (doc/model.md) |
| `make crossings` | the short benches at the crossings and the overload run, once, outside CI (doc/crossings.md); `BENCHES="sampler oxide"` picks benches |
| `make long-reset` | the first conversion after 100 us of reset at ff, 1.08 V, 85 C, once, outside CI (doc/design.md, reset and the first conversion) |

On a fresh machine `make demo` and `make check` each do all their own set-up. CI runs
`.ci/run`, which installs what the checks use and then calls `make check`.

## Tools

The project needs ngspice 45 with XSPICE and OSDI, Verilator (through `ngspice vlnggen`, and
for the model), Icarus Verilog, OpenROAD, Yosys and OpenROAD-flow-scripts (in $FLOW_HOME), Python 3
with venv (NumPy, pytest and Matplotlib come from requirements.txt), KLayout's Python module (as
$PYTHON_EXE), GNU make and g++, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`,
the project's sign-off command. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the list in signoff/pending.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top `eucsar` |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the analog part, and its testbench with the sequencer |
| flow/ | the sequencer's OpenROAD flow: its script, config.mk, SDC and timing script |
| benches/ | ngspice decks and the command benches of the sign-off |
| measure/ | the measurements the benches use (sine fit, spectrum, offset search, start-up time) |
| layout/ | one klayout.db script a drawn block (comparator, bias, capacitor array, sampler) and the picture renderer |
| scripts/ | generators of regular netlists, the demo and the datasheet's curves |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | the datasheet, design notes (design, model, logic, flow, layout, crossings), the review table and the failure notes |
