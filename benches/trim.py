"""Trim bench: per-pixel offset codes by secant search, judged after a frame's hold.

Runs the analog channel (channel_core) with bench strobes through its level
shifters. The bias code is searched first for 1.000 V across the nominal
pixel; then each pixel at -10 % and +10 % of nominal gets its offset code right
after the top-plate reset. Two judged runs, one for each order, run blanking,
a hold, and both pixels.

The frame's droop is applied as charge: an operating point at the hold state
gives the leakage into each top plate, and the hold row injects what that
leakage carries in 16.7 ms. A 16.7 ms transient is not used, because ngspice's
round-off on the 254 unit capacitors of a floating top plate moves it by 19 to
126 mV over a frame, four orders above the physical droop.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lethe import bench, timing, trim  # noqa: E402

NOMINAL = 100e3
FRAME = 16.7e-3
PLATES = {"bias": ("xcore.gate_p", "xcore.xfe.bias_vtop"), "offset": ("xcore.gate_n", "xcore.xfe.offset_vtop")}
SCALES = {"p10": 1.1, "m10": 0.9}


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, celsius = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"])
    count = [0]

    def one(rows, pixels, measures, blank_cycles=bench.SHORT_BLANK, max_step=100e-9, stop=None):
        count[0] += 1
        text = bench.core_deck(header, netlist, rows, pixels, measures, blank_cycles, max_step, "trim run", stop)
        return bench.run(text, folder, f"run{count[0]:02d}")

    bias, bias_miss, _ = bench.find_bias(one, celsius)
    print(f"bias_code = {bias}")
    print(f"bias_vbolo_error_mv = {bias_miss * 1e3:.4g}")

    # offset code per pixel, right after the top-plate reset
    codes, first, previous = {}, (5000, 7000), None
    for label, scale in SCALES.items():
        if previous:
            first = bench.offset_guess(previous[1], celsius, NOMINAL * previous[0], NOMINAL * scale)
        value, miss, trials = bench.find_offset(one, celsius, bias, NOMINAL * scale, first=first)
        previous = (scale, trials)
        codes[label] = value
        print(f"offset_code_{label} = {value}")
        print(f"search_residual_{label}_mv = {miss * 1e3:.4g}")
        print(f"search_runs_{label} = {len(trials)}")

    # leakage into each top plate at the hold state, from an operating point with the reset switch
    # open and each plate held at its reset level; a transient can't resolve it (see above)
    lines = ["* top-plate leakage", bench.includes(header, netlist), bench.fixture({}, [("idle", 0)])]
    lines = "\n".join(lines).replace("Vdac_rst_l dac_rst_ls 0 pwl(", "Vdac_rst_l dac_rst_ls 0 0 pwl(").split("\n")
    for name, (plate, level) in PLATES.items():
        lines.append(f"Epin_{name} {plate} 0 {level} 0 1")
    lines += [".control", "op"] + [f"let leak_{name} = i(epin_{name})" for name in PLATES]
    lines += ["print " + " ".join(f"leak_{name}" for name in PLATES), ".endc", ".end"]
    count[0] += 1
    leaks = bench.run("\n".join(lines) + "\n", folder, f"run{count[0]:02d}")
    for name in PLATES:
        # an unconnected pin would read exactly zero
        if leaks[f"leak_{name}"] == 0:
            raise bench.RunError(f"the {name} top-plate pin reads no current; is {PLATES[name][0]} the plate?")
        print(f"leak_{name}_fa = {leaks[f'leak_{name}'] * 1e15:.4g}")

    # judged: blanking, a hold row that gives each top plate its frame of leakage, then both
    # pixels in each order
    judged = []
    for order in (("m10", "p10"), ("p10", "m10")):
        rows = [("blank", 0), ("idle", 0)]
        rows += [("pixel", timing.code_word(*trim.split(bias), *trim.split(codes[label]))) for label in order]
        first = timing.starts(rows, timing.ROW)
        pixels, measures = {}, []
        begin, end = first[1] * timing.PERIOD + 1e-6, first[2] * timing.PERIOD - 1e-6
        for name, (plate, _) in PLATES.items():
            current = leaks[f"leak_{name}"] * FRAME / (end - begin)
            measures.append(f"Idroop_{name} 0 {plate} pwl(0 0 {begin:.9g} 0 {begin + 1e-9:.9g} {current:.6g} "
                            f"{end:.9g} {current:.6g} {end + 1e-9:.9g} 0)")
        for position, label in enumerate(order):
            row = len(rows) - 2 + position
            pixels[row] = bench.pixel(NOMINAL * SCALES[label], celsius)
            measures += bench.residual_measures(f"{label}_{position}", rows, row, timing.ROW)
        stop = (first[-2] + bench.SAMPLE + 1) * timing.PERIOD
        got = one(rows, pixels, measures, timing.ROW, stop=stop)
        for position, label in enumerate(order):
            name = f"{label}_{position}"
            residual = got[f"{name}_end"] - got[f"{name}_reset"]
            judged.append((f"{'_'.join(order)}:{label}", residual))
            print(f"judged_{label}_{'first' if position == 0 else 'second'}_mv = {residual * 1e3:.4g}")
    _, value = trim.worst(judged)
    print(f"residual_mv = {abs(value) * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunError, trim.SearchError, KeyError) as error:
        print(f"trim: {error!r}", file=sys.stderr)
        sys.exit(1)
