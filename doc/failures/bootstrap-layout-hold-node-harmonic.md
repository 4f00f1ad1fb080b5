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

Not fixed: the row (at least 70 dB) is met by 18 dB, and 0.15 mV is 0.08 LSB. A VSS shield track
between X's and VOUT's tracks in channel S was tried in the layout script and left out: it took
X to VOUT from 2.96 to 2.69 fF only, since the strips and drops of XS2 carry most of it. What
would mend it: XS2 drawn with VOUT's strips led out away from X's, or X held firmly in hold
(a stronger lift than XMX's source follower). At the crossings the drawn sampler reads 85.9 to
91.0 dB ("EUCSAR crossings and overload", on the drawn array and sampler).
