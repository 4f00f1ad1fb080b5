EUCSAR design review
====================

The plan was reviewed before any circuit was drawn (R1 to R9), the first landing was reviewed on
its schematics and its CI run (R10 to R14), and the plan for the second and third steps was
reviewed before the work began (R15 to R18), and the plan beyond the specification was reviewed
before the arrays and samplers were drawn (R19 to R23); R24 was found on the landed converter.
Each finding below has its failing case, how much it matters, what the design does about it, and
the run or test that shows where it stands. Unless a line says otherwise, figures come from
schematic simulations with the kit's models, run with ``signoff sim signoff/eucsar.toml BENCH
--corner X`` from the project root.

Severity: *high* breaks a row of the specification or hides a fault; *medium* costs margin,
time or an honest figure; *low* is a matter of record.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Slow corner, input 0.5 V - 1 mV: after step 1 both preamps sit saturated and need about
       63 ns to cross, against a 41.7 ns bit window.
     - high
     - PRST shorts each preamp's outputs from about 8 ns after the strobe until the DAC has
       settled. PRST is the strobe delayed by an rppd string read by an inverter near VDD/2:
       drawn, it falls 7.62, 8.98 and 6.69 ns after CLK at tt, slow and fast (probe deck,
       extracted), so the DAC has at least 5 ns at fast and the preamps at least 30 ns at slow
       (doc/failures/comparator-prst-spread.md).
     - ``recovery`` bench at slow (own row recovery_wrong_decisions, 0): 0 wrong decisions on
       the schematic; on the drawn comparator 10 of 40 until PRST's couplings were balanced and
       preamp 1's tail, the PRST delay and the latch's clock wiring were redrawn, then 0 at tt,
       slow and fast and in the five crossings (doc/failures/layout-prst-coupling.md,
       doc/failures/layout-recovery-gain.md, doc/crossings.md). The earlier current-starved
       delay left the preamps 29.3 ns at slow; the rppd delay leaves 32.7 ns, and recovery
       reads 0 wrong at tt, slow and fast on it.
   * - R2
     - A trim held from tt drifts past 1.2 mV at the other corners.
     - high
     - Pre-trim spread cut (preamp 1 pair 16.8 um2 a device) and a step that holds over the
       corners (R11).
     - ``trim`` bench, 30 samples at tt, slow and fast (comp_offset_trimmed). See R11.
   * - R3
     - Top-plate parasitic of 100 to 200 fF shrinks full scale below the 1.888 Vpp test sine.
     - medium
     - Test level -0.5 dBFS; Cp kept near 110 fF a side (96 fF budget, recorded as a departure
       in the design notes).
     - ``convert`` prints code_min and code_max: 11..1010 at tt, 13..1008 at slow, 7..1014 at
       fast after the neutralisation (schematic).
   * - R4
     - CI time does not add up: about 280 CPU-min with the model's benches.
     - medium
     - Short benches, an 8-conversion power bench, trim within 10 s a run, convert split in
       segments (R14).
     - Bench times from the CI log, below.
   * - R5
     - A free-running sequencer can eat the stretch power budget (26 uW for 60 flops).
     - medium
     - No register on the free-running clock: two sg13g2_lgcp_1 gates (strobe and tracking)
       are all it reaches, and the DAC steps are written in turn behind NAND gates on the
       strobe. A free-running flip-flop reads 0.70 uW from its clock pin alone in the routed
       report, more than the 0.43 uW assumed here (doc/failures/sequencer-power.md).
     - ``power`` bench's sequencer_uw from the routed report: 22.3 uW for the first design,
       9.18 uW now (`signoff sim signoff/eucsar.toml power --corner tt`), above the 6 uW of the
       block budget (signoff/pending, sequencer.budget); power and power_stretch are met.
   * - R6
     - A 1 us supply ramp starts a beta multiplier even with its start-up miswired, so planted
       fault 2 would pass.
     - high
     - The startup bench ramps over 1 us and 1 ms and prints the worse.
     - ``startup`` at every corner (bias_startup); planted fault 2 fails it on the 1 ms ramp.
   * - R7
     - ss, 1.08 V, -40 C: preamp 1's PMOS tail keeps 10 to 70 mV.
     - high
     - Pair in deep weak inversion. Its n-well went from the common source to VDD (R10), which
       costs about 0.1 V of the tail's headroom.
     - ``noise`` prints tail_vsd_mv (own row tail_vsd, at least 100 mV): 343 / 161 mV at tt /
       slow on the drawn comparator with the well at VDD (402 / 188 / 620 mV at tt / slow / fast
       with the well at the source).
   * - R8
     - A 32-sample record at 15/32 MHz repeats its levels and hides code errors.
     - medium
     - 31 conversions at 15/31 MHz, start phase off the multiples of pi/31.
     - tests/test_sine.py and tests/test_sequencer_order.py.
   * - R9
     - The model can't agree within 2 LSB without the sampler's aperture delay.
     - high
     - The sampler bench fits and prints aperture_ns.
     - ``sampler``: -1.66 ns at slow; the model that uses it comes in the third step.
   * - R10
     - tt, no mismatch, no noise: enob_fit 9.28 against 9.87 for an ideal quantizer; the MSB step
       on the top plates changed by 2 LSB with the sampled residue.
     - high
     - Preamp 1's gate-drain overlap moved 2 fC on the floating top plate when PRST shorted the
       amplified outputs. Each input now has a 21 fF cap_cmim to the output of its own name
       That left a third-order error of about 0.8 LSB at fast (9.228 bit): the gate charge of
       the pair, whose well sat at its common source, bent with the residue. Preamp 1's well is
       now at VDD (doc/failures/converter-top-plate-charge.md, three attempts).
     - ``convert`` at tt, slow, fast on the schematic: 9.825 / 10.182 / 9.939 (fast with both
       wells at VDD). On the drawn comparator and bias in the CI run of commit b05dff5: 10.020 /
       9.706 / 9.852, each at least 9.6.
   * - R11
     - 30 samples: the pre-trim offset moved between corners by 0.30 / 0.43 mV rms, the step
       drifted -24 / +28 %, worst 1.219 mV at fast.
     - high
     - The L mismatch of preamp 1's pair and the latch's cross-coupled pairs move with the
       corner. The latch tail went to 1u/0.5u, and the trim units take their gate from VBT,
       about a quarter PTAT plus V_D/R, so the step holds within 10 %
       (doc/failures/trim-over-corners.md).
     - ``trim`` at tt, slow, fast, 30 samples: worst 0.22 / 0.78 / 0.72 mV on the schematic,
       step drift -9.4..-1.0 % and +1.1..+6.8 %. Extracted figures in doc/layout.md.
   * - R12
     - Slow: 1.187 V across a sampler device against VDD + 0.1 V; at tt the top-plate switch's
       gate stood 1.325 V above the lagging top plate on a full-scale tracking edge.
     - high
     - The bottom-plate switch XMI is weak so the gate rises no faster than the top plate
       follows; XMB is wider and BH has 14 fF (doc/failures/bootstrap-oxide-edge.md).
     - ``oxide`` bench (own row oxide_over_vdd, at most 100 mV): 72.7 / 83.5 / 79.2 mV at
       tt / slow / fast, and in the crossings.
   * - R13
     - The first conversion after reset converted the start state (code 511): reset was low
       from time zero, so the gated flops saw no edge.
     - medium
     - The benches pulse reset. Reset holds the samplers; after release TRK rises on the first
       falling edge and the counter idles 14, 15, 0, so the first conversion tracks for two or
       three cycles and is kept with its valid (design notes).
     - The convert and power benches keep the first conversion after reset, and the
       ``first_conversion`` bench judges it after power-up (R24). The ``logic`` bench (RTL
       around the model in Icarus) checks the first conversion after power-on and after two
       resets in mid-conversion: it tracks for 166.7 ns after power-on and when reset is
       released just before a rising edge, 250.0 ns just after one, and is kept (logic_bench,
       0 failures; doc/logic.md). The reset test starts every input unknown and counts 0
       unknown output bits after reset (logic_reset).
   * - R14
     - convert took 16 to 20 min a corner and the whole CI 21.6 min on 8 cores.
     - medium
     - convert runs as four segments side by side, one ngspice thread each, each starting with
       a reset; no warm-up conversion is simulated. Its deck is cheaper: each capacitor group is
       one instance with a multiplier (about a quarter less time), trtol is 3 instead of the 1
       XSPICE imposes (doc/failures/convert-time-step.md), and the sampler bench takes 32
       samples instead of 64. The deck then runs at reltol 1e-3, and the PRST delay no longer
       has slow current-starved ramps (doc/failures/convert-cpu-time.md): convert took 12.6 min
       of wall time for its three corners side by side in CI. The whole CI took 21.5 min and
       131.8 CPU-min in the last run, and 28.8 min and 183.6 CPU-min in an earlier one
       (signoff/pending, ``ci.time``).
     - Bench times from the CI log, below.
   * - R15
     - The model can't agree within 2 LSB with the cdac cell's 3 fF of top-plate parasitic
       against about 109 fF, and with TRK 2 ns late from default bridge delays.
     - high
     - The enob bench and convert measure the top-plate parasitic at the top plate with both
       samplers and the comparator attached, in both PRST states, by a charge ramp on the
       drawn comparator: about 110 fF a side while preamp 1 amplifies and 112 fF while PRST
       shorts it at tt (doc/model.md). The converter deck sets its bridges to 0.1 ns and the
       sequencer's d_cosim to 0.5 ns, so TRK crosses mid-supply 0.8 ns after the clock edge (a
       probe deck read 0.805 ns), and the model takes that delay plus the sampler's aperture
       and track lag from its own short deck. A unit test with 5 ns of delay moves a code by
       +100 and 5 ns of track lag by -100 (tests/test_model.py).
     - model_agreement at tt, slow and fast (convert prints code_diff_lsb).
   * - R16
     - CI's CPU does not close with the model: 140 to 190 CPU-min.
     - medium
     - The enob bench's sampler deck drives a lumped C_T + Cp load for five events (well
       under 1 us), and the drawn comparator's operating point is solved once for nodesets.
       Fault 1 is aimed at the own one-run row enob_nominal. The whole-converter deck and the
       trim search run at reltol 1e-3 (doc/failures/convert-cpu-time.md). The command benches
       print their CPU time.
     - Bench times and CPU from the CI log, below.
   * - R17
     - A flat trim step by a reference loop brings a stability row that the lock lacks; without
       a loop, (VREF - VGS)/R drifts -20 / +19 %.
     - medium
     - No feedback amplifier. VBT is set by like devices subtracted in open loop (a PTAT share
       plus a diode voltage over rppd), so no stability needs showing.
     - ``trim`` at three corners and in the crossings.
   * - R18
     - The sampler's oxide stress was printed by no bench.
     - medium
     - A bench of its own with an own row.
     - ``oxide`` at every corner and in the crossings.
   * - R19
     - After a sleep or a power-down the comparator and bias are not ready for the first
       strobe: VBT pulled to VDD needs 0.4 to 0.55 us to return against 208 ns to D9, and after
       pd with VDD steady the start-up node charges from 57 nA for about 1.5 us.
     - high
     - Belongs to the step that adds conversions on demand (sleep and pd): series switches that
       leave VBP and VBT at their operating voltages, and wake and restart times measured at
       slow and waited by the sequencer. Nothing of it is built yet.
     - Not yet: the wake and pd-restart rows come with that step.
   * - R20
     - A digital weight calibration can't mend a heavy weight in the binary array: b7 1.5 LSB
       heavy reads 512 over a code 2.5 LSB wide.
     - medium
     - Belongs to the start-up calibration step. The drawn array's measured errors, which decide
       it, are below (R22): the largest is 0.019 LSB.
     - Not yet: the model's calibration over 50 draws comes with that step.
   * - R21
     - A quarter-LSB ruler rounds most group errors away, and the trim's range is taken by the
       offset.
     - medium
     - Belongs to the start-up calibration step, with R20.
     - Not yet.
   * - R22
     - Routes to central small groups and a VSS dummy ring next to TOP's metal break the
       coupling budget: 2.1 fF (0.34 LSB) of route under TopMetal1, 25 fF of Cp_array.
     - high
     - Only b7 to b4 are quartered; the small groups stand in the row next to the channel;
       each group's bottom plates are joined by Metal4 tracks under its own units, shielded by
       their plates; TOP is one TopMetal1 mesh with a strip over every row and column, so every
       unit has the same metal over it; the dummy ring's metal stands 8.7 to 9.5 um from TOP's
       (doc/layout.md, capacitor array).
     - signoff/cdac.toml's row weight_error on the extracted array (own row, at most 0.1 LSB):
       largest error 0.0169 / 0.0155 / 0.0185 LSB at tt / slow / fast, each group's coupling
       beyond its units within -0.114 to +0.109 fF of its binary share, Cp_array 19.98 fF a side
       (budget 30). The first map, with blocks of unequal height, read b7 0.12 LSB light.
   * - R23
     - CI can't hold 30 min and 150 CPU-min if each drawn array takes 5 to 7 min to extract and
       is extracted in several configurations.
     - medium
     - Timed first: signoff's extraction of the drawn array (capacitance only, 632 MIM units
       with the dummies) takes about 1.1 s, and the whole ``signoff run signoff/cdac.toml``
       with its fault 14 s. Extraction does not limit CI here; the array is extracted in
       signoff/cdac.toml, signoff/eucsar.toml and fault 1's and fault 5's copies.
     - Bench times from the CI log, below.
   * - R24
     - Power-up with reset held: samplers tracked through reset on uncharged bootstrap
       capacitors, first codes 120 / 301 / 17 LSB short at tt / slow / fast (extracted).
     - medium
     - Reset holds the samplers, charging the capacitors.
     - ``first_conversion`` (at most 1 LSB): 0 / 0 / 0.

