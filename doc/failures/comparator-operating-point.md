# Comparator trim bench: operating point slow or wrong

Seen: the first trim bench (signoff sim trim --corner tt --samples 3, schematic) took about
40 s of CPU a run, far over 10 s. Every single-strobe decision starts from an operating point,
and each one needed dynamic gmin stepping (about 500 iterations); with draw 1 the operating point
failed outright and ngspice fell back to its transient operating point. Earlier, with the SR
pair only given a .nodeset, the decisions depended on their history (the point at code 8 moved
by 0.1 mV between runs).

Cause: the first gate-switched trim left whole stacks off, so their inner nodes floated on
leakage; and a symmetric operating point leaves the SR pair metastable.

Fix: stacks with shared upper units (no floating node); the SR pair is set by .ic; the bench takes
one operating point per corner and gives its nodes as .nodeset to every decision, leaving out the
nodes that follow the trim code. A run now takes 8.5 to 10 s.
