# EUCSAR review table

The plan's design review found nine faults (R1 to R9). Each line below names the run or test that
answers it and where it stands today. Every figure is from schematic simulations of the
transistor cells; none is from an extracted layout or the model, which do not exist yet.

| # | finding | fix in the design | run or test | state |
|---|---|---|---|---|
| R1 | preamps can't leave overload within a bit cycle | PRST shorts each preamp's outputs from about 8 ns after the strobe until about 8 ns after the DAC update (6.6 ns at tt, 10.6 ns at slow) | `recovery` bench (benches/recovery.sp): the comparator in the whole top with its real DAC drivers and array, four frames alternating a full DAC swing (about 1 V of residue) with a sampled -+0.25 LSB, both signs and both orders, 40 strobes at 12 MHz | answered: wrong_decisions = 0 at slow and at tt (`signoff sim signoff/eucsar.toml recovery --corner slow`, and the CI run) |
| R2 | trim held from typical drifts past 1.2 mV | preamp 1 pair 16.8 um2 a device, trim of bias-mirrored currents into the latch's inputs, 0.45 mV step centred on a half step | `trim` bench, 30 samples at tt, slow and fast, prints trim_step_mv at each corner | open: 1 of 90 values over (1.219 mV at fast, sample 6); step 0.44..0.49 mV at tt, 0.32..0.38 at slow, 0.56..0.61 at fast, a drift of -24 % and +28 % against the 20 % budget. The crossing runs (slow-hot, fast-low) are not done yet |
| R3 | top-plate parasitic shrinks full scale and test sines clip | Cp budget 96 fF a side; test level -0.5 dBFS | `convert` prints code_min and code_max | answered: codes 14..1010 at tt, 17..1007 at slow, 11..1013 at fast. Cp is about 109 fF a side at tt, over its budget (docs/design.md), and the fitted amplitude reads -0.23 dBFS at tt |
| R4 | CI time does not add up | short benches, 8-conversion power bench, trim <= 10 s a run | the CI log's bench times, below | partly answered: see the times below |
| R5 | the sequencer alone can eat the stretch budget | clock gates (sg13g2_lgcp_1) on the decision and DAC registers, each opened about once a conversion | `power` bench's sequencer_uw from the routed report | open: rtl/sequencer.sv has the gates (a behavioural latch-and-AND model outside the flow); the flow and its power report are not built |
| R6 | a fast ramp can't show a dead start-up | startup bench ramps 1 us and 1 ms and prints the worse | `startup` bench at tt, slow and fast; planted fault 2 (tests/faults/bias_startup_gate.patch) | answered: t_start_us 0.42 / 0.74 / 0.07 us at tt / slow / fast, the 1 ms ramp settled before the supply reaches 90 %; with the start-up gate on VBP the 1 ms ramp takes 90..95 us at every corner, so the fault fails bias_startup |
| R7 | preamp 1's PMOS tail has no headroom at slow | pair in deep weak inversion (IC 0.02..0.03), bulk to source | `noise` bench prints tail_vsd_mv; own row tail_vsd >= 100 mV | answered: 402 / 188 / 620 mV at tt / slow / fast |
| R8 | a 32-sample convert record repeats itself | 31 conversions at 15/31 MHz, start phase off the multiples of pi/31 | tests/test_sine.py (31-sample ideal 10-bit record, known noise, a 9-bit record reading one bit less); tests/test_sequencer_order.py checks the bench's start phase | answered |
| R9 | the model has no aperture delay | the sampler bench fits and prints aperture_ns | `sampler` bench | printed: -1.40 / -1.68 / -1.26 ns at tt / slow / fast (the sample represents the input that much before the TRK edge, mostly the 200 ohm and Ron lag); the model that will use it is not written yet |

## Bench times (R4)

BENCH_TIMES
