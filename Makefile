# Lewvane: build, tests and runs.
#   make lane    the whole transistor lane at the typical corner (signoff sim ... lane --corner tt)
#   make test    the project's tests, then the sign-off run (what CI runs)
SHELL := /bin/bash
CONFIG := signoff/lewvane.toml
PYTHON ?= python3

.PHONY: all test pytest signoff lane tdet plots clean

all: pytest

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@rc=0; signoff run $(CONFIG) || rc=$$?; \
	echo "--- signoff/pending (unmet rows and parts not built yet):"; cat signoff/pending; exit $$rc

test: pytest signoff

lane:
	signoff sim $(CONFIG) lane --corner tt

tdet:
	signoff sim $(CONFIG) tdet --corner tt

plots:
	$(PYTHON) model/lewvane/channel.py --plot doc/plots/channel_loss.png

clean:
	rm -rf build
