# EUCSAR real-number model

The model (`model/eucsar_model.sv`, module `eucsar_model`) stands in for the converter's analog
part: both samplers, both capacitor arrays with their switches, and the comparator. The
sequencer (`rtl/sequencer.sv`) drives it exactly as it drives the transistors, with `nup` tied to
`pdn` and `pup` to `ndn` as in `cells/eucsar.spice`. It runs under Icarus 13 and Verilator 5.
Without a parameter file it uses nominal values: unit weights of 6.3 fF, 109 fF of linear
top-plate parasitic a side in both PRST states (the charge deck reads 110 and 112 fF at tt), an
ideal sampler at the TRK edge, no offset, noise off. The enob and convert benches write a file
from block simulations of the same corner and capacitor draw.

| port | direction | meaning |
|---|---|---|
| `vinp`, `vinn` | input, `real` | input voltages in volts, common mode vref/2 |
| `trk`, `clkc` | input | the sequencer's tracking and strobe signals |
| `pdn[7:0]`, `pdnu`, `pup[7:0]` | input | P side: v-bank groups and C0 discharge, g-bank groups charge |
| `ndn[7:0]`, `ndnu`, `nup[7:0]` | input | N side, the same |
| `outp` | output | 1 when the P top plate was above N at the last strobe |

| plusarg | effect |
|---|---|
| `+params=FILE` | `name value` lines; an unknown name or an unreadable line stops the run |
| `+noise` | kT/C and comparator noise on (off by default) |
| `+seed=N` | seed of the model's own generator (xorshift64* with Box-Muller, the same on both simulators) |

`model/eucsar_model_tb.sv` is its testbench: the sequencer and the model, clocked and reset as
the whole-converter deck is (rising clock edges at whole periods from zero, reset low from 10 to
50 ns), fed a sine (`+amplitude` differential peak, `+frequency`, `+phase` in degrees at time
zero) or a ramp (`+ramp_from`, `+ramp_to`), one code a line into `+codes=FILE`. `make model`
builds it with Verilator into `build/model/eucsar_model_tb`.

## What it computes

Each top plate X (P or N) holds a charge from the moment its switch opens. Its array is a set of
linear capacitors: the eight v-bank groups, the eight g-bank groups, C0, and a fixed part made of
Z and the array's static load on the plate (its wiring to VSS, VREF, VDD and the substrate),
together A_X. The rest of the plate (the sampler in hold with its input source behind it, the
comparator input and the 5 fF wire of the top cell) is not linear, so it is described by the charge it takes as a function of the plate's excursion
u = v - vref/2:

    q(u) = c1 u + c2 u^2 + c3 u^3

with one set of coefficients while PRST is low (preamp 1 amplifying) and one while PRST is high.
At the sampling instant the plate holds

    u_s = s0 + s1 x + s2 x^2 + s3 x^3 + n_kTC,    Q_X = A_X u_s + q_amplify(u_s)

where x is the input's excursion and n_kTC is a normal deviate of variance kT/(A_X + c1).
Tracking ends while CLKC is low, so preamp 1 amplifies at that instant. The input is read at

    t_s = t_TRK + trk_delay + aperture - track_lag

after the sequencer's TRK edge at t_TRK. Here trk_delay is the deck's delay from the clock edge
to TRK's mid-supply crossing, aperture is the time from that crossing to the instant the held
value represents on the tracking plate, and track_lag is how far the tracking plate trails its
source through the 200 ohm and the switch. The testbench's input is read as piecewise linear
between the values it sets.

After that, every switched bottom plate moves charge onto its plate: a v-bank group or C0 that
falls from VREF to VSS gives -vref C, a g-bank group that rises gives +vref C. The plate's
excursion then solves

    A_X u + q_state(u) = Q_X + S_X,    S_X = -vref (sum of discharged C) + vref (sum of charged C)

by Newton's method, with the state of PRST (CLKC delayed by `prst_delay`, 8 ns). At each rising
CLKC edge the comparator takes the residue u_P - u_N in the amplify state, since PRST has been
low since 8 ns after the last DAC step, and sets `outp` when it is at or above its offset plus a
normal deviate of the input-referred noise.

