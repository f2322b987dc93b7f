#!/bin/sh
# Synthesize rtl/sequencer.sv; write its transistor view (sequencer.spice) and its
# co-simulation view (sequencer_cosim.spice, the netlist compiled for Icarus)
set -e
cd "$(dirname "$0")/.."
mkdir -p build/sequencer
ln -sf "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" build/sequencer/
TMPDIR=/tmp TERM=${TERM:-dumb} yosys -q -l build/sequencer/yosys.log -s flow/synth_sequencer.ys
python3 flow/spice_from_yosys.py build/sequencer/sequencer.json \
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    build/sequencer/sequencer.spice

# Icarus prints "sorry: ifnone with an edge-sensitive path" for the cells' specify
# blocks: the run is functional and zero-delay, timing is the flow's
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
iverilog -g2012 -s sequencer_cosim -o build/sequencer/sequencer_cosim flow/sequencer_cosim.v \
    build/sequencer/sequencer.v "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> build/sequencer/iverilog.log
python3 flow/cosim_view.py build/sequencer/sequencer.json build/sequencer/sg13g2_stdcell_typ_1p20V_25C.lib \
    "$PWD/build/sequencer/sequencer_cosim" build/sequencer/sequencer_cosim.spice
