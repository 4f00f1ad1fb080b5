# enob bench: the arrays deck could not run on a drawn array

Seen: with a draft of the drawn array (md5 bb370348) given the cdac cell's layout key, the enob bench of
commit f789f5f stopped at tt with "the netlist holds no cdac_array" (`signoff sim
signoff/eucsar.toml enob --corner tt --samples 0`), and enob_nominal was not measured.

Cause: the deck typed out the schematic's `cdac_array` and held each group's bottom plate
through a source of its own. The extracted cell is one flat `cdac` subcircuit with one kit
instance a unit; its groups' bottom plates are inner nets behind the switches, and there is no
`cdac_array`. The deck's Z was also only the schematic's unit and its 3 fF wire estimate, not the
drawn array's load on the plate, so the model's full scale would not have been the drawn one.

Fix: the deck simulates the whole `cdac` cell of each side, switches included, with a VREF
source a side, and reads each group as the change in that source's current when its switch
input rises, one .ac a state; `cz` is the plate's whole capacitance less the 17 groups. The
schematic's m= groups are still written out unit by unit, so each unit keeps its own draw. On
that draft and a later one (commit 4a185e4) the bench ran at tt, slow and fast, and on the later
one over three draws (EUCSAR real-number model, "The arrays deck on the schematic and on drafts
of the drawn array").
