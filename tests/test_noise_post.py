"""The noise bench's post script on hand-made run folders (tests/cases/make_noise_run.py)."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))
import make_noise_run as case  # noqa: E402

CASE = os.path.join(HERE, "cases", "noise_run")
SCRIPT = os.path.join(HERE, "..", "benches", "noise_post.py")
EULER = 0.5772156649015329
T = case.T
QJ2 = case.QJ2
BAND = case.F[-1] - case.F[0]


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.split("\n"):
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return done.returncode, values, done.stderr


def copied(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def add_generator(path, device, total, flicker=None):
    """Append one device's column (and its flicker part) to a spectrum file and add it to the total."""
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    spectrum = rows[0].index("onoise_spectrum")
    rows[0].append("onoise_" + device)
    if flicker is not None:
        rows[0].append("onoise_" + device + "_flicker")
    for number, (row, value) in enumerate(zip(rows[1:], total)):
        row[spectrum] = f"{math.sqrt(float(row[spectrum]) ** 2 + value ** 2):.9e}"
        row.append(f"{value:.9e}")
        if flicker is not None:
            row.append(f"{flicker[number]:.9e}")
    path.write_text("\n".join(" " + " ".join(row) for row in rows) + "\n")


def window_numeric(density_sq, f_stop=50e6, step=1e3):
    """Independent check: |sin(pi f T)/(pi f)|^2 on a fine linear grid, 1/(2 pi^2 f) above."""
    f = np.arange(step, f_stop, step)
    weight = (np.sin(np.pi * f * T) / (np.pi * f)) ** 2
    tail = density_sq(np.array([f_stop]))[0] / (2 * np.pi ** 2 * f_stop)
    return float(np.trapezoid(density_sq(f) * weight, f) + tail)


def flicker_window(k):
    return k * T ** 2 * (math.log(1 / (math.pi * T)) + 1.5 - EULER - math.log(2))


def test_known_case_gives_known_shares():
    code, values, error = run(CASE)
    assert code == 0, error
    above = window_numeric(case.mn1_above) / 2
    edge = 1 / T
    held = case.E_OTA ** 2 * (1 + (case.F_RISE / edge) ** 2)
    ota_sample = case.C_INT ** 2 * (held * (edge - 1) + case.E_OTA ** 2 * (case.F[-1] - edge)
                                    + case.E_OTA ** 2 * case.F_RISE ** 2 * (1 / edge - 1 / case.F[-1]))
    ota_flicker = (case.C_INT ** 2 * case.K_OTA_FOLLOWER * math.log(case.F[-1])
                   + flicker_window(case.K_OTA_FRONT) + case.W_OTA_FRONT ** 2 * T / 2)
    frozen = 1e-24 * (case.E_RESET_SWITCH ** 2 + case.E_RESET_MN1 ** 2) * BAND
    ktc = case.K * case.KELVIN / 1e-11 * case.C_INT ** 2
    # the buffer and the select switch through which it reads; the other S/H devices are left out
    buffer = case.C_INT ** 2 * (case.E_BUFFER ** 2 + case.E_SELECT ** 2) * BAND
    expected = {
        "mn1_degenerated": 0.25, "mn1_above_corner": above / QJ2, "mn1_flicker": flicker_window(case.K_MN1) / QJ2,
        "mp1": 0.10, "column_switch": 0.01, "ota_sample": ota_sample / QJ2, "ota_flicker": ota_flicker / QJ2,
        "reset_frozen": frozen / QJ2, "ktc_sample": ktc / QJ2, "buffer": buffer / QJ2,
    }
    for name, value in expected.items():
        assert values["share_" + name] == pytest.approx(value, rel=0.02, abs=0), name
    assert values["share_pixel_switch_not_counted"] == pytest.approx(1.0, rel=0.01, abs=0)
    assert values["ratio"] == pytest.approx(math.sqrt(sum(expected.values())), rel=0.01)
    assert values["q_johnson_fc"] == pytest.approx(0.826, rel=0.01, abs=0)
    for probe in ("pmos", "nmos", "rppd", "rhigh"):
        assert values[f"probe_{probe}_ktc"] == pytest.approx(1.0, rel=0.01, abs=0)


