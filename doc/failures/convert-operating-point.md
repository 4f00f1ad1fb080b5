# convert: no operating point at one start phase

Seen: in the CI run of commit 057c608 the convert bench gave no value at tt. Segment 2
of the record (start phase 290 degrees, inputs at 0.057 V and 0.943 V at time zero)
stopped before its first step: dynamic gmin, true gmin and source stepping and the
transient operating point all failed, with every node at NaN in the last iteration.
Segments 0, 1 and 3 and the slow and fast corners converged.

What was run (op only, segment 2 deck of that run, tt, drawn comparator and bias):
- inputs at mid-scale: converged; start phase 280 degrees: converged;
- `.nodeset` on the top plates, on the sampler nodes, or on all 2938 nodes from the
  mid-scale solution: failed; without the 1 Tohm shunt: failed;
- comparator and bias as schematics: failed; with the sequencer replaced by fixed
  sources: failed;
- without the comparator and bias, or without the two arrays, or without the two
  samplers: converged.

Cause: at time zero the sequencer holds TRK low, so both samplers hold and the top
plates float. Their DC level is set by leakage alone: a conductance of about 1 pS
against the 55 mohm plate resistances of the array's capacitors. The matrix is near
singular and whether stepping finds a solution depends on the start point, which the
input level moves through the samplers' leakage. Nothing is wrong in the circuit: a
held top plate has no DC operating point of its own.

Fix: the whole-converter deck (benches/adc_deck.py) sets the two top plates to vref/2
with `.ic` for the operating point. The first tracking phase overwrites that charge
before the first sample is taken. The same run of `signoff sim signoff/eucsar.toml
convert --corner tt` (drawn comparator and bias) converged in all four segments and
read enob_fit 9.937.

The oxide and sampler decks start with TRK low too. The oxide run at ss, 1.08 V and 85 C
(`signoff sim crossings/crossings.toml oxide --corner slow --at temp=85`, drawn comparator
and bias) then found no operating point in the same way, so both decks now set their top
plates with `.ic` as well.
