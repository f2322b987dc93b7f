"""Trim bench: per-pixel offset codes by secant search, judged after a frame's hold.

Runs the analog channel (channel_core) with bench strobes through its level
shifters. The bias code is searched first for 1.000 V across the nominal
pixel; then each pixel at -10 % and +10 % of nominal gets its offset code right
after the top-plate reset. Two judged runs hold the top plates for 16.7 ms
after blanking and read both pixels, in both orders.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lethe import bench, timing, trim  # noqa: E402

NOMINAL = 100e3
HOLD_ROWS = 1670  # 16.7 ms of rows between blanking and the judged rows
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

    # judged: blanking, a frame's hold, then both pixels in each order
    judged = []
    for order in (("m10", "p10"), ("p10", "m10")):
        rows = [("blank", 0)] + [("idle", 0)] * HOLD_ROWS
        rows += [("pixel", timing.code_word(*trim.split(bias), *trim.split(codes[label]))) for label in order]
        first = timing.starts(rows, timing.ROW)
        pixels, measures = {}, []
        for position, label in enumerate(order):
            row = len(rows) - 2 + position
            r25, dt, t0 = bench.pixel(NOMINAL * SCALES[label], celsius)
            # one frame of cooling from just after its previous read brings it to t0 at its row
            start = first[row] * timing.PERIOD
            pixels[row] = (r25, dt, t0 * math.exp(start * bench.CONDUCTANCE / bench.HEAT_CAPACITY))
            measures += bench.residual_measures(f"{label}_{position}", rows, row, timing.ROW)
        # breakpoints every 50 ns through the judged rows keep the steps short there; the run
        # ends after the last sample
        begin = first[-3] * timing.PERIOD
        stop = (first[-2] + bench.SAMPLE + 1) * timing.PERIOD
        pace = " ".join(f"{begin + n * 50e-9:.9g} {n % 2 * 1e-3:g}" for n in range(int((stop - begin) / 50e-9) + 1))
        measures += [f"Vpace pace 0 pwl(0 0 {pace})", "Rpace pace 0 1meg"]
        got = one(rows, pixels, measures, timing.ROW, max_step=20e-6, stop=stop)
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