Two consequences of this form are worth knowing. First, because the plate's charge is conserved,
only the amplify-state charge enters a decision: the reset-state coefficients give the plate
voltage while the DAC settles (the model's `vtopp`, `vtopn`), not the code. Second, only the odd
part of q moves a decision. The comparator's input capacitance steps where its pair steers (on
the schematic comparator at tt about 82 fF a side below balance and 117 fF above, with the
samplers and the wire), which is an even function of u; it moves the plates' common mode by a few millivolts but leaves the sign
of u_P - u_N alone. So c1 and c3 are fitted to the odd part of the measured charge and c2 to the
even part.

## Where each parameter comes from

Every run of the enob bench simulates its own blocks (`benches/enob_decks.py`), at the run's
corner and with the run's mismatch draw. Convert does the same at its corner on the nominal
capacitors, without the noise analyses.

| parameters | deck | how |
|---|---|---|
| `cv_X0..7`, `cg_X0..7`, `c0_X`, `cz_X` | arrays: both `cdac` cells, switches and buffers included, each with its own VREF source; on the schematic each m= group of `cdac_array` is written out unit by unit, so every unit draws its own mismatch; the extracted cell is simulated as it is, one kit instance a drawn unit | .ac at 1 MHz with the top plate driven and every switch input low, then once more for each of the 17 inputs raised (both sides at once); the change in the side's VREF source current is that group's capacitance to the plate, with the wiring its bottom plate carries under it; `cz_X` is the plate's whole capacitance less the 17 groups (below) |
| `cp1..3_amplify_X`, `cp1..3_reset_X` | charge: both samplers in hold with 200 ohm to the common mode behind them, the comparator (trim code 8) and its bias, the top cell's wire loads; no arrays | the plates are ramped differentially from -0.96 to +0.96 V with CLK low, CLK rises, and back with PRST high; the plate's charge is the integral of its source's current less a leakage line from the flat stretches before and after each ramp |
| `comp_noise` | the charge deck, first | benches/noise.sp's estimate on the same comparator: .noise of the preamp chain, plus its latch replica's density at 100 MHz over the latch's integration time, referred back through the chain's gain; the plates are driven by sources rather than through 1 kohm |
| `sampler0..3_X`, `aperture`, `track_lag` | sampler: the two bootstraps, each into a lumped load of its array plus c1, 200 ohm from a sine at the record's frequency, TRK from two inverters, 0.97 us | five TRK events; the polynomial and a delay are fitted to the held values against the source at the crossing plus the delay; the lag is the slope-weighted mean of (source - tracking plate) / slope 2 ns before each crossing |
| `trk_delay` | benches/adc_deck.py | half the clock's edge, the input bridge (0.1 ns), the register's clock-to-output (0.5 ns) and half the output bridge's edge: 0.8 ns, which a probe deck of the bridges and d_cosim measured as 0.805 ns |
| `temp_c` | the run's temperature | for kT/C |
| `comp_offset` | not measured: 0 | the trimmed offset is at most 1.2 mV by its own row and moves codes, not ENOB |

The enob bench prints each of these as a figure (`cp_amplify_ff`, `comp_noise_uv`,
`aperture_ns` and so on) and the CPU seconds of each deck.

## The enob bench

One run converts 4096 samples of a -0.5 dBFS sine with 2039 cycles in the record (497.8 kHz at
1 MS/s) through the model with noise on, seeded by the run's seed, and takes the SINAD of the
unwindowed FFT over all bins but DC. ENOB is referred to a 2.0 Vpp sine:
(SINAD + 0.5 dB - 1.76) / 6.02.

The own row `enob_nominal` (min 9.0 bit, tt only) is the same bench on the nominal capacitors in
one run. Planted fault 1 (`tests/faults/cdac_group_wiring.patch`, generator and generated array
both patched) hangs the g-bank's 64-unit group on the 32-unit group's net; the arrays deck then
reads 96 units on UP5 and none on UP6, and the row reads 2.77 bit at tt (`signoff sim
signoff/eucsar.toml enob --corner tt --samples 0` on commit 4a185e4 with the patch applied to a
copy; schematic array).

