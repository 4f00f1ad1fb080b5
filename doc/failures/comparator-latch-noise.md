# Comparator noise bench: latch at a static balance point

Seen: signoff sim signoff/eucsar.toml noise (schematic): with a second latch held at its
balance point (CLK high, inputs equal), the latch's input-referred noise came out at 22 mV (tt)
and 116 mV (slow), so noise_uv read 1234 uV and 6255 uV.

Cause: with CLK held high the latch's internal nodes sit at the rails and its input pair in
triode, so the input barely acts on the output; that point is not the one at which the latch
integrates its input.

Fix: the bench takes the latch's share from a replica of its input pair and tail at the
integration point (drains at 0.3 V), over the noise bandwidth of its integration time. noise_uv
is 204 uV at tt, 170 uV at slow and 246 uV at fast.
