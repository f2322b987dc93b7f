"""Crossed-corner figures from `signoff sim` logs into doc/crossed_corners.md."""

import re
import sys
import tomllib

FIGURE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)(?: and \d+ more)?\s*$")
# figures worth a column; the rest stay in the logs
SHOWN = {
    "shifter": ["shifter_delay_ns", "shifter_edge_ns", "shifter_static_na", "ibo_ua", "ibb_ua"],
    "stability": ["int_pm_deg", "buf_pm_deg"],
    "settle": ["t_settle_ns"],
    "dac": ["bias_msb_min_step", "bias_lsb_min_step", "offset_msb_min_step", "offset_lsb_min_step",
            "bias_overlap", "offset_overlap"],
    "linearity": ["max_dev_pct"],
    "noise": ["ratio"],
}


def figures(lines):
    """{bench: {corner: {name: value}}} from the 'bench corner: name=value, ...' lines of signoff sim."""
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        bench, corner, pairs = match.groups()
        values = found.setdefault(bench, {}).setdefault(corner, {})
        for pair in pairs.split(", "):
            name, value = pair.split("=", 1)
            # a figure printed more than once comes as its range, low..high
            try:
                ends = [float(end) for end in value.split("..")]
            except ValueError:
                raise ValueError(f"{bench} at {corner}: {pair} is not a number") from None
            if len(ends) > 2:
                raise ValueError(f"{bench} at {corner}: {pair} is not a number or a range")
            values[name] = (min(ends), max(ends))
    return found


def shown(ends):
    low, high = ends
    return f"{low:.4g}" if low == high else f"{low:.4g}..{high:.4g}"


def misses(found, limits):
    """(row, corner, value, bound) of every row missed or not printed at one of its corners."""
    corners = [corner["name"] for corner in limits["corner"]]
    missed = []
    for row in limits.get("spec", []):
        bench, name = row["figure"].split(".")
        for corner in row.get("corners", corners):
            if bench not in found:
                continue
            ends = found[bench].get(corner, {}).get(name)
            bound = f"min {row['min']}" if "min" in row else f"max {row['max']}"
            if ends is None:
                missed.append((row["name"], corner, "no figure (not run, or the run failed)", bound))
            elif ("min" in row and ends[0] < row["min"]) or ("max" in row and ends[1] > row["max"]):
                missed.append((row["name"], corner, shown(ends), bound))
    return missed


def table(found, limits):
    corners = {corner["name"]: corner for corner in limits["corner"]}
    out = []
    for bench, names in SHOWN.items():
        if bench not in found:
            continue
        out += [f"### {bench}", "", "| crossing | " + " | ".join(names) + " |",
                "|---|" + "---|" * len(names)]
        for corner in corners:
            if corner in found[bench]:
                values = found[bench][corner]
                cells = [shown(values[name]) if name in values else "not printed" for name in names]
                out.append(f"| {corner} | " + " | ".join(cells) + " |")
        out.append("")
    return out


def main(limits_path, logs, command, date, state):
    with open(limits_path, "rb") as source:
        limits = tomllib.load(source)
    lines = []
    for log in logs:
        with open(log) as source:
            lines += source.read().splitlines()
    found = figures(lines)
    if not found:
        raise SystemExit(f"no figures in {' '.join(logs)}")
    doc = ["# Crossed corners", "",
           "The sign-off corners pair the slow process with cold and the low supply, and the fast",
           "process with hot and the high supply. The crossings below take the other pairings that the",
           "specification's ranges allow, once, outside CI, with the limits of the specification's rows",
           "for the same benches (corners/crossed.limits.toml). The level shifters get two crossings of",
           "their own, the logic supply at one end against the analog supply at the other.", "",
           "| crossing | process | vdda (V) | vddd (V) | temperature (C) | passives |", "|---|---|---|---|---|---|"]
    for corner in limits["corner"]:
        doc.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['params']['vddd']} | "
                   f"{corner['temp']} | {corner.get('res', 'typ')} |")
    doc += ["", f"Run on {date} with `{command}`, schematic netlists, {state}. This page is written by",
            "flow/crossed_doc.py from the logs of that run.", "", "## Figures", ""]
    doc += table(found, limits)
    missed = misses(found, limits)
    doc += ["## Rows missed", ""]
    if missed:
        doc += ["| row | crossing | figure | limit |", "|---|---|---|---|"]
        doc += [f"| {row} | {corner} | {value} | {bound} |" for row, corner, value, bound in missed]
    else:
        doc.append("None of the rows run was missed.")
    ran = {bench for bench in found}
    skipped = [bench for bench in SHOWN if bench not in ran]
    if skipped:
        doc += ["", "Not run: " + ", ".join(skipped) + "."]
    print("\n".join(doc))


if __name__ == "__main__":
    if len(sys.argv) < 6:
        raise SystemExit("usage: crossed_doc.py LIMITS COMMAND DATE STATE LOG...")
    main(sys.argv[1], sys.argv[5:], sys.argv[2], sys.argv[3], sys.argv[4])