def test_a_source_at_one_instant_then_at_two(tmp_path):
    # white noise of one OTA device: once on hold at the sample, then also frozen at the reset
    # with the same charge, which must count exactly twice
    one = copied(tmp_path / "one")
    e = 3e-9
    add_generator(one / "noise_int.txt", "n.xinti.xst.xm2.nsg13_hv_pmos", np.full_like(case.F, e))
    two = copied(tmp_path / "two")
    shutil.copy(one / "noise_int.txt", two / "noise_int.txt")
    add_generator(two / "noise_rst.txt", "n.xinti.xst.xm2.nsg13_hv_pmos",
                  np.full_like(case.F, e * case.C_INT / 1e-12))
    _, base, _ = run(CASE)
    _, once, _ = run(one)
    _, twice, _ = run(two)
    variance = case.C_INT ** 2 * e ** 2 * BAND / QJ2

    def total(values):
        return values["ratio"] ** 2

    assert total(once) - total(base) == pytest.approx(variance, rel=0.02, abs=0)
    assert total(twice) - total(base) == pytest.approx(2 * variance, rel=0.02, abs=0)


def test_flicker_at_the_reset_instant_is_left_to_the_window(tmp_path):
    folder = copied(tmp_path)
    flicker = np.sqrt(1e-10 / case.F)
    add_generator(folder / "noise_rst.txt", "n.xinti.xst.xm2.nsg13_hv_pmos", flicker, flicker)
    _, values, _ = run(folder)
    _, base, _ = run(CASE)
    assert values["share_reset_frozen"] == pytest.approx(base["share_reset_frozen"], rel=1e-3, abs=0)


def test_front_end_on_copy_f_is_not_counted_again(tmp_path):
    # copy F's current holds MN1 too; the window is taken on copy I only
    folder = copied(tmp_path)
    add_generator(folder / "noise_front.txt", "n.xf.xin.x1.nsg13_hv_pmos", np.full_like(case.F, 1e-12))
    _, values, _ = run(folder)
    _, base, _ = run(CASE)
    assert values["ratio"] == pytest.approx(base["ratio"], rel=1e-3, abs=0)


def test_johnson_reference_follows_the_simulated_bolometer(tmp_path):
    # a warmer, lower bolometer has more Johnson charge, so the same electronics give a lower ratio
    folder = copied(tmp_path)
    log = (folder / "run.log").read_text().replace("r_bolo = 100000", "r_bolo = 27300")
    (folder / "run.log").write_text(log)
    _, warm, _ = run(folder)
    _, nominal, _ = run(CASE)
    assert warm["q_johnson_fc"] == pytest.approx(0.826 * math.sqrt(100 / 27.3), rel=0.01, abs=0)
    assert warm["ratio"] < nominal["ratio"]


def test_a_probe_off_kt_over_c_fails(tmp_path):
    # a switch whose noise the model gets wrong shows as a probe at half its kT/C
    folder = copied(tmp_path)
    path = folder / "noise_probe.txt"
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    column = rows[0].index("onoise_n.xprn.nsg13_hv_nmos")
    for row in rows[1:]:
        row[column] = f"{float(row[column]) / math.sqrt(2):.9e}"
    spectrum = rows[0].index("onoise_spectrum")
    for row in rows[1:]:
        row[spectrum] = f"{math.sqrt(sum(float(v) ** 2 for v in row[3:])):.9e}"
    path.write_text("\n".join(" " + " ".join(row) for row in rows) + "\n")
    code, values, error = run(folder)
    assert code != 0 and "ratio" not in values and "nmos" in error


