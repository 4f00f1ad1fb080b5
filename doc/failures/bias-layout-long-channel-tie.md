# Bias layout: the start-up PMOS's long channel far from an n-well tie

Seen: the first drawn bias (`/opt/eda/bin/python3 layout/bias.py build/gds/bias.gds`, then
`signoff run signoff/comparator.toml --only drc`) had one LU.a error ('Max. space from any
portion of P+Activ inside NWell to an nSD-NWell tie = 20.00') at (68.9, 50.3), the middle of
XSP (0.15u/100u). Its row had an ntap beside each end of the device, as every PMOS row does.

Cause: the deck counts the whole P+ active of the device, the 100 um under the gate as well as
its source and drain, so the middle of the channel lay about 50 um from either tie. Two more
errors came with the first fix: the row helper put a second tie before the device (its length
alone passes the 18 um tie pitch), and the short n-well between the two ties left an nBuLay
narrower than 1 um (NBL.a, 2 errors); with ntaps at a quarter, a half and three quarters, the
last quarter of the channel was still 25 um from a tie (LU.a, 1 error).

Fix: XSP is raised 1.5 um in its row and three ntaps (VDD) stand under its channel, at a sixth,
a half and five sixths of its length, each wired up on Metal2 like any terminal; the row's own
ties at its ends stay, and no second tie is put before it (start_pmos in layout/bias.py). The
well stays under 3 um tall, so the deck grows no nBuLay in it.

After: DRC clean (`signoff run signoff/comparator.toml --only drc,lvs`: bias, no violation;
39 devices and 3 ports match).
