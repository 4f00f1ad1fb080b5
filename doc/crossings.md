# EUCSAR crossings and overload

The short benches were run once outside CI at the crossings of process, supply, temperature and
the passives, with `JOBS=3 FLAGS=--schematic make crossings` (crossings/run.sh) on a clone of
commit 7e887c5, on 2026-12-25. That run was stopped before its end to free the machine for CI,
so it covers startup, noise, recovery and four of the five sampler runs. It ran on the
schematics, before preamp 1's well moved to VDD and before the PRST delay took three reference
units (commit 3039553), so the crossings of the current design are still open
(signoff/pending, `crossings`).

The crossings: ss at 1.08 V and 85 C (`--corner slow --at temp=85`), ff at 1.08 V and 85 C
(`--corner fast --at temp=85 --at vdd=1.08`), ff at 1.32 V and -40 C (`--corner fast --at
temp=-40`), ss devices with bcs resistors and capacitors at 1.08 V and -40 C (corner ss_bcs of
crossings/crossings.toml), ff devices with wcs passives at 1.32 V and 85 C (corner ff_wcs).

| row (limit) | ss 1.08 V 85 C | ff 1.08 V 85 C | ff 1.32 V -40 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| bias_startup (at most 2 us) | 0.437 | 0.218 | 0.436 | 0.498 | 0.409 |
| comp_noise (at most 600 uV) | 207.9 | 216.7 | 169.2 | 164.8 | 215.2 |
| tail_vsd (at least 100 mV) | 289.7 | 380.7 | 516.9 | 182.8 | 628.3 |
| recovery_wrong_decisions (0) | 0 | 0 | 0 | 0 | 0 |
| sampler_sfdr (at least 70 dB) | 96.4 | 82.3 | 84.0 | 98.8 | not run |
| oxide_over_vdd (at most 100 mV) | 64.4 | 75.9 | 84.8 | not run | not run |
| comp_offset_trimmed (1.2 mV, 30 samples) | 0.47 | not run | 0.28 (at 1.08 V) | not run | not run |

Every figure is from the schematics. The oxide figures come from
`signoff sim signoff/eucsar.toml oxide --corner X --at ...` runs of the sampler mend (commit
bb44bfe, doc/failures/bootstrap-oxide-edge.md), and the two trim figures from
`signoff sim signoff/eucsar.toml trim --corner slow --at temp=85 --samples 30` and
`... --corner fast --at temp=-40 --at vdd=1.08 --samples 30` during the trim work
(doc/failures/trim-over-corners.md). Nothing missed its row where it ran.

## Overload

`signoff sim crossings/crossings.toml overload --corner tt` (benches/overload.py, commit
bb44bfe, schematic): a differential 0.25 V input, then 1.2 V (20 % over full scale), 0.25 V,
-1.2 V and 0.25 V, one level a conversion, through 200 ohm a side. Codes 644, 644, 1023, 644,
0, 644: the overloads give 1023 and 0 and never wrap, the conversion after each reads the same
code as before it, and the first conversion after reset reads the same as the later ones
(overload_wrong_codes = 0). The overload was not run at slow or fast.
