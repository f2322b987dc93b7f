"""Gathering of crossed-corner figures."""

import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow", "crossed_doc.py")
spec = importlib.util.spec_from_file_location("crossed_doc", PATH)
crossed_doc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed_doc)

LIMITS = {"corner": [{"name": "a"}, {"name": "b"}],
          "spec": [{"name": "pm", "figure": "stability.int_pm_deg", "min": 60},
                   {"name": "lin", "figure": "linearity.max_dev_pct", "max": 0.1, "corners": ["b"]}]}


def test_figures_read_from_sim_lines():
    found = crossed_doc.figures(["stability a: int_pm_deg=71.5, buf_pm_deg=63",
                                 "row stability_integrator, met on the schematic: 71.5 deg",
                                 "stability b: int_pm_deg=58.25"])
    assert found == {"stability": {"a": {"int_pm_deg": (71.5, 71.5), "buf_pm_deg": (63.0, 63.0)},
                                   "b": {"int_pm_deg": (58.25, 58.25)}}}


def test_a_cut_line_keeps_its_figures():
    found = crossed_doc.figures(["noise a: op_vbolo=1, ratio=0.71826, share_mp1=0.027 and 10 more"])
    assert found == {"noise": {"a": {"op_vbolo": (1.0, 1.0), "ratio": (0.71826, 0.71826),
                                     "share_mp1": (0.027, 0.027)}}}


def test_a_range_is_judged_by_its_worse_end():
    found = crossed_doc.figures(["stability a: int_pm_deg=61..59.5", "stability b: int_pm_deg=62..64",
                                 "linearity b: max_dev_pct=0.05..0.12"])
    assert found["stability"]["a"]["int_pm_deg"] == (59.5, 61.0)
    assert crossed_doc.misses(found, LIMITS) == [("pm", "a", "59.5..61", "min 60"), ("lin", "b", "0.05..0.12", "max 0.1")]


def test_misses_catch_min_and_max_in_either_order():
    found = {"stability": {"a": {"int_pm_deg": (61.0, 61.0)}, "b": {"int_pm_deg": (59.0, 59.0)}},
             "linearity": {"b": {"max_dev_pct": (0.2, 0.2)}}}
    assert crossed_doc.misses(found, LIMITS) == [("pm", "b", "59", "min 60"), ("lin", "b", "0.2", "max 0.1")]
    found["stability"] = {"a": {"int_pm_deg": (59.0, 59.0)}, "b": {"int_pm_deg": (61.0, 61.0)}}
    assert crossed_doc.misses(found, LIMITS)[0] == ("pm", "a", "59", "min 60")


def test_a_corner_without_figures_is_a_miss():
    found = {"stability": {"a": {"int_pm_deg": (61.0, 61.0)}}}
    assert crossed_doc.misses(found, LIMITS)[0][:2] == ("pm", "b")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossed_doc.figures(["stability a: int_pm_deg=7x1"])
    with pytest.raises(ValueError):
        crossed_doc.figures(["stability a: int_pm_deg=1..2..3"])
