# bootstrap: on-resistance of the first cut over budget at slow

Seen: the first cut used two 8u/0.13u switches in series. A transient sweep of the
switch in track with DC inputs of 0..1 V (ngspice probe deck, schematic, slow: ss,
1.08 V, -40 C) gave 248 ohm at 0 V rising to 422 ohm at 1 V, against the 300 ohm budget.

Cause: the body effect raises the threshold as the input, and with it the channel,
rises above the grounded bulk, and the series pair doubles the resistance of one
device.

Fix: XS1 24u and XS2 8u (XS2 stays narrow for the hold leakage). The same sweep
gives 154 ohm at 0 V to 246 ohm at 1 V at slow.