## The arrays deck

`benches/enob_decks.py` simulates the two `cdac` cells as the converter holds them while it
tracks, in one ngspice process: each top plate is driven with 1 V ac over vref/2, the v-bank
and C0 sit at VREF and the g-bank at VSS through their own switches, Z is tied to VSS, and
each side has a VREF source of its own so the sides are read apart. The first .ac gives each plate's whole
capacitance. Each of the next 17 raises one switch input (DN7 to DN0, DNU, UP7 to UP0) on both
sides; that moves its group's ac current, and no other, between the VREF source and VSS, and
the change in the source's current is the group's capacitance to the plate. A DN group leaves
the source and an UP group joins it, so a change of the wrong sign fails the run, as does a
missing or unreadable line; a group may read about zero (no unit on its switch), never less.

Z can't be switched, so the deck gives the model `cz_X` = the plate's whole capacitance less the
17 switched groups: Z and the rest of the array's load on the plate. The model uses `cz_X` only
in A_X, in the sampled charge, the kT/C variance and the solve for u; no switched sum holds it.
Its other plates are at VSS, VREF, VDD or the substrate, all steady during a conversion, so it
is a static load, and the model's full scale is the drawn array's. `array_X_pf` is the plate's
whole capacitance as the deck measures it.

A coupling from the plate to a switch's inner node or input would move with the switch but be
read here as part of `cz_X`. In the extractions of the drafts of the drawn array below the plate
couples to no net but the groups' bottom plates and VSS.

The enob bench prints `cz_X_ff` beside `array_X_pf`.

## Figures

Figures from the model (ENOB, INL, spectrum) and from the block decks they rest on, with the
comparator and bias as extracted from their layouts and the samplers and arrays as schematics.
Each enob line comes from `signoff sim signoff/eucsar.toml enob --corner C -j 2 --out
build/enob-C` (50 draws; with `--corner` the nominal row runs at that corner too), run before
the PRST delay was redrawn (commit 2dc53d8). The CI run of commit dfd9e6e, on the redrawn
delay, read a worst of 9.881, 9.886 and 9.877 bit at tt, slow and fast, the same draw 22
worst, and code_diff_lsb 1 at all three corners (doc/datasheet.md).

| figure, range over 50 draws | tt | slow | fast |
|---|---|---|---|
| array a side, pF | 3.237 to 3.240 | 3.543 to 3.547 | 2.931 to 2.934 |
| c1 while amplifying, fF | 110.1 to 110.3 | 110.5 to 111.2 | 108.8 to 109.8 |
| c1 while PRST shorts, fF | 111.5 to 112.0 | 112.8 to 113.2 | 110.2 to 110.8 |
| comparator noise (estimate), uV rms | 128 to 152 | 107 to 131 | 150 to 173 |
| track_lag, ns | 1.164 to 1.177 | 1.446 to 1.465 | 1.026 to 1.041 |
| aperture, ns | -0.01 to 0.13 | 0.06 to 0.16 | -0.07 to 0.12 |
| sampler s1 | 1.0002 to 1.0003 | 0.9999 to 1.0001 | 1.0005 to 1.0007 |
| sampler s0 (pedestal), mV | -4.82 to -4.64 | -3.10 to -2.94 | -7.13 to -6.85 |
| **enob**, bit | **9.876** to 9.997 | **9.882** to 10.012 | **9.872** to 9.988 |
| enob on the nominal capacitors, bit | 9.992 | 10.011 | 9.979 |

The worst draw is the same (sample 22) at every corner, so the spread is the capacitor
mismatch's, and fast is the worst corner by 0.004 bit. The sampler's effective delay,
aperture - track_lag, is about -1.1 ns at tt: the held value is the source 1.1 ns before TRK's
crossing, that is 0.3 ns before the clock edge.

