# Sequencer logic bench

The `logic` bench (benches/blocks.toml) is a command bench with no corners: `python3
benches/logic.py` compiles two Icarus benches with `iverilog -g2012` (Icarus 13) on
rtl/sequencer.sv and rtl/clock_gate.sv as written, with the clock gates as their RTL models (a
latch and an AND for the latched form, a NAND for the plain form; no SG13G2_CELLS), and prints their counts for the rows logic_reset (`reset_unknowns`) and logic_bench
(`failures`), both at most 0, at tt. A run that does not compile, that exits non-zero, or whose
output lacks its count line (a bench that did not finish prints none) gives no figure: the script
says why on stderr and exits 1, so the row fails instead of reading zero. Each run's output is kept
in the run folder as reset.log and bench.log.

## Reset test (benches/logic_reset.sv)

Every input starts X, the clock too. The reset is then driven high, pulled low while the clock is
still X, and a 12 MHz clock starts; the reset falls from high because an asynchronous reset needs
an edge (Verilator sees none in a reset held low from time zero, and a flop on a gated clock then
keeps its initial value). From the first clock edge on, all 47 output bits (trk clkc pdn pdnu pup
ndn ndnu nup dout valid) are sampled a quarter cycle after every clock edge: 3.3 cycles in reset
with comp still X, then after release, with comp driven, two whole conversions. A bit that is X or
Z at any sample counts once, with a line naming it on stderr. While the clock is X the gated
strobe is X too (CLKC is the clock ANDed with a latched enable), so sampling starts with the clock.

## Self-checking bench (benches/logic_tb.sv)

The sequencer drives model/eucsar_model.sv at its nominal parameters (ideal weights, noise off),
and the model's comparator output is the sequencer's comp. The checker watches only the
sequencer's ports and the decisions it sees on comp, taken at the falling edge after each strobe
as the sequencer takes them; it predicts every DAC state, the code and the timing from those, not
from the RTL's internal signals. For every conversion it checks:

| check | how |
|---|---|
| two cycles of tracking | TRK high for 2 T (166.667 ns) between its rise and fall; for the first conversion after a reset, 2 T or 3 T, TRK rising on the first falling clock edge after release |
| ten strobes | CLKC rises ten times between TRK falling and rising, each on a rising clock edge, none while TRK is high or in reset |
| each DAC step against the decision before it | at every strobe and a quarter cycle after every clock edge, {pdn pdnu pup ndn ndnu nup} equals the state that the decisions so far call for: after decision k (k = 1..8, D9..D2) bank b(8-k) of the higher side's v-bank discharges (DN) and the lower side's g-bank charges (UP); one group a step, b7 down to b0 |
| C0 on the higher side alone | after decision 9 (D1), pdnu = D1 and ndnu = not D1 |
| DN/UP at 0 during TRK | at every sample while TRK is high, and in reset |
| edges | DN/UP and TRK change only on falling clock edges (or with reset) |
| result | dout at valid equals the ten decisions seen; valid once a conversion, one cycle long |
| codes | the code of each input against floor(vd/LSB) + 512, clipped to 0..1023 |
| reset in a conversion | reset 0.3 cycle after the fifth strobe and after the tenth (before valid): in reset TRK = 0 (the samplers hold), CLKC = 0, DN/UP = 0, valid = 0, TRK never rises, and no valid for the cut conversion |
| first conversion after reset | tracked 2 T or 3 T from the first falling edge after release, and its code (of an input set during reset) leaves with valid, after the power-on reset and after both cut conversions |

Inputs, common mode 0.5 V: both full-scale ends (the middle and the outer edge of codes 0 and
1023), over-range of 1.1 V on both sides, mid-scale (+-0.5 LSB), and both sides (+-0.25 LSB) of
every one of the 1023 code transitions, so 511/512, 255/256, 767/768 and every other: 2059 codes
checked. Each input is set when TRK rises, so it has the whole tracking phase.

