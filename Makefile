# Lewvane: build, tests and runs.
#   make lane    the whole transistor lane at the typical corner (signoff sim ... lane --corner tt)
#   make -j2 acquire   the chip's acquisition on the transistor lane at tt and ss, outside CI
#   make lane-rates    the lane at tt at 10.3125 Gb/s and at 6.4 Gb/s (m = 2), outside CI
#   make lane-loss     the lane at tt on the bench line at 18 and 20 dB, outside CI
#   make wires-sweep   the lane at tt with every wire load scaled by 1, 1.5, 2 and 3, outside CI
#   make trained-codes tests/cases/trained_codes.txt from the newest lane runs under build/signoff
#   make flow    the logic through the kit's stock OpenROAD flow (signoff sim ... flow)
#   make plots PLOT_RUN=NAME  the docs' plots from the newest runs, NAME in a band below each
#   make fw-test the training firmware's tests on the logic around each corner's export
#   make test    the firmware's and the project's tests, then the sign-off run (what CI runs)
SHELL := /bin/bash
CONFIG := signoff/lewvane.toml
PYTHON ?= python3
STAMP := $(PYTHON) model/lewvane/plots.py

.PHONY: all deps test pytest signoff lane acquire lane-rates lane-loss tdet plots plot-run clean harness wires-sweep \
	trained-codes flow flow_plot fw fw-test fw-plot fw-exports fw-exports-copy

# Python packages that the model, the benches and the tests import (numpy comes with python3).
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check scipy scikit-rf matplotlib pytest

all: pytest

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@rc=0; signoff run $(CONFIG) || rc=$$?; \
	echo "--- signoff/pending (unmet rows and parts not built yet):"; cat signoff/pending; exit $$rc

test: fw-test pytest signoff

lane: deps
	signoff sim $(CONFIG) lane --corner tt

# The lane from fcal's fine code, half a UI from the bits' centres, at the registers' reset gains
# (the acquisition gear on), one run folder a corner; about 65 CPU minutes a corner.
ACQUIRE_CORNERS := tt ss

acquire: $(addprefix acquire_,$(ACQUIRE_CORNERS))

acquire_%: deps
	LEWVANE_LANE_START=acquire signoff sim $(CONFIG) lane --corner $* --out build/acquire/$*

# The lane at tt at 10.3125 Gb/s (m = 1, trained at that rate) and at 6.4 Gb/s (m = 2, on the
# 12.8 Gb/s training's ring and codes), one run folder a rate, outside CI; about 30 CPU minutes
# each.
LANE_RATES := r10g3125 r6g4

lane-rates: $(addprefix lane_rate_,$(LANE_RATES))

lane_rate_%: deps
	LEWVANE_LANE_RATE=$* signoff sim $(CONFIG) lane --corner tt --out build/lane_rates/$*

# The lane at tt at 12.8 Gb/s on the bench line lengthened to 18 and 20 dB at 6.4 GHz, trained on
# that line and released with the gear so the loop settles at its own lock point, outside CI.
LANE_LOSSES := 18 20

lane-loss: $(addprefix lane_loss_,$(LANE_LOSSES))

lane_loss_%: deps
	LEWVANE_LANE_LOSS_DB=$* LEWVANE_LANE_START=settle signoff sim $(CONFIG) lane --corner tt \
		--out build/lane_loss/$*db

tdet:
	signoff sim $(CONFIG) tdet --corner tt

# The wires bench's scales in one folder: four 15.7 ns lanes and twelve short ring runs, about
# 900 CPU s.
WIRES_SCALES := 1,1.5,2,3

wires-sweep: deps
	LEWVANE_WIRES_SCALES=$(WIRES_SCALES) signoff sim $(CONFIG) wires --corner tt --out build/wires_sweep

# The codes that the wires bench starts from: rerun after a lane run whose training moved them.
trained-codes:
	$(PYTHON) benches/trained_codes.py

# The logic through the kit's stock OpenROAD flow, then its timing at SS and FF and its power at
# TT (about 10 minutes on two threads); flow_plot copies the newest run's routed layout.
flow:
	signoff sim $(CONFIG) flow

