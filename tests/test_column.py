"""The array's column that every fixture carries (lethe/bench.py)."""

import os
import re

import pytest

from lethe import bench

HERE = os.path.dirname(os.path.abspath(__file__))


def instance(lines, name):
    found = [line for line in lines if line.split()[0].lower() == name.lower()]
    assert len(found) == 1, f"{name} in {lines}"
    return found[0].split()


def parameter(tokens, key):
    found = [token.split("=", 1)[1] for token in tokens if token.lower().startswith(key + "=")]
    assert len(found) == 1, f"{key} in {tokens}"
    return found[0]


def test_frame_mean_rise_is_the_mean_power_over_the_leg_conductance():
    # 1 V on 100 kohm at 25 C for 9.3 us of a 16.7 ms frame over 37 nW/K: 0.1505 K
    assert bench.frame_mean_rise(100e3, 25.0) == pytest.approx(0.1505, rel=2e-3)
    # colder, the bolometer is higher: -20 C gives R = 397 kohm, the rise a quarter
    assert bench.frame_mean_rise(100e3, -20.0) == pytest.approx(0.1505 / 3.97, rel=5e-3)
    assert bench.frame_mean_rise(100e3, 85.0) > bench.frame_mean_rise(100e3, 25.0)


def test_the_unselected_pixels_are_one_branch_of_127_in_parallel():
    lines = bench.unselected_pixels(25.0, 127)
    bolometer = instance(lines, "XBunsel")
    switch = instance(lines, "XRunsel")
    sense = instance(lines, "Vunsel")
    # bolometers in parallel: r25 / 127, shunted, at their frame-mean rise, from vdda
    assert bolometer[1] == "vdda" and bolometer[3] == "bolometer"
    assert float(parameter(bolometer, "r25")) == pytest.approx(100e3 / 127, rel=1e-5)
    assert parameter(bolometer, "shunt") == "1"
    assert float(parameter(bolometer, "t0")) == pytest.approx(0.1505, rel=2e-3)
    assert float(parameter(bolometer, "dt")) == 0
    # the select switches: 127 of the array's size, gate on vdda (off), source on the bolometers
    assert switch[1:6] == ["xunsel", "vdda", bolometer[2], "vdda", "sg13_hv_pmos"]
    assert parameter(switch, "m") == "127"
    assert parameter(switch, "w") == "24u" and parameter(switch, "l") == "0.4u" and parameter(switch, "ng") == "2"
    assert not [token for token in switch if token.startswith("trise=")]
    # the sense source passes the current from the pixels into the column
    assert sense[1:] == ["xunsel", "column", "0"]


def test_a_warmer_substrate_warms_switches_and_bolometers_alike():
    lines = bench.unselected_pixels(85.0, 126, warmer=5.0)
    bolometer, switch = instance(lines, "XBunsel"), instance(lines, "XRunsel")
    assert float(parameter(bolometer, "dt")) == 5.0
    assert parameter(switch, "trise") == "5"
    assert parameter(switch, "m") == "126"
    assert float(parameter(bolometer, "t0")) == pytest.approx(bench.frame_mean_rise(100e3, 90.0), rel=1e-5)


def test_the_column_lumps_the_pixels_that_the_fixture_does_not_draw():
    for drawn in (0, 1, 3):
        lines = bench.column(25.0, drawn)
        assert parameter(instance(lines, "XRunsel"), "m") == str(bench.ROWS - drawn)
        assert instance(lines, "Ccolumn")[1:] == ["column", "0", "0.5p"]
    # a full column draws every pixel and lumps none
    assert not [line for line in bench.column(25.0, bench.ROWS) if "unsel" in line]
    with pytest.raises(ValueError):
        bench.column(25.0, bench.ROWS + 1)
    with pytest.raises(ValueError):
        bench.unselected_pixels(25.0, 2.5)


def test_a_drawn_pixel_has_the_same_select_switch():
    lines = bench.pixel_lines("A", "0 0", 100e3, 0.0, 0.07)
    switch = instance(lines, "XRA")
    assert switch[1:6] == ["column", "selbA", "pA", "vdda", "sg13_hv_pmos"]
    assert switch[6:] == ["w=24u", "l=0.4u", "ng=2"]


def test_the_fixture_carries_the_column_at_the_runs_temperature():
    rows = [("blank", 0), ("pixel", 0)]
    text = bench.fixture({1: bench.pixel(100e3, 85.0)}, rows, celsius=85.0)
    lines = text.split("\n")
    assert parameter(instance(lines, "XRunsel"), "m") == "127"
    assert float(parameter(instance(lines, "XBunsel"), "t0")) == pytest.approx(bench.frame_mean_rise(100e3, 85.0),
                                                                               rel=1e-5)
    with pytest.raises(TypeError):
        bench.fixture({}, rows)


def test_the_runs_temperature_is_read_from_its_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ff\n.temp -20\n.param vdd=3.0\n")
    assert bench.header_celsius(str(header)) == -20.0
    header.write_text(".lib models.lib mos_ff\n.param vdd=3.0\n")
    with pytest.raises(bench.RunError):
        bench.header_celsius(str(header))
    header.write_text(".temp 25\n.temp 85\n")
    with pytest.raises(bench.RunError):
        bench.header_celsius(str(header))
    with pytest.raises(bench.RunError):
        bench.header_celsius(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("deck", ["noise_front", "noise_int", "model_front"])
def test_each_deck_with_a_pixel_carries_the_same_lumped_column(deck):
    text = open(os.path.join(HERE, "..", "benches", f"{deck}.sp")).read()
    switches = re.findall(r"(?mi)^(XRU\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_pmos\s+(.*)$", text)
    assert len(switches) == 1
    name, drain, gate, source, body, rest = switches[0]
    assert gate == "vdda" and body == "vdda"
    assert "m=127" in rest.split() and "w=24u" in rest.split() and "l=0.4u" in rest.split()
    bolometers = re.findall(rf"(?mi)^XBU\w*\s+vdda\s+{re.escape(source)}\s+bolometer\s+(.*)$", text)
    assert len(bolometers) == 1
    assert float(parameter(bolometers[0].split(), "r25")) == pytest.approx(100e3 / 127, rel=1e-4)


def test_the_trim_bench_measures_the_column_current_over_the_rows_window():
    import sys
    sys.path.insert(0, os.path.join(HERE, "..", "benches"))
    import trim as trim_bench
    from lethe import timing
    rows = [("blank", 0), ("pixel", 0), ("pixel", 0)]
    lines = trim_bench.column_measures("m10_2", rows, 2)
    assert len(lines) == 1
    found = re.fullmatch(r"\.meas tran m10_2_column avg i\(vunsel\) from=(\S+) to=(\S+)", lines[0])
    assert found
    start = timing.starts(rows, bench.SHORT_BLANK)[2] * timing.PERIOD
    assert float(found.group(1)) == pytest.approx(start + 10 * timing.PERIOD, abs=1e-12)
    assert float(found.group(2)) - float(found.group(1)) == pytest.approx(8.3e-6, abs=1e-12)