The LSB comes from the model's nominal weights. The top-plate parasitic Cp divides every step
alike, so it only narrows the LSB: LSB = vref C_unit/(C_array + Cp) = 1 V x 6.3 fF/(3225.6 fF +
109 fF) = 1889.28 uV, full scale 1.935 Vpp. The bench reads the weights and Cp from the model and
counts a failure unless the rest of its nominal parameters are ideal too (binary weights, equal
sides, a linear plate and sampler, no offset, noise off), since the expected codes assume that. It
reads them by their names in model/eucsar_model.sv (cv_p, cg_p, c0_p, cz_p, cp_amplify_p,
sampler_p, comp_offset, noise_on, vref, vcm and the N side's), so a renamed parameter stops the
bench at compilation, which fails the row.

The bench prints a line per failed check on stderr, the first 1000 of them and then how many more
were not printed, and `failures = N` last.

## Figures

Command `signoff sim signoff/eucsar.toml logic --corner tt` (RTL, no extraction; 3.6 s on a machine busy with two other runs):

| figure | value |
|---|---|
| reset_unknowns | 0 |
| failures | 0 |
| conversions (codes checked against their inputs) | 2059 |
| LSB from the model's nominal parameters (bench.log) | 1889.28 uV |
| first conversion after reset, tracked (bench.log) | 166.7 ns from 66.7 ns after the power-on reset's release, 166.7 ns from 45.8 ns for a release just before a rising edge, 250.0 ns from 37.5 ns just after one |

So the first conversion after reset (doc/design.md, "Reset and the first conversion") tracks for
two cycles when rst_n is released in the clock's low half and three in its high half, and is
kept.

## Planted fault 4

tests/faults/logic_c0_lower_side.patch switches C0 on the lower side (pdnu and ndnu swapped in
rtl/sequencer.sv). The tenth decision then repeats the ninth, and since the code takes D1 from the
C0 register, bit 1 of every code is inverted too. On the patched RTL the bench reads
failures = 10298: the C0 state wrong at three samples in each of the 2060 conversions that reach
C0, and each of the 2059 codes wrong against both the input and the decisions seen. The count
first came from `signoff run build/fault4/fault4.toml --only faults -j 1` on a configuration that
holds only this bench, the logic_bench row and the fault (outside the project):
`pass logic_c0_lower_side: caught by spec:logic_bench: 10298 count (at most 0) at tt`. On the
token-passing sequencer (doc/failures/sequencer-power.md) the patch was renewed for its lines and
reads the same 10298: `patch -p1` of it on a copy of rtl/, benches/ and model/ outside the
project, then `python3 benches/logic.py` there (the signoff run was not repeated).
`signoff run signoff/eucsar.toml --only faults` was started and stopped: its clean run covers
every row, convert included, so it was not run to its end here.

## Tests

tests/test_logic.py (`python -m pytest -q tests/test_logic.py`, about 7 s): the count reader on
known output and on empty, cut, garbled, negative, doubled and misnamed lines; an Icarus compile
error, a `$fatal` run and a run without its count line give no figure; the reset test counts 9 on
a stand-in sequencer with dout[3] X and nup undriven, naming those nine bits, and 0 on the
sequencer; the checker reads 0 failures on the sequencer with an ideal stand-in model, 2058 (every
tracking phase but the three after a reset) on a sequencer that holds TRK one falling edge longer
(valid delayed a cycle, so thirteen cycles a conversion), 21 on a sequencer whose reset sets TRK
(in each of the three resets TRK rises in reset, stands at 1 at five samples, and the first
conversion tracks from the reset), and exactly 1 when the stand-in's offset is 1 pV.

## Not covered

The bench runs the RTL, not the netlist of the flow, and the clock gates as their RTL models, not
sg13g2_lgcp_1 and sg13g2_nand2_1, in zero delay: that a plain gate's enable holds while its
clock is high is the flow's clock-gating check (doc/flow.md), not this bench's; the d_cosim wrapper (rtl/sequencer_cosim.v) is exercised by the convert bench, not
here. The model runs at its nominal parameters only; the codes of a drawn part are the convert and
enob benches' work.
