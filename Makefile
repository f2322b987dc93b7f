# lethe-readout column channel
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/channel.toml
export TMPDIR ?= /tmp

.PHONY: deps sequencer layout channel power channel-transistor logic flow test pytest signoff pending clean datasheet-plots

# signoff runs on the EDA Python, which must have numpy too
EDA_PYTHON ?= /opt/eda/bin/python3

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(EDA_PYTHON) -c 'import numpy' 2>/dev/null || $(EDA_PYTHON) -m pip install --quiet --disable-pip-version-check numpy==2.2.6

# synthesized sequencer, never committed: its transistor view on the kit's stdcell SPICE,
# and its co-simulation view (gate-level netlist in Icarus by d_cosim)
SEQUENCER := build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.spice build/sequencer/sequencer_cosim
sequencer: $(SEQUENCER)
$(SEQUENCER) &: rtl/sequencer.sv flow/synth_sequencer.ys flow/synth_sequencer.sh flow/spice_from_yosys.py \
		flow/sequencer_cosim.v flow/cosim_view.py
	bash flow/synth_sequencer.sh

# the drawn core's leaves, never committed: build/layout/<cell>.mag and .gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

# the whole channel at typical, with its figures (sequencer co-simulated, the drawn leaves extracted)
channel: deps sequencer layout
	signoff sim $(CONFIG) channel --corner tt

# power over a row at typical
power: deps sequencer layout
	signoff sim $(CONFIG) power --corner tt

# the same benches with the sequencer as transistors; not in CI, each stopped at its bench's minutes
channel-transistor: deps sequencer layout
	-LETHE_SEQUENCER=transistor signoff sim $(CONFIG) channel --corner tt
	-LETHE_SEQUENCER=transistor signoff sim $(CONFIG) power --corner tt

# the sequencer's self-checking bench and reset test, RTL and gate level in Icarus (it synthesizes
# its own netlist), and the sequencer through the kit's stock OpenROAD flow into build/flow
logic: deps
	signoff sim $(CONFIG) logic

flow: deps
	signoff sim $(CONFIG) flow
	$(PYTHON) flow/sequencer_png.py

# what CI runs: unit tests, then the whole sign-off of the core and the channel, then the open items
test: deps sequencer layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

# the drawn core (DRC, LVS, its stability row, the layout fault) beside the channel: the core's
# few runs take a core of the channel's eight for about two minutes; its log follows the channel's
signoff:
	@mkdir -p build
	@signoff run signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); channel=$$?; \
	wait $$core; corerc=$$?; \
	echo "---- signoff run signoff/core.toml (exit $$corerc) ----"; cat build/signoff_core.log; \
	test $$corerc -eq 0 && test $$channel -eq 0

# the datasheet's plots: the dac and settle benches at tt with their steps and waveforms written,
# then doc/*.png from those runs and the committed tables in doc/figures/; any missing input fails
DATASHEET_RUNS := build/datasheet
datasheet-plots: deps
	rm -rf $(DATASHEET_RUNS)
	signoff sim $(CONFIG) dac --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/dac
	signoff sim $(CONFIG) settle --corner tt --samples 0 -j 2 --out $(DATASHEET_RUNS)/settle
	$(PYTHON) flow/datasheet_plots.py --dac $(DATASHEET_RUNS)/dac --settle $(DATASHEET_RUNS)/settle --out doc

pending:
	@echo "---- signoff/pending: rows and parts not met or not built ----"
	@cat signoff/pending

clean:
	rm -rf build spec

# ---- records outside CI: trim under mismatch, crossed corners
CROSSINGS := ss_hot_3v0,ff_cold_3v6,ff_hot_3v0,sf,fs,ss_cold_bcs,ff_hot_wcs
SHIFTER_CROSSINGS := $(CROSSINGS),shift_1v08_3v6,shift_1v32_3v0
# the noise bench takes 15 to 25 minutes a corner
NOISE_CROSSINGS ?= $(CROSSINGS)
# ngspice runs at once in the records below, one core each
RECORD_JOBS ?= 2
CELL_STATE = cells of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells || echo ', with uncommitted changes')

.PHONY: trim-mc crossed

trim-mc: deps
	mkdir -p build/records
	-set -o pipefail; signoff sim corners/trim_mc.toml trim --corner tt --samples 5 -j $(RECORD_JOBS) --out build/records/trim_mc \
		| tee build/records/trim_mc.log

# a missed row still leaves its figures in the log, so the doc is written either way
crossed: deps
	mkdir -p build/records
	-set -o pipefail; signoff sim corners/crossed.toml shifter --corner $(SHIFTER_CROSSINGS) -j $(RECORD_JOBS) \
		--out build/records/crossed_shifter | tee build/records/crossed_shifter.log
	-set -o pipefail; signoff sim corners/crossed.toml stability settle dac linearity --corner $(CROSSINGS) -j $(RECORD_JOBS) \
		--out build/records/crossed_blocks | tee build/records/crossed_blocks.log
	-set -o pipefail; signoff sim corners/crossed.toml noise --corner $(NOISE_CROSSINGS) -j $(RECORD_JOBS) \
		--out build/records/crossed_noise | tee build/records/crossed_noise.log
	$(PYTHON) flow/crossed_doc.py corners/crossed.limits.toml "make crossed NOISE_CROSSINGS=$(NOISE_CROSSINGS)" \
		"$$(date -u +%F)" "$(CELL_STATE)" build/records/crossed_*.log > build/records/crossed_corners.md
	cp build/records/crossed_corners.md doc/crossed_corners.md