Agreement with the transistors: `signoff sim signoff/eucsar.toml convert --corner tt` read
code_diff_lsb 1 (model_agreement, at most 2), with enob_fit 9.765 and codes 11 to 1010 from the
transistors. Of the 31 codes, 9 read one higher in the model and 1 one lower; the rest agree.
At fast (`signoff sim signoff/eucsar.toml convert --corner fast --out build/convert-fast`)
code_diff_lsb is 1 as well (6 codes one higher, 2 one lower), with enob_fit 9.805 and codes 9 to
1012 from the transistors.

Over 200 draws at fast (`make enob-draws CORNER=fast`, which runs `signoff sim
signoff/eucsar.toml enob --corner fast --samples 200 -j 2 --out build/enob-draws` and
`benches/enob_draws.py`): ENOB 9.872 at worst (sample 22, the worst of the 50 as well), mean
9.957, sigma 0.020, best 9.988. The histogram and the worst draw's spectrum (model, 4096 points,
no window) are below. Its largest spur is at bin 2003 (489.0 kHz), 72.0 dBc below the fundamental,
where the fifth harmonic of 497.8 kHz folds: the capacitor mismatch's error is odd in the input.

![ENOB over 200 draws at fast (model)](plots/model_enob_draws_fast.png)

![Spectrum of the worst draw at fast (model)](plots/model_spectrum_fast.png)

Linearity from a slow ramp through the model, noise off, 32 conversions a code over +-1.05 V,
end-point INL from the code histogram (`benches/enob_inl.py`):

| parameters | command | DNL, LSB | INL, LSB | missing codes |
|---|---|---|---|---|
| nominal capacitors, fast | `make inl CORNER=fast` | -0.012 to +0.022 | -0.074 to +0.073 | none |
| worst draw, fast (sample 22) | `make inl CORNER=fast DRAW=build/enob-draws/spec/enob/fast_sample_22` | -0.285 to +0.158 | -0.236 to +0.263 | none |

The worst draw's largest DNL steps sit at the major transitions (codes 256, 512 and 768), as
the binary array's mismatch puts them. DNL finer than about 0.03 LSB is the histogram's own
resolution at 32 conversions a code.

![DNL and INL of the worst draw at fast (model)](plots/model_inl_fast.png)

### The arrays deck on the schematic and on drafts of the drawn array

The figures above were read with the earlier arrays deck, which held each group's bottom plate
through a source of its own; those below with the deck on the whole cell.

Runs of commit 4a185e4, one run a corner on the nominal capacitors (`signoff sim
signoff/eucsar.toml enob --corner C --samples 0`). "Schematic" is the array as
benches/blocks.toml lists it. "Extracted" is a draft GDS of the drawn array (not committed, md5
f705df5a), given the cdac cell's layout and ports keys in a local, uncommitted
benches/blocks.toml, so the bench simulated signoff's extraction of it. The comparator and bias
are extracted and the samplers schematic in both. Figures are a side; the two sides read alike
on the nominal capacitors.

| figure | schematic tt | slow | fast | extracted tt | slow | fast |
|---|---|---|---|---|---|---|
| array_p_pf (whole plate), pF | 3.2388 | 3.5452 | 2.9323 | 3.4762 | 3.7826 | 3.1696 |
| cz_p_ff (Z and static load), fF | 9.324 | 9.924 | 8.719 | 26.736 | 27.331 | 26.129 |
| track_lag_ns | 1.1689 | 1.4527 | 1.0316 | 1.2503 | 1.5464 | 1.1101 |
| **enob** (model), bit | 9.992 | 10.011 | 9.980 | 10.002 | 9.989 | 9.972 |
| cpu_arrays_s | 0.80 | 0.88 | 0.84 | 0.96 | 1.00 | 1.00 |
| cpu_s (whole run) | 5.2 | 5.6 | 5.4 | 5.6 | 6.0 | 5.5 |

The charge deck's figures (cp_amplify_ff 110.16, 111.09 and 109.12 fF) and the comparator's
noise are the same in both, since neither deck holds an array. On the schematic every group
reads 6.32 fF a unit and Z 9.32 fF, as the earlier deck of held bottom plates read them. On the
extracted draft every group reads 6.736 to 6.752 fF a unit at tt: the extracted netlist couples
the plate to each unit's bottom plate by another 0.43 fF. Against the mean unit of the 17
groups, V3 and G3 read 0.017 unit light and the rest less. The plate couples to VSS by 20.4 fF,
which with Z's unit makes up `cz`.

