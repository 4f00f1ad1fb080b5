# EUCSAR comparator layout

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
| bottom left | the 16 rppd load legs (0.5 x 38 um for preamp 1, 0.5 x 66 um for preamp 2), upright, the two output shorts beside their top ends, then the trim reference's rppd string (XTR0..XTR7, 0.5 x 200 um each, every leg drawn as three upright segments of 66.66, 66.68 and 66.66 um in series, the 8 legs side by side) |
| bottom right, beside the legs | preamp 1's pair (two rows), its two neutralisation caps (XCNP, XCNN, 3.7 x 3.7 um), preamp 2's pair |
| above, from the bottom | the latch core (below); the trim array (two rows); the trim's gate switches (NMOS, PMOS) with the preamps' tails; the trim reference (NMOS row, then two rows of its PMOS sub-units); the PRST delay (NMOS, PMOS); its two cap_cmim |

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
alike long in every channel; the clock's two nets come on columns right of it; no other column
passes within 7.2 um of the core.

Size: 125.9 x 182.2 um, area 22,940 um2 (comparator.area_um2 from `signoff run
signoff/comparator.toml`). The tall load legs and the 200 um string set the height of the
lower part.

## Matching

| pair | drawn as | pattern |
|---|---|---|
| preamp 1 input pair, XP1/XP2 56u/0.3u ng 8 each | each split in four parts of 14u/0.3u, 2 fingers | cross-quad: A B B A over B A A B; a 7u/0.3u dummy at both ends of each row, tied to the common source |
| preamp 2 input pair, 8u/0.4u ng 2 each | two parts of 4u/0.4u each | A B B A, 4u/0.4u dummies at both ends |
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
  169 devices and 12 ports match, in the configuration's port order.
- pex: Magic's capacitance extraction (no wire resistance), 1,366 fF of wiring in all
  (comparator.wiring_fF), of which 161 fF on the trim reference VBT and 83 fF on its node D.
  This extracted netlist is what the benches simulate.
- faults: tests/faults/layout_crossed_quadrant.patch wires one quarter of XP2 (gate INN) to
  P1N; lvs fails on it (`signoff run signoff/comparator.toml --only faults,lvs`).
- spec, comp_noise_drawn (at most 600 uV): met on the extracted comparator at every corner,
  but reported as "met on the schematic", because the bias cell (cells/bias.spice) has no
  layout yet and is simulated from its schematic.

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

## Not done

- The bias cell is not drawn, so comp_noise_drawn cannot be signed off on a layout alone.
- The latch's inner wiring (X, Y, LP, LN) is still 10 to 25 times the schematic's estimate
  and 1 to 2 fF unequal between the two sides; a latch drawn by hand as a mirror image about its
  middle, the cross-coupled pairs abutted, would carry much less and alike. A first try within
  this script (mirror-image rows with a palindrome of tracks) made the nodes heavier (X 18 fF)
  and the latch too slow for the trim bench, and was not kept.
- No other bench with the comparator (convert, recovery, power) was run on the extracted
  netlist.

Failures met while drawing: doc/failures/comparator-layout-nbulay-notch.md and
doc/failures/comparator-layout-wire-load.md.