def test_negative_density_fails(tmp_path):
    folder = copied(tmp_path)
    path = folder / "noise_rst.txt"
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    column = rows[0].index("onoise_n.xinti.xst.xrn1.nsg13_hv_nmos")
    rows[5][column] = "-" + rows[5][column]
    path.write_text("\n".join(" " + " ".join(row) for row in rows) + "\n")
    code, values, error = run(folder)
    assert code != 0 and "ratio" not in values and "negative" in error


def test_missing_scalar_fails(tmp_path):
    folder = copied(tmp_path)
    log = (folder / "run.log").read_text().replace("c_int_loop = 2e-12\n", "")
    assert "c_int_loop" not in log
    (folder / "run.log").write_text(log)
    code, values, error = run(folder)
    assert code != 0 and "ratio" not in values and "c_int_loop" in error


@pytest.mark.parametrize("name", ["noise_front.txt", "noise_hold.txt", "noise_int.txt", "noise_rst.txt",
                                  "noise_bus.txt", "noise_probe.txt"])
def test_missing_spectrum_fails(tmp_path, name):
    folder = copied(tmp_path)
    (folder / name).unlink()
    code, values, _ = run(folder)
    assert code != 0 and "ratio" not in values


def test_spectrum_without_the_buffer_fails(tmp_path):
    folder = copied(tmp_path)
    text = (folder / "noise_bus.txt").read_text().replace("xshi.xbuf", "xshi.xother").replace("xshi.xrpa", "xshi.xrest")
    (folder / "noise_bus.txt").write_text(text)
    code, values, error = run(folder)
    assert code != 0 and "ratio" not in values and "xbuf" in error


def test_garbled_spectrum_fails(tmp_path):
    folder = copied(tmp_path)
    lines = (folder / "noise_int.txt").read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    (folder / "noise_int.txt").write_text("\n".join(lines))
    code, values, _ = run(folder)
    assert code != 0 and "ratio" not in values


def test_generators_that_miss_the_total_fail(tmp_path):
    # a dropped generator column leaves the total unexplained
    folder = copied(tmp_path)
    rows = [line.split() for line in (folder / "noise_int.txt").read_text().split("\n") if line.strip()]
    column = rows[0].index("onoise_n.xfi.xin.x1.nsg13_hv_pmos")
    kept = [row[:column] + row[column + 1:] for row in rows]
    (folder / "noise_int.txt").write_text("\n".join(" ".join(row) for row in kept) + "\n")
    code, values, error = run(folder)
    assert code != 0 and "ratio" not in values and "total" in error


def test_induced_gate_part_of_the_frozen_charge_is_printed_and_counted_once(tmp_path):
    folder = copied(tmp_path)
    e = 5e-9
    add_generator(folder / "noise_rst.txt", "n.xfi.xin.x1.nsg13_hv_pmos", np.full_like(case.F, e))
    rows = [line.split() for line in (folder / "noise_rst.txt").read_text().split("\n") if line.strip()]
    rows[0].append("onoise_n.xfi.xin.x1.nsg13_hv_pmos_igig")
    for row in rows[1:]:
        row.append(f"{e:.9e}")
    (folder / "noise_rst.txt").write_text("\n".join(" " + " ".join(row) for row in rows) + "\n")
    _, values, error = run(folder)
    _, base, _ = run(CASE)
    part = 1e-24 * e ** 2 * BAND / QJ2
    assert values["share_reset_frozen_induced_gate_part"] == pytest.approx(part, rel=0.02, abs=0), error
    assert values["share_reset_frozen"] - base["share_reset_frozen"] == pytest.approx(part, rel=0.02, abs=0)


