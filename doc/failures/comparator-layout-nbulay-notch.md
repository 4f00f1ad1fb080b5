# Comparator layout: nBuLay notch at the n-well ties of the wide wells

Seen: the first drawn comparator (`make layout`, then `signoff run signoff/comparator.toml --only
drc,lvs`) had 6 NBL.a ('Min. nBuLay width = 1.00') and 1 NBL.b ('Min. nBuLay space or notch (same
net) is 1.5 um') errors, all at the ntaps of preamp 1's and preamp 2's pair rows. The rows with
1 um devices had none.

Cause: the kit's deck grows an nBuLay of its own inside every n-well over 3 um wide: the well
shrunk by 1.5 um and grown by 0.5 um, so 1 um inside its edge (nBuLayGen in sg13g2_maximal.drc).
The pair rows' wells are about 8 um tall. The ntap1 PCell draws nBuLay 0.24 um around its
active; at the well's corner the two overlapped in an L whose inner notch was 0.34 by 0.47 um.

Fix: in a well over 3 um the ntap stands 1.4 um in from the well's edge and 1.0 um up, so its
nBuLay lies wholly inside the deck's; the well ends at least 1 um past it (Row.tie in
layout/comparator.py). A later cut packed rows closer and put two rows' ntaps 1.41 um apart in
y (NBL.b again, 3 errors): a row above a shared channel now leaves 2.0 um to the next row.

After: DRC clean (`signoff run signoff/comparator.toml`, drc: 1 of 1 items passed).