Rules the project does not script
---------------------------------

The specification asks for a script for the kit's rules LU.b and the wide-line spacings. It is
not written. Both rules are in the kit's KLayout deck, which signoff's drc runs on the drawn
comparator, and the project writes no check that signoff makes.

Bench times
-----------

From the CI run of commit c0401e1 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, idle
but for the run, one ngspice thread a run, all benches side by side), which ended SIGNOFF PASS
for all four configurations with every analog block drawn and extracted. The whole run took
17.0 min of wall time and 105.6 CPU-min (user and system time of `.ci/run`), against 30 min and
150 CPU-min. Each bench's wall span comes from its run folders, and the command benches print
their own CPU time with their simulators' (scripts/bench_times.py, printed at the end of the CI
log). The decks that signoff runs itself print none; each is one ngspice thread, so its CPU time
is at most its wall span. The configurations run one after another: signoff/bootstrap.toml took
about 1 min, signoff/cdac.toml and signoff/comparator.toml about 10 s each, and
signoff/eucsar.toml 15 min.

=============================  ============  ==========  ==================
bench                          wall minutes  CPU-min     CPU, a run
=============================  ============  ==========  ==================
enob (150 runs and 1)          10.51         19.43       7.7 s
convert (3 corners x 4)        9.93          42.39       14.1 min a corner
sampler (slow)                 3.65          (deck)
trim (90 runs)                 2.96          20.02       13.3 s
power (tt)                     2.66          2.66
first_conversion (3 corners)   2.41          5.42        1.8 min
recovery (slow)                2.34          (deck)
oxide (3 corners)              0.71          (deck)
fault bias_startup_gate        0.36          (deck)
startup (3 corners)            0.22          (deck)
fault cdac_group_wiring        0.17          0.12
noise (3 corners)              0.08          (deck)
fault logic_c0_lower_side      0.05          0.04
logic                          0.04          0.04
comparator noise (3 corners)   0.08          (deck)
fault layout_crossed_quadrant  0.07          (deck)
=============================  ============  ==========  ==================

