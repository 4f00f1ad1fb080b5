# Comparator: preamp 1 bandwidth and wide single-finger devices

Seen: probe .ac of the preamp chain (schematic, tt and slow): the first cut, preamp 1 pair
80u/0.25u and preamp 2 pair 40u/0.25u with 94 kohm loads, had preamp 1's 3 dB bandwidth at
9.7 MHz (tt) against 25 MHz at slow. Before that, single-finger pairs wider than about 10 um
needed more source-gate voltage as they got wider (80u/1u at 2 uA: 0.53 V against 0.31 V with
eight fingers).

Cause: preamp 1's output carried about 175 fF, mostly the Miller capacitance of preamp 2's wide
pair and preamp 1's own gate-drain overlap (0.36 fF per um of width). The kit's model gives
wrong weak-inversion behaviour to fingers much wider than 10 um.

Fix: fingers of 7 um or less; preamp 1 56u/0.3u (IC 0.02 to 0.03), preamp 2 8u/0.4u, loads of
about 79 kohm (preamp 1) and 137 kohm (preamp 2): 28.4 MHz at tt and 26.4 MHz at slow.
