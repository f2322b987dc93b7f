#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as an ngspice subcircuit.

Yosys's own write_spice orders each instance's pins as the Liberty does and
has no supply pins, so we take every cell's pin order from the kit's SPICE and
tie VDD and VSS to the subcircuit's vddd and vss.
"""
import json
import re
import sys

SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


def read_pin_orders(spice_path):
    orders = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def spice_name(name, width, index):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if width == 1 else f"{base}_{index}"


def convert(json_path, spice_path, out_path):
    with open(json_path) as handle:
        design = json.load(handle)
    tops = [name for name, module in design["modules"].items()
            if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        sys.exit(f"expected one top module, found {tops}")
    top = tops[0]
    module = design["modules"][top]
    pin_orders = read_pin_orders(spice_path)

    # port nets first, in declaration order, bit 0 first
    net_of_bit = {}
    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = spice_name(port, len(bits), index)
            if not isinstance(bit, int):
                sys.exit(f"port {name} is tied to constant {bit}")
            if bit in net_of_bit:
                sys.exit(f"ports {net_of_bit[bit]} and {name} share one net")
            net_of_bit[bit] = name
            ports.append(name)
    taken = set(ports) | set(SUPPLIES.values())

    # internal nets, named where Yosys kept a name
    for netname, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in net_of_bit:
                name = "n_" + spice_name(netname, len(bits), index)
                if name not in taken:
                    net_of_bit[bit] = name
                    taken.add(name)

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} left on a cell pin; map it to a tie cell")
        if bit not in net_of_bit:
            net_of_bit[bit] = f"n{bit}"
        return net_of_bit[bit]

    lines = [f"* {top}: Yosys netlist on the kit's sg13g2 standard cells",
             f".subckt {top} {' '.join(ports)} vddd vss"]
    counts = {}
    for number, (_, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in pin_orders:
            sys.exit(f"cell {kind} is not in {spice_path}")
        counts[kind] = counts.get(kind, 0) + 1
        pins = []
        for pin in pin_orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"] and cell["connections"][pin]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                pins.append(f"open_{number}_{pin}")
        lines.append(f"X{number} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")

    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    total = sum(counts.values())
    print(f"{out_path}: {total} cells, " +
          ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items())))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: spice_from_yosys.py NETLIST.json CELLS.spice OUT.spice")
    convert(*sys.argv[1:])
