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

## Third-order error at fast (open)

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

### What the comparator's part is

Probe deck (schematic, kept outside the repository): the comparator and its bias alone, CLK
low (PRST low, preamp 1 amplifying as it does at the end of tracking), inputs at 0.5 V +-vd/2
from ideal sources, an .ac at 1 MHz at each vd from -1 to +1 V in 25 mV steps. The imaginary
input current gives dQ_P/dvd, the charge drawn by INP per volt of vd; integrated, its odd part
fitted to q1 vd + q3 vd^3. The top plate floats from the sample to the last decision and goes
from vd to about zero, so the residue carries +2 Q_odd(vd) / 3.35 pF, and 2 q3 / 3.35 pF is
the comparator's share of the cubic c.

| corner | dQ_P/dvd at vd = 0, +0.9, -0.9 V (fF) | q3 (fC at 1 V) | cubic on the residue (mV at 1 V) |
|---|---|---|---|
| tt | 48.9, 85.1, 28.5 | +3.35 | +2.00 |
| slow | 42.9, 81.1, 23.5 | +2.61 | +1.56 |
| fast | 55.3, 59.8, 84.2 | +7.67 | +4.58 |

At fast that is 4.6 of the 5.6 mV the converter probe put on the comparator, with the same
sign. The input's capacitance rises at large |vd| on both sides, and for two reasons, both in
the pair's gate-to-well charge with the well at the common source S:
- the device the sampled vd turns off (INP high) has its gate up to 0.6 V above its well and
  accumulates: at tt and slow dQ_P/dvd doubles at +0.9 V;
- the device it turns on (INP low) is in triode at fast. Operating points at fast, PRST low:
  INP at 0.05, 0.15, 0.25 and 0.35 V (vd = -0.9 to -0.3) put S at 0.391, 0.412, 0.486 and
  0.583 V while its drain P1N sits at 0.384 V (I_tail R_L): V_SD is 7, 29 and 103 mV, so
  below INP of about 0.25 V S stops following INP and the whole channel charge sits between
  INP and a fixed drain. The lower V_th at fast is why this corner is worst.
Without the neutralisation caps the same probe reads +0.15 mV at fast: the Miller charge of the
unneutralised pair is largest at balance and hid the rise; the neutralisation took that away,
and what it left is this cubic.

### Attempt 2: a cross-connected replica of preamp 1's pair (rejected in the probe)

A replica of the pair with its gates crossed, its own 8-unit tail and its drains at VSS was
meant to make each input's charge even in vd. It cannot: a differential pair is symmetric in
its two gates, so crossing them gives each input one more device whose source follows the
lower input, which is the mechanism itself. In the probe deck at fast the replica adds rather
than cancels: dQ_P/dvd 96.1, 158.2 and 96.4 fF at 0, +0.9 and -0.9 V, q3 +13.5 fC, a cubic of
+8.1 mV against +4.6 mV without it (the replica's drains at VSS keep it out of triode, but its
off device accumulates). It would also have added about 100 fF of input capacitance a side
and 4 uA. Not put in the design, no convert run.

### Attempt 3: the pair's n-well at VDD

Both parts are charge between a gate and the pair's well. With the well at VDD instead of S the
gate-to-well charge goes to a fixed node, where it depends on one input's voltage alone (its
odd part in vd is small, the gate stays below the well, so no accumulation), and the body
effect raises the pair's |V_th| by about 0.1 V, which lifts S and keeps the on device further
from triode. No device is added: the pair's bulk becomes a port of cells/preamp.spice (NW, with the
common source S beside it), which preamp 1 ties to VDD and preamp 2 to its own source (P2S);
the comparator's layout would move preamp 1's pair well tie from S1 to VDD. Probe deck as
above, preamp 1's well at VDD:

| corner | dQ_P/dvd at vd = 0, +0.9, -0.9 V (fF) | q3 (fC at 1 V) | cubic on the residue (mV at 1 V) |
|---|---|---|---|
| tt | 47.7, 52.1, 35.5 | -0.92 | -0.55 |
| slow | 42.3, 53.0, 36.0 | -0.12 | -0.07 |
| fast | 53.5, 49.3, 42.0 | -1.48 | -0.88 |

Tail headroom and noise, both wells at VDD (`signoff sim signoff/eucsar.toml noise --corner X --schematic`):
tail_vsd 343, 161 and 527 mV at tt, slow and fast (402, 188 and 620 before; at least 100);
comp_noise 186, 160 and 209 uV (191, 161 and 238 before); the chain's gain 19.1 at tt (18.3).

Convert (`signoff sim signoff/eucsar.toml convert --corner X --schematic`):
- both pairs' wells at VDD (commit 7ea55ca), fast: enob_fit 9.939 (9.228 before), codes 11
  to 1010, fit offset -0.58 LSB.
- the same, slow: ngspice found no operating point for segment 0 of the four (gmin and source
  stepping and the transient operating point all failed at -40 C), so no figure. The same deck
  with the old cells needs the transient operating point too but finds it; with preamp 2's
  well back at its source a plain .op converges at once.
- preamp 1's well alone at VDD (commit 832c7dd), slow: segment 0 now runs (8 codes), but
  segment 2 finds no operating point in the same way, so again no figure.

The well at VDD takes the comparator's part of the cubic away at every corner in the probe and
lifts fast to 9.94 bit, but the slow convert can't be run with it: at -40 C the whole
converter's operating point fails at t = 0 for one or another start phase. Why it fails was not
found (the body effect raises preamp 1's |V_th| and S; the bias cell's and the sequencer's
states at t = 0 were not looked at). Not run with the well at VDD: convert at tt, recovery at
slow, trim, startup, power. So the design keeps the well at S (the change is reverted, the
commits stay on the branch), and the third-order error at fast is still open: 9.228 bit at fast.
Next: find which node the slow operating point can't settle (an .op of segment 2 with the
old and new cells, comparing where Newton stalls), then run convert at tt and slow, recovery
at slow and the trim at tt with preamp 1's well at VDD.

### Attempt 3 kept

The slow operating point that stopped attempt 3 was the simulator's iteration limits, not the
circuit: with `itl1=500 itl6=200` in the configuration's simulator options (the whole
converter needed them at one start phase with the old cells too) every segment converges.
Preamp 1's well at VDD, preamp 2's at its source (cells/preamp.spice, the well a port of the
cell), schematic, `signoff sim signoff/eucsar.toml convert --corner X --schematic`:

| corner | enob_fit | codes |
|---|---|---|
| tt | 9.825 | 13 to 1010 |
| slow | 10.182 | 14 to 1007 |
| fast | 9.939 (both wells at VDD, attempt 3's first cut) | 11 to 1010 |

With it `signoff sim signoff/eucsar.toml noise --corner X` on the drawn comparator reads
tail_vsd 343 and 161 mV and noise 139 and 118 uV at tt and slow. The layout ties preamp 1's
pair rows' n-well to VDD. The CI run of this state gives the figures on the drawn comparator
at every corner (doc/design_review.rst).
