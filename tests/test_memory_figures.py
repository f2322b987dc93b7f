"""Figures of the memory bench: errors against the reference run, in units of the held sample,
and the method's floor from the null run."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("memory_bench", os.path.join(HERE, "..", "benches", "memory.py"))
memory = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(memory)


def run(held, bus2, bus3, reset=1.65):
    return {"r1_reset": reset, "r1_end": reset + held, "r2_bus": bus2, "r3_bus": bus3}


REF = {"r1_reset": 1.65, "r1_end": 1.64, "r2_bus": 1.600, "r3_bus": 1.610}


def runs(low=run(-1.0, 1.600, 1.610), high=run(1.0, 1.600, 1.610), null=run(-0.01, 1.600, 1.610),
         xtalk=run(0.3, 1.600, 1.610)):
    return {"ref": REF, "low": low, "high": high, "null": null, "xtalk": xtalk}


def test_error_in_percent_of_the_held_distance():
    # low rail: held 1.0 V below mid-scale; next row 1 mV off, the one after 0.2 mV off; no floor
    got = memory.figures(runs(low=run(-1.0, 1.601, 1.6102), high=run(0.5, 1.600, 1.610),
                              xtalk=run(-0.3, 1.6003, 1.610)))
    assert got["first_pct_low"] == pytest.approx(0.1, rel=1e-6, abs=0)
    assert got["second_pct_low"] == pytest.approx(0.02, rel=1e-6, abs=0)
    assert got["first_error_low_mv"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert got["held_low_v"] == pytest.approx(-1.0, rel=1e-9, abs=0)
    assert got["crosstalk_pct"] == pytest.approx(0.1, rel=1e-6, abs=0)
    assert got["first_pct"] == pytest.approx(0.1, rel=1e-6, abs=0)


def test_the_floor_adds_to_the_error_whatever_their_signs():
    # the null run reads 0.3 mV high in the next row and 0.1 mV low in the one after
    for low in (run(-1.0, 1.601, 1.6102), run(-1.0, 1.599, 1.6098)):
        got = memory.figures(runs(low=low, null=run(-0.01, 1.6003, 1.6099)))
        assert got["floor_first_mv"] == pytest.approx(0.3, rel=1e-6, abs=0)
        assert got["floor_second_mv"] == pytest.approx(0.1, rel=1e-6, abs=0)
        assert got["first_error_pct"] == pytest.approx(0.1, rel=1e-6, abs=0)
        assert got["first_pct"] == pytest.approx(0.13, rel=1e-6, abs=0)
        assert got["second_pct"] == pytest.approx(0.03, rel=1e-6, abs=0)
        # the floor in units of the smaller held sample: 0.3 mV of 1.0 V
        assert got["floor_first_pct"] == pytest.approx(0.03, rel=1e-6, abs=0)


def test_the_sign_of_the_error_is_kept_and_its_size_judged():
    got = memory.figures(runs(low=run(-1.0, 1.599, 1.610), xtalk=run(0.3, 1.600, 1.610)))
    assert got["first_error_low_mv"] == pytest.approx(-1.0, rel=1e-6, abs=0)
    assert got["first_pct_low"] == pytest.approx(0.1, rel=1e-6, abs=0)


@pytest.mark.parametrize("low_error, high_error", [(0.002, 0.001), (0.001, 0.002)])
def test_the_worse_rail_is_taken_in_either_order(low_error, high_error):
    got = memory.figures(runs(low=run(-1.0, 1.600 + low_error, 1.610 + high_error),
                              high=run(1.0, 1.600 + high_error, 1.610 + low_error)))
    assert got["first_pct"] == pytest.approx(0.2, rel=1e-6, abs=0)
    assert got["second_pct"] == pytest.approx(0.2, rel=1e-6, abs=0)


def test_a_missing_run_or_measure_fails():
    every = runs()
    for name in every:
        short = dict(every)
        del short[name]
        with pytest.raises(KeyError):
            memory.figures(short)
    broken = dict(run(-1.0, 1.6, 1.61))
    del broken["r3_bus"]
    with pytest.raises(KeyError):
        memory.figures(runs(low=broken))


def test_a_first_row_at_mid_scale_fails():
    with pytest.raises(ValueError):
        memory.figures(runs(low=run(0.0, 1.6, 1.61)))


def test_the_null_circuit_is_joined_to_nothing_and_active_in_the_first_row_only():
    rows = memory.run_rows()
    lines = memory.null_lines(rows)
    nodes = {token for line in lines if line[0] in "VSC" for token in line.split()[1:3]}
    assert nodes <= {"nulls", "nullc", "nullg", "0"}
    starts = memory.timing.starts(rows, memory.bench.SHORT_BLANK)
    gate = next(line for line in lines if line.startswith("Vnullgate"))
    times = [float(value) for value in gate.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert min(value for value in times if value > 0) == pytest.approx(starts[1] * 1e-7, rel=1e-9, abs=0)
    assert max(times) < starts[2] * 1e-7


def test_crosstalk_warming_follows_the_thermistor_law():
    # at 25 C: R = 100 kohm, I = 10 uA, alpha = 0.1992 / (8.617e-5 * 298.15^2) = 0.02600 /K;
    # 0.3 V on 2 pF is 0.6 pC = 10 uA * 0.026 * dT * 8.3 us, so dT = 0.2780 K
    assert memory.xtalk_kelvin(25.0) == pytest.approx(0.2780, rel=1e-3, abs=0)
    assert memory.xtalk_kelvin(85.0) < memory.xtalk_kelvin(25.0) < memory.xtalk_kelvin(-20.0)
