#!/usr/bin/env python3
"""Write the sequencer's co-simulation view: a subcircuit with the ports of the
transistor-level `sequencer`, running the gate-level netlist in Icarus by d_cosim.

Inputs: each net carries the Liberty capacitance of the cell pins it drives,
then an adc_bridge with one threshold at vddd/2 (a band would give X, and 0 to X
and X to 1 are both rising edges in Verilog). Outputs: a dac_bridge from 0 to
vddd with 0.15 ns edges, then the _1 cell's output resistance.
"""
import json
import re
import sys

# ports of flow/sequencer_cosim.v, in its order; each list is MSB first
CTL = ["clk", "rst_n", "fsync", "lsync"] + [f"slot_{bit}" for bit in range(6, -1, -1)] \
    + [f"bias_code_{bit}" for bit in range(13, -1, -1)]
OFFSET = [f"offset_code_{bit}" for bit in range(13, -1, -1)]
CODE = [f"code_{bit}" for bit in range(27, -1, -1)]
STROBE = ["dac_load", "row_en", "rst", "smp_a", "smp_b", "sel", "buf_en", "dac_rst"]
# high in the reset state: the wrapper sends them inverted, an inverting bridge restores them
INVERTED = {"rst", "smp_a", "smp_b", "dac_rst"}

# sg13g2_dfrbpq_1 at typ: rise transition 3.8 ns/pF, a 10-90 % edge of 2.2 RC
DRIVE_OHM = 1.7e3
EDGE = 0.15e-9
# clock to Q of sg13g2_dfrbpq_1 at typ, light load; Icarus runs the netlist without delays
CLOCK_TO_Q = 0.2e-9
BRIDGE_DELAY = 10e-12


def read_pin_caps(liberty_path):
    """{(cell, pin): capacitance in pF} of every input pin."""
    text = open(liberty_path).read()
    caps = {}
    for cell in re.finditer(r"(?m)^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        end = text.find("\n  cell", cell.end())
        body = text[cell.end(): end if end > 0 else len(text)]
        for pin in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{([^{}]*)", body):
            attrs = pin.group(2)
            if re.search(r"direction\s*:\s*\"?input", attrs):
                found = re.search(r"(?m)^\s*capacitance\s*:\s*([0-9.eE+-]+)", attrs)
                # a pin whose capacitance follows a nested group stays unread; used, it fails below
                if found:
                    caps[(cell.group(1), pin.group(1))] = float(found.group(1))
    if not caps:
        sys.exit(f"no input pins in {liberty_path}")
    return caps


def input_loads(design, caps):
    """{port bit name: pF} of the cell pins on each input net of the top module."""
    tops = [name for name, module in design["modules"].items() if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        sys.exit(f"expected one top module, found {tops}")
    module = design["modules"][tops[0]]
    name_of_bit = {}
    for port, info in module["ports"].items():
        if info["direction"] == "input":
            for index, bit in enumerate(info["bits"]):
                name_of_bit[bit] = port if len(info["bits"]) == 1 else f"{port}_{index}"
    loads = {name: 0.0 for name in name_of_bit.values()}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) != "input":
                continue
            for bit in bits:
                if bit in name_of_bit:
                    if (cell["type"], pin) not in caps:
                        sys.exit(f"no Liberty capacitance for {cell['type']}/{pin}")
                    loads[name_of_bit[bit]] += caps[(cell["type"], pin)]
    return loads


def view(loads, compiled):
    ports = [f"slot_{bit}" for bit in range(7)] + [f"bias_code_{bit}" for bit in range(14)] \
        + [f"offset_code_{bit}" for bit in range(14)] + [f"code_{bit}" for bit in range(28)] + STROBE
    ports = ["clk", "rst_n", "fsync", "lsync"] + ports + ["vddd", "vss"]
    missing = sorted(set(CTL + OFFSET) - set(loads))
    if missing:
        sys.exit(f"netlist inputs missing: {missing}")
    inputs, outputs = CTL + OFFSET, CODE + STROBE
    lines = ["* sequencer, co-simulated: gate-level netlist in Icarus (d_cosim), same ports as the transistor view",
             f".subckt sequencer {' '.join(ports)}",
             "* cell input pins on each input net (typical Liberty)"]
    # not on clk: its pins on the bench's 100 ohm are a 17 ps time constant, which holds ngspice
    # to picosecond steps after every clock edge and doubles the whole channel's run time
    lines += [f"Cin_{name} {name} vss {max(loads[name], 1e-4) * 1e-12:.4g}" for name in inputs if name != "clk"]
    lines += ["* one threshold, explicit delays",
              f"Ain [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] sequencer_in",
              f".model sequencer_in adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} "
              f"rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g}",
              "* ports ctl[24:0], offset[13:0], code[27:0], strobe[7:0]; delay is the flops' clock to Q",
              f"Aseq [{' '.join('d_' + name for name in inputs)}] [{' '.join('q_' + name for name in outputs)}] "
              "null sequencer_vvp",
              f'.model sequencer_vvp d_cosim simulation="ivlng" sim_args=["{compiled}"] delay={CLOCK_TO_Q:.3g}',
              "* outputs to the 0 V node, which the channel's vss is tied to; d_cosim's outputs are 0",
              "* at the operating point, and the inverted four make it the sequencer's reset state",
              f"Aout [{' '.join('q_' + name for name in outputs if name not in INVERTED)}] "
              f"[{' '.join('o_' + name for name in outputs if name not in INVERTED)}] sequencer_out",
              f"Aout_b [{' '.join('q_' + name for name in outputs if name in INVERTED)}] "
              f"[{' '.join('o_' + name for name in outputs if name in INVERTED)}] sequencer_out_b",
              f".model sequencer_out dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} "
              f"t_rise={EDGE:.3g} t_fall={EDGE:.3g}",
              f".model sequencer_out_b dac_bridge out_low={{vddd}} out_high=0 out_undef={{vddd/2}} "
              f"t_rise={EDGE:.3g} t_fall={EDGE:.3g}",
              "* not a resistor: each output cell's own drive, as its Liberty edge gives it"]
    lines += [f"Rdrive_{name} o_{name} {name} {DRIVE_OHM:.4g}" for name in outputs]
    lines.append(".ends sequencer")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: cosim_view.py NETLIST.json CELLS.lib COMPILED OUT.spice")
    json_path, liberty_path, compiled, out_path = argv[1:]
    with open(json_path) as handle:
        design = json.load(handle)
    loads = input_loads(design, read_pin_caps(liberty_path))
    with open(out_path, "w") as handle:
        handle.write(view(loads, compiled))
    print(f"{out_path}: clk carries {loads['clk'] * 1e3:.1f} fF of cell pins")


if __name__ == "__main__":
    main(sys.argv)
