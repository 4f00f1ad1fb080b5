# bootstrap: gate ahead of the top plate on a full-scale tracking edge

Seen: the oxide bench (both samplers with their CDAC and comparator load, 200 ohm
sources stepping between 0 V and vref in every hold, TRK with 0.2 ns edges) read
`oxide_over_vdd_mv` = 124.77 at tt (schematic; `signoff sim signoff/eucsar.toml oxide
--corner tt`): XS2's gate stood 1.325 V above the top plate 1 ns after TRK rose.

Cause: B, and with it the gate (G = B + the boost, about 1.1 V), followed the input
through a 2u/0.13u XMI within 0.3 ns of BH's release, while the top plate, a
full-scale step away, follows through 200 ohm plus XS1 and XS2 with a time
constant of about 1.3 ns. The drop across the switch, (vin - top), adds to the boost
across XS2's oxide: 0.23 V at 1101 ns.

Fix, with what each try read (schematic, oxide bench, corners as named):
1. XMI 0.15u/1u (about 30 kOhm): B and the gate now rise over a few ns, no faster
   than the top plate follows, so the gate stays within the boost of the top plate.
   tt 88.98 mV; but slow 113.6 mV (XBHP2: BH pulled to -0.13 V when TRKI falls and
   B drops half a volt through XMB's overlap) and fast 96.06 mV (XMB: B pulled to
   -0.1 V while the gate draws its charge from T through XMB's Ron).
2. Also XM4 4u -> 1u and 14 fF on BH: slow 176.7 mV, fast 145.0 mV. The gate was
   still charging from T when BH released B, so B and P went to -0.18 V. Undone.
3. XM4 back at 4u, XMB 4u -> 8u (half the Ron, half the dip of B), 14 fF MIM on BH:
   tt 72.65, slow 83.46, fast 79.23 mV; fast at -40 C 84.81, slow at 85 C 64.39,
   fast at 85 C and 1.08 V 75.88 mV. The worst is now the TRKI inverter's own Miller
   bump (HOLD's edge kicks TRKI about 80 mV above VDD for some 20 ps) and the delay
   inverters, which any CMOS gate driven by a 0.2 ns edge shows.

Cost: B settles to the input within about 10 ns of the start of track instead of 1 ns,
inside the 166 ns tracking phase; the sampler bench's SFDR at slow is the check.
