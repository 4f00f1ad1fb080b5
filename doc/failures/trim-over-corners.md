# Comparator trim over the corners

Seen: `signoff sim signoff/eucsar.toml trim` at tt, slow and fast, 30 samples each (schematic).
The trim code is found at tt and held, and the trimmed offset reached 1.219 mV at fast (sample 6)
against the specification's 1.2 mV, with 1.094 mV at slow. Each sample's pre-trim offset moved
between corners by a standard deviation of 0.30 mV (slow) and 0.43 mV (fast), up to 0.93 mV
(sample 13: +0.87 mV at tt, +1.63 at slow, -0.06 at fast), and the step itself drifted by -24 %
and +28 %. At slow and 85 C the worst sample was 0.59 mV, so the process corner moves the offset
more than temperature does.

## Which group moves

We first drew mismatch on one device group at a time (kit instances with `mm_ok=0` on all
others, three seeds, probe decks outside the repository). That run cannot split one sample into
its parts, because ngspice draws no number for a device with `mm_ok=0` and every later device
then gets another draw. So we applied one standard deviation of a pair's difference to one
device at a time, with no random mismatch, and bisected the switching point at code 8 at each
corner (probe decks, 9-step bisection in +-5 mV, so 20 uV steps). The offset that each
causes, in mV:

| group, parameter (one sigma of the pair difference) | tt | slow | fast |
|---|---|---|---|
| preamp 1 pair, L (2.83 nm at L = 0.3 um) | -0.10 | +0.06 | -0.22 |
| preamp 1 pair, mobility (0.11 %) | +0.04 | +0.04 | +0.04 |
| preamp 2 pair, Vt (1.74 mV) | -0.39 | -0.39 | -0.39 |
| preamp 2 pair, L (2.83 nm at 0.4 um) | -0.02 | 0.00 | -0.04 |
| latch input pair, Vt (3.1 mV) | -0.18 | -0.16 | -0.20 |
| latch input pair, L (2.83 nm at 0.5 um) | -0.12 | -0.08 | -0.20 |
| latch PMOS cross pair, Vt (12.2 mV) | -0.37 | -0.35 | -0.41 |
| latch PMOS cross pair, L (2.83 nm at 0.13 um) | -0.12 | 0.00 | -0.27 |
| latch NMOS cross pair, Vt (21.6 mV) | -0.14 | -0.02 | -0.33 |
| latch NMOS cross pair, L | -0.02 | 0.00 | -0.04 |

In the one-group draws the loads of both preamps, the trim units, the tails, the bias and the
PRST switch moved the offset between corners by 0.03 mV rms or less. Two groups move:

- The L mismatch of preamp 1's pair. The kit draws L with a fixed 2 nm a device, not scaled by
  area, and at L = 0.3 um the threshold depends on L through the short-channel term, whose
  coefficient changes from 1.96 (tt) to 1.35 (ss) and 2.48 (ff). The offset from one sigma
  goes from -0.10 mV at tt to +0.06 at slow and -0.22 at fast.
- The cross-coupled pairs of the latch, the NMOS pair's Vt and the PMOS pair's L. Their share
  is divided by the integration gain of the latch's input pair, which is set by how far X and Y
  integrate against n Ut. With a minimum-length tail the pair is well above weak inversion at
  fast and the gain drops, so one sigma of the NMOS pair gives -0.14 mV at tt and -0.33 at fast.

