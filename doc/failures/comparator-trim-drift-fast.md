# Comparator: trimmed offset over its limit at fast

Seen in the CI run of `signoff run signoff/eucsar.toml` (schematic, 30 samples at each corner):
the offset after trim is at most 0.22 mV at tt and 1.09 mV at slow, but 1.219 mV at fast for
sample 6, against the specification's 1.2 mV. That sample's pre-trim offset is -2.94 mV at fast
and its code, chosen at tt, holds a correction sized by the tt step.

Cause: the trim step is 2 x 31 nA/(A1 gm2), a ratio of currents mirrored from VBP, which tracks
the preamp gain but still scales with n Ut. It grows from 0.44..0.49 mV at tt to 0.56..0.61 mV
at fast (+28 %) and shrinks to 0.32..0.38 mV at slow (-24 %), so a large correction chosen at tt
over-corrects at fast by a quarter of itself.

Fix: not made yet; this is the first attempt on the row, which stays in signoff/pending with its
best figure. The trim current has to follow gm2 in weak inversion, that is I/(n Ut), rather than
the absolute current, for example by feeding the trim units from a copy of preamp 2's own tail so
that the ratio cancels the temperature term, or by lowering the pre-trim offset so that codes far
from the centre are rarer.