An earlier draft (md5 bb370348, the same commands) read b3 to b0 at 6.594 and b7 to b4 at up to
6.646 fF a unit, G7 0.10 unit light and V5 0.065 unit heavy, and the model 9.788, 9.859 and
9.751 bit at tt, slow and fast: the bench sees a drawn array's ratio errors in ENOB.

Three capacitor draws at tt (`signoff sim signoff/eucsar.toml enob --corner tt --samples 3 -j
2`, commit 4a185e4): 9.948, 9.969 and 9.955 bit on the schematic array, 9.992, 9.942 and 9.941
bit on the extracted draft (f705df5a). Each draw gives each unit of each side its own value (on
the draft, UP7 moved 864.26 fF on P and 864.28 fF on N in the first draw, 863.85 and 864.00 fF
in the second). The draws differ from the earlier deck's at the same seeds (9.973, 9.973 and
9.968 bit for samples 1 to 3 at tt with commit f789f5f, schematic), since the two decks' instances,
and so the order of the draws, differ; the worst of 50 draws has not been read with this deck.

On the committed drawn array and sampler, with every block extracted, the CI run of commit
650798f read the worst of 50 draws as 9.920, 9.926 and 9.875 bit at tt, slow and fast (draws 37,
12 and 37), 9.999 bit on the nominal capacitors at tt, array_p_pf 3.4762 and cz_p_ff 26.74 at tt,
and code_diff_lsb 1 at every corner; an enob run took 7.9 s of CPU on average.

## Not run, and open

- CPU. One enob run took 9.7 to 11.7 s of CPU on average at the three corners (the ngspice
  decks 8.6 to 10.6 s, the model 0.4 s, Python about 0.6 s), and up to 15 s on a machine loaded by
  other runs, against its budget of 10 s. Most of it is the drawn comparator: its operating point
  (about 1.4 s of gmin stepping, once) and the charge deck's transient with the CLK edge that
  puts PRST high (doc/failures/enob-bench-cpu.md). Measuring the PRST-high state in the same
  transient costs about 1.3 s; it does not move a code, since a decision sees only the amplify
  state, so leaving it out is the next saving if the budget must be met. The arrays deck on the
  whole cell takes 0.80 s of CPU on the schematic and 0.92 s on the extracted draft (means of
  five runs by hand of the tt runs' arrays.cir above, one thread, on a machine shared with other
  runs), against 0.22 to 0.33 s for the earlier deck of held bottom plates: the 34 switches with
  their buffers (172 transistors on the schematic) cost about 0.45 s to set up, and each of the
  18 operating points about 0.02 s. Keeping every node's vector of the 18 analyses cost another
  0.4 s; the deck saves only its four currents.
- The linear charge term reads higher on the side whose plate falls during a ramp than on the
  side that rises: by 12 to 27 fF while preamp 1 amplifies and by 2 to 7 fF while PRST shorts it
  (8 and 5 fF on the schematic comparator at tt), so the charge lags the ramp a little. The model takes the mean of the two sides, which cancels a
  lag that is alike on both. A ramp in each direction would measure it, at the cost of another
  transient.
- Not modelled: the input's feedthrough to the held plates through the open samplers, the
  DAC's settling (the bottom plates are taken as settled at each strobe), the latch's kickback
  and metastability, and the comparator's offset (0 in every run here; the trimmed offset has
  its own row, and a constant offset moves codes, not ENOB).
- The sampler's polynomial is one for both sides, fitted to five events a side; its rms residual
  is 15 to 99 uV.
- Not run: convert at any corner since the arrays deck took the whole cdac cell
  (model_agreement is known from the earlier deck, whose groups on the schematic differ from
  these by under 0.01 fF and Z by 0.004 fF), convert at slow, the enob rows over 50 draws on the
  new deck, the enob rows on an extracted sampler (not drawn) or on the array as it will be
  signed off (only drafts were extracted), and enob in the crossings.
