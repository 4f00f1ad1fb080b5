# EUCSAR datasheet

EUCSAR is a 10-bit, 1 MS/s fully differential successive-approximation ADC macro on IHP SG13G2
(sg13_lv devices) at 1.2 V. It digitises the multiplexed channels of a biopotential acquisition
chip in a wearable monitor. Full scale is 2.0 Vpp differential, set by a 1.0 V reference at any
supply from 1.08 to 1.32 V, and the input common mode is 0.5 V. The macro holds the analog part
(two bootstrapped samplers, two 512-unit capacitor arrays with their switches, a two-stage
preamplifier with a trimmed dynamic latch, and a beta-multiplier bias); the sequencer is a
synthesisable SystemVerilog block that runs from a 12 MHz clock.

## How it converts

Each input is sampled on the top plate of its capacitor array through an input-tracking
bootstrapped NMOS switch, so the top plates hold the differential input when TRK falls. Each
array has 512 unit capacitors in two banks. The v-bank (128, 64, ..., 1 units, plus C0) starts
at VREF and can only be discharged to VSS. The g-bank (128, 64, ..., 1 units, plus Z) starts at
VSS and can only be charged to VREF. This is the split-MSB, discharge-only scheme: the MSB
capacitor of a conventional array is split between the two banks.

The first strobe compares the held input directly and gives D9. After each decision the side
whose top plate is higher discharges the next v-bank group and the lower side charges the g-bank
group of the same weight. The differential residue then falls by VREF/2^k at step k while the
common mode stays at 0.5 V. A down-transition only discharges a v-bank group to VSS, but VREF is
still loaded at every step: the top plates float while the converter steps, so when a group's
bottom plate falls the plate falls with it, and every capacitor whose bottom plate is still at
VREF draws charge from it. VREF restores the discharged groups' charge when every step is
cleared as TRK rises, while the plates track. After D1, the one C0 unit of the higher side alone
is discharged. That 1 LSB step resolves D0 without a dummy-switched unit or a half reference.
The code is D9..D0 in offset binary, 512 at zero input. 1 LSB is VREF/512 scaled by C_T/(C_T +
Cp), where C_T is the drawn array's 3.46 pF (512 units of 6.32 fF, each with about 0.43 fF of
the top plate's wiring over it) and Cp the rest of the top plate's load, about 131 fF (20 fF of
the array's own wiring, 111 fF of the samplers, the comparator and the wires between them), so
about 1.88 mV differential, and full scale about 1.93 Vpp.

The comparator is preamp 1 (a 56 um / 0.3 um PMOS pair in deep weak inversion with rppd loads)
into preamp 2 into a PMOS-input StrongARM latch with an SR hold stage. A delayed copy of the
strobe (PRST) shorts each preamp's outputs while the DAC moves, so a saturated preamp starts
every bit from zero. A 4-bit trim steers binary currents into the latch's input nodes. Its code
is chosen once per part at 27 C and 1.2 V and then held.

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.5 V common mode, 2.0 Vpp full scale; drive through up to 200 ohm a side |
| VREF | supply in | 1.0 V reference, the same at every VDD; loaded at every DAC step, and most of all when the steps are cleared as tracking starts |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |
| TRK | digital in | high: the samplers track; falling edge: the sampling instant; low: the samplers hold and their bootstrap capacitors charge |
| CLKC | digital in | comparator strobe; the latch decides on the rising edge |
| OUTP, OUTN | digital out | the decision, held until the next strobe (OUTP high: VINP side above) |
| TRIM3..TRIM0 | digital in, static | offset trim code 0 to 15; the offset moves by about 0.4 mV a code, centred between 7 and 8 |
| PDN7..PDN0, PDNU | digital in | P side: discharge v-bank group b7..b0 and C0 |
| PUP7..PUP0 | digital in | P side: charge g-bank group b7..b0 |
| NDN7..NDN0, NDNU, NUP7..NUP0 | digital in | the same for the N side |

The sequencer (rtl/sequencer.sv) drives every digital input above from `clk`, `rst_n` and the
comparator's OUTP, and gives the result.

| sequencer pin | direction | function |
|---|---|---|
| clk | in | 12 MHz clock, 50 % duty |
| rst_n | in | asynchronous reset, active low; TRK is held low (the samplers hold) while it is low |
| comp | in | OUTP of the macro |
| trk, clkc, pdn, pdnu, pup, ndn, ndnu, nup | out | to the macro's pins of the same names (pup = ndn and nup = pdn) |
| dout[9:0] | out | the code, offset binary, held for one conversion |
| valid | out | high for one clock cycle when dout changes |

## Timing

A conversion takes 12 cycles of the 12 MHz clock (T = 83.3 ns), so the rate is 1 MS/s.

| event | when |
|---|---|
| TRK rises (tracking starts) | falling edge of cycle 11 |
| TRK falls (sampling instant) | falling edge of cycle 1, two cycles after it rose |
| strobes (CLKC rising), D9 to D0 | rising edges of cycles 2 to 11 |
| decision taken, next DAC step set | the falling edge after each strobe: b7 after D9 down to b0 after D2, C0 after D1; every step is cleared on the falling edge of cycle 11, after D0 |
| PRST (inside the comparator) | from about 7 ns after each CLKC edge; it ends about 7 ns after CLKC falls |
| dout and valid | falling edge of cycle 11; valid stays high for one cycle |
| reset | while rst_n is low TRK, CLKC, every DAC step and valid are low: the samplers hold, so their bootstrap capacitors are charged however long the reset lasts |
| first conversion after reset | rst_n released: TRK rises on the first falling edge, a 2-bit idle count takes the first three rising edges, and TRK falls on the falling edge after the third, so the first conversion tracks for two cycles (release in the clock's low half) or three (high half) and is kept |

```
 cycle      11      12      1       2       3      ...      10      11      12
 clk     |‾‾‾|___|‾‾‾|___|‾‾‾|___|‾‾‾|___|‾‾‾|___  ...   |‾‾‾|___|‾‾‾|___|‾‾‾|___
 trk     ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________  ...   ____________|‾‾‾‾‾‾‾‾‾‾‾
 clkc    ________________________|‾‾‾|___|‾‾‾|___  ...   |‾‾‾|___|‾‾‾|___________
 decision                          D9      D8      ...     D1      D0
 DAC step                            b7      b6    ...       C0   cleared
 valid   ________________________________________  ...   ____________|‾‾‾‾‾‾‾|___
```

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| VREF | | 1.0 V | |
| temperature | -40 C | 27 C | 85 C |
| input common mode | | 0.5 V | |
| input source impedance | | | 200 ohm a side |
| clock | | 12 MHz | |

The sign-off corners are tt (27 C, 1.2 V), slow (ss, wcs passives, -40 C, 1.08 V) and fast (ff,
bcs passives, 85 C, 1.32 V). doc/crossings.md runs the short benches at the crossings of the
ranges (slow and hot, fast and cold at low supply, passives against transistors).

## What changed from the original design

EUCSAR takes its switching scheme from the master's thesis "Low-Power Successive Approximation
Analog-to-Digital Converter for Biomedical Signal Recording" (National Chiao Tung University,
2011). That design runs at 0.5 V with 12 bits at 100 kS/s (and an 8-bit, 10 kS/s mode) in a
90 nm process. Its split-capacitor switching procedure (section 3.3) and switching-energy analysis
(section 3.4) carry over unchanged. The rest was changed for sg13_lv devices at 1.2 V, 10 bits
and 1 MS/s.

| part | original (section) | EUCSAR | why |
|---|---|---|---|
| sampling switch | clock booster driving the switch gate to 2VDD and -VDD (4.2) | input-tracking bootstrapped NMOS switch, gate at VIN + VDD in track and at VSS in hold | 2VDD across a gate would overstress sg13_lv oxide. The oxide bench holds every sampler device within VDD + 0.1 V |
| preamplifier bias | self-biased preamplifier in subthreshold (4.4.2) | two resistively loaded PMOS pairs fed from a weak-inversion beta-multiplier bias with start-up | the gain ln(K) R_L/(n R_B) is a ratio of like resistors, so it holds over temperature and the resistor corner; the start-up has its own row |
| latch | dynamic latch with a flip-flop (4.4.1) | PMOS-input StrongARM latch with an SR hold stage and a 4-bit trim on pins | a 0.5 mV LSB at the comparator input needs a trimmed offset below 1.2 mV |
| unit capacitor | 20 fF metal capacitor sized from the process's matching (4.3) | cap_cmim, 2.0 x 2.0 um (about 6.3 fF), from the kit's 1 %.um matching | 10 bits need a 0.5 % unit. kT/C at 3.2 pF a side is about 56 uV rms |
| resolution modes | 12-bit and 8-bit modes selected by a control bit (4.1) | 10 bits only | the wearable chip needs one rate |
| SAR logic | register and switch table (4.5, table 4-3) | rtl/sequencer.sv: no register on the free-running clock, the DAC steps written in turn behind gates on the strobe, through the stock OpenROAD flow | low power at 12 MHz, and timing closed at the slow and fast library corners |

The thesis reports in its chapter 6 that its first silicon acted as a 1-bit quantizer, most
likely because a layout fault in the SAR logic's clock kept the sampler tracking. The EUCSAR logic
bench checks the two tracking cycles and ten strobes of every conversion, and the reset test
checks that no output is unknown after reset.

## Performance

Every figure below comes from the CI run of commit c0401e1 (`.ci/run` on a fresh clone with an
empty HOME), which ended SIGNOFF PASS for every configuration in signoff/. In that run every
analog block is simulated from its drawn and extracted layout ("extracted" below); only the
wires between the blocks are estimates. The model's figures come from the real-number model,
with parameters taken from block simulations of the same extracted netlists at the same corner
and capacitor draw. The figures of the earlier runs, with the arrays and samplers as schematics,
stand beside these in doc/layout.md (the converter on the drawn blocks).

| row (the specification's limit) | figure | tt | slow | fast | from |
|---|---|---|---|---|---|
| ENOB, near-Nyquist full-scale sine, kT/C, comparator noise, worst of 50 capacitor draws (>= 9.0 bit at the worst corner; stretch 9.5) | enob | 9.920 | 9.926 | 9.875 | model |
| the same on the nominal capacitors (own row, >= 9.0, tt) | enob | 9.999 | | | model |
| whole converter, 31-sample sine fit of a -0.5 dBFS sine at 15/31 MHz through 200 ohm (>= 9.0 bit at every corner) | enob_fit | 9.819 | 9.877 | 9.996 | extracted |
| codes of that record | code_min, code_max | 10, 1011 | 11, 1010 | 8, 1013 | extracted |
| model against transistors on the same input, noise off (<= 2 LSB) | code_diff_lsb | 1 | 1 | 1 | model and extracted |
| comparator offset after trim, 30 draws a corner (<= 1.2 mV) | offset_mv, worst | 0.219 | 0.531 | 0.531 | extracted |
| comparator offset before trim, 30 draws a corner | offset_pretrim_mv | -1.94 to 2.90 | -1.51 to 3.12 | -2.24 to 2.77 | extracted |
| comparator input-referred noise, estimated from .noise (<= 600 uV rms) | noise_uv | 141.1 | 119.6 | 163.1 | extracted |
| sampler SFDR, full-scale near-Nyquist sine through 200 ohm, slow, 1.08 V, -40 C (>= 70 dB) | sfdr_db | | 96.24 | | extracted |
| bias start-up from a supply ramp of 1 us or 1 ms, the worse (<= 2 us) | t_start_us | 0.569 | 0.695 | 0.497 | extracted |
| power at 1 MS/s, analog plus the routed sequencer (<= 60 uW; stretch 30 uW) | total_uw | 29.615 | | | extracted and routed |
| sequencer self-checking bench (0 failures) | failures | 0 | | | RTL with the model |
| reset test in Icarus (0 unknown outputs) | reset_unknowns | 0 | | | RTL |
| sequencer setup slack, worst of slow and fast libraries, 5 % derate (>= 0) | setup_slack_ns | 0.609 | | | routed |
| sequencer hold slack, the same (>= 0) | hold_slack_ns | 0.090 | | | routed |
| detailed-route violations (0) | route_violations | 0 | | | routed |
| comparator recovery from a +1 V residue to -0.25 LSB, both orders (own row, 0 at slow) | wrong_decisions | | 0 | | extracted |
| largest sampler oxide voltage above VDD (own row, <= 100 mV) | oxide_over_vdd_mv | 47.7 | 48.0 | 47.9 | extracted |
| preamp 1 tail V_SD (own row, >= 100 mV) | tail_vsd_mv | 343.3 | 161.1 | 526.6 | extracted |
| first code after a power-on reset against the two after it, 0.9 V differential (own row, <= 1 LSB) | first_code_error_lsb | 0 | 0 | 0 | extracted |
| largest group weight error of the drawn array against its binary share (own row, <= 0.1 LSB) | weight_error_lsb | 0.0169 | 0.0155 | 0.0185 | extracted array |
| sampler oxide, the drawn sampler into schematic arrays (own row, <= 100 mV; 41.56 at ff, 1.08 V, 85 C) | oxide_over_vdd_mv | 47.7 | 47.9 | 47.9 | extracted sampler |

Every drawn block passes the kit's KLayout DRC and LVS in its own configuration: the comparator
and bias (signoff/comparator.toml, where the comparator's noise on its extracted netlist alone
reads 141.1, 119.6 and 163.1 uV at tt, slow and fast), the capacitor array (signoff/cdac.toml)
and the sampler (signoff/bootstrap.toml). Each of the six planted faults is caught in the same
run: the array's 64-unit g-bank group on the 32-unit group's switch, in the layout and the
schematic alike, drops the nominal model ENOB to 2.78 bit; the bias's start-up gate on the wrong
node makes the start-up take 90 to 95 us; a crossed quadrant of preamp 1's pair fails LVS; C0
switched on the lower side gives the logic bench 10298 failures; one unit of b7 on b6's bottom
plate reads 1.009 LSB of weight error; and the sampler's weak bottom-plate switch drawn strong
lets the gate outrun the top plate, 135.0 mV at slow.

Note that a 31-sample sine fit scatters with the sampling phase even for an ideal quantizer.
An ideal 10-bit quantizer sampled at the record's instants, shifted in 0.5 ns steps over 3 ns
and fitted by measure/sine.py (a calculation outside the project), reads between 9.75 and
10.13 bit. So the enob_fit rows show that the transistors convert, and the
model's 4096-point figure, checked against the transistors code by code, gives the resolution.

The model's INL and DNL from a slow ramp at fast, noise off, and its ENOB over 200 draws at fast
are in doc/model.md, with their commands, run before the PRST delay was redrawn (commit
2dc53d8). With the worst of those draws, DNL spans -0.285 to
+0.158 LSB and INL -0.236 to +0.263 LSB, with no missing code, and the ENOB is 9.872 bit at
worst, 9.957 on average.

## Curves

Each picture names the run it was drawn from at its foot; `make datasheet RUN=FOLDER` draws
them from a whole sign-off run's folder (here the CI run above).

The test sine converted at tt, the 31 codes folded onto one input period with their sine fit
(extracted):

![Convert at tt](plots/convert_tt.png)

Model ENOB over the 50 capacitor draws at each corner (the worst draws are 37 at tt, 12 at slow
and 37 at fast):

![ENOB over 50 draws](plots/enob_draws.png)

Spectrum of the worst draw at fast, the worst corner (model, noise on, 4096 points; from
`make enob-draws CORNER=fast` on commit 2dc53d8, before the PRST delay was redrawn and before
the arrays were drawn, which read 9.872 bit for that draw). Its largest spur, 72 dBc, is the
fifth harmonic folded back, from the capacitor mismatch. It has not been drawn again on the
drawn arrays:

![Model spectrum at fast](plots/model_spectrum_fast.png)

Comparator offset before and after trim, 30 draws a corner, extracted (the trim code is chosen at
tt and held):

![Offset before and after trim](plots/offset_trim.png)

Bias start-up on the 1 us VDD ramp, extracted bias with its preamp loads:

![Bias start-up](plots/startup.png)

The drawn blocks: the comparator (132.5 x 185.4 um), the capacitor array of one side (137.4 x
109.4 um) and the sampler of one side (86.7 x 42.7 um):

![Comparator layout](plots/comparator_layout.png)

![Capacitor array layout](plots/cdac_layout.png)

![Sampler layout](plots/bootstrap_layout.png)

## Power

From the power bench in the CI run above: 8 conversions at tt, 1 MS/s, the -0.5 dBFS sine.

| part | uW | from |
|---|---|---|
| VDD, analog (comparator, bias, samplers, DAC switch drivers) | 16.379 | extracted |
| VREF (the arrays' charge at every step and as the steps are cleared, with the bottom plates' wiring) | 4.001 | extracted |
| analog total | 20.380 | extracted |
| sequencer, sequential cells | 4.033 | routed, activity of the same 8 conversions |
| sequencer, combinational cells | 2.188 | routed |
| sequencer, clock cells | 3.014 | routed |
| sequencer total | 9.235 | routed |
| total | 29.615 | |

The power bench measures the supplies, not the blocks. The block benches at tt give the split
(doc/design.md): the bias draws 1.07 uA, about 1.3 uW (startup bench, schematic), the preamp
tails 4 and 2.5 uA, about 7.8 uW, and the CDAC with its drivers 3.16 uW including the reference
charge (benches/cdac_settle.sp at code 665, schematic). The latch, its trim reference, the PRST
delay and the samplers take the rest. With the arrays and samplers as schematics the analog part
read 18.37 uW (VREF 2.53 uW); the drawn array's bottom plates, which couple to one another
through the tracks under them, take VREF to 4.00 uW, and the drawn sampler's nodes add about
0.5 uW on VDD (doc/layout.md, the converter on the drawn blocks). The analog total is 2.4 uW
above the architecture's 18 uW block budget, and the sequencer 3.2 uW above its 6 uW.

Most of the reference charge flows as the steps are cleared: in the power bench's 8 conversions
at tt, 0.63 of VREF's charge flows between 3 ns before TRK rises and 150 ns after it (a copy of
the bench's deck at commit 2d551cf, run by hand with VREF's current written out; extracted). A
reference source and its decoupling must restore that charge within the two cycles of tracking,
before the next sample is taken.

## Known limits

- The sequencer takes 9.24 uW routed against its 6 uW budget. Its 18 DAC-step registers,
  written and cleared once a conversion, take 2.8 uW of it (doc/failures/sequencer-power.md).
- The analog part takes 20.38 uW against its 18 uW budget, 1.5 uW of it the drawn array's
  bottom-plate coupling charged from VREF. The total, 29.62 uW, is 0.38 uW inside the 30 uW
  stretch row.
- Only the wires between the blocks are estimates (5 fF on each top plate, 20 fF on VBP); the
  blocks are not yet placed together as one drawn macro.
- The sampler's SFDR is 96.2 dB at slow and 84.9 to 86.5 dB at the fast crossings. At slow its
  third harmonic comes from the hold node X, which only a weak source follower lifts in hold and
  which couples into the held top plate through 0.88 fF of the switch's own strips (2.96 fF in
  the first drawing, 87.9 dB; failure note "Drawn sampler: the hold node's wiring to the top plate
  sets the third harmonic"); at fast, from the top-plate switch's leakage while a plate sits near
  0 V. X also carries 9.1 fF to VIN.
- The top-plate parasitic is about 131 fF a side against the 96 fF budget, mostly preamp 1's
  wide pair and its neutralisation caps; the drawn array adds 20 fF of it. Full scale shrinks to
  1.921 to 1.933 Vpp over the corners, still above the 1.888 Vpp test sine.
- Preamp 1's bandwidth at slow is 20.0 MHz against the 25 MHz budget (schematic). The recovery
  row is met with 0 wrong decisions, with about 0.4 mV of margin at preamp 2's output at slow.
- The trim reaches about +-3.1 mV against the +-3.4 mV budget; the widest pre-trim offset in
  the CI run was 3.12 mV.
- The comparator noise is an estimate from .noise, since ngspice's devices are silent in
  transient. The model does not include the comparator's offset, the DAC's settling, the
  latch's kickback or the input's feedthrough to the held plates.
- A trim run takes 15.1 s of CPU on average against the architecture's 10 s; the whole CI is
  within its 30 min and 150 CPU-min (17.7 min and 104.5 CPU-min, doc/design_review.rst, bench
  times).
