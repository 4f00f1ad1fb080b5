# Comparator: trimmed offset over its limit at fast

Seen in the CI run of `signoff run signoff/eucsar.toml` (schematic, 30 samples at each corner):
the offset after trim is at most 0.22 mV at tt and 1.09 mV at slow, but 1.219 mV at fast for
sample 6, against the specification's 1.2 mV. That sample's pre-trim offset is -2.94 mV at fast
and its code, chosen at tt, holds a correction sized by the tt step.

Cause: the trim step is 2 x 31 nA/(A1 gm2), a ratio of currents mirrored from VBP, which tracks
the preamp gain but still scales with n Ut. It grows from 0.44..0.49 mV at tt to 0.56..0.61 mV
at fast (+28 %) and shrinks to 0.32..0.38 mV at slow (-24 %), so a large correction chosen at tt
over-corrects at fast by a quarter of itself.

Fix: the step drift was one of two causes. The note "Comparator trim over the corners" gives
the other (the pre-trim offset itself moves between corners), the fix of both and the figures
after.
