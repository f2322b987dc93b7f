"""Memory bench: what one row leaves in the next rows, at both rails.

The nominal pixel's codes are searched first, as the channel bench does (bias for 1.000 V across
the pixel, offset for int back at mid-scale). Five runs of the analog part with the bench strobes
then go at once, each blanking and three pixel rows at those codes:
  ref     nominal, nominal, nominal
  low     a -10 % pixel (more current: int saturates towards its low rail), nominal, nominal
  high    a +10 % pixel (int saturates towards its high rail), nominal, nominal
  xtalk   the nominal pixel warmer by as much as puts its row about XTALK_V from mid-scale, nominal,
          nominal
  null    the reference run with a circuit of its own, joined to nothing, switched in during the
          first row only: it moves ngspice's time points there, as a saturated row does, and
          nothing else
Each row is read on the bus at the end of its read slot. A row's error is its bus reading less the
same row's reading in the reference run; it is given in percent of the first row's held sample's
distance from mid-scale (int at the sample instant less int at the release of rst, in that run).
The null run's difference is the method's floor: the floating DAC plates drift by a few mV a row
in ngspice at ff_hot, by an amount that depends on the time points (design notes, "Row memory"), so
two runs that differ in their first row's time points alone read up to about 1.7 mV apart two
rows later. first_pct and second_pct are the worse rail's error plus that floor, a bound on the
circuit's own memory; the errors and the floor are printed apart. The crosstalk of two rows within
the swing is printed, and gates nothing.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

from lethe import bench, timing, trim  # noqa: E402
import channel  # noqa: E402

NOMINAL = 100e3
RAILS = {"low": 0.9, "high": 1.1}
XTALK_V = 0.3           # the crosstalk row's distance from mid-scale, by the thermistor law
TCR = 0.026             # 1/K at 25 C, cells/bolometer.spice: ea / (kb T^2) = 0.0260
WINDOW = 8.3e-6
C_INT = 2e-12
ROWS = 3
READ_CYCLE = 98         # buf_en covers cycles 95 to 97; the bus is read just before it falls


def xtalk_kelvin(celsius, volts=XTALK_V):
    """Warming of the nominal pixel that moves its row by about volts on C_int: 1 V across R(T)
    gives I, and a step dT gives I * alpha(T) * dT over the window."""
    kelvin = celsius + 273.15
    alpha = bench.ACTIVATION_EV / bench.BOLTZMANN_EV / kelvin ** 2
    current = 1.0 / bench.resistance(NOMINAL, kelvin)
    return volts * C_INT / (current * alpha * WINDOW)


def run_rows():
    return [("blank", 0)] + [("pixel", None)] * ROWS


def measures(rows):
    """For each pixel row: int at the release of rst and at the sample instant, and the bus at the
    end of the read slot."""
    starts = timing.starts(rows, bench.SHORT_BLANK)
    lines = []
    for row in range(1, len(rows)):
        lines += bench.residual_measures(f"r{row}", rows, row)
        at = (starts[row] + READ_CYCLE) * timing.PERIOD - 2e-9
        lines.append(f".meas tran r{row}_bus find v(bus) at={at:.9g}")
    return lines


LABELS = ((2, "first"), (3, "second"))


def figures(runs):
    """{name: value} from the five runs' measures ({run: {measure: volts}}).

    Missing runs or measures raise KeyError; a first row with no distance from mid-scale raises
    ValueError, since no error can be taken in its units."""
    ref, null = runs["ref"], runs["null"]
    out = {}
    floor = {}
    for row, label in LABELS:
        floor[label] = abs(null[f"r{row}_bus"] - ref[f"r{row}_bus"])
        out[f"floor_{label}_mv"] = floor[label] * 1e3
    for name in (*RAILS, "xtalk"):
        got = runs[name]
        held = got["r1_end"] - got["r1_reset"]
        if held == 0:
            raise ValueError(f"the {name} run's first row sits at mid-scale")
        out[f"held_{name}_v"] = held
        for row, label in LABELS:
            error = got[f"r{row}_bus"] - ref[f"r{row}_bus"]
            out[f"{label}_error_{name}_mv"] = error * 1e3
            out[f"{label}_error_pct_{name}"] = 100 * abs(error) / abs(held)
            out[f"{label}_pct_{name}"] = 100 * (abs(error) + floor[label]) / abs(held)
    for _, label in LABELS:
        out[f"{label}_pct"] = max(out[f"{label}_pct_{rail}"] for rail in RAILS)
        out[f"{label}_error_pct"] = max(out[f"{label}_error_pct_{rail}"] for rail in RAILS)
        out[f"floor_{label}_pct"] = max(100 * floor[label] / abs(out[f"held_{rail}_v"]) for rail in RAILS)
    out["crosstalk_pct"] = out.pop("first_error_pct_xtalk")
    out["crosstalk_second_pct"] = out.pop("second_error_pct_xtalk")
    del out["first_pct_xtalk"], out["second_pct_xtalk"]
    return out


def null_lines(rows):
    """A circuit joined to nothing, switched in during the first pixel row only: a 3.7 MHz sine
    through a switch onto 1 pF. It moves the time points of that row and changes no node of the
    channel."""
    starts = timing.starts(rows, bench.SHORT_BLANK)
    first, second = starts[1] * timing.PERIOD, starts[2] * timing.PERIOD - 100e-9
    return ["* null run: a circuit of its own during the first row, joined to nothing",
            f"Vnull nulls 0 sin(0 1 3.7e6 {first:.9g} 0 0)",
            f"Vnullgate nullg 0 pwl(0 0 {first:.9g} 0 {first + 1e-9:.9g} 1 {second:.9g} 1 {second + 1e-9:.9g} 0)",
            "Snull nulls nullc nullg 0 nullswitch", ".model nullswitch sw vt=0.5 ron=1k roff=1e12",
            "Cnull nullc 0 1p"]


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, celsius = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"])
    count = [0]

    def one(rows, pixels, measured):
        count[0] += 1
        return bench.run(bench.core_deck(header, netlist, rows, pixels, measured, title="code search",
                                         stop=channel.search_stop(measured)),
                         folder, f"search{count[0]:02d}")

    # the nominal pixel's codes, as the channel bench searches them: the bias at the corner's first
    # offset code, which keeps int near mid-scale, so that no search row saturates
    bias, _, _ = bench.find_bias(one, celsius, offset=channel.offset_start(celsius)[0], tolerance=0.003,
                                 settle_first=True)
    offset, offset_miss, _ = bench.find_offset(one, celsius, bias, NOMINAL, first=channel.offset_start(celsius),
                                               tolerance=0.05, settle_first=True)
    print(f"bias_code = {bias}")
    print(f"offset_code = {offset}")
    print(f"search_residual_mv = {offset_miss * 1e3:.4g}")
    word = timing.code_word(*trim.split(bias), *trim.split(offset))
    rows = [(kind, word if kind == "pixel" else code) for kind, code in run_rows()]
    nominal = bench.pixel(NOMINAL, celsius)
    warm = xtalk_kelvin(celsius)
    print(f"xtalk_warming_mk = {warm * 1e3:.4g}")
    firsts = {"ref": nominal, "low": bench.pixel(NOMINAL * RAILS["low"], celsius),
              "high": bench.pixel(NOMINAL * RAILS["high"], celsius), "null": nominal,
              "xtalk": bench.pixel(NOMINAL, celsius, warm)}
    measured = measures(rows)

    def memory_run(name):
        pixels = {1: firsts[name], **{row: nominal for row in range(2, ROWS + 1)}}
        deck = bench.core_deck(header, netlist, rows, pixels, measured, title=f"memory run {name}",
                               stop=(timing.starts(rows, bench.SHORT_BLANK)[-1] + 0.5) * timing.PERIOD,
                               options=null_lines(rows) if name == "null" else ())
        return name, bench.run(deck, folder, f"memory_{name}")

    with ThreadPoolExecutor(max_workers=len(firsts)) as pool:
        runs = dict(pool.map(memory_run, firsts))
    for name, value in figures(runs).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunError, trim.SearchError, KeyError, ValueError) as error:
        print(f"memory: {error!r}", file=sys.stderr)
        sys.exit(1)