Sample 13 moved by +0.76 mV at slow and -0.93 mV at fast. The kit drew for it L differences of
+5.7 nm in preamp 1's pair, +3.9 nm in the latch's input pair and +2.1 nm in its PMOS cross pair
(printed from the sample's operating point). With the table, preamp 1's L gives +0.31 and
-0.23 mV of that movement and the latch's L differences +0.14 and -0.22 mV. The rest is the
latch's threshold and mobility differences, whose signs this probe did not pin down.

The step drifts because it is 2 x 31 nA/(A1 gm2) with a PTAT current, which is n Ut times a
ratio. Fed from the bias unit it went from 0.44..0.47 mV at tt to 0.33..0.36 at slow and
0.57..0.60 at fast.

## Fix

1. The trim units take their gate from a reference VBT in the latch instead of VBP. Its diode
   carries about a quarter of PTAT current plus V_D/R, the voltage of a long NMOS diode across
   an rppd string of the loads' kind (eight legs of 0.5u x 200u, about 0.85 Mohm). In a probe
   deck (the latch's operating point with its bias) V_D/R holds within 2 % over the corners
   while the unit current moves by -32 % and +37 %. The chain's gain factor alone moves the
   step by about +8 % at slow and -5 % at fast, so a quarter PTAT keeps the step flat. The
   PTAT share is the difference of two groups of like sub-units (7 into M, 6 into D). The
   generator has no amplifier and no loop of its own, so it needs no start-up, and it draws
   1.7 uA at tt. The diode keeps 20 % of its feed at slow, where V_D/R is largest against it.
2. The latch's tail is 1u/0.5u instead of 1u/0.13u, which keeps the input pair nearer weak
   inversion at fast. One sigma of the NMOS cross pair's Vt then gives -0.09 mV at tt, -0.03
   at slow and -0.22 at fast, and of the PMOS pair's L -0.08, 0.00 and -0.16 (same probe).
   Wider NMOS cross pairs (1u and 2u at 0.13u) and longer PMOS ones (1u/0.3u) did not help,
   and a 0.5u/1u tail did not decide within 2.5 ns at slow.

Preamp 1's L mismatch is left. A longer pair (its W L kept) would cut both the drawn 2 nm
relative to L and the short-channel slope, but preamp 1's sizes also set the comparator's input
charge, and they are changed there, not here.

## Figures after

All from `signoff sim signoff/eucsar.toml trim --corner X` (X = tt, slow, fast, one at a time,
30 samples each, schematic). The step range is over the 30 samples, the drift is each sample's
step at the corner against its own step at tt, and the movement is the pre-trim offset at the
corner less that at tt. The per-sample logs of attempt 1 at slow were not kept.

| attempt | step at tt (mV) | step drift, slow / fast | movement rms, slow / fast (mV) | worst trimmed offset, tt / slow / fast (mV) |
|---|---|---|---|---|
| before (CI run) | 0.44..0.49 | -24 % / +28 % | 0.30 / 0.43 | 0.22 / 1.09 / 1.22 |
| 1: VBT, a third PTAT | 0.386..0.482 | not kept / +6.1..+11.7 % | not kept / 0.41 | 0.22 / 0.97 (sample 13) / 0.91 (sample 10) |
| 2: and the 1u/0.5u latch tail | 0.386..0.478 | -10.8..-3.1 % / +3.3..+10.3 % | 0.29 / 0.28 | 0.22 / 0.72 (sample 13) / 0.78 (sample 13) |
| 3: VBT with a quarter PTAT | 0.368..0.449 | -9.4..-1.0 % / +1.1..+6.8 % | 0.29 / 0.28 | 0.22 / 0.78 (sample 13) / 0.72 (sample 10) |

Attempt 3 is the design. The worst of the 90 values is 0.78 mV against the 0.9 mV aim for the
schematic. The step at tt fell from 0.45 to 0.41 mV, so the reach is +-3.1 mV. The pre-trim
offsets at tt span -2.49 to +1.54 mV. Sample 13 is still the worst, because its preamp 1
pair draws a 5.7 nm L difference (two sigma), worth about +0.3 mV at slow and -0.2 mV at fast.

Two crossings of attempt 3, 30 samples each: `signoff sim signoff/eucsar.toml trim --corner
slow --at temp=85` gives a worst of 0.47 mV (0.59 before) with the step at 0.389..0.462 mV, and
`signoff sim signoff/eucsar.toml trim --corner fast --at temp=-40 --at vdd=1.08` gives 0.28 mV
with the step at 0.341..0.437 mV.

The other figures of the comparator after attempt 3 (schematic, `signoff sim
signoff/eucsar.toml BENCH --corner X`): noise_uv 195, 166 and 223 uV at tt, slow and fast
(204, 170 and 246 before, the latch's share now integrating longer); recovery at slow 0 wrong
decisions; t_start_us 0.44, 0.57 and 0.34 us; analog_uw 16.74 uW at tt (14.99 before, the trim
reference's 1.7 uA). The decision time for +-0.25 LSB at slow is 1.6 to 1.8 ns
(benches/comparator_step.sp by hand, slow, no mismatch).

Not run: the other crossings, the convert bench, and any extracted layout, which does not
exist yet.
