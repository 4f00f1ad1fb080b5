# EUCSAR review table

The plan's design review found nine faults (R1 to R9). Each line below names the run or test that
answers it and where it stands today. Every figure is from schematic simulations of the
transistor cells; none is from an extracted layout or the model, which do not exist yet.

| # | finding | fix in the design | run or test | state |
|---|---|---|---|---|
| R1 | preamps can't leave overload within a bit cycle | PRST shorts each preamp's outputs from about 8 ns after the strobe until about 8 ns after the DAC update (6.6 ns at tt, 10.6 ns at slow) | `recovery` bench (benches/recovery.sp): the comparator in the whole top with its real DAC drivers and array, four frames alternating a full DAC swing (about 1 V of residue) with a sampled 0.25 LSB of the other sign, both signs and both orders, 40 strobes at 12 MHz | answered: wrong_decisions = 0 at slow in both CI runs; an earlier `signoff sim signoff/eucsar.toml recovery --corner tt`, on a first cut of the comparator and sampler, also gave 0 |
| R2 | trim held from typical drifts past 1.2 mV | preamp 1 pair 16.8 um2 a device, trim of bias-mirrored currents into the latch's inputs, 0.45 mV step centred on a half step | `trim` bench, 30 samples at tt, slow and fast, prints trim_step_mv at each corner | open: 1 of 90 values over (1.219 mV at fast, sample 6); step 0.44..0.49 mV at tt, 0.32..0.38 at slow, 0.56..0.61 at fast, a drift of -24 % and +28 % against the 20 % budget. The crossing runs (slow-hot, fast-low) are not done yet |
| R3 | top-plate parasitic shrinks full scale and test sines clip | Cp budget 96 fF a side; test level -0.5 dBFS | `convert` prints code_min and code_max | answered: codes 14..1010 at tt, 17..1007 at slow, 11..1013 at fast. Cp is about 109 fF a side at tt, over its budget (doc/design.md), and the fitted amplitude reads -0.23 dBFS at tt |
| R4 | CI time does not add up | short benches, 8-conversion power bench, trim <= 10 s a run | the CI log's bench times, below | partly answered: the whole CI takes 17.4 to 20.7 min, trim about 9 s a run, but convert, power and sampler are over their budgets |
| R5 | the sequencer alone can eat the stretch budget | clock gates (sg13g2_lgcp_1) on the decision and DAC registers, each opened about once a conversion | `power` bench's sequencer_uw from the routed report | open: rtl/sequencer.sv has the gates (a behavioural latch-and-AND model outside the flow); the flow and its power report are not built |
| R6 | a fast ramp can't show a dead start-up | startup bench ramps 1 us and 1 ms and prints the worse | `startup` bench at tt, slow and fast; planted fault 2 (tests/faults/bias_startup_gate.patch) | answered: t_start_us 0.42 / 0.74 / 0.07 us at tt / slow / fast, the 1 ms ramp settled before the supply reaches 90 %; with the start-up gate on VBP the 1 ms ramp takes 90..95 us at every corner, so the fault fails bias_startup |
| R7 | preamp 1's PMOS tail has no headroom at slow | pair in deep weak inversion (IC 0.02..0.03), bulk to source | `noise` bench prints tail_vsd_mv; own row tail_vsd >= 100 mV | answered: 402 / 188 / 620 mV at tt / slow / fast |
| R8 | a 32-sample convert record repeats itself | 31 conversions at 15/31 MHz, start phase off the multiples of pi/31 | tests/test_sine.py (31-sample ideal 10-bit record, known noise, a 9-bit record reading one bit less); tests/test_sequencer_order.py checks the bench's start phase | answered |
| R9 | the model has no aperture delay | the sampler bench fits and prints aperture_ns | `sampler` bench | printed: -1.40 / -1.68 / -1.26 ns at tt / slow / fast (the sample represents the input that much before the TRK edge, mostly the 200 ohm and Ron lag); the model that will use it is not written yet |

## Bench times (R4)

The times below are from the two CI runs of 2026-12-24 (`.ci/run` on a fresh clone with an
empty HOME, 8 cores, one ngspice thread a run, all benches side by side), read from the run
folders' file times; the whole run is the `time` of `.ci/run`. Where one figure is given it is
from the first run.

| bench | runs | time a run | budget | over by |
|---|---|---|---|---|
| convert | 3 corners | 15.8 to 16.9 min, then 19.2 to 20.3 min (16.6 min alone at tt) | 10 min | 60 to 100 % |
| power | tt | 4.9 min, then 6.9 min | 3 min | 65 to 130 % |
| sampler | slow | 4.7 min | 1 min | about 4.5 times |
| recovery | slow | 1.8 min | 1 min | about 80 % |
| trim | 90 (30 samples x 3 corners) | 7 to 11 s, median 9 s | 10 s | the slowest few under load |
| noise | 3 corners | 1 to 2 s | 1 min | |
| startup | 3 corners | 4 to 5 s | 1 min | |
| planted fault 2 (startup at 3 corners) | 1 | 7 s | | |
| whole CI (build, 60 unit tests, signoff run) | 2 | 17.4 min wall (73.5 CPU-min), then 20.7 min (81.8 CPU-min), ending SIGNOFF OPEN | 30 min | |

The whole-converter benches are slow for one reason. The top holds about 360 PSP transistors and
1030 kit capacitor subcircuits (each with its own series resistor node), and every strobe makes
the latch regenerate and the PRST delay switch, which the simulator follows in steps of a few
picoseconds: about 4500 time points and 16000 Newton iterations a microsecond, at about 2 ms
an iteration, against 32 us of simulated time for convert. Loosening reltol to 1e-3 cut the time
by a third but aborted with a timestep too small, the KLU solver made it slower (107 s against
60 s for 2.2 us), and neither trtol nor the print step moved the time points. The convert bench
therefore runs with a 30-minute limit, and splitting the record over several simulators was not
done, because that only trades one thread's time for more threads.
