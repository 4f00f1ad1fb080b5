# Bias: slow start from the 1 us ramp

Seen, first: with NMOS units of 10u x 2u the unit current took about 0.9 us after the supply's
90 % point to settle within 2 % at tt (schematic, probe deck with 17 mirror units), against a
1 us budget. Units of 4u x 1u brought it to 0.57 us at tt.

Seen, second: once the startup bench loaded the bias with the comparator cell (about 45 unit
gates on VBP: both preamp tails, the latch's trim stacks and the PRST delay) the same cell gave
t_start_fast_us = 1.46 at tt and 1.86 at slow (schematic, `signoff sim signoff/eucsar.toml
startup`), within the specification's 2 us but over the 1 us budget.

Causes: the 18 gates of M1 and M2 put about 5 pF on VN (first). Then: during a fast ramp the
channel of the long pull-up XSP draws its charge out of X, which sat at -0.2 V until the ramp
ended; and XSS, with its source on VN, saw only about 0.33 V of gate drive at slow once M1 held
VN, so it discharged the heavy VBP with about 60 nA.

Fixes: units of 4u x 1u; XSS's source moved to the top of R_B (full drive while the core is
off, V_R below its gate once it runs, so no leak into VBP at fast); a 0.1 pF cap_cmim from VDD
to X lifts X with a fast ramp. The startup bench now gives t_start_fast_us = 0.39 at tt, 0.73
at slow and 0.08 at fast (schematic).
