# EUCSAR build, demo and checks
BUILD  := build
VENV   := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python
# the benches that signoff starts run `python3`: the project's own environment comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)
COSIM  := $(BUILD)/cosim/sequencer_cosim.so
RTL    := rtl/sequencer_cosim.v rtl/sequencer.sv rtl/clock_gate.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# KLayout's Python (it has the klayout module) and the kit's KLayout folder, for the layout
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes and deletes one fixed file in the temporary folder as it
# loads, so two layout scripts started together (the faults' builds run side by side) break
# each other: each script gets a temporary folder of its own
LAYOUT = mkdir -p $(BUILD)/tmp/$(@F) && TMPDIR=$(abspath $(BUILD)/tmp/$(@F)) $(KLAYOUT_PYTHON)
GDS := $(BUILD)/gds/comparator.gds $(BUILD)/gds/bias.gds $(BUILD)/gds/cdac.gds $(BUILD)/gds/bootstrap.gds
# the model with the sequencer, built once for the enob and convert benches
MODEL := $(BUILD)/model/eucsar_model_tb
MODEL_SOURCES := model/eucsar_model.sv model/eucsar_model_tb.sv rtl/sequencer.sv rtl/clock_gate.sv

.PHONY: all venv cosim model layout plots datasheet flow demo check test signoff crossings long-reset inl \
	enob-draws clean

all: venv cosim model cells/cdac_array.spice benches/recovery.sp $(GDS) flow

# the Python environment the benches, plots and tests need, made once from requirements.txt
venv: $(VENV)/made

$(VENV)/made: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

cosim: $(COSIM)

# vlnggen names the library after its first .v file and writes it to the working folder
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- -Wall $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }

# The sequencer through the stock ORFS flow ($FLOW_HOME, ihp-sg13g2), two threads, all under
# build/flow; its last step times it at the slow and fast libraries, one corner at a time
FLOW := $(BUILD)/flow/sta_fast.rpt

flow: $(FLOW)

$(FLOW): flow/run.sh flow/config.mk flow/sequencer.sdc flow/pre_cts.tcl flow/post_cts.tcl \
		flow/make_tracks.tcl flow/fastroute.tcl flow/sta.tcl rtl/sequencer.sv rtl/clock_gate.sv
	mkdir -p $(BUILD) && sh flow/run.sh > $(BUILD)/flow.log 2>&1 || { tail -40 $(BUILD)/flow.log; exit 1; }

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	rm -rf $(BUILD)/model && mkdir -p $(BUILD)/model
	verilator --binary --timing -O2 -Wno-fatal --top-module eucsar_model_tb -Mdir $(BUILD)/model \
		-o eucsar_model_tb $(MODEL_SOURCES) > $(BUILD)/model/verilator.log 2>&1 \
		|| { cat $(BUILD)/model/verilator.log; exit 1; }

# the faults rebuild with `make layout` in their copies, so the sequencer's picture is a target
# of its own, after the flow
layout: $(GDS) doc/plots/comparator_layout.png doc/plots/bias_layout.png doc/plots/cdac_layout.png \
		doc/plots/bootstrap_layout.png

plots: doc/plots/sequencer_layout.png

doc/plots/sequencer_layout.png: $(FLOW) layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $(BUILD)/flow/results/ihp-sg13g2/sequencer/base/6_final.gds $@

$(BUILD)/gds/comparator.gds: layout/comparator.py
	$(LAYOUT) layout/comparator.py $@

# the bias draws with the comparator's rows and wiring
$(BUILD)/gds/bias.gds: layout/bias.py layout/comparator.py
	$(LAYOUT) layout/bias.py $@

$(BUILD)/gds/cdac.gds: layout/cdac.py
	$(LAYOUT) layout/cdac.py $@

$(BUILD)/gds/bootstrap.gds: layout/bootstrap.py
	$(LAYOUT) layout/bootstrap.py $@

doc/plots/%_layout.png: $(BUILD)/gds/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

cells/cdac_array.spice: scripts/gen_cdac_array.py | $(VENV)/made
	$(PYTHON) scripts/gen_cdac_array.py > $@

benches/recovery.sp: benches/gen_recovery.py | $(VENV)/made
	$(PYTHON) benches/gen_recovery.py > $@

demo: all
	$(PYTHON) scripts/demo.py

# the datasheet's curves, from one whole sign-off run (make check, or CI's) of this commit;
# each picture names the run, RUN_LABEL, at its foot
RUN ?= $(BUILD)/signoff/eucsar
RUN_LABEL ?= sign-off run of commit $(shell git rev-parse --short HEAD)

datasheet: | $(VENV)/made
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc/plots "$(RUN_LABEL)"

test: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: all test signoff

# once, outside CI; results recorded in doc/crossings.md
crossings: all
	sh crossings/run.sh

# once, outside CI: the first conversion after 100 us of reset at the fast, hot, low-supply
# crossing (ff, bcs, 1.08 V, 85 C); recorded in doc/design.md
long-reset: all
	signoff sim crossings/crossings.toml long_reset --corner fast --at vdd=1.08 --out $(BUILD)/long-reset

# outside CI: the model's linearity and its ENOB over 200 draws at the worst corner (fast, the
# lowest worst-of-50 of the enob rows), written into doc/model.md with the figures these print
CORNER ?= fast

# make inl: the nominal capacitors at CORNER; make inl DRAW=FOLDER: an enob run's draw, plotted
DRAW ?=

inl: all
ifeq ($(DRAW),)
	signoff sim signoff/eucsar.toml enob --corner $(CORNER) --samples 0 --out $(BUILD)/inl
	$(PYTHON) benches/enob_inl.py $(BUILD)/inl/spec/enob/$(CORNER)
else
	$(PYTHON) benches/enob_inl.py $(DRAW) doc/plots/model_inl_$(CORNER).png
endif

enob-draws: all
	signoff sim signoff/eucsar.toml enob --corner $(CORNER) --samples 200 -j 2 --out $(BUILD)/enob-draws
	$(PYTHON) benches/enob_draws.py $(BUILD)/enob-draws $(CORNER) \
		doc/plots/model_enob_draws_$(CORNER).png doc/plots/model_spectrum_$(CORNER).png

clean:
	rm -rf $(BUILD)
