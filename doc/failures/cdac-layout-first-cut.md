# Capacitor array layout: first cut of the switches and the lead

Seen: the first drawn switch row (a working copy of layout/cdac.py before commit f9d74e9;
`signoff run signoff/cdac.toml --only drc,lvs`) had 20 M1.d, 20 Gat.d, 11 M1.a and 20 M1.b errors
in the buffers' rows, and LVS found 84 nets against 64: VSS lacked 9 NMOS source/drains and nets
joined an NMOS gate, a PMOS gate and a PMOS source/drain.

Cause: under 0.3 um the kit's nmos PCell draws a dogbone: its contacts' active is 0.3 um tall
and 0.87 um wide, taller than the 0.2 um channel, and its finger and strips sit 0.03 and 0.06 um
further right than at 0.3 um. The script placed each NMOS by its nominal width and took the
PMOS's finger and strips for both devices, so the drain links ended 0.02 um short of the NMOS's
strips and the gate poly ran 0.03 um beside the PMOS's.

Fix: each device is placed by its drawn active's box, each device's own fingers run to the gate
bar, and the drain link spans both devices' strips (mos and inverter in layout/cdac.py).

Two more slips on the way, each found by the check named: when the rows above row 0 became two
units narrower, TOP's lead still ended where the rows had begun, 3.4 um short of row 8's strip
(LVS: TOP on a net with no unit); and when the mesh grew past the outer units, the ring no longer
spanned a whole number of pitches, so at its top corners the via that joins its two plates stood
over a dummy's MIM (DRC: 2 of MIM.d). The lead now ends on the strip's own end, and the ring's
right and top sides are put a whole number of pitches from its left and bottom ones, at least
9.32 um from the mesh.

After: `signoff run signoff/cdac.toml --only drc,lvs`: no violation; 104 devices and 21 ports
match (commit f9d74e9).
