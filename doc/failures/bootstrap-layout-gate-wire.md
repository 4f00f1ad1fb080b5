# Sampler layout: the gate's wiring over its budget

Seen: the first layout cut of the sampler (layout/bootstrap.py before commit d69345b, not
committed) put 20.45 fF of extracted wiring on G, the switches' gate, against the plan's 10 fF
(`signoff extract signoff/bootstrap.toml bootstrap`, capacitors summed per net): 4.73 fF to VDD,
4.57 to VSS, 3.27 to P, 2.43 to Y. B carried 24.0 fF and T 10.7 fF.

Cause: the boost PMOS XMT and XM4 stood in a row of their own above the switch row, so G's track
ran along most of the switch row in the middle of a channel shared by both rows,
between P's and VDD's tracks, and every pin of G came to it on a drop of several um.

Fix: the boost PMOS moved into the switch row, in a well of its own at T, next to the other
devices on G (XN6, XMI, XMC, XS2, XS1), so G's track is 16.6 um long; G has the lowest track
of its channel, next to the row, with B and T beside it, which move with it in tracking. G came
to 9.67 fF, of which 2.09 fF to B, 1.59 fF to T and 0.35 fF to P.
