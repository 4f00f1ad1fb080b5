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
| sampler | cells/bootstrap.spice | two NMOS switches in series (24u and 8u, L 0.13u) whose gate is driven to VIN + VDD by a 26 x 26 um cap_cmim; in hold the middle node is lifted to about VDD - Vt so the top-plate device leaks only near 0 V |
| CDAC | cells/cdac.spice, cells/cdac_array.spice, cells/dac_switch.spice | 512 cap_cmim units of 2.0 x 2.0 um a side, each its own instance, typed out by scripts/gen_cdac_array.py; one inverter switch a group, VREF/VSS, with a buffer sized by group |
| preamp | cells/preamp.spice | PMOS pair with bulk to source, four rppd legs a load, an NMOS across the outputs for PRST |
| latch | cells/latch.spice | PMOS-input StrongARM latch, NOR SR hold, trim as binary stacks of bias units steered into its input nodes by their gates |
| comparator | cells/comparator.spice | preamp 1 (56u/0.3u pair, 4 uA) into preamp 2 (8u/0.4u pair, 2.5 uA) into the latch; PRST from a current-starved delay of CLK on both edges; preamp 1's pair neutralised by a 3.7 x 3.7 um cap_cmim (21 fF) from each input to the output of its own name, so the top-plate charge no longer follows preamp 1's output swing (doc/failures/converter-top-plate-charge.md) |
| bias | cells/bias.spice | weak-inversion beta multiplier, K = 8, R_B of rppd like the loads, cascoded NMOS, always-on weak start-up pull-up that is shut off once the core runs |
| top | cells/eucsar.spice | the blocks wired, with estimated wire loads on the top plates |

The gain of each preamp is about ln(K) R_L/R_B, a ratio of rppd resistors, so it holds over
temperature and the resistor corner: 4.46 and 4.10 at tt, 4.41 and 4.22 at slow, 4.37 and 3.89
at fast (.ac of each stage with its real load).

## Departures from the block budgets

| budget | first cut | reason |
|---|---|---|
| top-plate parasitic Cp <= 96 fF a side | 110 fF a side in the differential mode at tt, 111 fF while PRST shorts the preamps (probe deck: .ac at 1 MHz with the top plates held at 0.5 V through 1 Gohm, one array alone subtracted); 182 and 91 fF before the neutralisation | preamp 1's wide pair (gate overlap about 20 fF) plus its 21 fF neutralisation cap, the samplers and the wires; full scale about 1.93 Vpp, still above the 1.888 Vpp test sine (codes 7 to 1014 at fast) |
| preamp 3 dB bandwidth >= 25 MHz at slow | preamp 1 20.0 MHz at slow, 22.0 MHz at tt (.ac of the comparator, PRST low, probe deck); 26.5 and 28.4 MHz before the neutralisation | the neutralisation caps add 21 fF to each output of preamp 1; the recovery row still reads 0 wrong decisions at slow (`signoff sim signoff/eucsar.toml recovery --corner slow`) |
| preamp tail <= 4 uA | preamp 1 4 uA, preamp 2 2.5 uA | preamp 2's tail was cut to make room for the trim's 0.47 uA in the preamp budget |
| preamp gain 4..6 | preamp 2 is 3.89 at fast | whole chain 17.0 at fast (noise bench), enough for the latch |
| trim step drift <= 20 % | -24 % at slow, +28 % at fast (0.33..0.36 and 0.57..0.60 mV against 0.44..0.47 mV at tt; `signoff sim signoff/eucsar.toml trim --corner X --samples 3`) | the step is 2 x 31 nA/(A1 gm2), a ratio of mirrors from VBP that tracks the gain but still scales with n Ut |
| PRST delay about 8 ns | 6.6 ns at tt, 10.6 ns at slow, 4.9 ns at fast (benches/comparator_step.sp) | kept short enough that the preamps still get 31 ns at slow |
| CDAC <= 3 uW | 3.16 uW at tt, 3.40 uW at slow (benches/cdac_settle.sp, code 665) | the reference charge is set by C_T and VREF; the drivers take 0.15 uW |
| hold droop <= 0.25 LSB at fast | 0.47 mV (0.24 LSB) at the full-scale extremes (probe deck at fast) | met, with little margin |
| no device above VDD + 0.1 V | 1.187 V at slow against 1.18 V, for about 20 ps | the 0.2 ns TRK edge kicks the sampler's input inverter node |

The PRST delay cell costs about 1 uW, which no budget line names. The bias generator draws
1.07 uA at tt including its start-up (`signoff sim signoff/eucsar.toml startup --corner tt`),
against 2 uA.
