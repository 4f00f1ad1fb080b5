# Drawn sampler: the hold node's wiring to the top plate sets the third harmonic

Seen: with the arrays and samplers drawn, the sampler bench at slow read sfdr_db 87.90 in the
whole sign-off run of commit 56d7b29 (`signoff run signoff/eucsar.toml`), against 104.04 on the
schematic (failure note "bootstrap: the hold node kicked above VDD on the first tracking
edge"). The spectrum of the 32 held samples has its largest spur in bin 13, the third harmonic
of the 15/32 MHz input folded: -87.9 dB; the second harmonic is below -136 dB.

Which part: `signoff sim signoff/eucsar.toml sampler --corner slow` with the array from its
schematic and the sampler extracted read 87.22 dB, so the drawn array plays no part. The deck
of that run was then run by hand with parts of the extracted sampler's wiring taken out of its
netlist (cells.spice of the run, ngspice at the run's options):

| sampler netlist | sfdr_db |
|---|---|
| schematic, no wire loads | 104.04 |
| schematic, 18 fF on T, 10 fF on G and 24 fF on B to VSS | 96.51 |
| extracted, every wiring capacitor removed | 104.53 |
| extracted, only the wiring to VSS and VDD kept | 99.70 |
| extracted, X to VIN (10.36 fF) removed | 87.63 |
| extracted, the wiring on VOUT (X to VOUT 2.96 fF, VOUT to VSS 0.29 fF) removed | 98.67 |
| extracted, the couplings among B, T, G and P removed | 87.16 |
| extracted, as drawn | 87.22 |

Cause: X, the node between XS1 and XS2, is kicked down as G falls at the start of hold and then
lifted by XMX, which reaches only about VDD - Vt and does so in subthreshold. A waveform of the
same deck (X and the top plate saved) shows it: a sample at 0.002 V leaves X at -0.109 V 1 ns
into hold, 0.519 V after 20 ns and still rising at 100 ns (0.571 V); a sample above about 0.6 V
leaves X about 0.25 V below it, where it stays. So X's level in hold is a bent function of the
sample, and it keeps moving while the plate is held. The drawn cell couples X to VOUT, the top
plate, by 2.96 fF, mostly between XS2's alternating X and VOUT strips and their Metal2 drops into
channel S; on 3.45 pF that is 0.86 mV a volt of X. The top plate moved by 0.09 to 0.15 mV between
5 ns and 100 ns into hold for samples below 0.55 V and by under 0.01 mV above 0.9 V: the
third harmonic. The wiring of T and G to the supplies makes the switch's Vgs fall with the input
as well (104 to 99.7 dB), a smaller part.

Tried first: a VSS shield track between X's and VOUT's tracks in channel S took X to VOUT from
2.96 to 2.69 fF only, since the strips and drops of XS2 carry most of it; it was left out.

Fix: VOUT no longer leaves the switch row downwards. XS2's strips are drawn X, VOUT, X, VOUT, X,
and its two VOUT strips rise on Metal2, across the gate's poly bar and G's track, to a short
VOUT track on T's track of channel AB, right of T's end; X and VIN alone go down into channel S.
So no drop or track of X runs beside one of VOUT's. Three ways of leading VOUT up were drawn,
each measured with `make build/gds/bootstrap.gds && signoff extract signoff/bootstrap.toml
bootstrap` (the extracted capacitors summed by pair of nets), in fF:

| VOUT's track in channel AB | X to VOUT | X to VIN | G to VOUT | G, all |
|---|---|---|---|---|
| as before: in channel S, beside X's | 2.96 | 10.36 | 0.11 | 9.67 |
| a track of its own below G's; XS2's outer strips VOUT | 0.96 | 9.04 | 0.71 | 11.14 |
| on B's track; XS2's outer strips X | 0.88 | 9.11 | 0.45 | 9.99 |
| on T's track; XS2's outer strips X (kept) | 0.88 | 9.11 | 0.33 | 9.87 |

A track below G's lengthened every drop of G, B and T by a track and put G's contact drop beside
a VOUT drop: G's wiring went over the 10 fF of the plan. With X's strips outermost, XS2's and
XS1's contact drops of G stand beside X strips, and two tracks between G's and VOUT's leave G
0.13 fF within the plan.

What is left of X to VOUT is XS2's own fingers: four X and VOUT Metal1 strips of the kit's PCell,
side by side over 2.0 um at 0.30 um. The kit's Magic extraction rules give Metal1 28.7 aF/um
over the spacing less 0.057 um, about 0.12 fF/um, so any 8 um XS2 carries about 0.9 fF from X to
VOUT however it is wired. Going lower takes a narrower XS2 or an X held firmly in hold (a
stronger lift than XMX's source follower); neither was tried.

The sampler bench at slow with the extracted sampler and array (`signoff sim signoff/eucsar.toml
sampler --corner slow -j 1`, commit 7c19ec4, whose GDS is that of commit f6b153e):

| sampler | sfdr_db | aperture_ns |
|---|---|---|
| extracted, VOUT in channel S (whole sign-off run, commit 56d7b29) | 87.90 | -1.820 |
| extracted, VOUT led up (commit 7c19ec4) | 96.24 | -1.8244 |

96.24 dB is 2.4 dB short of the hand-run netlist above with X to VOUT taken out (98.67): the
rest of that coupling is XS2's own strips. The wiring of T and G to the supplies (99.70 dB with
only that kept) is the next part. The CI run of commit 650798f, on the new drawing,
read the same 96.24 dB; at the crossings the new drawing reads 98.90 and 96.02 dB at the ss
crossings (90.98 and 87.49 on the old one) and 84.89 to 86.52 dB at the ff crossings, where the
top-plate switch's leakage sets the harmonics ("EUCSAR crossings and overload", on the drawn
array and sampler).
