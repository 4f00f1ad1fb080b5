# Sampler layout: a clock inverter's input coupled into its output

Seen: the first layout cut of the sampler that passed DRC and LVS (layout/bootstrap.py before
commit d69345b, not committed; XCX still 5 x 5 um) read 98.04 mV on the oxide bench at ff,
1.08 V, 85 C (`signoff sim signoff/bootstrap.toml oxide --corner fast --at vdd=1.08`, extracted
sampler). The worst devices were XN5, XXN1 and XID1N, gate to source, as TRK fell:
TRKI, their gate, stood at 1.177 V, 97 mV above VDD, while HOLD rose.

Cause: TRKI is the output of the inverter XITN/XITP whose input is HOLD. Their Metal3 tracks
lay side by side in the clock channel, and their Metal4 columns side by side at the right
edge, from the switch row's channel to the clock channel: the extraction (`signoff extract
signoff/bootstrap.toml bootstrap`) gave 8.5 fF from HOLD to TRKI, 8.1 fF from BH to HOLD and
7.9 fF from BH to XN. HOLD's rising edge pushed TRKI up through that capacitance before the
inverter pulled it down.

Fix: in the clock channel a VSS or VDD track stands between each gate's input and output, and
the clocks' columns are split between the two ends of the rows with a supply column between
two clocks (BH and TRKI on the left, XN and HOLD on the right). HOLD to TRKI fell to 0.71 fF,
BH to HOLD to 0.13 fF, BH to XN to 0.15 fF (same command, commit 72bdf5c). The same bench read 42.20 mV, the worst now
XMT's gate (G) to its drain (T) as tracking starts.
