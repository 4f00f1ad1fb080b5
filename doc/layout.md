# EUCSAR comparator and bias layouts

The comparator (cells/preamp.spice, cells/latch.spice, cells/comparator.spice: preamp 1,
preamp 2, the latch with its 4-bit trim and the PRST delay) is drawn by one script,
layout/comparator.py, with IHP's SG13G2 PCells placed one at a time through KLayout's
Python module. `make layout` writes build/gds/comparator.gds and this page's picture
(layout/render.py, KLayout's own image export with the kit's layer colours). The device
sizes are named constants at the top of the script and match the netlists; a change of
size there is one edit.

![comparator layout](plots/comparator_layout.png)

## Floor plan

| place | what |
|---|---|
| bottom left | the 16 rppd load legs (0.5 x 38 um for preamp 1, 0.5 x 66 um for preamp 2), upright, and the two output shorts beside their top ends |
| bottom right, beside the legs | preamp 1's pair (two rows), preamp 2's pair |
| above, from the bottom | latch NMOS and PMOS rows; the trim array (two rows) with the preamps' tails; the trim's gate switches (NMOS, PMOS); the PRST delay (NMOS, PMOS); its two cap_cmim |

Every device terminal rises on Metal2 into a channel above its row, where each net has a
Metal3 track; an NMOS row and the PMOS row above it share one channel, the upper row's
terminals coming down on Metal4. A net found in several channels has one Metal4 column near
its pins. Ports are labelled on Metal3 in the top cell: INP INN CLK OUTP OUTN TRIM3..0 VBP VDD
VSS. Substrate ties (ptap, VSS) stand in every row of devices at most 18 um apart; each PMOS row's n-well
is broken by a ptap at that pitch and goes on with an ntap (VDD, or the pair's common source
for the preamp pairs, whose bulk is their source). The deck's LU.a (P+ in an n-well within
20 um of its tie) passes.

Size: 122.3 x 163.1 um, area 19,938 um2 (comparator.area_um2 from `signoff run
signoff/comparator.toml`). The tall load legs set the height of the lower part.

## Matching

| pair | drawn as | pattern |
|---|---|---|
| preamp 1 input pair, XP1/XP2 56u/0.3u ng 8 each | each split in four parts of 14u/0.3u, 2 fingers | cross-quad: A B B A over B A A B; a 7u/0.3u dummy at both ends of each row, tied to the common source |
| preamp 2 input pair, 8u/0.4u ng 2 each | two parts of 4u/0.4u each | A B B A, 4u/0.4u dummies at both ends |
| latch input pair, XM1/XM2 2u/0.5u | two parts of 1u/0.5u each | A B B A |
| preamp 1 loads, four 0.5u x 38u legs a side | 8 legs in one row | A B B A A B B A |
| preamp 2 loads, four 0.5u x 66u legs a side | 8 legs in one row | A B B A A B B A |
| trim units, 34 x 1u/2u | one array of two adjacent rows of 17 | each bit's two steering units first, then its series stack |

LVS merges the parallel parts, so the extracted netlist holds the same devices as the
schematic; in simulation each part has its own mismatch draw.

## Checks

All from `signoff run signoff/comparator.toml` (kind analog), which includes
signoff/comparator.limits.toml, a copy of the locked limits:

- drc: the kit's KLayout deck (sg13g2), zero errors. Density rules are not run (the cell is
  no finished tile) and antenna rules are not run.
- lvs: Magic extracts the flattened GDS and netgen matches it against the three netlists:
  141 devices and 12 ports match, in the configuration's port order.
- pex: Magic's capacitance extraction (no wire resistance), 1,002 fF of wiring in all
  (comparator.wiring_fF). This extracted netlist is what the benches simulate.
- faults: tests/faults/layout_crossed_quadrant.patch wires one quarter of XP2 (gate INN) to
  P1N; lvs fails on it (`signoff run signoff/comparator.toml --only faults,lvs`).
- spec, comp_noise_drawn (at most 600 uV): judged on the extracted comparator and the
  extracted bias (section "Bias" below).

