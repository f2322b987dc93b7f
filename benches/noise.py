"""Noise bench: electronics noise over the 8.3 us window, referred to integrator charge.

Runs three plain decks in $SIGNOFF_DIR, each on the run's header and netlist: the front deck
(copies F and C: the gate searches, the capacitances, copy F's spectra), then the integrator
deck (copy I at the gate pins that the front deck found), then the probe deck. Their logs, in
that order, make run.log, and benches/noise_post.py's accounting prints the ratio and its
shares. The method is in benches/noise_front.sp's header.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

from lethe import bench  # noqa: E402
import noise_post  # noqa: E402

# figures that the integrator deck takes from the front deck, by the name it gives them there
HANDED = {"pin_p": "pin_p", "pin_n": "pin_n", "c_int_front": "c_int", "c_sum_front": "c_sum"}


def deck(name, header, netlist, params=None):
    """benches/NAME.sp with the run's models and cells, the parents of the leaves, and params."""
    lines = open(os.path.join(HERE, f"{name}.sp")).read().split("\n")
    text = [lines[0], bench.includes(header, netlist)]
    text += [f".param {key} = {value:.10g}" for key, value in (params or {}).items()]
    return "\n".join(text + lines[1:])


def handed(front):
    """The integrator deck's parameters from the front deck's figures; a missing one fails."""
    missing = [name for name in HANDED.values() if name not in front]
    if missing:
        raise bench.RunError(f"the front deck printed no {', '.join(missing)}")
    return {key: front[name] for key, name in HANDED.items()}


def run_decks(header, netlist, folder):
    """The three decks in folder, their logs joined in run.log for the accounting; returns the
    front deck's figures."""
    front = bench.run(deck("noise_front", header, netlist), folder, "noise_front")
    bench.run(deck("noise_int", header, netlist, handed(front)), folder, "noise_int")
    bench.run(deck("noise_probe", header, netlist), folder, "noise_probe")
    with open(os.path.join(folder, "run.log"), "w") as out:
        for name in ("noise_front", "noise_int", "noise_probe"):
            out.write(open(os.path.join(folder, f"{name}.log")).read())
    return front


def main():
    run_decks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    return noise_post.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.RunError, KeyError, OSError) as error:
        print(f"noise: {error!r}", file=sys.stderr)
        sys.exit(1)
