# EUCSAR

EUCSAR is a 10-bit, 1 MS/s fully differential SAR ADC macro on IHP SG13G2 at 1.2 V. It
digitises the multiplexed channels of a biopotential acquisition chip in a wearable monitor.
Full scale is 2.0 Vpp differential, set by a 1.0 V reference at any supply from 1.08 to 1.32 V,
and the input common mode is 0.5 V. The capacitor array uses split-MSB, discharge-only
switching: the MSB capacitor is split into a bank that starts at VREF and can only discharge and
a bank that starts at VSS and can only charge, so every down-transition draws nothing from the
reference, and a single unit (C0) switched on one side resolves the last bit without a dummy
capacitor or a half reference.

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

All figures come from one CI run of `signoff run signoff/eucsar.toml` (2026-12-24, the
run recorded in doc/review.md) on the schematics of the transistor cells with the kit's models.
No figure comes from an extracted layout or from the model yet, because neither exists.

| row (the specification's limit) | figure | tt | slow | fast | state |
|---|---|---|---|---|---|
| function_tt, function_corners (ENOB >= 9.0 bit, whole converter, 31-sample sine fit) | enob_fit | 9.28 | 9.46 | 9.40 | met (schematic) |
| code range, neither 0 nor 1023 | code_min .. code_max | 14 .. 1010 | 17 .. 1007 | 11 .. 1013 | met (schematic) |
| sampler_sfdr (>= 70 dB at slow) | sfdr_db | | 96.5 | | met (schematic) |
| aperture delay (printed) | aperture_ns | | -1.68 | | (schematic) |
| comp_offset_trimmed (<= 1.2 mV, 30 samples) | offset_mv, worst | 0.22 | 1.09 | 1.22 | not met at fast, 1 of 90 (schematic) |
| pre-trim offset (printed) | offset_pretrim_mv, range | -2.61 .. 1.49 | -2.25 .. 1.92 | -2.94 .. 1.46 | (schematic) |
| comp_noise (<= 600 uV rms, estimate from .noise) | noise_uv | 204 | 170 | 246 | met (schematic, estimate) |
| preamp 1 tail V_SD (own row, >= 100 mV) | tail_vsd_mv | 402 | 188 | 620 | met (schematic) |
| bias_startup (<= 2 us, worse of 1 us and 1 ms ramps) | t_start_us | 0.42 | 0.74 | 0.07 | met (schematic) |
| overload recovery (own row, 0 wrong at slow) | wrong_decisions | | 0 | | met (schematic) |
| power (<= 60 uW at tt, analog plus routed sequencer) | analog_uw | 15.0 | | | analog only; the sequencer's routed figure is not built |
| model_agreement, enob_model, logic and flow rows | | | | | not built (signoff/pending) |

On this state of the project `signoff run` ends SIGNOFF OPEN: everything that fails is on the
list in signoff/pending, which gives each open row with its best figure.

## Commands

| command | does |
|---|---|
| `make` | builds the sequencer for ngspice (`ngspice vlnggen`) and the generated netlists |
| `make demo` | converts the test sine at typical, prints the codes and ENOB, writes doc/plots/convert_tt.png |
| `make check` | the test command: unit tests, then `signoff run` whole on each configuration in signoff/ |

CI runs `.ci/run`, which installs what the checks use and then calls `make check`.

## Tools

The project needs ngspice 45 with XSPICE and OSDI, Verilator (through `ngspice vlnggen`),
Icarus Verilog, Python 3 with NumPy, pytest and Matplotlib, GNU make and g++, the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the list in signoff/pending.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top `eucsar` |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and the command benches of the sign-off |
| measure/ | the measurements the benches use (sine fit, spectrum, offset search, start-up time) |
| scripts/ | generators of regular netlists and the demo |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design notes, the review table and the failure notes |