flow_plot: plot-run
	@p=$$(ls -t build/signoff/*/spec/flow/*/flow_layout.png build/signoff/*/spec/flow/flow_layout.png 2>/dev/null | head -1); \
	if [ -z "$$p" ]; then echo "no flow run with a layout image under build/signoff"; exit 1; fi; \
	$(STAMP) "$$p" doc/plots/flow_layout.png "$(PLOT_RUN), RTL through the flow, extracted"

# The logic's bench: lw_digital verilated, with the lane model of tb/ around it (g++, no -march).
LOGIC_RTL := $(addprefix rtl/,lw_sync.sv lw_rstsync.sv lw_startup.sv lw_demux.sv lw_vote.sv \
	lw_rate.sv lw_loopfilter.sv lw_prbs7chk.sv lw_fcal.sv lw_ctle_search.sv lw_trim.sv lw_regs.sv lw_digital.sv)
HARNESS_DIR ?= build/harness
HARNESS := $(HARNESS_DIR)/logic_harness

harness: $(HARNESS)

$(HARNESS): $(LOGIC_RTL) tb/logic_harness.cpp tb/fw_tests.cpp tb/lane_bench.h tb/lane_model.cpp \
		tb/lane_model.h fw/lw_train.cpp fw/lw_train.h
	rm -rf $(HARNESS_DIR) && mkdir -p $(HARNESS_DIR)
	verilator --cc --exe --build -j 1 -Wall --top-module lw_digital -Mdir $(HARNESS_DIR) \
		-CFLAGS "-O2 -std=c++17 -I$(abspath fw) -I$(abspath tb)" -o logic_harness $(LOGIC_RTL) \
		$(abspath tb/logic_harness.cpp) $(abspath tb/fw_tests.cpp) $(abspath tb/lane_model.cpp) \
		$(abspath fw/lw_train.cpp) \
		> $(HARNESS_DIR)/build.log 2>&1 || { tail -40 $(HARNESS_DIR)/build.log; exit 1; }

# The docs' plots are copied with a band below them that names the run: PLOT_RUN must name the run
# whose folders are the newest under build/signoff (PLOT_RUN="clean-clone CI run on commit abc1234"),
# and each copy adds whether it is model, transistors or extracted. make plots draws the channel's
# loss (model, named by this commit) and copies the eye of the newest typical and slow lane runs and
# the typical loop phase (transistors; lane.py writes them into its run folder), and the bathtub and
# jitter tolerance of the newest typical model bench run (model on transistor block runs); fw-plot
# draws the training trace of the firmware's tests, and flow_plot copies the routed layout.
plot-run:
	@if [ -z "$(strip $(PLOT_RUN))" ]; then \
	  echo 'name the run that made the plots: PLOT_RUN="clean-clone CI run on commit abc1234"'; exit 1; fi

plots: plot-run
	mkdir -p build/plots
	$(PYTHON) model/lewvane/channel.py --plot build/plots/channel_loss.png
	@c=$$(git rev-parse --short HEAD) || exit 1; git diff --quiet HEAD -- . ":!doc/plots" || c="$$c with changes"; \
	$(STAMP) build/plots/channel_loss.png doc/plots/channel_loss.png \
	  "make plots on commit $$c, model and ladder netlist"
	@for c in tt ss; do \
	  d=$$(ls -td build/signoff/*/spec/lane/$$c 2>/dev/null | head -1); \
	  if [ -z "$$d" ] || [ ! -f "$$d/lane_eye.png" ]; then echo "no $$c lane run with plots under build/signoff"; exit 1; fi; \
	  $(STAMP) "$$d/lane_eye.png" doc/plots/lane_eye_$$c.png "$(PLOT_RUN), transistors" || exit 1; \
	done; \
	d=$$(ls -td build/signoff/*/spec/lane/tt | head -1); \
	$(STAMP) "$$d/lane_phase.png" doc/plots/lane_phase_tt.png "$(PLOT_RUN), transistors" || exit 1; \
	m=$$(ls -td build/signoff/*/spec/model/tt 2>/dev/null | head -1); \
	if [ -z "$$m" ]; then echo "no typical model bench run under build/signoff"; exit 1; fi; \
	$(STAMP) "$$m/bathtub.png" doc/plots/bathtub_tt.png "$(PLOT_RUN), model" && \
	$(STAMP) "$$m/jtol.png" doc/plots/jtol_tt.png "$(PLOT_RUN), model estimate"

clean:
	rm -rf build

# The training firmware: its library alone (g++, warnings as errors, no -march), then its tests,
# which link it into the logic's harness and run it on each corner's export.
FW_DIR := build/fw
FW_EXPORTS := $(addprefix tests/cases/export_,tt.txt ss.txt ff.txt)
CXXFLAGS_FW := -O2 -std=c++17 -Wall -Wextra -Werror

fw: $(FW_DIR)/liblw_train.a

$(FW_DIR)/liblw_train.a: fw/lw_train.cpp fw/lw_train.h
	mkdir -p $(FW_DIR)
	g++ $(CXXFLAGS_FW) -c fw/lw_train.cpp -o $(FW_DIR)/lw_train.o
	ar rcs $@ $(FW_DIR)/lw_train.o

fw-test: fw
	$(MAKE) -s harness HARNESS_DIR=$(FW_DIR)/harness
	$(FW_DIR)/harness/logic_harness --firmware $(FW_EXPORTS) --trace $(FW_DIR)/trace_tt.txt \
		> $(FW_DIR)/tests.log 2>&1; rc=$$?; grep -E "^case |FAIL|^[0-9]+ passed" $(FW_DIR)/tests.log; exit $$rc

# The firmware's training trace at tt, 0 ppm, from the last fw-test run, which PLOT_RUN names.
fw-plot: plot-run
	$(PYTHON) -c 'import sys; sys.path.insert(0, "model"); from lewvane import training; \
		training.plot_trace("$(FW_DIR)/trace_tt.txt", "$(FW_DIR)/training_trace_tt.png", \
		"firmware training at tt, 0 ppm: make fw-test (RTL on the model)")'
	$(STAMP) $(FW_DIR)/training_trace_tt.png doc/plots/training_trace_tt.png "$(PLOT_RUN), RTL on the model"

# The exports that fw-test trains on, from the model bench's training at each corner; the typical
# one is also the logic bench's export (tests/cases/logic_tt.txt).
FW_EXPORTS_RUN ?= build/fw_exports
EXPORTS_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- spice benches model rtl tb fw || echo ", with changes")

fw-exports: deps
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 3 --out $(FW_EXPORTS_RUN)
	$(MAKE) fw-exports-copy FW_EXPORTS_RUN=$(FW_EXPORTS_RUN)

fw-exports-copy:
	for c in tt ss ff; do e=$(FW_EXPORTS_RUN)/spec/model/$$c/training/export.txt; \
	  { head -1 $$e; echo "# Generated file, do not edit: make fw-exports (the model bench's training at $$c,"; \
	    echo "# run $(FW_EXPORTS_RUN) on commit $(EXPORTS_COMMIT))."; \
	    tail -n +2 $$e; } > tests/cases/export_$$c.txt || exit 1; done
	cp tests/cases/export_tt.txt tests/cases/logic_tt.txt
