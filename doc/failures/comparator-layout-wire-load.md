# Comparator layout: wire loads slowed the latch and gave it an offset

Seen, in three steps of the first drawn comparator (layout/comparator.py; extraction by
`signoff extract signoff/comparator.toml comparator`, capacitance summed per net over the
extracted netlist's capacitors):

1. The first cut joined every net found in more than one channel on a Metal4 column at the
   block's right edge. Preamp 1's outputs carried 187 fF (P1P) and 156 fF (P1N) of wiring, the
   latch's nodes X 53 fF and LP 56 fF, against estimates of 2 fF and 0.5 to 1 fF in the schematic.
2. With columns beside their pins the preamp outputs fell to 28 fF, but the trim bench on the
   extracted netlist (`signoff sim signoff/eucsar.toml trim --corner tt`) failed 10 of 30 samples
   ("all 7 decisions gave 0") and put the others' pre-trim offset at +0.44 to +3.57 mV; a later
   cut failed 4 of 4 samples. A probe deck (a copy of the bench's search deck, +10 mV in, kept
   outside the project) showed why: the extracted latch set its outputs 2.5 ns after the strobe,
   the schematic's 0.9 ns; the bench reads them 2.5 ns after it, and an undecided latch reads
   as 0. X and Y carried 12 to 15 fF, LP and LN 22 to 26 fF, most of it between the parallel
   Metal2 and Metal4 drops of a device's gate and its own drain across a 14 to 20 um channel
   (LP to LN 10.4 fF in the cross-coupled pairs).
3. Once the latch was fast enough, the nominal switching point (no mismatch, `signoff sim
   signoff/eucsar.toml trim --corner tt --samples 0`) was -1.44 mV against -0.07 mV on the
   schematic. The probe deck without the extracted capacitors gave +0.16 mV at code 8; without
   only those on the latch's inner nodes, +0.03 mV; without only those on P2P and P2N, -0.31 mV.
   CLK coupled 3.96 fF into LN and 0.36 fF into LP, and PRST 1.87 fF into P2N, 0.09 fF into P2P.

Cause: the wiring scheme (one Metal3 track a net in each channel, Metal2 and Metal4 drops from
the pins) gives every pin a drop as long as the channel is tall, beside its neighbours' drops.
Uneven neighbours load the latch's two sides unequally, and a clock edge kicks one side more.

Fix: Metal4 columns next to their pins, two tracks apart; the preamps' pair rows beside the load
resistors; each NMOS row and the PMOS row above it share one channel (the upper row's drops in
Metal4), and a net of one channel alone shares a track with others whose pins lie apart, which
halves the channels' height; gates contacted beside a source rather than their own drain (not in
the A B B A pairs, whose sides stay alike with the gate beside the drain); a free track on each
side of INP, INN, P1P, P1N, P2P, P2N, PRST, CLK and the latch's clock; PRST's contact 1.5 um from
the outputs' shorts.

After (same commands): preamp outputs 28.8 and 29.0 fF, P2P 26.3 and P2N 28.4 fF, X 13.9 and
Y 13.1 fF, LP 20.6 and LN 16.0 fF; the latch decides 1.94 ns after the strobe for 2 mV in
(schematic 0.73 ns); the nominal offset before trim is +0.25 mV (schematic -0.07 mV); the trim
bench measures all 30 samples at tt, 0.031 to 0.281 mV after trim.

Then: the balance at tt was partly a cancellation of unequal loads. At fast the nominal
offset was -0.82 mV (tt +0.25 mV; schematic -0.07 mV at both), each sample's had moved by
-1.35 mV on average (sigma 0.83 mV), and with the code chosen at tt 22 of 30 samples ended over
1.2 mV (`signoff sim signoff/eucsar.toml trim --corner fast`: 0.47 to 3.84 mV); at tt the
offset before trim spread 1.42 mV (sigma) against the schematic's 0.95 mV. Mirror-image latch
rows about a middle tie (A B A B pair) with a palindrome of twin tracks made X 18 fF and the
latch too slow for the bench (all decisions 0 at tt); without the palindrome the nominal
offset went past the search window the other way (all decisions 1). Both were dropped.

Second fix: the latch's inner nodes (X, Y, LP, LN, Q, QB) no longer share tracks and get a free
track on each side, like the preamps' nodes. Nominal offset +0.31 mV at tt, 0.00 mV at fast;
tried and dropped: the same with LT and the outputs too (+0.50, -0.01 mV), the clock inverter
moved to the rows' ends (-0.06, -0.75 mV).

