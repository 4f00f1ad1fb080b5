# EUCSAR layouts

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
| bottom left | one row, left to right: the trim reference's rppd string (XTR0..XTR7, 0.5 x 200 um each, every leg drawn as three upright segments of 66.66, 66.68 and 66.66 um in series, the 8 legs side by side); preamp 2's 8 load legs (0.5 x 66 um); the two output shorts beside their top ends (each as two halves, see below); preamp 1's 8 load legs (0.5 x 38 um), next to its pair |
| bottom right, beside the legs | preamp 1's pair (two rows, each with half of preamp 1's tail at its right end), its two neutralisation caps (XCNP, XCNN, 3.7 x 3.7 um), preamp 2's pair |
| above, from the bottom | the latch core (below); the trim array (two rows, each bit's steering pair at the right end, above the core); the trim's gate switches (NMOS, PMOS) with preamp 2's tail; the trim reference (NMOS row, then two rows of its PMOS sub-units); the PRST delay (NMOS row; PMOS row with, outside its n-well, the delay's rppd string, 32 legs of 0.5 x 12.5 um, and the clock inverters in a well of their own beyond it) |

Every device terminal rises on Metal2 into a channel above its row, where each net has a
Metal3 track; an NMOS row and the PMOS row above it share one channel, the upper row's
terminals coming down on Metal4. A net found in several channels has one Metal4 column near
its pins. Ports are labelled on Metal3 in the top cell: INP INN CLK OUTP OUTN TRIM3..0 VBP VDD
VSS. Substrate ties (ptap, VSS) stand in every row of devices at most 18 um apart; each PMOS row's n-well
is broken by a ptap at that pitch and goes on with an ntap (VDD, or the pair's common source
for the preamp pairs, whose bulk is their source). The deck's LU.a (P+ in an n-well within
20 um of its tie) passes.

### The latch core

The StrongARM latch, its SR pair, its output inverters and its clock inverter stand in two rows
of their own (NMOS below, PMOS above), each row the mirror image of itself about one axis with
the nets swapped (X and Y, LN and LP, Q and QB, A1 and B1, OUTN and OUTP, P2P and P2N). The
clock inverter (XCKN, and XTL with XCKP in the PMOS row) stands on the axis. Only the nodes
that join the two rows (X, Y, LN, LP, Q, QB, OUTN, OUTP) meet in the channel between them; their
pins and gate contacts face it, every other pin faces away: the NMOS row's sources and its
clock gates into a channel below it, the PMOS row's sources, the tail node, A1 and B1, the
clock's gates and preamp 2's outputs into a channel above it. LN, LP, Q and QB change tracks at
the axis (one net of each pair climbs on Metal4, the other passes under on Metal2), so that
each side's LN or LP lies on the same level as the other side's twin, and X and Y share one
track. The devices on LN and LP stand next to the axis; each gate is contacted beside a source.
P2P and P2N come up on two columns side by side left of the core, and their tracks are drawn
alike long in every channel; the clock's two nets come on columns right of it, and their
tracks in the channels above and below the core run as far left of the axis as right, so that
both halves' drops cross them alike. The clock inverter XCKN is two fingers, S D S, with its
drain on the axis. No other column passes within 7.2 um of the core.

### The PRST delay

PRST is CLK delayed on both edges by an rppd string read at VDD/2 (cells/comparator.spice,
prst_delay; doc/failures/comparator-prst-spread.md). Its two rows stand at the top, the NMOS row
under the PMOS row, sharing one channel. From left to right: the trim reference's XTPD (PMOS row
only), the PRST driver, the threshold inverter; then, in the PMOS row past the end of its n-well,
the string: 32 legs of 0.5 x 12.5 um side by side, joined head to head in Metal1 alternately at
the top and the bottom, so that only its two ends come down into the channel. A's end is the first
leg, beside the threshold inverter; the clock inverters stand beyond the last leg, in a well of
their own (NMOS below them), next to the string's driven end CKD. The legs' body is the substrate
(VSS), as in the schematic; the wells keep the devices' height beside the taller string (drawn
as tall as the row, they broke NBL.a). LVS merges the 32 legs into the schematic's 8 x 50 um.
A and AN, the nodes that ramp slowly, have a free track on each side. Extracted wiring (same
command as below): A 4.6 fF, AN 5.1, CKB 7.6, CKD 5.8, the string's 31 joints 10.7 in all; the old
cell's twelve inner nodes carried 121 fF (A 10.1, B 12.5, AN 6.6, BN 9.3, Q 15.7, QB 18.6, ...).
PRST 32.8 fF (33.1 before), CLK 28.3 fF (33.3: the delay's clock inverter now stands nearer the
clock's column). No net of the delay couples to any of the preamps' or the latch's twin nodes;
PRST's and the clocks' couplings to them are those of the table below to 0.001 fF.

### PRST and the preamps' outputs

PRST swings the full supply twice a conversion step, and preamp 1's outputs move with their
common mode when it lets them go, so the wires of both are drawn to load each output pair
alike (doc/failures/layout-prst-coupling.md):

- Each output short (XS of cells/preamp.spice, 1u/0.13u) is two halves of 0.5u/0.13u in
  parallel, drawn N P G | G N P: strips N and P, the gate contact 1.5 um beside the strip, the
  two gates next to each other. The mirror image about the gates swaps P and N, so PRST's drops
  see both outputs alike. A ptap stands between preamp 1's short and preamp 2's. LVS merges the
  halves into the schematic's one device.
- In the channel above the resistors PRST has the lowest track, so every output's drop from
  the shorts crosses it once a half; then VSS, preamp 1's outputs, a second VSS track (a shield,
  as long as the channel), preamp 2's outputs.
