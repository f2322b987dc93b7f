"""Figures of the whole-channel bench: gain ratio, supply power, the sequencer's view."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("channel_bench", os.path.join(HERE, "..", "benches", "channel.py"))
channel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel)


def test_gain_of_one_when_the_bus_falls_by_the_charge_over_c_int():
    # 0.2 pC more on B over 2 pF is 100 mV; the bus falls by it
    got = channel.gain_figures({"bus_a": 1.65, "bus_b": 1.55, "qa": 1.0e-12, "qb": 1.2e-12})
    assert got["gain_ratio"] == pytest.approx(1.0)
    assert got["expected_step_mv"] == pytest.approx(-100.0)
    assert got["bus_step_mv"] == pytest.approx(-100.0)


def test_gain_of_half_and_a_wrong_sign_are_told_apart():
    half = channel.gain_figures({"bus_a": 1.65, "bus_b": 1.60, "qa": 1.0e-12, "qb": 1.2e-12})
    assert half["gain_ratio"] == pytest.approx(0.5)
    swapped = channel.gain_figures({"bus_a": 1.55, "bus_b": 1.65, "qa": 1.0e-12, "qb": 1.2e-12})
    assert swapped["gain_ratio"] == pytest.approx(-1.0)


def test_gain_needs_both_rows_and_a_charge_step():
    with pytest.raises(KeyError):
        channel.gain_figures({"bus_a": 1.65, "qa": 1.0e-12, "qb": 1.2e-12})
    with pytest.raises(ValueError):
        channel.gain_figures({"bus_a": 1.65, "bus_b": 1.6, "qa": 1.0e-12, "qb": 1.0e-12})


def test_supply_power_from_source_currents():
    # sources deliver -i: 100 uA from 3.3 V and 20 uA from 1.2 V
    got = {"ia_off": -100e-6, "id_off": -20e-6, "ia_on": -600e-6, "id_on": -10e-6}
    assert channel.supply_mw(got, "off", 3.3, 1.2) == pytest.approx(0.354)
    assert channel.supply_mw(got, "on", 3.3, 1.2) == pytest.approx(1.992)
    assert channel.supply_mw({"ia_off": 100e-6, "id_off": 20e-6}, "off", 3.3, 1.2) == pytest.approx(-0.354)
    with pytest.raises(KeyError):
        channel.supply_mw({"ia_off": -100e-6}, "off", 3.3, 1.2)


def cosim_root(tmp_path, monkeypatch, compiled="/Work/Clone/build/sequencer/sequencer_cosim"):
    view = tmp_path / "build" / "sequencer"
    view.mkdir(parents=True)
    (view / "sequencer_cosim.spice").write_text(f'.model m d_cosim simulation="ivlng" sim_args=["{compiled}"] delay=2e-10\n')
    monkeypatch.setattr(channel.bench, "ROOT", str(tmp_path))
    run = tmp_path / "run"
    run.mkdir()
    return view, run


def test_sequencer_views(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    _, run = cosim_root(tmp_path, monkeypatch)
    cosim = channel.sequencer_lines("cosim", str(run))
    assert any("sequencer_cosim_run.spice" in line for line in cosim)
    assert not any("cshunt" in line for line in cosim)
    transistor = channel.sequencer_lines("transistor", str(run))
    assert any(line.endswith('sequencer.spice"') for line in transistor)
    assert channel.search_options("transistor") == channel.bench.LOGIC_OPTIONS
    assert channel.search_options("cosim") == ()
    with pytest.raises(ValueError):
        channel.sequencer_lines("rtl", str(run))


def test_cosim_view_reaches_a_path_with_capitals_through_a_lowercase_link(tmp_path, monkeypatch):
    # ngspice lowercases d_cosim's sim_args: the view names a link in the run folder instead
    _, run = cosim_root(tmp_path, monkeypatch)
    line = channel.cosim_view(str(run))[0]
    written = open(line.split('"')[1]).read()
    assert 'sim_args=["sequencer_cosim"]' in written and "Clone" not in written
    assert os.readlink(run / "sequencer_cosim") == "/Work/Clone/build/sequencer/sequencer_cosim"
    # a second run in the same folder replaces the link
    channel.cosim_view(str(run))
    assert os.readlink(run / "sequencer_cosim") == "/Work/Clone/build/sequencer/sequencer_cosim"


def test_logic_source_edges_are_one_ns_through_100_ohm():
    lines = channel.logic_source("lsync", [(1e-6, 1), (1.1e-6, 0)])
    assert lines[1] == "Rlsync lsync_s lsync 100"
    assert "1e-06 0 1.001e-06 {vddd} 1.1e-06 {vddd} 1.101e-06 0" in lines[0]


def test_search_stops_after_its_last_measured_instant():
    measures = [".meas tran row_reset find v(xcore.int) at=2.198e-06",
                ".meas tran row_end find v(xcore.int) at=1.0498e-05",
                ".meas tran q integ i(vs1) from=1e-06 to=3e-06"]
    assert channel.search_stop(measures) == pytest.approx(1.0548e-05)
    assert channel.search_stop(list(reversed(measures))) == pytest.approx(1.0548e-05)
    with pytest.raises(ValueError):
        channel.search_stop([".meas tran vtop max v(vdda)"])


def test_report_power_total_is_the_last_column_of_the_total_row():
    text = open(os.path.join(HERE, "cases", "report_power.txt")).read()
    assert channel.report_power_w(text) == pytest.approx(3.76e-05)
    # the internal power alone would be 3.64e-05: a column slip shows
    assert channel.report_power_w(text) != pytest.approx(3.64e-05)
    with pytest.raises(ValueError):
        channel.report_power_w(text.replace("Total   ", "Sum   "))
    with pytest.raises(ValueError):
        channel.report_power_w("")


def test_vcd_view_adds_the_plusarg_once(tmp_path, monkeypatch):
    view, run = cosim_root(tmp_path, monkeypatch, "/x/seq")
    line = channel.cosim_view(str(run), vcd=True)[0]
    written = open(line.split('"')[1]).read()
    assert written.count("+vcd") == 1 and 'sim_args=["sequencer_cosim" "+vcd"]' in written
    (view / "sequencer_cosim.spice").write_text("* no model\n")
    with pytest.raises(ValueError):
        channel.cosim_view(str(run), vcd=True)

def clock_at(time, vddd=1.2):
    """The bench clock's B-source expression, evaluated as ngspice would."""
    import math
    expression = channel.CLOCK[0].split("v = ", 1)[1].replace("{vddd}", repr(vddd))
    return eval(expression, {"tanh": math.tanh, "sin": math.sin, "max": max, "time": time})


def test_the_clock_starts_low_rises_at_50_ns_and_falls_at_100_ns():
    assert clock_at(0.0) == pytest.approx(0.0, abs=1e-6)
    assert clock_at(25e-9) == pytest.approx(0.0, abs=1e-6)
    assert clock_at(48e-9) < 0.01
    assert clock_at(50e-9) == pytest.approx(0.6, abs=1e-6)
    assert clock_at(52e-9) > 1.19
    assert clock_at(98e-9) > 1.19
    assert clock_at(102e-9) < 0.01
    assert clock_at(1e-6 + 50e-9) == pytest.approx(0.6, abs=1e-6)


def test_the_clock_edges_last_about_a_nanosecond():
    rise = [t * 1e-12 for t in range(48000, 52000)]
    levels = [clock_at(t) for t in rise]
    t10 = next(t for t, v in zip(rise, levels) if v > 0.12)
    t90 = next(t for t, v in zip(rise, levels) if v > 1.08)
    assert 0.8e-9 < t90 - t10 < 1.5e-9