While iterating, `signoff extract signoff/comparator.toml comparator` runs the match and
writes build/extracted/comparator.spice in a few seconds.

## Extracted against schematic

The schematic figures come from the same commands with `--schematic` on a copy of the
project before this layout (commit a85d466: the comparator's netlists with their estimated
wire capacitors, since removed), except the trimmed offset at fast, which is the project's
record (signoff/pending, schematic). The extracted ones simulate
build/extracted/comparator.spice with the bias from its schematic. Only the tt and fast
corners of the trim and tt of the noise bench ran in eucsar.toml.

| figure | schematic | extracted | run |
|---|---|---|---|
| comparator noise, tt | 204.3 uV | 163.6 uV | `signoff sim signoff/eucsar.toml noise --corner tt` |
| comparator noise, slow / fast | | 133.7 / 203.5 uV | `signoff run signoff/comparator.toml` |
| preamp chain gain (noise bench) | 18.27 | 18.27 | as above, tt |
| offset after trim, 30 samples at tt | 0.031 to 0.219 mV | 0.031 to 0.281 mV | `signoff sim signoff/eucsar.toml trim --corner tt` |
| offset before trim at tt, mean and sigma of 30 | -0.15 mV, 0.95 mV | +0.03 mV, 0.88 mV | as above |
| offset before trim at tt, range | -2.63 to +1.53 mV | -2.12 to +2.44 mV | as above |
| trim step at tt, mean | 0.459 mV | 0.440 mV (0.413 to 0.463) | as above |
| offset after trim, 30 samples at fast (code held from tt) | worst 1.219 mV, 1 of 90 values over 1.2 mV (tt, slow, fast) | 0.031 to 1.156 mV, none over 1.2 mV, 3 over 1.0 mV | `signoff sim signoff/eucsar.toml trim --corner fast` |
| offset before trim, fast less tt, per sample | | mean -0.33 mV, sigma 0.42 mV | as above |
| offset after trim, 30 samples at slow | worst 1.094 mV (the project's record) | not measured: 30 of 30 runs "all 7 decisions gave 0" | `signoff sim signoff/eucsar.toml trim --corner slow` |
| offset before trim at tt, nominal (no mismatch) | -0.07 mV | +0.31 mV | `signoff sim signoff/eucsar.toml trim --corner tt --samples 0` |
| offset before trim at fast, nominal | -0.07 mV | 0.00 mV | `... trim --corner fast --samples 0` |
| latch decision after the strobe, 2 mV in | 0.73 ns | 1.83 ns | probe deck (below) |
| latch decision after the strobe, 20 mV in | 0.56 ns | 1.39 ns | probe deck |
| the same at slow (sample 1's draw), 2 mV / 20 mV in | 1.14 / 0.97 ns | 4.03 / 2.73 ns | probe deck, slow |

Wiring on the sensitive nodes (sum of the extracted capacitors on each net, to all others):
INP 11.3 fF, INN 10.6 fF; P1P 28.8, P1N 29.0; P2P 27.2, P2N 29.5; latch X 13.2, Y 12.3,
LP 17.3, LN 15.5, Q 16.9, QB 14.9; PRST 22.4; CLK 28.1. The schematic's estimates were 2 fF on each preamp
output, 5 fF on PRST, 0.5 fF on X and Y and 1 fF on LP and LN.

- Noise falls on the extracted netlist because the wiring on the preamps' outputs narrows the
  band over which the chain's noise is integrated; the gain is unchanged.
- The latch decides about 2.5 times slower, from the wiring on its inner nodes. The trim
  bench reads the outputs 2.5 ns after the strobe: a 2 mV input decides with about 0.6 ns to
  spare, and inputs of some tens of uV, the last steps of its bisection, may not have decided,
  which reads as 0. At slow the extracted latch takes 2.7 ns for 20 mV, so no decision of the
  trim bench's slow runs is read as made: comp_offset_trimmed cannot be measured at slow on the
  extracted netlist. The architecture's budget for the latch is 0.25 LSB resolved within
  10 ns at slow ("EUCSAR architecture", section "Blocks, ports, budgets", latch); the extracted latch takes about 4 ns for
  2 mV, so it is the bench's 2.5 ns read (measure/offset.py, read_ns) that no longer holds,
  and it is left as it is here. A copy of the project outside it, with read_ns = 7.5 and
  nothing else changed, gave 0.031 to 1.094 mV after trim at slow over the same 30 samples
  (`signoff sim signoff/eucsar.toml trim --corner slow` in that copy); this is a diagnostic,
  not the project's bench.
- The offset's drift from tt to fast is larger than the schematic's: the nominal switching
  point moves by -0.31 mV (the schematic's does not move), each sample's by -0.33 mV on
  average. The code chosen at tt leaves at most 1.156 mV at fast, under the 1.2 mV of
  comp_offset_trimmed but with less room than at tt. An earlier cut, with the latch's inner
  nodes packed on shared tracks, drifted by -1.35 mV and failed 22 of 30 samples at fast
  (doc/failures/comparator-layout-wire-load.md): the trimmed offset rests on the balance of
  the latch's two sides, X against Y and LP against LN, and of P2P against P2N.

The probe deck is a copy of the trim bench's search deck (build/signoff/eucsar.sim.trim/...
/search_tt.sp) with one transient a step of input, kept outside the project; both netlists at
tt, nominal, code 8.

## Bias

The bias (cells/bias.spice: the weak-inversion beta multiplier with K = 8, R_B in rppd, the
cascoded NMOS, the start-up with its long PMOS and its MIM) is drawn by layout/bias.py with the
same rows, channels and wiring as the comparator (it hands its list of rows to
layout/comparator.py's build). `make layout` writes build/gds/bias.gds and
doc/plots/bias_layout.png.

![bias layout](plots/bias_layout.png)

| place | what |
|---|---|
| bottom left | R_B: ten rppd legs of 1 x 46 um, upright, in series as a meander |
| beside R_B, bottom row | M1 (XN1, 2 units) and M2 (XN2, 16 units) of 4u/1u |
| beside R_B, second row | the cascodes XC1 and XC2 (4 units), then XSD and XSS |
| beside R_B, third row | the PMOS mirror XP3, XP4 (1u/2u) |
| above R_B | XSP (0.15u/100u) alone in its row |
| top left | XCK, cap_cmim 8 x 8 um, top plate on X |

Size: 111.5 x 67.9 um, area 7,566 um2 (bias.area_um2). XSP's 100 um channel sets the width;
the space right of R_B above the NMOS rows (about 60 x 35 um) is empty.

| devices | pattern |
|---|---|
| M1 : M2, K = 8 (A: M1's 2 units, B: M2's 16) | one row B B B B A B B B B B B B B A B B B B, a dummy (all on VSS) at each end; the ties stand after every fifth device, so the row is symmetric about its middle |
| XC1 : XC2 (A: XC1, B: XC2's 4 units) | B B A B B, a dummy at each end |
| XP3, XP4 (one unit each) | side by side, a dummy (on VDD) at each end |
| R_B | one row of ten legs |

Ties: a ptap (VSS) at most 18 um along every NMOS row; the PMOS rows' n-wells have an ntap
(VDD) at each end. XSP's channel is P+ over 100 um, so three ntaps stand under it, at a sixth,
a half and five sixths of its length (the first cut had one LU.a error there,
doc/failures/bias-layout-long-channel-tie.md).

Checks (`signoff run signoff/comparator.toml`, whose bias cell now has its layout and ports
VBP VDD VSS, as in benches/blocks.toml for signoff/eucsar.toml):

- drc: zero errors; lvs: 39 devices and 3 ports match, in the subcircuit's port order.
- pex: 266 fF of wiring (bias.wiring_fF). By net, to all others: VN 42.4 fF, VS 41.9, D2 36.5,
  X 34.1, VBP 12.8, VC 12.1 (`signoff extract signoff/comparator.toml bias`).
- LVS refuses ideal elements, so the 20 fF estimate of VBP's wire to the comparator left
  cells/bias.spice: it is CWIREVBP in cells/eucsar.spice and in each bench that joins the two
  cells (benches/*.sp, the trim deck in measure/offset.py).
- The startup bench no longer prints the loop gain: its device probes (@n.xb.xn1a...) do not
  exist in the extracted netlist, whose devices are renumbered. The schematic's 0.34 stays in
  the notes of cells/bias.spice.

Start-up, extracted bias (and extracted comparator) against the schematic, from
`signoff sim signoff/eucsar.toml startup --corner X` and the same with `--schematic` (both with
the bench's 20 fF on VBP):

| corner | t_start_us extracted | schematic | ibias_ua extracted | schematic | vbp_v extracted |
|---|---|---|---|---|---|
| tt | 0.593 | 0.436 | 0.511 | 0.512 | 0.721 |
| slow | 0.788 | 0.575 | 0.358 | 0.358 | 0.558 |
| fast | 0.331 | 0.336 | 0.670 | 0.680 | 0.893 |

bias_startup (at most 2.0 us) is met at every corner. The 1 us ramp is the worse one; the
extracted core starts 0.15 to 0.2 us later at tt and slow, from the wiring on VN, VS, D2 and X.

Planted fault 2 (tests/faults/bias_startup_gate.patch, XSS's gate on VBP) now patches
layout/bias.py as well as cells/bias.spice, and its entry in signoff/eucsar.toml rebuilds the
layout (`build = "make layout"`). With the old patch, which changed the schematic alone, the
benches simulated the unchanged extracted bias and bias_startup passed (0.595, 0.789, 0.332 us
at tt, slow, fast: `signoff run signoff/eucsar.toml --only faults`, the faulted copy's run).
With the new patch, in a copy of the project outside it (`make layout`, then
`signoff sim signoff/eucsar.toml startup --corner X`), the extracted bias matches the patched
schematic and bias_startup fails: 92.6, 94.8 and 90.4 us at tt, slow and fast, from the 1 ms
ramp. The faults check itself was not run to its end: it first runs the whole clean
specification (the convert bench among it), and was stopped.

comp_noise_drawn: in this project as it stands the comparator's LVS fails (its netlists gained
preamp 1's neutralisation capacitors and a new latch after its layout was drawn), so the
extracted comparator has none of the schematic's net names, the noise bench's probe of
xcomp.p2p finds a floating node and no corner gives a value. In a copy outside the project
with the comparator's three netlists and the noise bench's latch replica of commit 8d90029
(those its layout was drawn from), `signoff run signoff/comparator.toml --only lvs,pex,spec`
matched both cells and judged the row on the two extracted netlists, with no "met on the
schematic": 163.6, 133.7 and 203.5 uV at tt, slow and fast (at most 600). This is a
diagnostic, not the project's run.

## Not done

- The latch's inner wiring (X, Y, LP, LN) is still 10 to 25 times the schematic's estimate
  and 1 to 2 fF unequal between the two sides; a latch drawn by hand as a mirror image about its
  middle, the cross-coupled pairs abutted, would carry much less and alike. A first try within
  this script (mirror-image rows with a palindrome of tracks) made the nodes heavier (X 18 fF)
  and the latch too slow for the trim bench, and was not kept.
- No other bench with the comparator (convert, recovery, power) was run on the extracted
  netlist.
- Bias: only the startup bench ran on its extracted netlist in signoff/eucsar.toml (three
  corners); trim, noise, convert, recovery, power, sampler and oxide did not. The faults check of
  signoff/eucsar.toml was not run to its end (see "Bias"). Its empty corner (about 60 x 35 um)
  could take the MIM or the mirror rows if the area matters at the top.

Failures met while drawing: doc/failures/comparator-layout-nbulay-notch.md,
doc/failures/comparator-layout-wire-load.md and doc/failures/bias-layout-long-channel-tie.md.
