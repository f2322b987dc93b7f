"""The noise bench's post script on hand-made run folders."""

import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "noise_run")
SCRIPT = os.path.join(HERE, "..", "benches", "noise_post.py")
K = 1.380649e-23
T = 8.3e-6
EULER = 0.5772156649015329


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.split("\n"):
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return done.returncode, values, done.stderr


QJ2 = 4 * K * 298.15 / 100e3 * T / 2
BAND = 1e6 - 1


def test_known_case_gives_known_ratio():
    code, values, _ = run(CASE)
    assert code == 0
    ktc = K * 298.15 * 2e-12 + K * 298.15 / 1e-11 * (2e-12) ** 2
    flicker = 1e-22 * T ** 2 * (math.log(1 / (math.pi * T)) + 1.5 - EULER - math.log(2))
    # the OTA's current through the front end over the window, then its voltage once at the
    # sample; all that is on sum in reset, frozen once; only the buffer's generators on the bus
    ota = 0.05 * QJ2 + 2e-12 ** 2 * (20e-9) ** 2 * BAND
    frozen = 3e-12 ** 2 * ((30e-9) ** 2 + (1e-9) ** 2) * BAND
    buffer = 2e-12 ** 2 * (40e-9) ** 2 * BAND
    assert values["share_mn1_thermal"] == pytest.approx(0.25, rel=0.01)
    assert values["share_mn1_flicker"] == pytest.approx(flicker / QJ2, rel=0.01)
    assert values["share_mp1"] == pytest.approx(0.10, rel=0.01)
    assert values["share_ktc"] == pytest.approx(ktc / QJ2, rel=0.01)
    assert values["share_ota"] == pytest.approx(ota / QJ2, rel=0.01)
    assert values["share_buffer"] == pytest.approx(buffer / QJ2, rel=0.01)
    assert values["share_reset_frozen"] == pytest.approx(frozen / QJ2, rel=0.01)
    # the pixel's switch is printed, and left out of the ratio
    assert values["share_pixel_switch_not_counted"] == pytest.approx(1.0, rel=0.01)
    expected = math.sqrt(0.25 + 0.10 + (flicker + ktc + ota + frozen + buffer) / QJ2)
    assert values["ratio"] == pytest.approx(expected, rel=0.01)
    assert values["q_johnson_fc"] == pytest.approx(0.826, rel=0.01)


def test_johnson_reference_follows_the_simulated_bolometer(tmp_path):
    # a warmer, lower bolometer has more Johnson charge, so the same electronics give a lower ratio
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    log = (tmp_path / "run.log").read_text().replace("r_bolo = 100000", "r_bolo = 27300")
    (tmp_path / "run.log").write_text(log)
    _, warm, _ = run(tmp_path)
    _, nominal, _ = run(CASE)
    assert warm["q_johnson_fc"] == pytest.approx(0.826 * math.sqrt(100 / 27.3), rel=0.01)
    assert warm["ratio"] < nominal["ratio"]


def test_missing_scalar_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    log = (tmp_path / "run.log").read_text().replace("c_sh = 1e-11\n", "")
    assert "c_sh" not in log
    (tmp_path / "run.log").write_text(log)
    code, values, error = run(tmp_path)
    assert code != 0 and "ratio" not in values and "c_sh" in error


@pytest.mark.parametrize("name", ["noise_front.txt", "noise_hold.txt", "noise_rst.txt", "noise_bus.txt"])
def test_missing_spectrum_fails(tmp_path, name):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    code, values, _ = run(tmp_path)
    assert code != 0 and "ratio" not in values


def test_spectrum_without_the_buffer_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    text = (tmp_path / "noise_bus.txt").read_text().replace("xshi.xbuf", "xshi.xother")
    (tmp_path / "noise_bus.txt").write_text(text)
    code, values, error = run(tmp_path)
    assert code != 0 and "ratio" not in values and "xbuf" in error


def test_garbled_spectrum_fails(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    lines = (tmp_path / "noise_front.txt").read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "noise_front.txt").write_text("\n".join(lines))
    code, values, _ = run(tmp_path)
    assert code != 0 and "ratio" not in values


def test_generators_that_miss_the_total_fail(tmp_path):
    # a dropped generator column leaves the total unexplained
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    rows = [line.split() for line in (tmp_path / "noise_front.txt").read_text().split("\n") if line.strip()]
    kept = [row[:6] + row[8:] for row in rows]
    assert len(kept[0]) == len(rows[0]) - 2
    (tmp_path / "noise_front.txt").write_text("\n".join(" ".join(row) for row in kept) + "\n")
    code, values, error = run(tmp_path)
    assert code != 0 and "ratio" not in values and "total" in error
