"""Trim bench: offset codes at the pixel's place in the frame, judged in both orders."""

import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lethe import bench, timing, trim  # noqa: E402

NOMINAL = 100e3
FRAME = 16.7e-3
WARMER = 5.0
SCALES = {"m10": 0.9, "p10": 1.1}
ORDERS = (("m10", "p10"), ("p10", "m10"))
PLATES = {"bias": "xcore.gate_p", "offset": "xcore.gate_n"}
# devices with a DC path into each plate: (instance, terminal current into the device). The
# frame's droop is their current at the row's code; the current of a source pinning the plate is
# no measure of it, as it sums 254 branches of cap_cmim's 55 mohm series resistor and reads 3 to
# 35 pA of round-off that moves with gmin and abstol, against 0.2 to 3 fA in the devices.
# The DACs' reset switches by name; MP1's and MN1's gates (input_stage, front_end's XIN) are
# found in the netlist that the run simulates, where an extraction renumbers their fingers
RESET_SWITCHES = {"bias": ("n.xcore.xfe.xbdac.xrn.nsg13_hv_nmos", "ide"),
                  "offset": ("n.xcore.xfe.xodac.xrn.nsg13_hv_nmos", "ide")}
PLATE_GATES = {"bias": ("gate_p", "sg13_hv_pmos"), "offset": ("gate_n", "sg13_hv_nmos")}
STAGE_PATH = "n.xcore.xfe.xin"