- In the channel above preamp 2's pair: its common source S2, VSS, preamp 1's outputs (the
  pair's gates), a VSS shield, preamp 2's outputs. The pair's four parts are drawn G S D, D S G,
  G S D, D S G (A B B A), so that each gate drop stands beside a source, not beside a drain.
- Preamp 1's outputs come up on two columns side by side just right of the resistor row, clear
  of preamp 2's drains; preamp 2's columns stand at least 14 um left of them (at 7 um the
  nearer two columns, P1P's and P2P's, coupled 0.13 fF more than P1N's and P2N's).

Couplings between these nets, summed over the extracted capacitors of each pair of nets
(`signoff extract signoff/comparator.toml comparator`, on commit ffe8635 before and on this
layout after), in fF:

| pair | before | after | its twin | before | after |
|---|---|---|---|---|---|
| PRST to P2P | 0.14 | 0.227 | PRST to P2N | 2.05 | 0.226 |
| PRST to P1P | 0.37 | 0.193 | PRST to P1N | 0.47 | 0.192 |
| P1N to P2P | 2.53 | 0.644 | P1P to P2N | 1.54 | 0.603 |
| P1N to P2N | 0.26 | 0.250 | P1P to P2P | 0.67 | 0.259 |
| S2 to P2P | 1.27 | 1.014 | S2 to P2N | 1.88 | 1.014 |

On the current layout (the preamps' loads, tails and trim pairs moved, below), same command:
PRST to P2P 0.227 and to P2N 0.235; PRST to P1P 0.235 and to P1N 0.234; P1N to P2P 0.685 and
P1P to P2N 0.623; P1N to P2N 0.262 and P1P to P2P 0.342; S2 to P2P and to P2N 1.014 fF.

In the round before, the shields and the longer tracks to the new columns added wiring to ground: P1P 35.8 to 40.8 fF,
P1N 33.6 to 41.0, P2P 34.0 to 38.6, P2N 35.6 to 39.2, PRST 31.8 to 35.6 (sums of each net's
extracted capacitors, same runs). The lower row of the resistors grew 7.8 um wider with the
halves and the third ptap.

Size: 132.5 x 185.4 um, area 24,566 um2 on the current layout (comparator.area_um2 from `signoff run
signoff/comparator.toml -j 1`; the PRST delay's string made the top 4.5 um taller); 132.5 x 180.9 um and
23,964 um2 with the old delay; 133.7 x 185.8 um and 24,843 um2 in the round before; 125.9 x 185.8 um and 23,394 um2 before the shorts were split. The tall load legs and the 200 um string set the height of the
lower part.

## Matching

| pair | drawn as | pattern |
|---|---|---|
| preamp 1 input pair, XP1/XP2 56u/0.3u ng 8 each | each split in four parts of 14u/0.3u, 2 fingers | cross-quad: A B B A over B A A B; a 7u/0.3u dummy at both ends of each row, tied to the well (VDD), not to the common source, whose junctions the tail must charge after a full swing; half of the tail (4 units) at the right end of each row |
| preamp 2 input pair, 8u/0.4u ng 2 each | two parts of 4u/0.4u each | A B B A, drawn G S D, D S G, G S D, D S G; 4u/0.4u dummies at both ends |
| latch input pair, XM1/XM2 2u/0.5u | one device of two 1u fingers each (tail, X or Y, tail) | A B, mirror images either side of the tail, 20 um apart centre to centre |
| latch cross-coupled pairs, reset switches, SR pair, output inverters | one device each | mirror images about the latch's axis |
| preamp 1 loads, four 0.5u x 38u legs a side | 8 legs in one row | A B B A A B B A |
| preamp 2 loads, four 0.5u x 66u legs a side | 8 legs in one row | A B B A A B B A |
| trim units, 34 x 1u/2u | one array of two adjacent rows of 17 | each bit's two steering units first, then its series stack |
| trim reference sub-units, 13 x 0.5u/6u (6 into D, 7 into M) | two rows | M D M D M D M over D M D M D M, so both sets share a centre |
| trim reference NMOS, XTND/XTNM and XTNX/XTNY 2u/8u | one row | each mirror pair side by side |

The latch's input pair gave up its A B B A for mirror-image halves: in A B B A the X parts
stand at both ends and the Y parts in the middle, so X and Y cannot carry alike wires. Its
offset is divided by the preamps' gain (about 18) and the trim takes out what stays fixed.

LVS merges the parallel parts and the series segments, so the extracted netlist holds the
same devices as the schematic; in simulation each part has its own mismatch draw.

## Checks

All from `signoff run signoff/comparator.toml` (kind analog), which includes
signoff/comparator.limits.toml, a copy of the locked limits:

- drc: the kit's KLayout deck (sg13g2), zero errors. Density rules are not run (the cell is
  no finished tile) and antenna rules are not run.
- lvs: Magic extracts the flattened GDS and netgen matches it against the three netlists:
  159 devices and 12 ports match, in the configuration's port order (169 with the old PRST delay).
- pex: Magic's capacitance extraction (no wire resistance), 1,324 fF of wiring in all on the current layout (1,346 fF with the old PRST delay, 1,393 fF in the round before)
  (comparator.wiring_fF; 1,319 fF before PRST's wires were balanced), of which 172 fF on the
  trim reference VBT and 55 fF on its node D. This extracted netlist is what the benches
  simulate.
- faults: tests/faults/layout_crossed_quadrant.patch wires one quarter of XP2 (gate INN) to
  P1N; lvs fails on it (`signoff run signoff/comparator.toml --only faults,lvs`).
- spec, comp_noise_drawn (at most 600 uV): judged on the extracted comparator and the
  extracted bias (section "Bias" below).

While iterating, `signoff extract signoff/comparator.toml comparator` runs the match and
writes build/extracted/comparator.spice in a few seconds.

## Extracted against schematic

The extracted figures simulate build/extracted/comparator.spice with the bias from its
schematic, each bench at one corner; the trim and noise runs were made at commit bb72f7f,
before the PRST delay was redrawn (the preamps' and the latch's nets extract the same to
0.01 fF after it), the recovery run after it; with the trim bench reading the comparator 5 ns
after the strobe (measure/offset.py; it read at 2.5 ns before, see below). The schematic
figures are the project's record for the same netlists (doc/design.md and
doc/failures/trim-over-corners.md, attempt 3, read at 2.5 ns), except the probe deck's.
The rows that name PRST's balanced wires come from this layout with the extracted bias too, as
signoff/eucsar.toml now simulates them.

| figure | schematic | extracted | run |
|---|---|---|---|
| comparator noise, tt | 195 uV | 135.4 uV (141.4 before PRST's wires were balanced) | `signoff sim signoff/eucsar.toml noise --corner tt` |
| preamp chain gain (noise bench), tt | | 18.62 (18.29 before) | as above |
| comparator noise, slow, tt, fast (comp_noise_drawn) | | 114.5, 135.4, 157.0 uV | `signoff run signoff/comparator.toml` |
| offset after trim, 30 samples at tt | worst 0.22 mV | 0.031 to 0.219 mV | `signoff sim signoff/eucsar.toml trim --corner tt -j 2` |
| offset before trim at tt, range; mean and sigma of 30 | -2.49 to +1.54 mV | -2.86 to +1.98 mV; -0.08 mV, 1.37 mV | as above |
| trim step at tt, 30 samples | 0.368 to 0.449 mV | 0.370 to 0.445 mV (mean 0.408) | as above |
| offset after trim, 30 samples at slow (code held from tt) | worst 0.78 mV | 0.031 to 0.719 mV, all 30 measured | `signoff sim signoff/eucsar.toml trim --corner slow -j 2` |
| offset after trim, 10 samples at slow, PRST's wires balanced | | 0.031 to 0.594 mV, all 10 measured; before trim -0.62 to +2.33 mV; trim step 0.354 to 0.433 mV; codes 3 to 10 | `signoff sim signoff/eucsar.toml trim --corner slow --samples 10 -j 1` |
| trim step at slow | 0.339 to 0.443 mV | 0.332 to 0.427 mV | as above |
| offset before trim, slow less tt, per sample | rms 0.29 mV | mean +0.20 mV, rms 0.33 mV | as above |
| offset after trim, 30 samples at fast (code held from tt) | worst 0.72 mV | 0.031 to 0.594 mV, none over 1.0 mV | `signoff sim signoff/eucsar.toml trim --corner fast -j 2` |
| trim step at fast | 0.394 to 0.458 mV | 0.394 to 0.452 mV | as above |
| offset before trim, fast less tt, per sample | rms 0.28 mV | mean -0.08 mV, rms 0.22 mV | as above |
| recovery at slow, wrong decisions (at most 0), current layout | 0 | 0 of 40; the +0.49 mV residue gives +1.59 mV at P2 by the strobe (schematic +4.61); doc/failures/layout-recovery-gain.md | `signoff sim signoff/eucsar.toml recovery --corner slow` |
| current layout: comparator noise, tt; chain gain | | 141.2 uV; 18.62 | `signoff sim signoff/eucsar.toml noise --corner tt` |
| current layout: comparator noise, slow, tt, fast (comp_noise_drawn) | | 119.6, 141.2, 163.1 uV | `signoff run signoff/comparator.toml -j 1` |
| current layout: offset after trim, 10 samples at slow | | 0.094 to 0.906 mV; before trim -3.01 to +2.30 mV (at tt -3.19 to +1.95); trim step 0.346 to 0.431 mV; codes 3 to 15 | `signoff sim signoff/eucsar.toml trim --corner slow --samples 10 -j 1` |
| current layout: recovery at tt, fast | | 0 of 40 at both; at tt the +0.49 mV residue gives +3.13 mV at P2 by the strobe, -0.49 mV gives -11.85 mV (diagnostic copy of the deck) | `signoff sim signoff/eucsar.toml recovery --corner tt` (and `fast`) |
| recovery at slow, the round before | 0 | 10 of 40, before and after PRST's wires were balanced: the same 10, each +0.49 mV residue on the top plates (the +0.25 LSB input of the second and third frames) read 0 (20 of 40, both signs, before the PRST delay was redrawn); doc/failures/layout-prst-coupling.md | `signoff sim signoff/eucsar.toml recovery --corner slow` |
| rppd PRST delay (current layout): CLK falling to PRST falling, tt / slow / fast | 4.70 / 5.33 / 4.23 ns | 7.62 / 8.98 / 6.69 ns (old cell 7.35 / 12.43 / 4.97) | PRST probe deck (doc/failures/comparator-prst-spread.md), each corner |
| rppd PRST delay: CLK rising to PRST rising, tt / slow / fast | 4.35 / 5.24 / 3.87 ns | 6.96 / 8.71 / 6.03 ns (old cell 5.58 / 9.83 / 3.73) | as above |
| rppd PRST delay: recovery, wrong decisions at slow, tt, fast | | 0, 0, 0 of 40; at slow the +0.49 mV residue gives +1.63 to +1.67 mV at P2 by the strobe, -0.49 mV gives -10.18 to -10.20 mV, PRST falls 32.7 to 32.9 ns before the strobe (the old cell in the same diagnostic copy of the slow deck: +1.64 to +1.69, -10.13 to -10.25 mV, 29.3 to 29.5 ns) | `signoff sim signoff/eucsar.toml recovery --corner slow` (and `tt`, `fast`) |
| rppd PRST delay: comparator noise, slow / tt / fast; chain gain | | 119.64 / 141.14 / 163.09 uV; 18.66 / 18.62 / 18.13 (119.6 / 141.2 / 163.1 uV before) | `signoff sim signoff/eucsar.toml noise --corner slow` (and `tt`, `fast`); comp_noise_drawn from `signoff run signoff/comparator.toml -j 1`: 119.64, 141.15, 163.10 uV |
| rppd PRST delay: offset after trim, 10 samples at slow | | 0.031 to 0.531 mV; before trim -0.78 to +3.10 mV (at tt -0.54 to +2.88); trim step 0.342 to 0.432 mV; codes 1 to 9 | `signoff sim signoff/eucsar.toml trim --corner slow --samples 10 -j 1` |
| rppd PRST delay: offset after trim, 10 samples at fast | | 0.031 to 0.469 mV; before trim -0.68 to +2.77 mV; trim step 0.373 to 0.438 mV; codes 1 to 9 | `signoff sim signoff/eucsar.toml trim --corner fast --samples 10 -j 1` |
| the old cell, same two trim runs today (a copy of commit 77edc56 outside the project) | | slow 0.094 to 0.906 mV, codes 3 to 15, at tt before trim -3.19 to +1.95 mV; fast 0.031 to 0.469 mV | as above, in that copy |
| rppd PRST delay: start-up at tt | 0.436 us | 0.569 us (0.593 before) | `signoff sim signoff/eucsar.toml startup --corner tt` |
| LP - LN at 0.5 V after the start, slow, nominal, code 8, 20 mV / +2 mV / -2 mV in | 1.19 / 1.47 / 1.43 ns | 2.11 / 2.77 / 2.60 ns | probe deck (below), slow |

Wiring on the sensitive nodes, current layout (same command; doc/failures/layout-recovery-gain.md):
P1P 33.7, P1N 34.1 fF (7.6 of it between the two), P2P 30.8, P2N 30.7 (10.4 between), preamp 1's
common source P1S 35.1, S2 23.5, PRST 32.8, CLK 28.3, the latch's clock 23.9, latch X and Y 3.05,
LN 6.92, LP 6.94, Q 11.43, QB 11.44; the PRST delay's A 4.6, AN 5.1 (with the old delay PRST 33.1,
CLK 33.3, A 10.1 and B 12.5, AN 6.6, BN 9.3).
Between the clocks and the latch's twin nodes, no difference is over 0.03 fF.
The round before (same command on that layout): INP 15.2 fF, INN 14.7 fF;
P1P 40.8, P1N 41.0 (each with its neutralisation cap's plate wiring; 35.8 and 33.6 before PRST's
wires were balanced); P2P 38.6, P2N 39.2 (34.0, 35.6); latch X 3.05, Y 3.06, LN 6.94, LP 6.96,
Q 11.48, QB 11.48; the latch's clock 16.3; PRST 35.6 (31.8); CLK 25.7; preamp 1's common source
P1S 75.2. The last layout had X 13.2, Y 12.3, LP 17.3, LN 15.5 fF; the
schematic's estimates were 0.5 fF on X and Y and 1 fF on LP and LN.

- The latch's inner nodes now carry 3 to 7 fF, each equal to its twin within 0.04 fF, but
  still slow the latch: at slow it takes about 2.4 ns from the strobe to decide 2 mV (the
  schematic 1.1 ns), and about 1.2 ns more for the tens of uV of the bisection's last steps.
  With the read at 2.5 ns the trim bench read every slow decision as 0 (`signoff sim
  signoff/eucsar.toml trim --corner slow --samples 0`: "all 7 decisions gave 0"). The
  architecture's budget for the latch is 0.25 LSB resolved within 10 ns at slow ("EUCSAR
  architecture", section "Blocks, ports, budgets", latch), so the bench now reads 5 ns after
  the strobe, with a 100 ps step so that a search stays near 12 s (10.2 s before; 16.2 s at
  5 ns with the 50 ps step; the same 14 decisions at tt with either step).
- The pre-trim spread at tt is wider than the schematic's: the latch's cross-coupled pairs'
  mismatch counts more while its loads slow the regeneration, as in the earlier cuts.
- Noise falls on the extracted netlist because the wiring on the preamps' outputs narrows the
  band over which the chain's noise is integrated.

The trim samples of the rppd PRST delay are other draws than the old cell's: each extracted
device takes its mismatch in the netlist's order, and the delay's devices stand among the others,
so a changed delay redraws every sample (per sample at tt the offset before trim moved by -1.6 to
+3.3 mV, at random from sample to sample, which no change of PRST's timing could do). Only the spread of the two sets can be
compared, not a sample with its namesake.

The probe deck is a copy of the trim bench's slow deck (build/signoff/eucsar.sim.trim/...
/corner.sp, nominal, code 8) with one transient a step of input, kept outside the project;
the schematic's comes from the same bench with `--schematic`.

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

- The latch's inner nodes carry 3 to 7 fF of wiring, not the 0.5 to 1 fF of the schematic's
  estimate: at slow the drawn latch needs about twice the schematic's time, which the trim bench's
  later read covers. Shorter still would take the core's wiring in Metal1 and Metal2 beside the
  devices, without the channel's drops.
- The latch's input pair is A B (mirror images), no longer A B B A.
- Recovery at slow is met on the extracted netlist (0 of 40; 10 of 40 on the layout before,
  doc/failures/layout-recovery-gain.md), but with little margin: the +0.49 mV residue gives
  +1.63 to +1.67 mV at P2 by the strobe, and the drawn latch decides 1 from about +1.2 mV at P2
  (the schematic's from about -0.35 mV). The PRST delay's 3.4 ns more for the preamps at slow did
  not widen it (+1.64 to +1.69 mV with the old delay, same diagnostic deck): by 29 ns after PRST
  falls the chain has settled. The rest of the drawn latch's offset lies in its own wiring
  (with its wiring capacitors removed, -0.24 mV) and was not found.
- The PRST delay, drawn, falls 8.98 ns after the clock at slow and 6.69 ns at fast (12.4 and
  4.97 ns with the old cell): the preamps get 32.7 ns at slow and the DAC 6.69 ns at fast. The
  schematic's delay is about 3 ns shorter (5.33 and 4.23 ns), the wiring of the string's joints,
  A, AN and PRST being only in the drawn cell. Mismatch of the delay was not simulated; by the
  kit's figures the threshold inverter's sigma is about 10 mV (NMOS 0.15u x 0.5u: 14 mV), which
  moves the delay by about 0.1 ns on A's ramp of 80 to 110 mV/ns at VDD/2 (an estimate).
- On the current layout (the rppd PRST delay) `signoff run signoff/comparator.toml -j 1` ran
  every group (SIGNOFF PASS; planted fault 3 caught by lvs, its patch unchanged), and of
  signoff/eucsar.toml recovery (slow, tt, fast), noise (slow, tt, fast), trim (slow and fast,
  10 samples each) and startup (tt) ran. Trim at tt and the 30-sample runs were not repeated;
  convert, power, sampler and oxide did not run.
- With the old delay, the round before, the trim's worst after trim at slow grew from 0.594 to
  0.906 mV and sample codes reached 15, the top of the range.
- No other bench with the comparator (convert, power) was run on the extracted netlist. In the
  round before, after PRST's wires were balanced, `signoff run signoff/comparator.toml -j 1` ran every group
  (SIGNOFF PASS; planted fault 3 caught by lvs), and of signoff/eucsar.toml only recovery
  (slow), trim (slow, 10 samples) and noise (tt, slow) ran; trim at tt and fast and the 30-sample
  runs were not repeated.
- Bias: only the startup bench ran on its extracted netlist in signoff/eucsar.toml (three
  corners); trim, noise, convert, recovery, power, sampler and oxide did not. The faults check of
  signoff/eucsar.toml was not run to its end (see "Bias"). Its empty corner (about 60 x 35 um)
  could take the MIM or the mirror rows if the area matters at the top.

Failures met while drawing: doc/failures/comparator-layout-nbulay-notch.md,
doc/failures/comparator-layout-wire-load.md and doc/failures/bias-layout-long-channel-tie.md.

## Capacitor array

One side of the CDAC (cells/cdac.spice: the array cdac_array of 512 cap_cmim units, typed out by
scripts/gen_cdac_array.py, and the 17 bottom-plate switches of cells/dac_switch.spice with their
buffers) is drawn by layout/cdac.py with IHP's PCells, one at a time: the top cell `cdac`, written
by `make build/gds/cdac.gds`. The placement is a map of 17 rows of letters in the script, the
wiring plain loops over it. The array's schematic no longer carries estimated wire loads (LVS
refuses ideal capacitors): its wires are those of the extracted layout.

![capacitor array layout](plots/cdac_layout.png)

Size: 137.4 x 109.4 um, area 15,033 um2 (cdac.area_um2).

Ports, labelled in the top cell (x from the left edge of the ring's Metal5, which is x = -13.12 um
in the GDS; y from the bottom edge):

| port | layer | place |
|---|---|---|
| TOP | TopMetal1, 1.64 um wide | left edge, y 64.50 to 66.14 um |
| VDD, VSS, VREF | Metal3 rails, 1.6 um wide, across the cell | left edge, y 1.0 to 2.6, 6.8 to 8.4, 14.4 to 16.0 um |
| DN7 to DN0, DNU, UP0 to UP7 | Metal2, 0.3 um wide | bottom edge, one every 6.4 um, DN7 at x 13.54 um, in that order |

### Floor plan

| place (from the bottom) | what |
|---|---|
| 0 to 17 um | the switches, one 6.4 um slot each, V7 to V0, C0, G0 to G7 from left to right (108.8 um): the VDD rail; the buffers' PMOS in a well at VDD; their NMOS; the VSS rail; the final NMOS; the final PMOS in a well at VREF; the VREF rail. Each inverter's NMOS and PMOS stand one above the other, their drains and gates meeting in the gap between them; IN (DNk, UPk) enters on Metal2 at the bottom edge |
| 17.7 to 27.6 um | the channel: one Metal3 track a switch, 0.6 um apart; each group's Metal4 tracks come down onto it, the switch's output comes up |
| 36.8 to 93.8 um | the array, 2 x 2 um units on a 3.44 um pitch (MIM and the wide Metal5 space): row 0, the small groups, 32 units next to the channel; above it 16 rows of 30 |
| around | a ring of 120 dummy units, both plates on VSS, 9.3 um beyond TOP's metal; the ring's bottom row lies over the channel; a gap in its left side lets TOP's lead pass |

The map (upper case the v-bank, lower case the g-bank; A b7, B b6, C b5, D b4, E b3, F b2, G b1,
H b0, U C0, Z Z), row 16 at the top:

```
rows 13-16  .dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
rows  9-12  .AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
rows  5-8   .dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
rows  1-4   .AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
row   0     EEEEEEEEFFFFGGHUZhggffffeeeeeeee
```

### Matching

- b7 to b4 of each bank are split in quarters; rows 1 to 16 are four bands of four rows, each
  band holding one quarter of every one of these eight groups, the v-bank's quarter beside its
  g-bank twin (b7 8 columns, b6 4, b5 2, b4 1). The bands are alternately the pattern and its
  mirror image, so every group is point-symmetric about the centre of rows 1 to 16 and its
  centroid lies there.
- Every quarter's block is four rows tall. A group's Metal4 track passes the 0.24 um gaps between
  the plates of the units below it, and there the mesh above reaches it (about 8 aF a gap in the
  extraction); with equal blocks every one of these groups passes 2.75 gaps a unit. The first
  map, with blocks 8, 4, 2 and 1 rows tall, gave b4 9 gaps a unit and b7 1.56, and b7 came out
  0.12 LSB light (failure note "Capacitor array layout: the gaps between plates weighted the
  groups unequally").
- The small groups (b3 to b0, C0, Z) are in row 0, next to the channel, so no track crosses the
  array to reach them; row 0 reaches one column beyond the rows above on each side.
- The dummy ring keeps its metal beyond the extraction's 8 um side halo from TOP's (its Metal5
  8.7 um and its TopMetal1 9.5 um away), so it adds nothing to Cp_array in the extracted
  netlist; at the array's pitch its TopMetal1 would stand 1.8 um from TOP's, the 25 fF of the
  design review (R22). Physically it still couples a little; Magic does not count it.

### Routing

- TOP is one TopMetal1 net: a mesh of 1.64 um strips, one over every row and every column of
  units, so every unit has the same metal over its plate and its plate's margin; the mesh
  reaches 1.2 um past the outer units' MIM (0.6 um past their plates), where an outer unit's
  plate edge sees as much of it as an inner one's. It is led out at the left edge on row 8's
  strip (TOP, labelled on TopMetal1), for the sampler and the comparator.
- Bottom plates: each unit's Metal5 plate drops through a Via4 onto a Metal4 track under its own
  column, one track a block (a group's units in one band of a column), which runs down under the
  units, whose plates shield it from the mesh, to its group's channel track. A column carries
  five tracks (one a band, one for row 0), 0.6 um apart, the highest block's outermost. Z's
  track goes on to the VSS rail.
- VREF, VSS and VDD are rails of Metal1 (1.6 um) under Metal3 straps across the whole cell,
  labelled on Metal3 at the left edge; the ring's bottom corners drop to the VSS rail on Metal4.
- Ties: a ptap on the VSS rail and an ntap on each well's rail in every slot (LU.a and LU.b
  pass); every well is tied, the final PMOS's to VREF (its bulk), the buffers' to VDD.

### Figures, extracted

From `signoff run signoff/cdac.toml -j 2` at commit 2009487 (SIGNOFF PASS; the weights deck on the
extracted netlist, one run a corner): c is a group's capacitance to TOP, error its error against
its binary share of all switched groups in LSB, route its coupling beyond its units (c less its
units times the lone kit unit). Routes are the same at the three corners within 0.002 fF.

| corner | unit (fF) | LSB (fF) | Cp_array (fF) | largest error (LSB) |
|---|---|---|---|---|
| tt | 6.3200 | 6.7505 | 19.978 | 0.0169 (V3) |
| slow | 6.9184 | 7.3489 | 19.979 | 0.0155 (V3) |
| fast | 5.7212 | 6.1517 | 19.979 | 0.0185 (V3) |

| group | units | c tt | c slow | c fast | error tt | error slow | error fast | route (fF) |
|---|---|---|---|---|---|---|---|---|
| V7 | 128 | 864.06 | 940.66 | 787.42 | +0.0001 | +0.0002 | +0.0001 | 55.104 |
| V6 | 64 | 432.09 | 470.38 | 393.76 | +0.0081 | +0.0074 | +0.0089 | 27.606 |
| V5 | 32 | 216.04 | 235.19 | 196.88 | +0.0040 | +0.0038 | +0.0044 | 13.803 |
| V4 | 16 | 108.02 | 117.60 | 98.44 | +0.0019 | +0.0019 | +0.0022 | 6.901 |
| V3 | 8 | 53.89 | 58.68 | 49.10 | -0.0169 | -0.0155 | -0.0185 | 3.330 |
| V2 | 4 | 26.98 | 29.37 | 24.58 | -0.0035 | -0.0032 | -0.0038 | 1.698 |
| V1 | 2 | 13.49 | 14.69 | 12.29 | -0.0017 | -0.0016 | -0.0019 | 0.849 |
| V0 | 1 | 6.74 | 7.34 | 6.15 | -0.0009 | -0.0008 | -0.0010 | 0.425 |
| C0 | 1 | 6.74 | 7.34 | 6.15 | -0.0009 | -0.0008 | -0.0010 | 0.425 |
| G7 | 128 | 864.17 | 940.77 | 787.53 | +0.0161 | +0.0147 | +0.0177 | 55.212 |
| G6 | 64 | 432.09 | 470.38 | 393.76 | +0.0081 | +0.0074 | +0.0089 | 27.606 |
| G5 | 32 | 216.04 | 235.19 | 196.88 | +0.0040 | +0.0038 | +0.0044 | 13.803 |
| G4 | 16 | 108.04 | 117.61 | 98.46 | +0.0045 | +0.0041 | +0.0049 | 6.918 |
| G3 | 8 | 53.89 | 58.68 | 49.10 | -0.0169 | -0.0155 | -0.0185 | 3.330 |
| G2 | 4 | 26.98 | 29.37 | 24.58 | -0.0035 | -0.0032 | -0.0038 | 1.698 |
| G1 | 2 | 13.49 | 14.69 | 12.29 | -0.0017 | -0.0016 | -0.0019 | 0.849 |
| G0 | 1 | 6.74 | 7.34 | 6.15 | -0.0009 | -0.0008 | -0.0010 | 0.425 |

- weight_error (at most 0.1 LSB) is met at every corner; the largest is 0.0185 LSB at fast.
- A route less its binary share of all routes is the error times the LSB: at tt from -0.114 fF
  (V3, G3) to +0.109 fF (G7), within the 0.6 fF of the budget. Every unit couples about
  0.43 fF beyond its MIM, the mesh over its plate's margin and the gaps its track passes; that
  is in every group alike. The b7 to b4 groups carry 0.431 to 0.432 fF a unit, row 0's 0.425
  (one gap a unit, not 2.75); b3 of each bank, 0.416, has a unit in a corner of row 0, beyond
  the rows above, with no mesh over its plate's upper margin.
- Cp_array, TOP's capacitance to all but the switched groups less one LSB for Z, is 20.0 fF
  (budget 30 fF): the mesh's edges and TOP's lead over the substrate (TOP to VSS 20.4 fF in the
  extracted netlist, Z's 0.42 fF beyond its unit among it).
- On the schematic (`signoff sim signoff/cdac.toml weights --corner tt --schematic`, commit
  2009487) every error is 0 and Cp_array 0 fF: the schematic has no wires.

### Checks

- drc: the kit's KLayout deck, zero errors (density and antenna rules not run).
- lvs: 104 devices and 21 ports match, in the configuration's port order: the 18 groups of units
  (each merged from its parallel units; the 120 dummies, both plates on VSS, are dropped) and
  the switches' 86 transistors.
- pex: 1,113 fF of wiring (cdac.wiring_fF), capacitance only.
- faults: planted fault 5 (tests/faults/cdac_unit_on_b6.patch: the unit in row 1, column 8 of
  the map, a unit of V7, on V6's plate, in the layout script, the generator and its output
  alike) is caught by weight_error in that run (1.0088 LSB at fast); in a copy of the project with
  it applied, `signoff run signoff/cdac.toml --only lvs,pex,spec` matched LVS and gave V7 -0.998
  and V6 +1.008 LSB at tt. Fault 1 (tests/faults/cdac_group_wiring.patch) now patches layout/cdac.py too
  (the map's g-bank b6 units wired to G5): in a copy of the project with it applied and the
  layout made again, `signoff run signoff/cdac.toml --only lvs,pex,spec` matched LVS and gave
  G6 -64.000 and G5 +64.012 LSB at tt (weight_error 64.013 LSB at fast); `patch -p1 --dry-run`
  applies it to commit 2009487. Fault 1's entry in signoff/eucsar.toml builds the layout and
  the schematic (`make build/gds/cdac.gds cells/cdac_array.spice`), so the extracted array that
  its enob_nominal run simulates carries the slip.

Extraction time (design review R23): `signoff extract signoff/cdac.toml cdac` took 1.1 s wall and
about 1.1 s CPU, at commit f9d74e9 and again at 2009487, for 632 MIM units and 86 transistors;
the whole `signoff run signoff/cdac.toml -j 2` took 9.2 s wall and 15.5 s CPU at f9d74e9 (no fault
listed then) and 14.2 s wall and 20.9 s CPU at 2009487, fault 5 among it (4.0 s). So one
extraction of the drawn array costs about a second here, not minutes.

### Not done

- The switches' settling on the extracted cell is not a row. benches/cdac_settle.sp (code
  665's steps from logic drivers, both sides with their samplers and the comparator) was run by
  hand at slow on the netlists of the whole sign-off run of commit 56d7b29 (its header and
  cells.spice, ngspice with the run's .spiceinit): 5 ns after the b7 step the differential top
  plates are within 0.0154 LSB of their final value (0.1 LSB budget), V7's bottom plate within
  1.25 mV, with a time constant of 0.57 ns (budget 1 ns); with the array from its schematic and
  the sampler extracted, 0.0051 LSB, 0.04 mV and 0.41 ns. The same runs read the CDAC's power
  as 5.12 uW extracted and 3.35 uW schematic (reference 4.98 and 3.22 uW).
- The dummy ring's metal is beyond Magic's side halo from TOP's, so its small physical coupling
  is not in Cp_array. Wire resistance is not extracted.
- Antenna rules are not run: TOP's mesh, about 111 x 60 um of TopMetal1, will reach the
  comparator's input gates when the core is drawn, and needs its antenna check there.

Failures met while drawing: "Capacitor array layout: the gaps between plates weighted the groups
unequally" and "Capacitor array layout: first cut of the switches and the lead".

## Sampler

The sampler, one side (cells/bootstrap.spice), is drawn by layout/bootstrap.py from IHP's
PCells, placed one at a time, in rows and channels of its own: the row below a channel rises on
Metal2, the row above comes down on Metal4, each net has one Metal3 track in a channel, and a net
of two channels has a Metal4 column at an end of the rows. The placement is a small map of rows
at the top of the script. `make build/gds/bootstrap.gds` writes the GDS and `make
doc/plots/bootstrap_layout.png` this picture. It is drawn once; the macro places it mirrored for
the other side.

![sampler layout](plots/bootstrap_layout.png)

| place | what |
|---|---|
| left | XCB, the 1 pF boost capacitor (26 x 26 um); via stacks at its right edge take its top plate (T, TopMetal1) and bottom plate (B, Metal5) straight onto T's and B's tracks |
| beside XCB | Metal4 columns BH, VSS, TRKI |
| bottom, under XS2 and XS1 | XCX, X's capacitor (7 x 7 um) |
| channel S | VSS, VIN, X (bottom to top) |
| switch row | a ptap; XCP, XMB, XN5; XP7 in a well at VDD; XMT and XM4 in a well at T; XN6, XMI, XMC, XS2 (strips X, VOUT, X, VOUT, X), XS1, XMX, XMD; a ptap |
| channel AB | G, B, T and VOUT (one track, apart), P, Y, VDD, TRKI and XN (one track, apart), VSS, BH and HOLD (one track, apart) |
| clock NMOS row | XIHN, XITN, XID1N, XCD1, XID2N, XCD2, XBHN1, XBHN2, XCBH, XXN1, XXN2, XCXN, a ptap at each end |
| channel CD | VSS, TRK, VDD, HOLD, VSS, TRKI, VDD, HOLDD, VSS, TRKD, VDD, BHM, BH, VSS, XNM, XN, VDD |
| clock PMOS row | XIHP, XITP, XID1P, XID2P, XBHP1, XBHP2, XXP1, XXP2 in one well at VDD, an ntap at each end |
| right | Metal4 columns VDD, XN, VSS, HOLD |

What is kept short, and why:

- G, the switches' gate, is what the boost capacitor charges in 0.2 ns; its wiring to ground
  takes boost from the gate and slows its edge. Every device on G (XMT, XM4, XN6, XMI, XMC, XS2,
  XS1) stands side by side in the switch row, so its track is 16.6 um long, and it is the
  lowest track of channel AB, next to the row. Its neighbours are B and T, which move with it
  in tracking: capacitance to them adds to the boost capacitor, not to G's load.
- T and B: XCB's via stacks land on their tracks, which run from its edge along channel AB to the
  boost PMOS (T, 30 um) and the bottom-plate switches (B, 36 um), beside G's track and each
  other's; those nets move together in tracking.
- VIN and X leave the switch row downwards into channel S, on the other side of the row from G,
  T and B. VOUT, the top plate, leaves it upwards: XS2's two inner strips rise across its poly
  bar and G's track to a 1.3 um VOUT track on T's track, right of T's end, two tracks above G's.
  X's outer strips go down, so no drop or track of X runs beside one of VOUT's; what is left
  between them is XS2's own fingers (failure note "Drawn sampler: the hold node's wiring to the
  top plate sets the third harmonic").
- The clock nets: in channel CD a supply track stands between each gate's input and output, and
  the clocks that reach the switch row come down columns at opposite ends, a supply column
  between two clocks (doc/failures/bootstrap-layout-clock-coupling.md).

Extracted wiring, by net, the sum of the extracted capacitors on it (`signoff extract
signoff/bootstrap.toml bootstrap`, commit f6b153e), in fF, against the schematic's old estimates:

| net | all | to VSS | to VDD | to the largest others | estimate |
|---|---|---|---|---|---|
| G | 9.87 | 3.09 | 0.47 | B 2.10, T 1.59, Y 1.33, P 0.35, X 0.34, VOUT 0.33 | 3 (CWG) |
| T | 17.83 | 4.82 | 1.01 | B 6.37, P 3.77, G 1.59 | 2 (CWT) |
| B | 23.86 | 12.58 | 0.18 | T 6.37, G 2.10, P 1.88 | 6 (CWB) |
| X | 13.72 | 3.11 | 0.10 | VIN 9.11, VOUT 0.88 | 2 (CWX) |
| P | 10.51 | 2.00 | 2.03 | T 3.77, B 1.88 | |
| VIN | 10.93 | 1.50 | | X 9.11 | |
| VOUT | 1.54 | 0.22 | | X 0.88, G 0.33, Y 0.10 | |

G's wiring is within the plan's 10 fF, with 0.13 fF to spare; 5.84 fF of it goes to nets other
than B, T and P. B's bottom plate is Metal5, 27.2 um square, over the substrate. X meets VIN in
XS1's twelve fingers, whose VIN and X strips alternate, in their drops and in their neighbouring
tracks of channel S. X's 0.88 fF to VOUT is XS2's four pairs of X and VOUT strips, 2.0 um side by
side at 0.30 um in the kit's PCell; at commit 72bdf5c, with VOUT's drops and track in channel S
beside X's, it was 2.96 fF.
The wire estimates (CWG, CWT, CWB, CWX) left cells/bootstrap.spice, since LVS refuses ideal
elements; the extracted netlist carries the real wiring.

Size: 86.7 x 42.7 um, area 3,702 um2 (bootstrap.area_um2); XCB's plate takes 740 um2 of it. The switch row
(51.7 um) and channel CD's 17 tracks set the size.

Checks, from `make build/gds/bootstrap.gds && signoff run signoff/bootstrap.toml -j 2` at commit
f6b153e, which ended SIGNOFF PASS:

- drc: the kit's KLayout deck, zero errors (density and antenna rules not run).
- lvs: 35 devices and 5 ports match, in the configuration's port order.
- pex: 211.8 fF of wiring (bootstrap.wiring_fF).
- spec: the two oxide rows, below.
- faults: planted fault 6 (tests/faults/bootstrap_strong_xmi.patch: XMI drawn 2u/0.13u instead of
  0.15u/1u, in the layout script and the schematic alike) is caught by oxide_over_vdd_drawn:
  135.03 mV at slow (80.16 at tt, 46.72 at fast; at tt and slow XS2's gate to its source, the
  top plate, about 2 ns into a tracking phase). LVS matches it. At fast, 1.08 V it read 95.81 mV
  at commit 72bdf5c, within the low-supply row, so the fault is aimed at the three-corner row (a
  run of the faulted copy outside the project, `signoff run signoff/bootstrap.toml --only
  drc,lvs,pex,spec -j 2`); that run was not repeated at f6b153e.

The whole run took 2 min 15 s and 3.9 CPU-min (`/usr/bin/time`, 2 jobs; DRC 12 s, spec 75 s,
faults 59 s). One extraction, `signoff extract signoff/bootstrap.toml bootstrap`, takes about 1 s.

Oxide stress, largest voltage across any sampler MOS oxide above VDD, in mV (at most 100). The
extracted figures are the run above (commit f6b153e); the schematic's come from `signoff sim
signoff/bootstrap.toml oxide --schematic -j 2` and `signoff sim signoff/bootstrap.toml oxide
--corner fast --at vdd=1.08 --schematic` at commit 72bdf5c (the schematic has not changed since):

| point | extracted | worst device, extracted | schematic | worst device, schematic |
|---|---|---|---|---|
| tt | 47.66 | XMT, gate (G) to drain (T) | 75.10 | XMT, gate to drain |
| slow | 47.94 | XMT, gate to drain | 83.31 | XID1N, gate to source |
| fast | 47.86 | XMT, gate to drain | 79.33 | XID2N, gate to source |
| ff, 1.08 V, 85 C | 41.56 | XMT, gate to drain | 67.08 | XID2N, gate to source |

The schematic read 97.93 mV at ff, 1.08 V before X's capacitor grew from 5 x 5 to 7 x 7 um
(commit f789f5f, same command; doc/failures/bootstrap-hold-node-kick.md). The drawn sampler reads
less than its schematic: the wiring on the delay and clock nodes (8 to 30 fF) slows their edges,
and with them the kicks through the inverters' own gate overlap that set the schematic's worst.
Its worst is now XMT as tracking starts: G dips 36 to 46 mV below ground while HOLD and P fall,
with T 4 to 8 mV above VDD (waveforms of commit 72bdf5c).

Sampler transfer, the schematic at slow (`signoff sim signoff/eucsar.toml sampler --corner slow
--schematic`): sfdr_db 103.88 and aperture_ns -1.6754 at commit f789f5f; 104.04 and -1.6776 with
XCX at 7 x 7 um and the wire estimates removed (commit d69345b). Extracted, with the sampler and
array drawn:

| drawing | run | sfdr_db | aperture_ns |
|---|---|---|---|
| VOUT in channel S, beside X (X to VOUT 2.96 fF) | `signoff run signoff/eucsar.toml`, commit 56d7b29 | 87.90 | -1.820 |
| VOUT led up to channel AB (X to VOUT 0.88 fF) | `signoff sim signoff/eucsar.toml sampler --corner slow -j 1`, commit 7c19ec4 (the GDS of f6b153e) | 96.24 | -1.8244 |

X's wiring to VOUT set a third harmonic; what is left of it is XS2's own strips, and the wiring
of T and G to the supplies comes next (failure note "Drawn sampler: the hold node's wiring to
the top plate sets the third harmonic").

Not done:

- The layout is a first cut in area: the switch row is long, channel CD holds 17 tracks, and
  most of the space above and below XCB is empty.
- X carries 9.1 fF to VIN from XS1's interleaved strips and 0.88 fF to VOUT from XS2's own;
  X's level in hold, which only the weak XMX sets, still reaches the held top plate through the
  latter (the failure note above). Less would take a narrower XS2 or an X held firmly in hold.
- Mismatch was not simulated on the drawn sampler.

Failures met while drawing: doc/failures/bootstrap-layout-gate-wire.md and
doc/failures/bootstrap-layout-clock-coupling.md; and in its schematic,
doc/failures/bootstrap-hold-node-kick.md.

## The converter on the drawn blocks

With the capacitor arrays and the samplers drawn, signoff/eucsar.toml gives both their layout
keys (benches/blocks.toml), and every bench that holds them simulates their extracted netlists:
convert, power, oxide, sampler and the enob bench, whose arrays deck measures the groups on the
extracted array, one kit instance a unit, so each capacitor draw is a draw of the drawn units.
Only the wires between the blocks (5 fF on each top plate and 20 fF on VBP in cells/eucsar.spice)
are still estimates. The table sets the CI run of commit 650798f (`.ci/run`, all blocks
extracted, the sampler as now drawn) beside the CI run of commit dfd9e6e, in which the arrays and
samplers were schematics with estimated wire loads ("mixed"), and the whole sign-off run of
commit 56d7b29 (`signoff run signoff/eucsar.toml`), with the first drawing of the sampler, whose
VOUT track ran beside X's.

| row (limit) | figure | mixed, dfd9e6e: tt / slow / fast | extracted, first sampler, 56d7b29 | extracted, 650798f |
|---|---|---|---|---|
| function_tt, function_corners (>= 9.0 bit) | enob_fit | 9.765 / 9.775 / 9.805 | 9.824 / 9.984 / 9.996 | 9.819 / 9.877 / 9.996 |
| (printed) | code_min, code_max | 11, 1010 / 13, 1008 / 9, 1012 | 10, 1011 / 11, 1010 / 8, 1013 | 10, 1011 / 11, 1010 / 8, 1013 |
| model_agreement (<= 2 LSB) | code_diff_lsb | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| enob_model (>= 9.0 bit, worst of 50 draws) | enob | 9.881 / 9.886 / 9.877 | 9.921 / 9.932 / 9.878 | 9.920 / 9.926 / 9.875 |
| enob_nominal (own row, >= 9.0 bit) | enob | 9.992 | 10.000 | 9.999 |
| comp_offset_trimmed (<= 1.2 mV), worst of 30 | offset_mv | 0.219 / 0.531 / 0.531 | 0.219 / 0.531 / 0.531 | 0.219 / 0.531 / 0.531 |
| comp_noise (<= 600 uV) | noise_uv | 141.1 / 119.6 / 163.1 | 141.1 / 119.6 / 163.1 | 141.1 / 119.6 / 163.1 |
| sampler_sfdr (>= 70 dB at slow) | sfdr_db | 104.33 | 87.90 | 96.24 |
| bias_startup (<= 2 us) | t_start_us | 0.569 / 0.695 / 0.497 | 0.569 / 0.695 / 0.497 | 0.569 / 0.695 / 0.497 |
| power (<= 60 uW; stretch 30) | total_uw | 27.551 | 29.550 | 29.548 |
| recovery_wrong_decisions (own row, 0 at slow) | count | 0 | 0 | 0 |
| oxide_over_vdd (own row, <= 100 mV) | oxide_over_vdd_mv | 72.63 / 83.31 / 79.23 | 47.80 / 48.10 / 47.97 | 47.67 / 47.95 / 47.86 |
| tail_vsd (own row, >= 100 mV) | tail_vsd_mv | 343.3 / 161.1 / 526.6 | 343.3 / 161.1 / 526.6 | 343.3 / 161.1 / 526.6 |

The comparator's and the bias's rows do not change: their benches hold neither the arrays nor
the samplers. The logic and flow rows do not depend on the layout.

The drawn array's top plate. The enob bench's decks at tt read the array's whole capacitance on
TOP as 3.4762 pF a side (3.2388 pF on the schematic), of which 26.74 fF is static (Z and
Cp_array), and the top plate's other load, the samplers, the comparator and the top-level wire
estimate, as 111.4 fF while preamp 1 amplifies (about 110 fF mixed, 113.8 fF with the first
sampler drawing; CI run of 650798f). Every unit carries about 0.43 fF
more than the lone kit unit, from the mesh over its plate's margin and the gaps its track passes,
so the LSB of the drawn array is 6.75 fF against a unit of 6.32 fF. Full scale follows from the
sine fit of the convert record, 0.944 V amplitude over fit_amplitude_lsb: 1.928, 1.933 and 1.921
Vpp at tt, slow and fast (501.35, 500.03 and 503.20 LSB of amplitude in the CI run of 650798f),
above the 1.888 Vpp test sine. The groups' weight errors are in the array's figures above: at most 0.019 LSB, so no
systematic error of the drawn array is left for a calibration to mend.

Power rose by 2.0 uW, to 29.55 uW at tt, still within the 30 uW stretch row (the power bench in
the CI run of 650798f: VDD 16.379 uW, VREF 4.001, sequencer 9.169, against 15.834, 2.533 and
9.184 mixed). The same
bench with only the array back on its schematic (the sampler extracted) read VDD 16.352 and VREF
2.507 uW. So the drawn sampler adds about 0.5 uW on VDD, the charge of its drawn T, B and clock
nodes, and the drawn array 1.5 uW on VREF: its bottom plates carry 620 fF of coupling to one
another a side (mostly each group's Metal4 tracks under other groups' plates on their way to the
channel) and 175 fF to the supplies and substrate (`signoff extract` of the array, summed by
net), and the switches charge them from VREF on every step. That takes the CDAC past the
architecture's 3 uW. Tracks that pass under other groups' plates could run a layer lower, away
from the plates above; that was not tried.

The sampler's SFDR fell from 104 to 88 dB with the first drawing, its third harmonic set by the
hold node X's wiring to the top plate, and came back to 96.2 dB once VOUT was led away from X
(failure note "Drawn sampler: the hold node's wiring to the top plate sets the third harmonic").
The oxide stress fell by 25 to 35 mV: X's larger capacitor and the drawn clock nodes' slower
edges (the sampler's figures above).
