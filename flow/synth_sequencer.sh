#!/bin/sh
# Synthesize rtl/sequencer.sv and write build/sequencer/sequencer.spice
set -e
cd "$(dirname "$0")/.."
mkdir -p build/sequencer
ln -sf "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" build/sequencer/
TMPDIR=/tmp TERM=${TERM:-dumb} yosys -q -l build/sequencer/yosys.log -s flow/synth_sequencer.ys
python3 flow/spice_from_yosys.py build/sequencer/sequencer.json \
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    build/sequencer/sequencer.spice