The drawn blocks' own configurations add little: the extraction of the drawn array takes about a
second (R23), signoff/bootstrap.toml's oxide runs and fault 6 about 30 s each, and
signoff/cdac.toml's weights deck 2 s for three corners. With every block extracted, a convert
corner took less CPU than in the earlier runs (14.1 against 17.4 CPU-min), and an enob run less
(7.7 against 9.85 s); those runs were on other machines, so the figures compare only roughly
(the same CI took 10.7 min and 61.5 CPU-min on one idle machine and 21.5 min and 131.8 CPU-min on
another). A trim run stays above the architecture's 10 s (signoff/pending, ``ci.time``). The
first_conversion bench, added with R24, costs 5.4 CPU-min. The CI run of commit 650798f, before
it, gave 17.7 min and 104.5 CPU-min, and that of commit b3857a8, with the first drawing of the
sampler, 16.9 min and 99.0 CPU-min.

Earlier runs, with the arrays and samplers as schematics: commit 0d837a8 took 21.5 min and 131.8
CPU-min, commit dfd9e6e 24.2 min and 135.4 CPU-min with two ngspice runs of the crossings beside
it, and commit 4f47520 28.8 min and 183.6 CPU-min with load averages of 16.5 and 13.7 read during
it. The same work costs more CPU time on a loaded machine (a trim run took about 28 s alone and
38 s in that run). The build before signoff runs the flow (about 2 CPU-min) and compiles the
sequencer twice (for d_cosim and for the model).

What was done for the CPU, in order: the capacitor groups as one instance with a multiplier,
trtol 3 and a 32-sample sampler record (second step, CI at 214.8 and 251.8 CPU-min without the
model, the logic and the flow); reltol 1e-3 in the whole-converter deck and the trim search with
a 5-step second search, and a PRST delay without slow current-starved ramps, which also ended
the time-step stops (doc/failures/convert-cpu-time.md); the enob bench's sampler on a lumped
load and one operating point for its decks (doc/model.md).
