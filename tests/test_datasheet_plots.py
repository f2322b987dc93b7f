import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import datasheet_plots as plots  # noqa: E402


def write_settle(path, tau, step=1.0, start=1.5e-6, vddd=1.2):
    # enable edge at start, then a first-order step of time constant tau from start + 5 ns
    time = np.arange(0, 1.8e-6, 0.1e-9)
    enable = np.where(time >= start, vddd, 0.0)
    moving = np.clip(time - start - 5e-9, 0, None)
    bus = np.where(time < start + 5e-9, 1.65 - step, 1.65 - step * np.exp(-moving / tau))
    np.savetxt(path, np.column_stack([time, bus, time, enable]))


def test_settling_time_known_answer(tmp_path):
    # 1 V step to 0.5 mV: ln(2000) time constants after the 5 ns delay
    path = tmp_path / "settle_rise.txt"
    write_settle(path, tau=8e-9)
    _, _, _, settled = plots.settle_case(str(path))
    assert settled == pytest.approx(5 + 8 * np.log(2000), abs=0.3)


def test_settling_time_both_signs_and_sizes(tmp_path):
    # a falling step of the same size settles in the same time; twice the tau takes about twice as long
    rise, fall, slow = tmp_path / "r.txt", tmp_path / "f.txt", tmp_path / "s.txt"
    write_settle(rise, tau=8e-9, step=1.0)
    write_settle(fall, tau=8e-9, step=-1.0)
    write_settle(slow, tau=16e-9, step=1.0)
    times = [plots.settle_case(str(path))[3] for path in (rise, fall, slow)]
    assert times[0] == pytest.approx(times[1], abs=0.3)
    assert times[2] - 5 == pytest.approx(2 * (times[0] - 5), rel=0.02, abs=0)


def test_settle_without_enable_edge_fails(tmp_path):
    path = tmp_path / "flat.txt"
    time = np.arange(0, 1e-6, 1e-9)
    np.savetxt(path, np.column_stack([time, np.ones_like(time), time, np.zeros_like(time)]))
    with pytest.raises(plots.InputError):
        plots.settle_case(str(path))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(plots.InputError):
        plots.columns(str(tmp_path / "absent.txt"), 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(plots.InputError):
        plots.columns(str(garbled), 4)


def test_noise_table_must_add_up(tmp_path):
    table = tmp_path / "shares.csv"
    table.write_text("# test\nshare,counted,tt,ss_cold,ff_hot\na,1,0.1,0.2,0.3\nb,1,0.1,0.1,0.1\n"
                     "total,0,0.2,0.3,0.5\n")
    with pytest.raises(plots.InputError, match="sum"):
        plots.noise_plot(str(table), str(tmp_path / "out.png"))
