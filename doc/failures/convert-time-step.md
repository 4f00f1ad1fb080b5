# convert: a segment stopped on a 2.5e-21 s time step

Seen: while the whole-converter deck was made cheaper, two segments stopped with
"Timestep too small; timestep = 2.5e-21": segment 1 at slow at 2.839 us, with KLU and
trtol 7, and segment 3 at fast at 7.003 us, with Sparse 1.3 and trtol 7
(`signoff sim signoff/eucsar.toml convert --corner slow` and `--corner fast`, drawn comparator
and bias, the array's groups with a multiplier). XSPICE sets trtol to 1 for a circuit that holds
'A' devices; `set xtrtol=7` had restored ngspice's default for the analog part.

What was run on the two stopped decks:
- slow segment 1 without KLU: ran through (8 codes, 352 s); with KLU and trtol 1: ran past
  the stop; with KLU, trtol 7 and itl4=100: stopped at the same 2.83873 us;
- fast segment 3 with itl4=100: stopped at the same 7.00318 us, 3.2 ns after a strobe;
  with trtol 3: ran through with the codes of the CI run of commit 057c608 (trtol 1):
  55, 986, 22, 1009, 10, 1012, 17.

Cause: not Newton's iteration limit (itl4 changed nothing, and the stop comes at the same
instant each time). A likely reading, not traced inside the simulator: with the larger
truncation-error tolerance the simulator reaches the latch's decision, 3 ns after the strobe,
with a long step, and the step is then cut below the minimum.

Fix: the deck keeps Sparse 1.3 and sets trtol to 3 (`set xtrtol=3`), and the deck's
comment says why. What this costs and saves is in the review table's bench times.
