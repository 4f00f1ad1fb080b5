# Comparator layout: PRST's wires kicked preamp 2's outputs unequally

Seen: the recovery bench at slow on the extracted comparator gave 10 of 40 wrong decisions, 0
on the schematic (`signoff sim signoff/eucsar.toml recovery --corner slow`, commit ffe8635).
A diagnostic copy of that run's deck (its run.sp and cells.spice, with v(xdut.xcomp.p1p, p1n,
p2p, p2n, prst, p1s, p2s), the top plates and the clock saved; kept outside the project; the
schematic's copy takes cells/preamp.spice, latch.spice, comparator.spice and bias.spice in
place of the extracted comparator and bias) shows
that when PRST falls, 28 ns before the strobe at slow, preamp 2's outputs jump by +21.3 to +21.5 mV
differential and -54 mV in common mode, preamp 1's by +0.75 mV and -27 mV, in every frame
whatever the input.

Cause: the extracted couplings (capacitors summed per pair of nets, `signoff extract
signoff/comparator.toml comparator`):

| pair | fF | its twin | fF |
|---|---|---|---|
| PRST to P2P | 0.14 | PRST to P2N | 2.05 |
| PRST to P1P | 0.37 | PRST to P1N | 0.47 |
| P1N to P2P | 2.53 | P1P to P2N | 1.54 |
| P1N to P2N | 0.26 | P1P to P2P | 0.67 |

In the channel above the load resistors PRST's track lay next to P2N's, the last of the
outputs' tracks, for 37 um; each output short had its gate contact beside its N-side strip. A
1.9 fF difference against a 1.08 V edge is 2.1 fC; the 21 mV step puts each output node near
100 fF in all. The cross couplings came from the channel above preamp 2's pair, whose tracks
lay P2N, P1P, P2P, P1N, with each gate's drop beside its own device's drain drop and P1N's the
longest, and from the channel above the resistors, where P1N's track was the one nearest P2P's
(in the first steps of the fix, swapping P1P's and P1N's tracks in either channel moved the
differences by 0.35 and 0.55 fF).

Fix (layout/comparator.py, doc/layout.md, section "PRST and the preamps' outputs"): each short
drawn as two halves N P G | G N P, whose mirror image swaps P and N; PRST on the lowest track
of the channel, crossed once by every output's drop; VSS shields between preamp 1's and preamp
2's outputs in both channels where they meet; preamp 2's pair drawn G S D, D S G, G S D, D S G so
that each gate drop stands beside a source; preamp 1's columns beside the resistor row and
preamp 2's at least 14 um from them.

After (same commands, on this layout):

| pair | fF | its twin | fF |
|---|---|---|---|
| PRST to P2P | 0.227 | PRST to P2N | 0.226 |
| PRST to P1P | 0.193 | PRST to P1N | 0.192 |
| P1N to P2P | 0.644 | P1P to P2N | 0.603 |
| P1N to P2N | 0.250 | P1P to P2P | 0.259 |

The diagnostic deck on the new netlist: when PRST falls, preamp 2's outputs move -0.6 to -0.7 mV
differential (-36 mV common mode), preamp 1's +0.14 mV (-24 mV). The kick is gone.

The recovery row still fails: 10 of 40 (`signoff sim signoff/eucsar.toml recovery --corner
slow`). The same 10 decisions fail before and after: the small residue of the second and third
frames (+0.49 mV on the top plates, the +0.25 LSB input) reads 0. The kick was not their cause;
it pushed towards 1. In the diagnostic deck at the strobe:

| top plates | P2P - P2N before | after | schematic |
|---|---|---|---|
| +0.49 mV | -1.63 mV | -3.02 mV | +4.61 mV |
| -0.50 mV | -4.71 mV | -5.54 mV | -12.69 mV |

The midpoints, -3.2, -4.3 and -4.0 mV, are about half a trim step at P2, from the bench's
fixed code 8 (with code 7, TRIM3 low and TRIM2..0 high, the drawn comparator's midpoint
moves to +3.7 mV). The schematic's chain turns 1 mV in into 17 mV at P2 by the
strobe and outweighs it; the drawn chain gives 3.1 mV before and 2.5 mV after (the loss goes
with the 4 to 7 fF more on each output, below). Diagnostic
variants of the deck on the netlist of commit 4c0b64f (PRST balanced, the cross couplings not
yet; the same 10 decisions wrong; with code 7 five others, the first frame's small residues,
read 1), some extracted capacitors removed, show where the drawn chain
loses it:

- PRST falls 13.5 ns after the clock at slow on the drawn delay, 3.0 ns on the schematic, so
  the preamps are let go 28 ns before the strobe instead of 39 ns.
- Preamp 1's common source P1S carries 75 fF of wiring (its tail stands in the trim switches'
  row at the top, on a 124 um column). After a full swing it must slew from 0.51 to 0.91 V: it
  is at 0.66 V when PRST falls (schematic: 0.89 V 9 ns after PRST falls) and preamp 1's gain
  at the strobe is 1.7 to 2.3 instead of 4.2. Without P1S's wiring capacitors: 9.5 mV at P2 for
  1 mV in, still 10 wrong; without those and the delay nodes' (PRST then falls 37 ns before the
  strobe): 9.3 mV, still 10 wrong.
- What is left is the preamps' own output wiring: P1P and P1N 41 fF, P2P and P2N 39 fF on the
  new layout (36, 34, 34 and 36 fF before; the VSS shields add the difference), against none in
  the schematic.

Not done here: the recovery row wants the drawn chain to realise well over 9.5 mV at P2 for
1 mV in by the strobe after a full swing (the schematic 17 mV): preamp 1's tail beside its pair, the PRST delay redrawn with its
capacitors beside its devices, shorter output wires.

Followed up in doc/failures/layout-recovery-gain.md. Preamp 1's tail now stands beside its pair,
the delay's capacitors beside its devices, and the output wires are shorter. Those did not clear
the row on their own: the drawn latch also had an offset, from the clock's wires loading one half
of the core. With that balanced, recovery at slow gives 0 of 40.
