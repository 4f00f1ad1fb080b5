# EUCSAR design notes

EUCSAR samples each input on the top plate of a 512-unit capacitor array through a bootstrapped
NMOS switch, then resolves ten bits in ten strobes of a two-stage preamplifier and a dynamic
latch. The sequencer runs at 12 MHz: two cycles of tracking and ten bit cycles a conversion.
After each decision the higher side discharges one v-bank group (which started at VREF) and the
lower side charges the g-bank group of the same weight (which started at VSS), so the
differential residue halves while the common mode stays at 0.5 V. After the ninth decision the
one C0 unit of the higher side discharges, which gives the last 1 LSB step.

All figures on this page come from schematic simulations with the kit's models. Each names the
run that made it; `signoff sim` runs are from the project root, and a probe deck is a one-off
deck kept outside the repository.

## Blocks

| block | file | how it works |
|---|---|---|
| sampler | cells/bootstrap.spice | two NMOS switches in series (24u and 8u, L 0.13u) whose gate is driven to VIN + VDD by a 26 x 26 um cap_cmim; in hold the middle node is lifted to about VDD - Vt so the top-plate device leaks only near 0 V; drawn by layout/bootstrap.py |
| CDAC | cells/cdac.spice, cells/cdac_array.spice, cells/dac_switch.spice | 512 cap_cmim units of 2.0 x 2.0 um a side, each its own instance, typed out by scripts/gen_cdac_array.py; one inverter switch a group, VREF/VSS, with a buffer sized by group; drawn by layout/cdac.py |
| preamp | cells/preamp.spice | PMOS pair with its n-well a port (preamp 1's at VDD, so its gate charge stays linear in the floating top plates' residue; preamp 2's at its common source), four rppd legs a load, an NMOS across the outputs for PRST |
| latch | cells/latch.spice | PMOS-input StrongARM latch with a 1u/0.5u tail, NOR SR hold, trim as binary stacks of units steered into its input nodes by their gates, fed from its own reference VBT |
| comparator | cells/comparator.spice | preamp 1 (56u/0.3u pair, 4 uA) into preamp 2 (8u/0.4u pair, 2.5 uA) into the latch; PRST, CLK delayed on both edges by an rppd string read by an inverter at VDD/2; preamp 1's pair neutralised by a 3.7 x 3.7 um cap_cmim (21 fF) from each input to the output of its own name, so the top-plate charge no longer follows preamp 1's output swing (doc/failures/converter-top-plate-charge.md) |
| bias | cells/bias.spice | weak-inversion beta multiplier, K = 8, R_B of rppd like the loads, cascoded NMOS, always-on weak start-up pull-up that is shut off once the core runs |
| top | cells/eucsar.spice | the blocks wired, with estimated wire loads between them (5 fF on each top plate, 20 fF on VBP); the blocks themselves are drawn (doc/layout.md) and simulated from their extracted netlists |

The gain of each preamp is about ln(K) R_L/R_B, a ratio of rppd resistors, so it holds over
temperature and the resistor corner: 4.46 and 4.10 at tt, 4.41 and 4.22 at slow, 4.37 and 3.89
at fast (.ac of each stage with its real load).

## Trim

The trim code is chosen for each part at tt and 27 C and then held, so the trim must cancel the
same offset at every corner. Each of the four bits steers a binary share of current into one of
the latch's inputs, that is into one of preamp 2's loads. The step at the comparator input is
then 2 I_0/(A1 gm2), with I_0 the current of bit 0 (about 30 nA at tt). Since gm2 is I/(n Ut),
a PTAT I_0 gives a step that grows with n Ut, -24 % at slow and +28 % at fast, while the
threshold mismatch that the trim cancels does not move. So the units take their gate from a
reference VBT inside the latch. Its diode carries about a quarter PTAT current plus V_D/R, the
voltage of a long NMOS diode across a string of rppd (the preamp loads' kind). V_D/R is nearly
flat over the corners, and the quarter of PTAT cancels what is left of the gain's drift. The
PTAT share is made as the difference between seven like sub-units of the VBP mirror and the
diode's share of six, without an amplifier.

| figure (30 samples a corner, schematic) | tt | slow | fast |
|---|---|---|---|
| step, trim_step_mv | 0.368..0.449 | 0.339..0.443 | 0.394..0.458 |
| step against the same sample's step at tt | | -9.4..-1.0 % | +1.1..+6.8 % |
| pre-trim offset, offset_pretrim_mv | -2.49..1.54 | -2.12..1.89 | -2.72..1.38 |
| trimmed offset, offset_mv, worst | 0.22 | 0.78 | 0.72 |

The figures come from `signoff sim signoff/eucsar.toml trim --corner X`, one corner at a time.
The pre-trim offset still moves between corners, by 0.29 mV rms at slow and 0.28 mV at fast.
About half of that comes from the L mismatch of preamp 1's pair, which the kit draws as a
fixed 2 nm a device and whose effect on the threshold depends on the short-channel term of the
process corner. The rest comes from the latch's cross-coupled pairs, whose share is divided by
an integration gain that falls at fast. The latch's longer tail halves that share at fast.

At the crossings the worst trimmed offset is 0.47 mV at slow and 85 C and 0.28 mV at fast, -40 C
and 1.08 V (`signoff sim signoff/eucsar.toml trim --corner slow --at temp=85`, and `--corner fast
--at temp=-40 --at vdd=1.08`). The note "Comparator trim over the corners" keeps the diagnosis
and the attempts.

## Departures from the block budgets

| budget | first cut | reason |
|---|---|---|
| top-plate parasitic Cp <= 96 fF a side | 110 fF a side in the differential mode at tt, 111 fF while PRST shorts the preamps (probe deck: .ac at 1 MHz with the top plates held at 0.5 V through 1 Gohm, one array alone subtracted); 182 and 91 fF before the neutralisation | preamp 1's wide pair (gate overlap about 20 fF) plus its 21 fF neutralisation cap, the samplers and the wires; full scale about 1.93 Vpp, still above the 1.888 Vpp test sine (codes 7 to 1014 at fast) |
| preamp 3 dB bandwidth >= 25 MHz at slow | preamp 1 20.0 MHz at slow, 22.0 MHz at tt (.ac of the comparator, PRST low, probe deck); 26.5 and 28.4 MHz before the neutralisation | the neutralisation caps add 21 fF to each output of preamp 1; the recovery row still reads 0 wrong decisions at slow (`signoff sim signoff/eucsar.toml recovery --corner slow`) |
| analog total <= 18 uW | 18.367 uW at tt, 15.834 from VDD and 2.533 from VREF (power bench in the CI run of commit dfd9e6e; extracted comparator and bias, schematic samplers and arrays) | the trim reference's 1.7 uA and the PRST delay's 1.8 uW, which no budget line names |
| sequencer <= 6 uW routed | 9.184 uW at tt (same run), from 22.3 uW for the first design | its 18 DAC-step registers are written and cleared once a conversion, 2.8 uW (doc/failures/sequencer-power.md) |
| preamp tail <= 4 uA | preamp 1 4 uA, preamp 2 2.5 uA | preamp 2's tail was cut to make room for the trim's 0.47 uA in the preamp budget |
| preamp gain 4..6 | preamp 2 is 3.89 at fast | whole chain 17.0 at fast (noise bench), enough for the latch |
| trim step 0.45 mV, reach +-3.4 mV | 0.41 mV at tt (0.37..0.45 over 30 samples), reach +-3.1 mV (`signoff sim signoff/eucsar.toml trim --corner tt`) | the step fell with the flat trim reference; the pre-trim offsets at tt span -2.49 to +1.54 mV |
| latch and trim <= 1 uW | the trim reference draws 1.7 uA more at tt (probe deck, operating point); analog_uw went from 14.99 to 16.74 uW (`signoff sim signoff/eucsar.toml power --corner tt`) | a flat step needs V_D/R, and a small current needs a long resistor |
| PRST delay about 8 ns | with one reference unit: 6.6 ns at tt, 10.6 ns at slow, 4.9 ns at fast on the schematic (benches/comparator_step.sp), 31 ns at slow on the drawn comparator (probe deck). With three units, drawn, CLK falling to PRST falling 7.35, 12.4 and 4.97 ns at tt, slow and fast: a slow/fast ratio of 2.5, which left the preamps 29.3 ns at slow (doc/failures/layout-recovery-gain.md). Now an rppd string read at VDD/2 (doc/failures/comparator-prst-spread.md): drawn, CLK falling to PRST falling 7.62, 8.98 and 6.69 ns, rising to rising 6.96, 8.71 and 6.03 ns; schematic 4.70, 5.33 and 4.23 ns (probe deck after benches/comparator_step.sp, kept outside the project) | the fall edge's slow/fast ratio is 1.34: the DAC gets 6.69 ns at fast and the preamps 32.7 ns at slow, both inside the window. The schematic is about 3 ns faster: the string's joints, A's and AN's wiring and PRST's 33 fF are only in the drawn cell |
| CDAC <= 3 uW | 3.16 uW at tt, 3.40 uW at slow (benches/cdac_settle.sp, code 665) | the reference charge is set by C_T and VREF; the drivers take 0.15 uW |
| hold droop <= 0.25 LSB at fast | 0.47 mV (0.24 LSB) at the full-scale extremes (probe deck at fast) | met, with little margin |
| no device above VDD + 0.1 V | 1.187 V at slow against 1.18 V, for about 20 ps | the 0.2 ns TRK edge kicks the sampler's input inverter node |

The PRST delay cell, which no budget line names, draws 1.79 uW at tt on its schematic with PRST loaded by the preamps' shorts and 35 fF of wire (1.29 and 2.72 uW at slow and fast; the old cell 1.45, 1.12 and 2.02 uW; PRST's own swing, about 38 fF, is about 0.65 uW of it at tt by C V^2 f). The string's 39 fF swing once a cycle. Drawn, the comparator draws 0.99 uW less at tt with the new cell (14.70 against 15.69 uW, 0.92 and 1.03 uW less at slow and fast), since the old cell's twelve inner nodes carried 121 fF of wiring (probe decks kept outside the project; doc/failures/comparator-prst-spread.md). The bias generator draws
1.07 uA at tt including its start-up (`signoff sim signoff/eucsar.toml startup --corner tt`),
against 2 uA.

## Reset and the first conversion

While rst_n is low the sequencer holds TRK low, so both samplers hold, and it clears the DAC
steps and the result; a 2-bit idle count sits at its reset value. Hold is where a sampler's
bootstrap capacitor XCB is charged: XMT ties its top plate to VDD and XMB its bottom plate to
VSS. A sampler that tracked through a reset would start its first sample with a capacitor that
was never charged after power-up, or whose boost had leaked away in a long track, and its switch's
gate would stand barely above the input. Held in reset, the samplers start the first tracking
phase with a charged capacitor however long the reset lasted.

After release TRK rises on the first falling clock edge. The idle count takes the first three
rising edges (where a 12-cycle count would idle through 14, 15 and 0), and TRK falls on the
falling edge after the third, which is cycle 1. So the first conversion tracks for two cycles
when rst_n is released in the clock's low half and three in its high half, and its code is a
real sample that leaves with valid like any other. Every register resets to 0. The asynchronous
reset needs an edge in simulation, so the benches start rst_n high and pull it low (a reset held
low from time zero gives Verilator no negedge).

The first_conversion bench shows the first code after power-up. VDD ramps from 0 V in 20 ns with
rst_n low from 1 ns into the ramp and released 2 us after it, in the clock's low half; the input
is 0.9 V differential through 200 ohm a side, and the kit's sg13g2_buf_2 cells on VDD drive the
macro's digital pins. Its own row, first_conversion_error, allows 1 LSB between the first code
and each of the two after it. `make long-reset` runs the same bench once, outside CI, at the fast,
hot, low-supply crossing (ff with bcs passives, 1.08 V, 85 C): two conversions at 0.90 V, then
100 us of reset while the input rises 0.5 mV/us to 0.95 V, then three conversions.

| run (every block extracted) | first code | the two after it | first_code_error_lsb |
|---|---|---|---|
| power-up, tt | 989 | 989, 989 | 0 |
| power-up, slow | 988 | 988, 988 | 0 |
| power-up, fast | 991 | 991, 991 | 0 |
| 100 us reset, ff, bcs, 1.08 V, 85 C (`make long-reset`, 13 min) | 1018 | 1018, 1018 | 0 |

All four rows come from commit 2d551cf, the power-up rows from `signoff sim
signoff/eucsar.toml first_conversion --corner X`; the CI run of commit c0401e1 read the same
power-up codes.

The earlier sequencer, which tracked through reset, and how it was found are in
doc/failures/sequencer-reset-tracking.md.

## Sampler oxide

No sampler device may see more than VDD + 0.1 V across its oxide. The oxide bench
(benches/oxide.sp) drives both samplers with their CDAC and comparator load from 200 ohm sources
stepping a full scale in every hold, and prints the worst gate-to-source, gate-to-drain or
accumulation-side gate-to-bulk voltage above VDD (own row oxide_over_vdd, at most 100 mV). The
bootstrap capacitor's bottom plate follows the input through a weak XMI so the gate rises no
faster than the top plate follows a full-scale step (doc/failures/bootstrap-oxide-edge.md).
