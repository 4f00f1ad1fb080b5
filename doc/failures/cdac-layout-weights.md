# Capacitor array layout: the gaps between plates weighted the groups unequally

Seen: the first drawn array (a working copy of layout/cdac.py before commit f9d74e9, never
committed; `signoff sim signoff/cdac.toml weights --corner tt` on its extracted netlist) missed
weight_error: V7 -0.121 LSB, G7 -0.078, b5 +0.067 and +0.083, b4 +0.083 and +0.089 (v- and
g-bank). Its map was 32 columns by 16 rows: the small groups in row 0; above them four bands of
eight columns, each with one quarter of b7 to b4 stacked as blocks 8, 4, 2 and 1 rows tall (v-bank
left, g-bank right), alternate bands upside down for point symmetry; the TopMetal1 mesh over
every row and column, ending 0.72 um (half a gap) past the outer units; one Metal4 track a group a
column. Each group's coupling beyond its units, a unit: b7 0.420 and 0.423 fF, b6 0.424 and 0.427,
b5 0.441 and 0.444, b4 0.462 and 0.464, b3 to b0 0.403 to 0.406.

Cause: the plates shield a track from the mesh except at the 0.24 um gaps between them, and every
gap a track passes on its way down adds about 8 aF (the step from b6 to b5 above, per gap). A
track serves one group's block in one column, so the gaps a unit are the track's length over the
block's height: b7 1.56, b6 2.6, b5 4.75, b4 9.0 (an upside-down band's b4 unit is in row 15, its
track passes 16 gaps for one unit). Point symmetry pairs every block high in one band with its
twin low in the other, so no stacking of unequal blocks evens this out.

Attempt 2 (same working copy): the mesh's column strips replaced by a TopMetal1 spine left of the
array, 1, 3 and 6 um from its plates: worst 0.136, 0.104 and 0.097 LSB (G7 light), about 5.6 aF a
gap still (the row strips' edges reach the gap too), and the spine's pull on the leftmost column,
all of the v-bank.

Fix (attempt 3, commit f9d74e9): every quarter's block four rows tall. Rows 1 to 16 are four bands
of four rows, each holding one quarter of every group from b7 to b4 side by side (b7 8 columns
wide, b6 4, b5 2, b4 1, each v-bank block beside its g-bank twin), the bands alternately the
pattern and its mirror image; one track a block. Every group then passes 2.75 gaps a unit (a
block's track passes 5, 9, 13 or 17 gaps, one block in each band), and the groups with no unit in
the outer columns came out at 0.4295 to 0.4296 fF a unit. That left the outer units: with the mesh 0.72 um past them, an outer unit's
plate edge saw less of it than an inner one's, which sees the mesh over the gap and over its
neighbour's plate margin. G4, all of whose units stand in the two outer columns, had 0.410 fF a
unit, and G7 came out +0.059 LSB. The mesh now reaches 1.2 um past the outer units' MIM (0.6 um
past their plates): worst 0.017 LSB at tt (at 1.44 um 0.023, G4 then heavy; at 2.0 um 0.058).

After: `signoff run signoff/cdac.toml -j 2` at commit 2009487: weight_error 0.0169, 0.0155 and
0.0185 LSB at tt, slow and fast (V3 and G3 light: row 0's tracks pass one gap a unit, not 2.75,
and each has a unit in a corner of row 0 with no mesh over its upper margin).