def test_input_stage_roles_follow_the_netlist_in_both_orders(tmp_path):
    # MP1 (share 0.10) and the column switch (0.01) swap their gates in the netlist: their shares swap
    folder = copied(tmp_path)
    text = (folder / "cells.spice").read_text()
    text = text.replace("X1 sum gate_p det", "X1 sum row_enb det").replace("X3 column row_enb det", "X3 column gate_p det")
    (folder / "cells.spice").write_text(text)
    code, values, error = run(folder)
    assert code == 0, error
    assert values["share_mp1"] == pytest.approx(0.01, rel=0.02, abs=0)
    assert values["share_column_switch"] == pytest.approx(0.10, rel=0.02, abs=0)
    code, values, error = run(CASE)
    assert values["share_mp1"] == pytest.approx(0.10, rel=0.02, abs=0)
    assert values["share_column_switch"] == pytest.approx(0.01, rel=0.02, abs=0)


def test_a_dummy_of_the_input_stage_is_front_other(tmp_path):
    folder = copied(tmp_path)
    add_generator(folder / "noise_int.txt", "n.xfi.xin.x0.nsg13_hv_nmos", case.on_hold(np.full_like(case.F, 0.6 * QJ2 / T)))
    code, values, error = run(folder)
    assert code == 0, error
    assert values["share_front_other"] == pytest.approx(0.3, rel=0.02, abs=0)
    assert values["share_mn1_degenerated"] == pytest.approx(0.25, rel=0.02, abs=0)


def test_the_park_switch_has_its_own_share(tmp_path):
    # MN1's park switch (gate on row_enb, an NMOS) is counted apart from the column switch (a PMOS
    # on the same gate net) and from front_other
    folder = copied(tmp_path)
    add_generator(folder / "noise_int.txt", "n.xfi.xin.x5.nsg13_hv_nmos", case.on_hold(np.full_like(case.F, 0.1 * QJ2 / T)))
    code, values, error = run(folder)
    assert code == 0, error
    assert values["share_park_switch"] == pytest.approx(0.05, rel=0.02, abs=0)
    assert values["share_column_switch"] == pytest.approx(0.01, rel=0.02, abs=0)
    _, base, _ = run(CASE)
    assert base["share_park_switch"] == 0
    assert values["share_front_other"] == pytest.approx(base["share_front_other"], abs=1e-6)


@pytest.mark.parametrize("change", ["no netlist", "no input_stage", "unknown gate", "no mn1"])
def test_a_netlist_that_does_not_give_the_roles_fails(tmp_path, change):
    folder = copied(tmp_path)
    path = folder / "cells.spice"
    if change == "no netlist":
        path.unlink()
    elif change == "no input_stage":
        path.write_text(path.read_text().replace("input_stage", "other_stage"))
    elif change == "unknown gate":
        path.write_text(path.read_text().replace("X1 sum gate_p det", "X1 sum sum det"))
    else:
        path.write_text(path.read_text().replace("X2 drain gate_n src vss sg13_hv_nmos w=80u l=8u\n", ""))
    code, values, error = run(folder)
    assert code != 0 and "ratio" not in values and ("input_stage" in error or "netlist" in error)


def test_the_columns_unselected_pixels_are_counted_in_their_own_share(tmp_path):
    # a flat current of the lumped unselected switches on C_int (share 0.03): in its own share and
    # the ratio, not in the integrator's at the sample nor apart with the read pixel's switch
    folder = copied(tmp_path)
    add_generator(folder / "noise_int.txt", "n.xrui.nsg13_hv_pmos",
                  case.on_hold(np.full_like(case.F, 0.06 * QJ2 / T)))
    code, values, error = run(folder)
    assert code == 0, error
    _, base, _ = run(CASE)
    assert values["share_unselected_pixels"] == pytest.approx(0.03, rel=0.02, abs=0)
    assert base["share_unselected_pixels"] == 0
    assert values["share_ota_sample"] == pytest.approx(base["share_ota_sample"], rel=1e-3)
    assert values["share_pixel_switch_not_counted"] == pytest.approx(base["share_pixel_switch_not_counted"], rel=1e-3)
    assert values["ratio"] ** 2 - base["ratio"] ** 2 == pytest.approx(0.03, rel=0.02, abs=0)
