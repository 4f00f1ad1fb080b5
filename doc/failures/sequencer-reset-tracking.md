# sequencer: the samplers tracked through reset, so the first sample after power-up was short

Seen: the first_conversion bench (whole converter, every block extracted, VDD ramped from 0 V in
20 ns with rst_n low from 1 ns into the ramp and released 2 us after it, 0.9 V differential
through 200 ohm a side, the macro's pins driven by sg13g2_buf_2 cells on VDD) read a first code
of 869 at tt, 687 at slow and 974 at fast, against 989, 988 and 991 on the two conversions after
it: 120, 301 and 17 LSB short, each with valid high (`signoff sim signoff/eucsar.toml
first_conversion --corner X` at commit 3266ae4). Every other whole-converter bench starts rst_n
high, so its operating point has the samplers in hold and their bootstrap capacitors charged,
and pulses reset for 40 ns; none showed it.

Cause: the sequencer's reset set TRK, so the samplers tracked for the whole reset. A sampler's
bootstrap capacitor XCB is charged only in hold (XMT ties T to VDD, XMB ties B to VSS), and
after power-up with rst_n low it had never been held. A copy of the tt deck that saved the P
sampler's nodes read its switch's gate 0.126 V above VINP and TOPP at 0.723 V, with VINP at 0.95
V, when the first sample was taken; one conversion later, after the first hold, the gate stood
1.085 V above VINP and TOPP followed VINP.

After a long reset the first code was short too, though the conversions before it had charged
the capacitors: `make long-reset` (ff, bcs, 1.08 V, 85 C; two conversions, then 100 us of reset
while the input rose from 0.90 to 0.95 V differential) read 1014 on the first conversion and
1018 on the two after it. A copy of that deck that saved the sampler's nodes read the P switch's
boost (gate minus VINP) falling from 0.958 V at the start of the reset to 0.041 V at its end,
about 9 mV/us, and T from 1.908 to 1.019 V, while the N switch's boost, with its input near 0 V,
stayed at 0.96 to 0.98 V. At the first sample after the release the held differential was
0.93985 V against the source's 0.95000 V. Only the side whose T stands far above VDD leaked, as
a leak from T to VDD through XMT (off, its gate at T) would; the n-wells at T were not ruled
out, and the path was not isolated.

Fix: the reset clears TRK, so the samplers hold while rst_n is low and their capacitors charge
(or stay charged) however long the reset lasts. The tracking gate is enabled while the idle
count runs, so TRK rises on the first falling edge after release and falls on cycle 1 as before:
the first conversion tracks two or three cycles. At commit 2d551cf the same bench reads 989, 988
and 991 as first codes at tt, slow and fast, the same as the later ones, and `make long-reset`
reads 1018 on all three conversions after the release.

The routed sequencer keeps its 164 cells; setup slack went from 0.557 to 0.609 ns and hold slack
from 0.076 to 0.090 ns, and the power bench at tt reads 9.235 uW for the sequencer against 9.169
(doc/flow.md). The logic bench now checks that TRK is low in reset and that the first conversion
tracks two or three cycles from the first falling edge after release; a sequencer whose reset
sets TRK reads 21 failures there (tests/test_logic.py).

Any later mode that waits between conversions (sleep, power-down) must leave the samplers in
hold for the same reason.
