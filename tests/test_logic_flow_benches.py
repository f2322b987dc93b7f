"""The logic and flow benches' readers: what they accept, and what makes them fail."""

import importlib.util
import os

import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow")
logic = load("logic")

CHECKS = """setup_slack_slow_ns 77.4671
hold_slack_slow_ns 0.3967
setup_slack_fast_ns 78.9522
hold_slack_fast_ns 0.1009
antenna_nets 0
"""
DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def reports(folder, checks=CHECKS, drc_entries=0, log_count=0, sdc=SDC):
    (folder / "6_lethe_checks.rpt").write_text(checks)
    (folder / "5_route_drc.rpt").write_text(DRC_ENTRY * drc_entries)
    (folder / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 41.\n"
        f"[INFO DRT-0199]   Number of violations = {log_count}.\n")
    (folder / "6_final_constraints.sdc").write_text(sdc)
    return folder


def test_flow_reads_its_figures(tmp_path):
    folder = reports(tmp_path)
    assert flow.routing_drc(folder, folder) == 0
    assert flow.final_checks(folder)["hold_slack_fast_ns"] == pytest.approx(0.1009)
    flow.derated(folder)


def test_flow_counts_drc_entries(tmp_path):
    folder = reports(tmp_path, drc_entries=2, log_count=2)
    assert flow.routing_drc(folder, folder) == 2


@pytest.mark.parametrize("broken", ["missing", "disagree", "unparsed", "short", "no_derate", "wrong_derate"])
def test_flow_fails_on_a_bad_report(tmp_path, broken):
    folder = reports(tmp_path, drc_entries=1 if broken == "disagree" else 0,
                     checks={"unparsed": CHECKS + "worst slack 3\n",
                             "short": CHECKS.replace("hold_slack_slow_ns 0.3967\n", "")}.get(broken, CHECKS),
                     sdc={"no_derate": "create_clock -period 100 clk\n",
                          "wrong_derate": SDC.replace("1.0500", "1.0000")}.get(broken, SDC))
    if broken == "missing":
        os.remove(folder / "6_lethe_checks.rpt")
    with pytest.raises(flow.BenchError):
        flow.routing_drc(folder, folder)
        flow.final_checks(folder)
        flow.derated(folder)


GOOD_RUN = """coverage: a 72 blanking and 334 pixel rows
unknown_before_reset = 60
failures = 0
checks = 381038
unknown_after_reset = 0
logic_tb done
benches/logic_tb.sv:370: $finish called at 4374101000 (1ps)
"""


def simulate(monkeypatch, tmp_path, text):
    monkeypatch.setattr(logic, "run", lambda command, log, cwd=None: text)
    return logic.simulate(str(tmp_path), "rtl", "tb", 1)


def test_logic_reads_a_run(monkeypatch, tmp_path):
    found = simulate(monkeypatch, tmp_path, GOOD_RUN)
    assert found == {"unknown_before_reset": 60, "failures": 0, "checks": 381038, "unknown_after_reset": 0}


@pytest.mark.parametrize("text", [
    GOOD_RUN.replace("logic_tb done\n", ""),                       # never finished
    GOOD_RUN.replace("checks = 381038\n", ""),                     # a figure left out
    GOOD_RUN + "checks = 5\n",                                     # a figure twice
    GOOD_RUN + "WARNING: something else\n",                        # an unparsed line
    GOOD_RUN.replace("unknown_before_reset = 60", "unknown_before_reset = 0"),  # reset test vacuous
    "",
])
def test_logic_fails_on_a_bad_run(monkeypatch, tmp_path, text):
    with pytest.raises(logic.BenchError):
        simulate(monkeypatch, tmp_path, text)
