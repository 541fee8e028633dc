# Lewvane: build, tests and runs.
#   make lane    the whole transistor lane at the typical corner (signoff sim ... lane --corner tt)
#   make test    the project's tests, then the sign-off run (what CI runs)
SHELL := /bin/bash
CONFIG := signoff/lewvane.toml
PYTHON ?= python3

.PHONY: all deps test pytest signoff lane tdet plots clean

# Python packages that the model, the benches and the tests import (numpy comes with python3).
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check scipy scikit-rf matplotlib pytest

all: pytest

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@rc=0; signoff run $(CONFIG) || rc=$$?; \
	echo "--- signoff/pending (unmet rows and parts not built yet):"; cat signoff/pending; exit $$rc

test: pytest signoff

lane: deps
	signoff sim $(CONFIG) lane --corner tt

tdet:
	signoff sim $(CONFIG) tdet --corner tt

# Plots for the docs: the channel's loss (model), and the eye and loop phase of the newest typical
# lane run (transistors; lane.py writes them into its run folder).
plots:
	$(PYTHON) model/lewvane/channel.py
	@d=$$(ls -td build/signoff/*/spec/lane/tt 2>/dev/null | head -1); \
	if [ -z "$$d" ]; then echo "no typical lane run under build/signoff: run make lane first"; exit 1; fi; \
	cp "$$d/lane_eye.png" doc/plots/lane_eye_tt.png && cp "$$d/lane_phase.png" doc/plots/lane_phase_tt.png && \
	echo "plots from $$d"

clean:
	rm -rf build
