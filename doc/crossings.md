# EUCSAR crossings and overload

The short benches were run once outside CI at the crossings of process, supply, temperature and
the passives, on 2026-12-25, from the project root (the drawn comparator and bias extracted, the
sampler and CDAC as schematics). The runs went on while the tree moved from commit 47df1b0 to
8f44a20, which differ in the benches only by the `.ic` that starts the oxide and sampler decks'
top plates at vref/2; the oxide and sampler figures below are from the decks of 8f44a20. The commands are those of crossings/run.sh
(`make crossings`), run as five crossings side by side, one ngspice thread each:

    signoff sim crossings/crossings.toml BENCH --out build/crossings/BENCH-TAG -j 1 CROSSING

with BENCH one of startup, noise, oxide, recovery, sampler and trim (`--samples 30`), and
CROSSING one of:

| tag | crossing | arguments |
|---|---|---|
| ss 1.08 V 85 C | ss devices, wcs passives, 1.08 V, 85 C | `--corner slow --at temp=85` |
| ff 1.08 V 85 C | ff devices, bcs passives, 1.08 V, 85 C | `--corner fast --at temp=85 --at vdd=1.08` |
| ff 1.32 V -40 C | ff devices, bcs passives, 1.32 V, -40 C | `--corner fast --at temp=-40` |
| ss, bcs passives | ss devices, bcs resistors and capacitors, 1.08 V, -40 C | `--corner ss_bcs` (crossings/crossings.toml) |
| ff, wcs passives | ff devices, wcs resistors and capacitors, 1.32 V, 85 C | `--corner ff_wcs` (crossings/crossings.toml) |

| row (limit) | ss 1.08 V 85 C | ff 1.08 V 85 C | ff 1.32 V -40 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| bias_startup (at most 2 us) | 0.674 | 0.406 | 0.668 | 0.730 | 0.662 |
| comp_noise (at most 600 uV) | 152.7 | 159.4 | 126.8 | 122.4 | 159.5 |
| tail_vsd (own row, at least 100 mV) | 244.1 | 321.0 | 445.6 | 156.7 | 533.7 |
| oxide_over_vdd (own row, at most 100 mV) | 64.4 | 97.9 | 81.6 | 83.3 | 75.7 |
| recovery_wrong_decisions (own row, 0) | 0 | 0 | 0 | 0 | 0 |
| sampler_sfdr (at least 70 dB) | 104.3 | 82.0 | 84.4 | 104.5 | 82.6 |
| comp_offset_trimmed (1.2 mV, 30 samples), worst | 0.406 (sample 17) | 0.406 (sample 15) | 0.344 (sample 6) | 0.906 (sample 1) | 0.531 (sample 23) |

Every row was met where it ran. Two figures have little margin:
- oxide_over_vdd at ff, 1.08 V and 85 C reads 97.9 mV, at the first tracking edge after the
  operating point (100.5 ns), with the top plates starting at vref/2. Run with the top plates
  at the level the operating point's leakage gave them (commit 47df1b0), the same crossing
  read 77.0 mV; the later, full-scale edges read less.
  How the start level of the top plates moves the first edge's stress was not explored
  further.
- The oxide run at ss, 1.08 V and 85 C first found no operating point; that led the oxide and
  sampler decks to set their floating top plates at vref/2 (doc/failures/convert-operating-point.md).
  The figures above are from the decks as committed.

