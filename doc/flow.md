# Sequencer: RTL to routed layout

`make flow` runs flow/run.sh: the stock OpenROAD-flow-scripts (ORFS) in `$FLOW_HOME` on
ihp-sg13g2 (sg13g2_stdcell) for rtl/sequencer.sv with rtl/clock_gate.sv, every output under
build/flow, the flow's own stages up to `finish` (the flow's `make lvs` is left out: it fails as
installed), then flow/sta.tcl once for each library corner. `make all` and so `make check`
depend on it. Its settings are flow/config.mk, its constraints flow/sequencer.sdc.

Time: 1 min 41 s to 1 min 58 s wall and 2.1 to 2.4 CPU-min (`time make flow` after changes to
the RTL, 8-core machine shared with other runs). ORFS gets `NUM_CORES = 2`, and the corner timing runs OpenROAD with 2
threads; most stages run on one. Of the ORFS stages the detailed router takes 27 to 33 s, clock tree
synthesis and the GDS merge 3 to 6 s each. Runs give the same routed database (same sha1 of
5_2_route.odb in the flow's summary).

## Settings and why

| setting | value | why |
|---|---|---|
| `SYNTH_HDL_FRONTEND`, `VERILOG_DEFINES` | slang, `-DSG13G2_CELLS` | the RTL is SystemVerilog; the define makes each clock_gate an sg13g2_lgcp_1, as the architecture's block table asks (the platform lists lgcp_1 as dont_use, which only keeps synthesis from choosing it) |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow fast; sg13g2_stdcell_slow_1p08V_125C.lib, sg13g2_stdcell_fast_1p32V_m40C.lib | the stock flow repairs one corner unless given both: setup at slow, hold at fast |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.05 ns | a little margin in the flow's repair over the one-corner-at-a-time timing |
| SDC derate | `set_timing_derate` 0.95 early, 1.05 late, cell and net delays | the 5 % derate of the flow rows; it is in the SDC, so the flow repairs with it and flow/sta.tcl times with it |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, flow/post_cts.tcl | after the tree: `set ::clock_tree_built 1`, the SDC read again (its path as `EUCSAR_SDC`, since ORFS unsets `SDC_FILE` by then) so clocks are propagated, `repair_timing`, then detailed placement |
| `PRE_CTS_TCL` | flow/pre_cts.tcl | a gate's net with more than 8 sinks is split behind sg13g2_buf_1 (doc/failures/flow-gated-clock-fanout.md); one sg13g2_buf_1 drives the free clock's sinks (an error above 8); the tree builder is told to skip that net and every net behind a gate (sg13g2_lgcp_1 and the NAND gates of rtl/clock_gate.sv's plain form), since it otherwise puts a root and two leaf buffers on each small gated net and delay buffers on the free branch to balance them (doc/failures/sequencer-power.md) |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| `CTS_BUF_LIST`, `CTS_ARGS` | sg13g2_buf_1, `-dont_use_dummy_load`, cluster diameter 150 um | a 12 MHz tree needs no strong buffers: the stock buf_4/buf_8 tree with two dummy loads cost 2.9 uW more on the first sequencer; with the nets skipped above the builder now finds no clock net and adds nothing (its warnings CTS-0042, 0082, 0083 in 4_1_cts.log) |
| `MAKE_TRACKS`, `FASTROUTE_TCL` | flow/make_tracks.tcl, flow/fastroute.tcl | tracks on the cells' grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and 30 % layer adjustment: the platform's tracks miss the cells' grid |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30 %, 0.6 | about 180 cells; the platform's 17.5 um core margin for the rings sets most of the die |

flow/sequencer.sdc: a 12 MHz clock (83.333 ns) on `clk`, uncertainty 0.2 ns setup and 0.05 ns
hold, propagated once the tree is built; inputs driven by sg13g2_buf_4; 10 fF on every output
(the first inverter of a bank switch or the latch's clock inverter, and a wire across the
array). `comp` arrives at most 15 ns after the strobe's rising edge (the latch resolves within
10 ns at slow) and is taken on the falling edge; `rst_n` within 20 ns of a rising edge. The DAC
controls, TRK, dout and valid change on the falling edge and must be out 2 ns after it, clock
tree included: the register's share of the 3 ns that the architecture's timing window gives to
register, driver and bridge. CLKC's rising and falling edges must each be out within 2 ns of the
clock's own edge. `check_setup` finds no unconstrained endpoint and no port without a delay.

flow/sta.tcl opens 6_final.odb with one Liberty (slow or fast), reads the SDC with the tree
built and the flow's extracted parasitics (6_final.spef, OpenRCX with the platform's rules), and
writes build/flow/sta_CORNER.rpt: check_setup, the worst paths, the slew, capacitance and fanout
violators, and `setup_slack_ns`, `hold_slack_ns`. One corner is loaded in each session, so a
clock's latency is never one corner's data against the other's clock.

