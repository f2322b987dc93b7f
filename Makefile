# lethe-readout column channel
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/channel.toml
export TMPDIR ?= /tmp

.PHONY: deps sequencer channel test pytest signoff pending clean

# signoff runs on the EDA Python, which must have numpy too
EDA_PYTHON ?= /opt/eda/bin/python3

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(EDA_PYTHON) -c 'import numpy' 2>/dev/null || $(EDA_PYTHON) -m pip install --quiet --disable-pip-version-check numpy==2.2.6

# synthesized sequencer on the kit's stdcell SPICE, never committed
sequencer: build/sequencer/sequencer.spice
build/sequencer/sequencer.spice: rtl/sequencer.sv flow/synth_sequencer.ys flow/synth_sequencer.sh
	bash flow/synth_sequencer.sh

# the whole channel at typical, with its figures
channel: deps sequencer
	signoff sim $(CONFIG) channel --corner tt

# what CI runs: unit tests, then the whole sign-off, then the open items
test: deps sequencer pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: rows and parts not met or not built ----"
	@cat signoff/pending

clean:
	rm -rf build spec