After (same commands): X 13.2 and Y 12.3 fF, LP 17.3 and LN 15.5 fF; decision 1.83 ns after the
strobe for 2 mV in; offset before trim at tt -2.12 to +2.44 mV (sigma 0.88 mV); after trim
0.031 to 0.281 mV at tt and 0.031 to 1.156 mV at fast (30 samples each, none over 1.2 mV);
fast less tt, per sample, -0.33 mV on average (sigma 0.42 mV).

Then, once the trim reference (VBT) and the 1u/0.5u tail were drawn: the trim bench at slow
on the extracted netlist (`signoff sim signoff/eucsar.toml trim --corner slow --samples 0`)
still gave "all 7 decisions gave 0". A probe deck (a copy of the bench's slow deck with one
transient a step of input, nominal, code 8, kept outside the project) put the latch's LP - LN
at 0.5 V 2.44 ns after the start for 20 mV in (strobe at 0.3 to 0.5 ns), against 1.19 ns on the
schematic. The same deck with the extracted capacitors dropped: all of them 1.03 ns; only
those on X, Y, LN and LP 1.38 ns; only LN's and LP's 1.43 ns; only the 2.0 fF between LN and
LP 2.08 ns; only the latch clock's (27.8 fF) 2.11 ns.

Cause, third: the latch's cross-coupled devices are 0.5 um wide, so at slow each fF on LN or
LP costs about 0.1 ns of regeneration, and a capacitor between them counts twice. In a
shared channel with one track a net, every pin of LN and LP had a drop as tall as the channel
(15 tracks), beside the drops of the SR pair and the clock.

Third fix (layout/comparator.py, the latch core): the core's two rows are mirror images about
one axis; only the nodes that join the rows use the channel between them (6 tracks), every
other pin faces away from it (the NMOS sources and clock gates into a channel below, the PMOS
sources, tail and preamp 2's outputs into one above); LN and LP, Q and QB change tracks at the
axis, so each side's loads are the other's mirror image; LN's and LP's devices stand next to the
axis; the clock inverter stands on the axis (the latch clock fell from 27.8 to 15 fF). Read in
order, with the same probe at 20 mV: LN 13.1 fF and 3.11 ns for 2 mV in the first mirrored cut
with all nets in one channel; 9.9 fF with the inner channel; 8.4 fF, X = Y and LN = LP within
0.01 fF, with the change of tracks; 7.4 fF and 2.25 ns with LN and LP lowest.

Tried and dropped: X and Y's track between LN's and LP's (LN - LP 1.3 fF but LN - X 2.2 fF:
2.44 ns); Q and QB below LN and LP (2.27 ns). Moving the clock inverter into the core first
made the latch decide +2 mV the wrong way: in the channel above the PMOS row the latch clock's
track ran beside P2P's (1.5 fF) and CLK's beside P2N's (1.4 fF), and P2N's column, pushed to
the right edge of the core, drew a 96 um track beside PRST's (4.1 fF; P2N 38 fF, P2P 30 fF).
Now the clock's tracks lie next to the PMOS row and preamp 2's outputs farthest from them, P2P
and P2N rise on two columns side by side with their tracks drawn alike long in every channel,
and no other column passes within 7.2 um of the core.

After (`signoff extract signoff/comparator.toml comparator`, capacitance summed per net): X 3.05
and Y 3.06 fF, LN 6.93 and LP 6.96 fF, Q 11.46 and QB 11.48 fF, P2P 34.1 and P2N 35.8 fF; probe
at slow: LP - LN at 0.5 V 2.11 ns after the start for 20 mV, 2.77 ns for +2 mV and 2.60 ns for
-2 mV (schematic 1.19, 1.47, 1.43 ns). The last steps of the trim bench's bisection (tens of uV)
take about 1.2 ns more, so the bench's read moved from 2.5 to 5 ns after the strobe
(measure/offset.py), within the architecture's 10 ns at slow; see doc/layout.md for the trim
bench's figures.

Then, at slow on the extracted netlist, the recovery bench (`signoff sim signoff/eucsar.toml
recovery --corner slow -j 2`) gave 20 of 40 wrong decisions (schematic 0): every -0.25 LSB
decision followed the +-1 V decision before it. The PRST delay's capacitor nodes A and B carried
67 and 55 fF of wiring, a track from the delay's row to a column at the right edge, against
about 3 fF of cap_cmim each, charged by 0.5 uA. Fix: their columns beside their pins, A's and B's
devices first in their rows under the capacitors, a free track beside A and B: 11 and 12.5 fF.
After: 10 of 40 wrong, only the -0.25 LSB decisions after +1 V (read as 1). A probe deck (the
trim bench's slow deck with a 190 ns transient, nominal) puts PRST's rise 31 ns and its fall 34
ns after the clock's (schematic 10.6 ns; before the fix PRST did not rise within 190 ns), so
the preamps' outputs are let go 7.7 ns before the next strobe. Still open.