The first run of startup (before the comparator's last layout change, which also moved the
bias's shared drawing helpers) read 0.635, 0.318, 0.632, 0.701 and 0.615 us; the table gives
the run on the committed layout.

## Overload

`signoff sim crossings/crossings.toml overload --corner C -j 1` at tt, slow and fast
(benches/overload.py, the same run): a differential 0.25 V input, then 1.2 V (20 % over full
scale), 0.25 V, -1.2 V and 0.25 V, one level a conversion, through 200 ohm a side.

| corner | codes | overload_wrong_codes |
|---|---|---|
| tt | 644, 1023, 644, 0, 644 | 0 |
| slow | 643, 1023, 643, 0, 643 | 0 |
| fast | 644, 1023, 644, 0, 644 | 0 |

The overloads give 1023 and 0 and never wrap, and the conversion after each reads the same code
as the one before it; the first conversion after reset reads the same as the later ones.

## After the PRST delay was redrawn

The PRST delay became an rppd string read by an inverter near VDD/2
(doc/failures/comparator-prst-spread.md), which changes the drawn comparator's netlist and with
it every mismatch draw. The comparator's benches were run again at the five crossings on
2026-12-25, on the tree of commit dfd9e6e (the redrawn delay, the new sequencer and the model;
the commits made while they ran changed no cell and none of these benches),
with the same crossings and `signoff sim crossings/crossings.toml BENCH --out
build/crossings-prst/BENCH-TAG CROSSING` (trim with `--samples 30 -j 3`, the others `-j 1`),
drawn comparator and bias extracted. Sampler and the oxide at the other three crossings were
not run again; the samplers did not change.

| row (limit) | ss 1.08 V 85 C | ff 1.08 V 85 C | ff 1.32 V -40 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| bias_startup (at most 2 us) | 0.582 | 0.444 | 0.560 | 0.607 | 0.575 |
| comp_noise (at most 600 uV) | 152.7 | 159.4 | 126.8 | 122.4 | 159.4 |
| tail_vsd (own row, at least 100 mV) | 244.1 | 321.0 | 445.6 | 156.7 | 533.7 |
| recovery_wrong_decisions (own row, 0) | 0 | 0 | 0 | 0 | 0 |
| comp_offset_trimmed, worst of 30 (at most 1.2 mV) | 0.406 | 0.406 | 0.281 | 0.594 | 0.531 |
| oxide_over_vdd (own row, at most 100 mV) | 64.4 | 97.9 | | | |

Every row is met. The oxide figure at ff, 1.08 V and 85 C is the same 97.9 mV as before, with
2.1 mV of margin; its waveform was not read.

## On the drawn array and sampler

With the capacitor arrays and the samplers drawn (layout/cdac.py, layout/bootstrap.py) and every
block extracted, the sampler and oxide benches were run again at the five crossings on
2026-12-25, on the tree of commit 9c1d913, with the commands of crossings/run.sh
(`BENCHES="sampler oxide" make crossings` runs them in turn; here the ten ran side by side, one
ngspice thread each):

    signoff sim crossings/crossings.toml BENCH -j 1 --out build/crossings/BENCH-TAG CROSSING

| row (limit) | ss 1.08 V 85 C | ff 1.08 V 85 C | ff 1.32 V -40 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| sampler_sfdr (at least 70 dB) | 98.90 | 84.89 | 86.45 | 96.02 | 86.52 |
| aperture_ns | -1.937 | -1.455 | -1.215 | -1.549 | -1.560 |
| oxide_over_vdd (own row, at most 100 mV) | 44.33 | 41.56 | 52.12 | 48.69 | 47.96 |

Every row is met. The oxide stress at ff, 1.08 V and 85 C, which read 97.9 mV on the old
schematic, reads 41.6 mV on the drawn sampler: X's capacitor grew from 5 x 5 to 7 x 7 um, and the
drawn clock nodes' wiring slows the edges that set the old worst (doc/layout.md, sampler).

The sampler's SFDR is set by odd harmonics. At the ss crossings it is the third, from X's level
in hold reaching the held top plate (failure note "Drawn sampler: the hold node's wiring to the
top plate sets the third harmonic"); the first drawing, with VOUT's track beside X's, read 90.98
and 87.49 dB there (commit 656d387, `BENCHES="sampler oxide" JOBS=3 make crossings`). At the ff
crossings the third, fifth and seventh harmonics (-84.9, -86.1 and -91.6 dB at ff, 1.08 V, 85 C)
come from XS2's leakage while a top plate sits near 0 V, over the 100 ns the bench holds the
sample (failure note "bootstrap: hold droop at fast from the top-plate switch's leakage"); the old
schematic read 82.0 to 84.4 dB at those crossings and the first drawing 85.9 to 87.1 dB. The other
crossing benches (startup, noise, recovery, trim) hold neither the arrays nor the samplers and
were not run again.
