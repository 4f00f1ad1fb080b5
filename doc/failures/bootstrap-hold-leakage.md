# bootstrap: hold droop at fast from the top-plate switch's leakage

Seen: with XS1 20u and XS2 12u, a probe deck at fast (ff, 1.32 V, 85 C; schematic)
sampled a full-scale input (0 V on one side, 1 V on the other) and stepped both
CDACs through the code's ten bit cycles. The current through XS2 was 25 nA during
the first bit cycle, while the lower top plate sits near 0 V, and a few pA after
it; integrated over the quiet part of each cycle it moves the held difference by
0.74 mV, against 0.5 mV (0.25 LSB).

Cause: in hold the gate is at 0 V, so with the top plate at 0 V XS2 has zero
gate-source voltage and about 1 V across it; the low-threshold device leaks about
2 nA/um at fast. A longer channel leaks more here (reverse short-channel effect),
so the minimum length stays.

Fix: XS2 narrowed to 8u (XS1 widened to 24u for Ron). The same deck gives 0.47 mV
for both signs of full scale. The middle node X is lifted in hold, so the leakage
depends on the top plate alone and stops once the first DAC step has moved it.
What remains shows in the sampler bench at fast (signoff sim
signoff/eucsar.toml sampler --corner fast, schematic): the samples at the two
extremes, held 100 ns with the DAC idle, lose about 0.35 mV, so sfdr_db is about
74 dB at fast against 97 dB at slow.
