"""The noise bench's three decks and what the front deck hands to the integrator deck."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import noise  # noqa: E402
from lethe import bench  # noqa: E402


def test_the_integrator_deck_takes_the_front_decks_pins_and_capacitances():
    front = {"pin_p": 1.25, "pin_n": 0.91, "c_int": 2.2e-12, "c_sum": 2.4e-12, "gm_offset": 5e-6}
    assert noise.handed(front) == {"pin_p": 1.25, "pin_n": 0.91, "c_int_front": 2.2e-12, "c_sum_front": 2.4e-12}


@pytest.mark.parametrize("lost", ["pin_p", "pin_n", "c_int", "c_sum"])
def test_a_figure_missing_from_the_front_deck_fails(lost):
    front = {"pin_p": 1.25, "pin_n": 0.91, "c_int": 2.2e-12, "c_sum": 2.4e-12}
    del front[lost]
    with pytest.raises(bench.RunError, match=lost):
        noise.handed(front)


@pytest.mark.parametrize("name", ["noise_front", "noise_int", "noise_probe"])
def test_each_deck_keeps_its_title_first_and_gets_the_runs_models(name):
    text = noise.deck(name, "/run/header.spice", "/run/cells.spice", {"pin_p": 1.5})
    lines = text.split("\n")
    assert lines[0].startswith("* noise bench")
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert ".param pin_p = 1.5" in lines
    assert text.rstrip().endswith(".end")


def test_the_integrator_deck_uses_every_handed_parameter():
    text = open(os.path.join(HERE, "..", "benches", "noise_int.sp")).read()
    for key in noise.HANDED:
        assert "{" + key + "}" in text
