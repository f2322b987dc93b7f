"""Logic bench: the sequencer's self-checking bench and reset test, RTL and gate level.

Builds both views from source in its work folder ($SIGNOFF_DIR, or build/logic): the RTL is
rtl/sequencer.sv; the gate-level netlist is synthesized here from that same file by
flow/synth_sequencer.ys onto the kit's cells, so it can never be older than the RTL. Each view
is compiled with benches/logic_tb.sv by iverilog and run by vvp for every seed below.

Prints, summed over every run (two views, two seeds each):
  failures = N             failed checks
  checks = N               checks made
  unknown_after_reset = N  output bits neither 0 nor 1 after rst_n and one clock
Exits non-zero when a tool fails, prints what the bench does not expect, or leaves a figure
out; a run that never ran is no zero.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEEDS = (1, 2)
ROWS = 400
FIGURES = ("unknown_before_reset", "failures", "checks", "unknown_after_reset")
CELLS = "libs.ref/sg13g2_stdcell"
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
# Icarus on the kit's cell models: the specify blocks' edge paths are left out, the run is
# functional and zero-delay (timing is the flow's)
KNOWN_COMPILE = re.compile(r".*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")


class BenchError(Exception):
    pass


def run(command, log, cwd=ROOT):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp")))
    text = open(log).read()
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; log {log}:\n{text[-2000:]}")
    return text


def synthesize(work):
    """Gate-level netlist of rtl/sequencer.sv by the project's Yosys script, in work/."""
    script = open(os.path.join(ROOT, "flow", "synth_sequencer.ys")).read()
    if "build/sequencer/" not in script:
        raise BenchError("flow/synth_sequencer.ys no longer writes under build/sequencer/")
    local = script.replace("build/sequencer/", work + "/")
    with open(os.path.join(work, "synth.ys"), "w") as out:
        out.write(local)
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", CELLS, "lib", LIBERTY)
    if not os.path.isfile(lib):
        raise BenchError(f"no Liberty file {lib}")
    link = os.path.join(work, LIBERTY)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(lib, link)
    run(["yosys", "-q", "-l", os.path.join(work, "yosys.log"), "-s", os.path.join(work, "synth.ys")],
        os.path.join(work, "yosys.out"))
    netlist = os.path.join(work, "sequencer.v")
    if not os.path.isfile(netlist) or "module sequencer" not in open(netlist).read():
        raise BenchError("synthesis wrote no netlist of module sequencer")
    return netlist


def compile_view(work, view, sources):
    binary = os.path.join(work, f"logic_tb_{view}")
    if os.path.exists(binary):
        os.remove(binary)
    log = os.path.join(work, f"iverilog_{view}.log")
    text = run(["iverilog", "-g2012", "-s", "logic_tb", "-o", binary,
                os.path.join(ROOT, "benches", "logic_tb.sv"), *sources], log)
    unexpected = [line for line in text.splitlines() if line.strip() and not KNOWN_COMPILE.match(line)]
    if unexpected:
        raise BenchError(f"iverilog ({view}) printed what the bench does not expect:\n" + "\n".join(unexpected[:20]))
    if not os.path.isfile(binary):
        raise BenchError(f"iverilog ({view}) wrote nothing")
    return binary


def simulate(work, view, binary, seed):
    log = os.path.join(work, f"vvp_{view}_seed{seed}.log")
    text = run(["vvp", "-n", binary, f"+seed={seed}", f"+rows={ROWS}"], log)
    found = {}
    done = False
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            if match[1] not in FIGURES or match[1] in found:
                raise BenchError(f"{view} seed {seed}: unexpected figure line '{line}'")
            found[match[1]] = int(match[2])
        elif line.startswith("FAIL") or line.startswith("coverage:"):
            print(f"{view} seed {seed}: {line}")
        elif line.strip() == "logic_tb done":
            done = True
        elif re.match(r".*logic_tb\.sv:\d+: \$finish called at \d+", line):
            pass
        elif line.strip():
            raise BenchError(f"{view} seed {seed}: unparsed line '{line}'; log {log}")
    missing = [name for name in FIGURES if name not in found]
    if missing or not done:
        raise BenchError(f"{view} seed {seed}: the bench did not finish (missing {missing}); log {log}")
    if found["unknown_before_reset"] == 0:
        raise BenchError(f"{view} seed {seed}: no output unknown before rst_n, so the reset test tested nothing")
    return found


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(work, exist_ok=True)
    cells = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", CELLS, "verilog")
    for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        if not os.path.isfile(os.path.join(cells, name)):
            raise BenchError(f"no cell model {os.path.join(cells, name)}")
    views = {
        "rtl": [os.path.join(ROOT, "rtl", "sequencer.sv")],
        "gate": [synthesize(work), os.path.join(cells, "sg13g2_stdcell.v"), os.path.join(cells, "sg13g2_udp.v")],
    }
    total = dict.fromkeys(FIGURES, 0)
    for view, sources in views.items():
        binary = compile_view(work, view, sources)
        for seed in SEEDS:
            found = simulate(work, view, binary, seed)
            print(f"{view} seed {seed}: failures {found['failures']}, checks {found['checks']}, "
                  f"unknown after reset {found['unknown_after_reset']} "
                  f"(before rst_n {found['unknown_before_reset']})")
            for name in FIGURES:
                total[name] += found[name]
    print(f"failures = {total['failures']}")
    print(f"checks = {total['checks']}")
    print(f"unknown_after_reset = {total['unknown_after_reset']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
