# Comparator: PRST delay too long at slow

Seen: benches/comparator_step.sp (schematic) with 3.2 um2 of MIM on each delay node: PRST
followed CLK by 8.5 ns at tt but 13.8 ns at slow, which leaves the preamps 27.8 ns before the
next strobe, under the 30 ns of the timing budget.

Cause: the delay is C times the weak inverter's threshold over the bias unit's current, a PTAT
current that is 22 % lower at -40 C, while the threshold rises at ss.

Fix: 2 um2 of MIM (cap_cmim 1.4u x 1.4u): 6.6 ns at tt, 10.6 ns at slow (31 ns left for the
preamps), 4.9 ns at fast.