## Figures

From `make flow` at the commit of this page, then
`signoff sim signoff/eucsar.toml flow --corner tt` (routed layout, flow's extracted parasitics):

| corner | setup slack | worst setup path | hold slack | worst hold path | limit violations | check_setup warnings |
|---|---|---|---|---|---|---|
| slow (1.08 V, 125 C) | 0.609 ns | step 4's P register to pdn[4] and nup[4] (2 ns budget) | 0.282 ns | TRK register to step 1's registers, same falling edge | 0 | 0 |
| fast (1.32 V, -40 C) | 1.309 ns | the same, and pdnu | 0.090 ns | the same | 0 | 0 |

`setup_slack_ns` = 0.609, `hold_slack_ns` = 0.090, `route_violations` = 0 (the router's last
pass; 27, 1 and 0 over its three passes). Rows flow_setup_slack, flow_hold_slack and
flow_violations are met. The NAND gates behind the strobe and tracking gates are timed as
clock-gating checks (their enables are launched on falling edges): worst hold 0.129 ns at fast
and 0.389 ns at slow (step 1's gate), worst setup 40.3 ns at slow (the gated-clock paths of
build/flow/sta_slow.rpt and sta_fast.rpt).

Size (build/flow/logs/ihp-sg13g2/sequencer/base/6_report.json and 6_final.v): 164 cells and
1570 fillers; 33 flip-flops (sg13g2_dfrbpq_1), 3 sg13g2_lgcp_1, 11 sg13g2_nand2_1 clock gates,
4 clock buffers (the root, the two that split CLKC's net, CLKC's port buffer), 3 clock
inverters (TRK, valid, armed), 56 other port, placement and hold buffers, 49 logic cells and 5
inverters; cell area 2732 um2 in a core of 8317 um2 (33 %), die 127.4 x 127.4 um. Wire 4104 um
on Metal2 and Metal3 (5 um on Metal4), 843 vias. Picture: doc/plots/sequencer_layout.png (`make
doc/plots/sequencer_layout.png`, the routed GDS).

![sequencer layout](plots/sequencer_layout.png)

## Power at typical

`signoff sim signoff/eucsar.toml power --corner tt` (one run at the commit of this page, every
analog block extracted): `analog_uw` = 20.380, `sequencer_uw` = 9.235, `total_uw` = 29.615. The
power row (60 uW) and the stretch row (30 uW) are met; the architecture's 6 uW for the sequencer
is not (doc/failures/sequencer-power.md). The first sequencer, run the same way with the extracted
comparator and bias and schematic samplers and arrays, gave the same 8 codes and read
`sequencer_uw` = 22.287, `total_uw` = 41.521.

How the bench gets `sequencer_uw`: the 8 codes that the transistor run prints (D9 first, the
decisions of each conversion's ten strobes) drive flow/activity_tb.sv around the routed netlist
(6_final.v with the kit's Verilog cell models) in Icarus, with the deck's clock and reset; the
bench checks that every strobe has a decision and that the netlist gives back each code. The VCD
covers the window of the analog energy (291.7 ns to 8291.7 ns, 8 conversions). flow/power.tcl
then runs report_power in OpenROAD on 6_final.odb with sg13g2_stdcell_typ_1p20V_25C.lib, the
SDC and 6_final.spef, with every pin annotated from the VCD (537 of 537). A missing routed
design, a failed simulation, an unannotated pin or an unread report fails the bench. The
sequencer part takes under a second; the whole bench took 8 min 3 s and 9 min 1 s wall in two
runs here, nearly all of it ngspice.

| group (report_power) | internal | switching | leakage | total |
|---|---|---|---|---|
| sequential | 3.77 | 0.24 | 0.02 | 4.03 uW |
| combinational | 0.80 | 1.37 | 0.01 | 2.19 uW |
| clock | 1.33 | 1.69 | 0.00 | 3.01 uW |
| total | 5.90 | 3.30 | 0.03 | 9.24 uW |

The split by part is in doc/failures/sequencer-power.md: no register runs on the free clock, and
the 18 DAC step registers, written and cleared once a conversion, take the largest share
(2.8 uW).

## Not run

- The flow's own `make lvs` (fails as installed) and KLayout DRC of 6_final.gds; signoff's block
  checks (no configuration of kind block for the sequencer): no equivalence check of the routed
  netlist against the RTL beyond the power bench's 8 codes.
- Timing at typical, and any timing of the sequencer together with the transistor drivers.
- Power at slow and fast, and glitch power: the activity run has zero-delay logic and 0.1 ns
  flip-flops (doc/failures/power-activity-race.md); no SDF-timed simulation (Icarus 13 does not
  read the escaped instance names that OpenSTA writes into SDF).
- The whole CI. Of the benches that run the d_cosim model, power and convert ran once each at tt
  on this sequencer and on the first one: the same codes (doc/failures/sequencer-power.md).
