# Bias: current followed the supply

Seen: the first cut of the beta multiplier without cascodes (schematic, ngspice DC sweep of
VDD 1.0..1.32 V at tt, 27 C) moved the core current by about 25 %/V. On the 1 ms ramp the
supply still rises 0.12 V after its 90 % point, so the current would have moved by about 3 %
there and missed the 2 % band of the start-up time for tens of microseconds.

Cause: the sg13_lv_nmos in weak inversion has a high output conductance (about 55 %/V of drain
voltage at l=4u, 100 %/V at l=1u), and M2's drain followed the supply while M1's sat at VN.
A longer channel did not help.

Fix: a cascode unit over M1 (XC1, diode) and four over M2 (XC2) hold M2's drain near VN at any
supply. The measured unit then moves by about 0.7 % over the last 10 % of the ramp
(`signoff sim signoff/eucsar.toml startup`, schematic, t_start_slow_us = 0 at tt, slow and fast).
