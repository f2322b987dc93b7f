"""Flow bench: the sequencer through the kit's stock OpenROAD flow, and its figures.

Runs flow/orfs_sequencer.sh (platform ihp-sg13g2, 10 MHz, slow and fast corners, 5 % derate)
into build/flow, then reads the flow's own reports:
  violations                 routing DRC (5_route_drc.rpt, and the router's last count in its
                             log, which must agree) plus nets that break the antenna rule in
                             the final design (6_lethe_checks.rpt)
  setup_slack_slow_ns ...    worst setup and hold slack at the slow and at the fast corner,
  hold_slack_fast_ns         each alone, on the extracted parasitics (6_lethe_checks.rpt)
Exits non-zero when the flow fails, a report is missing, or a figure cannot be read; the
derate must be among the constraints in force at the end (6_final_constraints.sdc).
"""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STAGES = "ihp-sg13g2/sequencer/base"
SLACKS = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")


class BenchError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing report {os.path.relpath(path, ROOT)}")
    return open(path).read()


def routing_drc(reports, logs):
    """Violations left by the detailed router: the report's entries, checked against its log."""
    entries = sum(1 for line in read(os.path.join(reports, "5_route_drc.rpt")).splitlines()
                  if line.startswith("violation type"))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", read(os.path.join(logs, "5_2_route.log")))
    if not counts:
        raise BenchError("the router's log gives no final count of violations")
    if int(counts[-1]) != entries:
        raise BenchError(f"the router's log counts {counts[-1]} violations, its report {entries}")
    return entries


def final_checks(reports):
    text = read(os.path.join(reports, "6_lethe_checks.rpt"))
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match[1] not in (*SLACKS, "antenna_nets") or match[1] in found:
            raise BenchError(f"6_lethe_checks.rpt: unparsed line '{line}'")
        found[match[1]] = float(match[2])
    missing = [name for name in (*SLACKS, "antenna_nets") if name not in found]
    if missing:
        raise BenchError(f"6_lethe_checks.rpt lacks {', '.join(missing)}")
    return found


def derated(reports):
    text = read(os.path.join(reports, "6_final_constraints.sdc"))
    for flag, factor in (("-early", 0.95), ("-late", 1.05)):
        factors = re.findall(rf"^set_timing_derate\s+{flag}\s+([0-9.]+)\s*$", text, re.M)
        if not factors or any(abs(float(f) - factor) > 1e-6 for f in factors):
            raise BenchError(f"the final constraints lack set_timing_derate {flag} {factor}")


def main():
    begun = time.monotonic()
    done = subprocess.run(["bash", os.path.join(ROOT, "flow", "orfs_sequencer.sh"), WORK], cwd=ROOT)
    if done.returncode != 0:
        raise BenchError(f"flow/orfs_sequencer.sh exited with {done.returncode}")
    minutes = (time.monotonic() - begun) / 60
    reports = os.path.join(WORK, "reports", STAGES)
    logs = os.path.join(WORK, "logs", STAGES)
    drc = routing_drc(reports, logs)
    checks = final_checks(reports)
    derated(reports)
    print(f"flow run {minutes:.1f} min; routing DRC {drc}, antenna nets {int(checks['antenna_nets'])}")
    print(f"violations = {drc + int(checks['antenna_nets'])}")
    for name in SLACKS:
        print(f"{name} = {checks[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
