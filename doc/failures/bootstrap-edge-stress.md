# bootstrap: oxide stress from edge kicks on floating nodes

Seen: the first cut, in a probe deck at typical (schematic) with a 31/64 MHz
full-scale input, put up to 1.6 V across the oxide of XN5 and XP7 (VDD + 0.4 V),
and 1.8 V on the middle node X.

Cause: at the start of track the gate charged from T while the bootstrap
capacitor's bottom plate B floated, so B and P were pulled to -0.4 V before XMI
connected B to the input. X, floating between the two switches, was kicked above
VDD by the rising gate, and the PMOS that lifted X had its gate at 0 V.

Fix: B is held at VSS until the delayed TRKD rises (BH = not (TRKI and TRKD));
X is lifted in hold by an NMOS gated by XN = not (TRKI or TRKD), so it is released
as tracking starts and never has its gate far below X; small MIM loads on X, P,
XN and the delay nodes damp the edge kicks. The same deck now gives at most
1.285 V at typical (limit 1.30), 1.405 V at fast (limit 1.42) and 1.187 V at slow
(limit 1.18): the last is the input inverter's own node kicked about 0.1 V above
VDD by the 0.2 ns TRK edge for some 20 ps.