def plate_leaks(netlist):
    """{plate: [(device, terminal current)]}: the DAC's reset switch and every finger whose gate is
    on the plate in the run's input_stage."""
    text = open(netlist).read()
    found = re.search(r"(?ims)^\.subckt\s+input_stage\s+[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise bench.RunError(f"no input_stage in {netlist}")
    leaks = {plate: [switch] for plate, switch in RESET_SWITCHES.items()}
    for line in re.sub(r"\n\+", " ", found.group(1)).split("\n"):
        tokens = line.split()
        if len(tokens) < 6 or tokens[0][0] not in "xX":
            continue
        for plate, (gate, kind) in PLATE_GATES.items():
            if tokens[2].lower() == gate and tokens[5].lower() == kind:
                leaks[plate].append((f"{STAGE_PATH}.{tokens[0].lower()}.n{kind}", "ige"))
    short = [plate for plate, devices in leaks.items() if len(devices) < 2]
    if short:
        raise bench.RunError(f"no gate on the {', '.join(short)} plate in {netlist}'s input_stage")
    return leaks
# the bias search only; an offset residual near zero moved by 5 to 14 mV at tt with reltol 1e-3,
# so the offset searches keep the project's options
LOOSE_OPTIONS = (".options reltol=1e-3",)
HOLD_CYCLE = 98.5   # code latched, rst high, row_en low
TOLERANCE = 0.002
MOVES = 2           # code moves a pair may take after its first run
EARLY = 10          # cycles after rst falls: int's early step stands in for a residual past a rail
PLATE_CYCLE = 0.9   # plate settled at its code, before row_en


def word(bias, offset):
    return timing.code_word(*trim.split(bias), *trim.split(offset))


def search_measures(name, rows, row):
    start = timing.starts(rows, bench.SHORT_BLANK)[row] * timing.PERIOD
    at = start + (bench.RELEASE + EARLY) * timing.PERIOD - 2e-9
    return [*bench.residual_measures(name, rows, row, bench.SHORT_BLANK),
            f".meas tran {name}_early find v(xcore.int) at={at:.9g}"]


def column_measures(name, rows, row):
    """The unselected pixels' mean current into the column over the row's window (rst's release to
    the sample instant)."""
    start = timing.starts(rows, bench.SHORT_BLANK)[row] * timing.PERIOD
    return [f".meas tran {name}_column avg i(vunsel) from={start + bench.RELEASE * timing.PERIOD:.9g} "
            f"to={start + bench.SAMPLE * timing.PERIOD:.9g}"]


def offset_value(code):
    offset = code >> 14
    return (offset >> 7) * trim.MSB_STEP + (offset & 127)


def plate_measures(rows):
    starts = timing.starts(rows, bench.SHORT_BLANK)
    lines = []
    for row, (kind, _) in enumerate(rows):
        if kind == "pixel":
            at = (starts[row] + PLATE_CYCLE) * timing.PERIOD
            lines += [f".meas tran plate_{name}_{row} find v({node}) at={at:.9g}" for name, node in PLATES.items()]
    return lines


def droop_sources(rows, charges):
    """A current into each plate just before each pixel row, carrying that row's frame of leakage
    less what the plate already holds. charges: {row: {plate: coulomb}}."""
    starts = timing.starts(rows, bench.SHORT_BLANK)
    lines = []
    for name, node in PLATES.items():
        points, held = ["0 0"], 0.0
        for row in sorted(charges):
            begin, end = (starts[row] - 0.9) * timing.PERIOD, (starts[row] - 0.1) * timing.PERIOD
            current = (charges[row][name] - held) / (end - begin - 1e-9)
            held = charges[row][name]
            points += [f"{begin:.9g} 0", f"{begin + 1e-9:.9g} {current:.6g}", f"{end - 1e-9:.9g} {current:.6g}",
                       f"{end:.9g} 0"]
        lines.append(f"Idroop_{name} 0 {node} pwl({' '.join(points)})")
    return lines


def warm_header(header, folder):
    text = open(header).read()
    found = re.search(r"(?m)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    if not found:
        raise bench.RunError(f"no .temp line in {header}")
    warm = text[:found.start()] + f".temp {float(found.group(1)) + WARMER:g}" + text[found.end():]
    path = os.path.join(folder, "header_warm.spice")
    with open(path, "w") as out:
        out.write(warm)
    return path


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, celsius = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"])
    count, levels, lock, printing = [0], {}, threading.Lock(), threading.Lock()
    column_leak = {}
    leaks_of = plate_leaks(netlist)

    def say(line):
        with printing:
            print(line, flush=True)

    def run_name():
        with lock:
            count[0] += 1
            return f"run{count[0]:02d}"

    def one(rows, pixels, measures, judged=False, loose=False, warmer=0.0):
        measures = list(measures) + plate_measures(rows)
        options = (f".save {' '.join(f'v({node})' for node in PLATES.values())} i(vunsel)",) + (LOOSE_OPTIONS if loose else ())
        stop = trim.last_instant(measures) + 50e-9
        text = bench.core_deck(header, netlist, rows, pixels, measures, bench.SHORT_BLANK, 100e-9,
                               "trim judged run" if judged else "trim search run", stop, options, warmer)
        got = bench.run(text, folder, run_name())
        for row, (kind, code) in enumerate(rows):
            if kind == "pixel":
                levels[code] = {name: got[f"plate_{name}_{row}"] for name in PLATES}
        return got

    def plate_level(code):
        """Plate levels measured at a code, or at the nearest offset code run with the same bias code
        (a code that a pair has just moved to); a few mV on the pin change the leakage by little."""
        if code in levels:
            return levels[code]
        near = [other for other in levels if other & 0x3FFF == code & 0x3FFF]
        if not near:
            raise bench.RunError(f"no plate level measured near code word {code}")
        return levels[min(near, key=lambda other: abs(offset_value(other) - offset_value(code)))]

    def leakage(codes, head):
        """{code word: {plate: A into the plate}} from one operating point per code at the hold state."""
        found = {}
        for code in codes:
            rows = [("pixel", code)]
            text = "\n".join([f"* top-plate leakage, code word {code}", bench.includes(head, netlist),
                              bench.fixture({}, rows, celsius=bench.header_celsius(head))])
            text = trim.hold(text, (timing.starts(rows)[0] + HOLD_CYCLE) * timing.PERIOD)
            # both sides of the S/H track here, so that each hold node has a DC path; the sample
            # switches carry nothing to the plates
            text, replaced = re.subn(r"(?m)^(Vsmp_[ab]_l smp_[ab]_ls 0) 0$", r"\1 {vddd}", text)
            if replaced != 2:
                raise bench.RunError("no sample switch sources in the leakage deck")
            lines = [text]
            level = plate_level(code)
            lines += [f"Vpin_{name} {node} 0 {level[name]:.9g}" for name, node in PLATES.items()]
            lines += [".control", "op"]
            for name, devices in leaks_of.items():
                lines.append(f"let leak_{name} = " + " ".join(f"- @{device}[{current}]" for device, current in devices))
            lines += ["print " + " ".join(f"leak_{name}" for name in leaks_of), ".endc", ".end"]
            got = bench.run("\n".join(lines) + "\n", folder, run_name())
            found[code] = {name: got[f"leak_{name}"] for name in leaks_of}
        return found

    def pair(order, codes, charges=None, warmer=0.0):
        """Blanking and two pixel rows, the column's unselected pixels warmer kelvin above the run's
        temperature; returns {label: residual}, and keeps each row's column current in column_leak."""
        rows = [("blank", 0)] + [("pixel", word(bias, codes[label])) for label in order]
        pixels, measures = {}, []
        for row, label in enumerate(order, start=1):
            pixels[row] = bench.pixel(NOMINAL * SCALES[label], celsius)
            measures += bench.residual_measures(f"{label}_{row}", rows, row, bench.SHORT_BLANK)
            measures += column_measures(f"{label}_{row}", rows, row)
        if charges is not None:
            measures += droop_sources(rows, {row: {name: charges[rows[row][1]][name] * FRAME for name in PLATES}
                                             for row in (1, 2)})
        got = one(rows, pixels, measures, judged=True, warmer=warmer)
        with lock:
            column_leak.setdefault(warmer, []).extend(got[f"{label}_{row}_column"] for row, label in enumerate(order, 1))
        return {label: got[f"{label}_{row}_end"] - got[f"{label}_{row}_reset"] for row, label in enumerate(order, 1)}

    def search(label, first):
        """Offset code of a pixel alone in the first row after the top-plate reset."""
        def residual(value):
            rows = [("blank", 0), ("pixel", word(bias, value))]
            got = one(rows, {1: bench.pixel(NOMINAL * SCALES[label], celsius)}, search_measures("row", rows, 1))
            fraction = EARLY / (bench.SAMPLE - bench.RELEASE)
            return trim.extended(got["row_reset"], got["row_early"], got["row_end"], fraction)
        return trim.secant(residual, first=first, tolerance=TOLERANCE, rising=True)

    # first row after blanking: each pixel searched alone, right after the top-plate reset, the two
    # at once on their own ngspice. First codes of the -10 % pixel on a parabola through the codes
    # found at ss_cold, tt and ff_hot (10061, 7360, 4798 at -20, 25 and 85 C), the +10 % pixel's
    # 1950 codes below it (1917 to 2001 there; extraction, clean-clone CI run of commit 282ad90,
    # 2026-12-20); they only shorten the search
    guess = round(8778 - 60.85 * celsius + 0.165 * celsius ** 2)
    starts = {"m10": guess, "p10": guess - 1950}
    starts = {label: min(max(code, 0), trim.LAST - 60) for label, code in starts.items()}

    # the bias at the nominal pixel's offset code, midway between the two pixels' first codes, so
    # that the search row's int stays near mid-scale: at code 6400 the row saturated at ff_hot, the
    # overload clamp tripped, and ngspice stopped at the trip with the bias search's reltol 1e-3
    # (trim bench, ff_hot, 2026-12-21)
    bias, bias_miss, _ = bench.find_bias(lambda *run: one(*run, loose=True), celsius,
                                         offset=(starts["m10"] + starts["p10"]) // 2, tolerance=0.002)
    print(f"bias_code = {bias}")
    print(f"bias_vbolo_error_mv = {bias_miss * 1e3:.4g}")

    def searched(label):
        return search(label, (starts[label], starts[label] + 60))

    first, slopes = {}, {}
    with ThreadPoolExecutor(max_workers=len(SCALES)) as pool:
        for label, (value, miss, trials) in zip(SCALES, pool.map(searched, SCALES)):
            first[label], slopes[label] = value, trim.slope(trials)
            print(f"offset_code_first_{label} = {value}")
            print(f"search_residual_first_{label}_mv = {miss * 1e3:.4g}")
            print(f"search_runs_first_{label} = {len(trials)}")

    def settle(order, start, place, leaks=None):
        """Codes for a pair at its place: the pair is run, and each row's code moves by the steps that
        its pixel's search slope gives while a step beats the residual (the row before it and the
        droop shift it); the last run is the judged one. Returns (codes, residuals)."""
        codes = dict(start)
        for attempt in range(MOVES + 1):
            if leaks is not None:
                leaks |= leakage({word(bias, code) for code in codes.values()} - set(leaks), header)
            got = pair(order, codes, leaks)
            moves = {label: round(got[label] / slopes[label]) for label in order
                     if slopes[label] and abs(got[label]) > TOLERANCE}
            moves = {label: steps for label, steps in moves.items() if steps}
            if not moves or attempt == MOVES:
                break
            for label, steps in moves.items():
                codes[label] = min(max(codes[label] - steps, 0), trim.LAST)
        name = "_".join(order)
        for label in order:
            say(f"offset_code_{place}_{name}_{label} = {codes[label]}")
            say(f"judged_{place}_{name}_{label}_mv = {got[label] * 1e3:.4g}")
        say(f"pair_runs_{place}_{name} = {attempt + 1}")
        return codes, got

    # first row after blanking, both orders; then the last row before blanking, with the frame's
    # droop, from the first row's codes
    # the two orders share nothing but the bias code, so each runs on its own ngspice at once
    codes, residuals, leaks = {}, {}, {}

    def chain(order):
        own = {}
        for place in ("first", "last"):
            start = first if place == "first" else codes["first", order]
            codes[place, order], residuals[place, order] = settle(order, start, place,
                                                                  own if place == "last" else None)
        return own

    with ThreadPoolExecutor(max_workers=len(ORDERS)) as pool:
        for own in pool.map(chain, ORDERS):
            leaks |= own
    judged = [(f"{place}:{'_'.join(order)}:{label}", value) for place in ("first", "last") for order in ORDERS
              for label, value in residuals[place, order].items()]
    for code, currents in sorted(leaks.items()):
        for name in PLATES:
            print(f"leak_{name}_{offset_value(code)}_fa = {currents[name] * 1e15:.4g}")

    _, value = trim.worst(judged)
    print(f"residual_mv = {abs(value) * 1e3:.5g}")
    # distance of the codes from the ends of the offset DAC's range
    every = [code for pair_codes in codes.values() for code in pair_codes.values()]
    print(f"offset_margin_codes = {min(min(code, trim.LAST - code) for code in every)}")

    # drift: the last place's worst order again, with the leakage of a substrate 5 K warmer: the top
    # plates' (their devices' current at the warm header, as droop)
    worst_order = max(ORDERS, key=lambda order: max(abs(value) for value in residuals["last", order].values()))
    last = codes["last", worst_order]
    warm = leakage({word(bias, code) for code in last.values()}, warm_header(header, folder))
    # and the column's unselected pixels (their switches' and bolometers' substrate) as much warmer
    after = pair(worst_order, last, warm, WARMER)
    _, change = trim.drift(residuals["last", worst_order], after, WARMER)
    print(f"drift_mv_per_k = {abs(change) * 1e3:.4g}")
    # the unselected pixels' current into the column over the windows of the judged runs
    for warmer, name in ((0.0, "column_leak_na"), (WARMER, "column_leak_warm_na")):
        print(f"{name} = {max(column_leak[warmer], key=abs) * 1e9:.4g}")
    print(f"runs = {count[0]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunError, trim.SearchError, KeyError, ValueError) as error:
        print(f"trim: {error!r}", file=sys.stderr)
        sys.exit(1)
