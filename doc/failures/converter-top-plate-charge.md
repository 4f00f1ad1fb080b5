# Converter: preamp 1's output swing moves charge on the top plate

Seen: the convert bench (31-sample sine fit, no mismatch, no noise, schematic) read enob_fit
9.28 bit at tt, 9.46 at slow and 9.40 at fast, where an ideal 10-bit quantizer on the same
record and fit reads 9.87. A tt convert deck that saved the top plates showed every decision
matching the sign of the top-plate residue at its strobe, except four whose residues lay below
0.2 mV, so the comparator decided correctly on what it was given. The codes against the sampled
differential voltage formed an S of about +-1 LSB around mid-scale (codes 374 to 397 read 0.9
to 1.1 LSB low, 576 and 674 read 0.8 to 1.0 LSB high), and the MSB step on the top plates was
482.9 mV for a sampled |vd| below 400 mV and 486.5 mV above 600 mV.

Cause: the top plates float from the end of tracking, so any charge the comparator's inputs
take up or give back after that instant moves the residue. CLKC is low while the converter
tracks, so PRST is low and preamp 1 amplifies the sampled vd: beyond about 100 mV its pair is
fully steered and its outputs sit +-0.16 V (tt) off their common mode. Each input of the pair
holds its gate-drain overlap, about 20 fF (56 um at 0.36 fF/um), to its device's drain, the
output of the other name (INP to P1N). From
the first strobe on, PRST shorts the outputs, and at the strobes that set the low bits the
residue is small, so the outputs sit at their common mode: the overlap's charge has moved by
about 3 fC a side against 3.35 pF, about 1 mV a side and 1 LSB differential, with the sign of
the sampled vd. Codes away from mid-scale read 1 LSB farther from it, with a tanh-shaped
transition of about +-100 mV around zero, which the 31-sample record reads as 0.6 bit.

Probe deck (schematic, kept outside the repository): the top cell with its DAC inputs static
(all steps off), a DC vd through 200 ohm a side at 0.5 V common mode, TRK falling at 150 ns,
CLKC rising at 250 ns (PRST about 7 ns later); the change of the top-plate difference from
245 ns (held, preamp 1 amplifying) to 335 ns (PRST high):

| vd (mV) | 0 | +-10 | +-20 | +-50 | +-100 | +-200 | +-300 | +-500 | +-900 |
|---|---|---|---|---|---|---|---|---|---|
| change, tt (LSB of 1.953 mV) | 0.000 | +-0.139 | +-0.273 | +-0.605 | +-0.881 | +-0.979 | +-0.987 | +-0.990 | +-0.994 |
| preamp 1 output difference while amplifying, tt (mV) | 0 | +-44 | +-87 | +-193 | +-280 | +-311 | +-314 | +-315 | +-317 |

At vd = +300 mV the change is +0.66 LSB at slow (1.08 V, -40 C; outputs +-118 mV) and +1.34 LSB
at fast (1.32 V, 85 C; +-188 mV): it scales with the output swing, as the overlap charge does.
The sign is the one the codes showed: when PRST shorts the outputs, the drain of the higher
input's device rises from its low level to the common mode and pulls that input further up.

Fix: a cap_cmim from each input of preamp 1 to the output of its own name, which the other
device drives (INP to P1P; cells/comparator.spice, XCNP and XCNN), the size of the overlap. An input's charge then follows the sum of the two
outputs, which the resistor loads hold at R_L times the tail current whatever the steering.
Sweeping the cap in the probe deck at vd = +300 mV: 3.2 um a side leaves +0.22 LSB, 3.6 um
+0.025, 4.0 um -0.20 at tt. The overlap does not track the MIM cap over the corners (3.6 um
leaves -0.07 LSB at slow and +0.19 at fast), so 3.7 um x 3.7 um (21 fF) splits the spread. The
caps add about 21 fF to each output of preamp 1; the neutralised input is about 2 Cgd instead
of (1 + A1) Cgd while the preamp amplifies.

After (same probe deck, schematic), change from amplifying to PRST high: at tt -0.018, -0.028,
-0.029, -0.030 and -0.027 LSB for vd = 50, 300, 500, 700 and 900 mV; at slow -0.077 and -0.104
LSB at 50 and 300 mV; at fast +0.107, +0.130, +0.135, +0.224 and +0.552 LSB at 100, 300, 500,
700 and 900 mV. The rise at fast beyond 500 mV is not the overlap of the balanced pair: with
CLKC held low the same deck drifts only -0.070 LSB in those 90 ns at 900 mV.

The top plate's capacitance in the differential mode (probe deck: .ac at 1 MHz, top plates at
0.5 V through 1 Gohm, the converter's top cell against one array alone, tt) was 182 fF a side
while preamp 1 amplifies and 91 fF while PRST shorts its outputs; it is now 110 and 111 fF.
Preamp 1's 3 dB bandwidth with its real load (.ac of the comparator, PRST low) falls from 28.4
to 22.0 MHz at tt and from 26.5 to 20.0 MHz at slow.

Convert after the fix (`signoff sim signoff/eucsar.toml convert --corner X`, schematic):

| corner | enob_fit before | enob_fit after | code_min | code_max |
|---|---|---|---|---|
| tt | 9.28 | 9.983 | 11 | 1010 |
| slow | 9.46 | 10.052 | 13 | 1008 |
| fast | 9.40 | 9.228 | 7 | 1014 |

At tt and slow the fit's residuals now lie within +-0.58 LSB, as a quantizer's do. Recovery at
slow still reads 0 wrong decisions (`signoff sim signoff/eucsar.toml recovery --corner slow`);
comp_noise reads 196, 162 and 238 uV at tt, slow and fast (`... noise --corner X`). The power
bench reads analog_uw 14.68 uW at tt (`signoff sim signoff/eucsar.toml power --corner tt`; 14.99
before), and the trim bench on 3 samples at tt 0.34 mV at worst (`... trim --corner tt --samples 3`).
Not run after the fix: trim over 30 samples at slow and fast, startup, oxide, and the crossings.

## Still open: third-order error at fast

At fast the residuals of the fit follow a third harmonic of about 0.8 LSB (codes 7 and 1014 read
0.8 and 0.7 LSB beyond the fit, codes 106 to 256 and 809 to 957 0.5 to 0.9 LSB inside it). Before
the fix the S, which reads as a third harmonic of the opposite sign, hid part of it. A second
probe deck samples vd, sets the nine DAC steps of the ideal search at once after the hold and
reads the final residue; fitting residue = a vd + b D + c vd^3 over 13 inputs from -937 to +937 mV
(D the ideal DAC sum) leaves 0.05 LSB rms and gives c = 8.8 mV at fast (25 inputs; 4.0 mV at tt). With the comparator's
inputs moved off the top plates to a fixed 0.5 V, c is 3.1 mV: about 5.6 mV comes from the
comparator input and 3.1 mV from the samplers and arrays. Neither moves with PRST, so the
neutralisation can't reach them; the comparator's part is the gate charge of preamp 1's pair,
whose common source follows the lower input while the sampled vd steers it, so the gate of
the higher input sits up to about 0.6 V above its source at fast. The sampler bench at fast
reads 75.9 dB SFDR (`signoff sim signoff/eucsar.toml sampler --corner fast`), so the samplers'
part appears only with the DAC steps, when the top plates return from vd to mid-rail.
