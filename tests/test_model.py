"""The channel's model: known answers, and inputs that must fail."""

import math
import os
import sys

import numpy as np
import pytest

from lethe import model

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

T = model.WINDOW
SIGMA = 5.670374419e-8


def approx(expected, rel=1e-6):
    # no absolute tolerance: pytest's default of 1e-12 would pass any charge or current
    return pytest.approx(expected, rel=rel, abs=0)


# ---- window weight

def test_window_is_the_integration_time():
    assert T == approx(8.3e-6)


def test_white_current_through_the_window():
    s = 1.6e-25
    assert model.window_charge_sq(lambda f: s) == approx(s * T / 2, rel=0.01)
    assert model.white_charge_sq(s) == approx(s * T / 2)


def test_flicker_current_through_the_window():
    # K/f from 1 Hz: K T^2 (ln(1/(pi T)) + 3/2 - gamma - ln 2) = K T^2 (10.555 + 1.5 - 0.577 - 0.693)
    k = 3e-22
    assert model.flicker_charge_sq(k) == approx(k * T ** 2 * 10.784, rel=0.001)
    assert model.window_charge_sq(lambda f: k / f) == approx(model.flicker_charge_sq(k), rel=0.01)


def test_window_charge_grows_with_the_window():
    s = 1e-24
    ratio = model.window_charge_sq(lambda f: s, 2 * T) / model.window_charge_sq(lambda f: s, T)
    assert ratio == approx(2.0, rel=0.01)


def test_johnson_charge_of_100k_at_25c():
    # 4kT/R T / 2 with T 8.3 us: 0.83 fC rms
    assert math.sqrt(model.johnson_charge_sq(100e3, 298.15)) == approx(0.8275e-15, rel=0.002)


# ---- bolometer and detector

def test_resistance_and_tcr_at_25c():
    assert model.resistance(100e3, 298.15) == approx(100e3)
    assert model.tcr(298.15) == approx(-0.026, rel=0.01)
    assert model.resistance(100e3, 253.15) == approx(397e3, rel=0.01)


def test_resistance_falls_with_temperature():
    assert model.resistance(100e3, 300) < model.resistance(100e3, 299)


def test_periodic_rise_at_25c():
    # one 9.3 us bias at 1 V heats 0.214 K; a = exp(-16.7 ms / 11.73 ms) carries 0.241 of it
    carried = math.exp(-16.7e-3 / (4.34e-10 / 3.7e-8))
    expected = 1 / 100e3 * 9.3e-6 / 4.34e-10 * carried / (1 - carried)
    assert model.periodic_rise(100e3, 298.15, 1.0, 9.3e-6) == approx(expected, rel=1e-6)


def test_pixel_rise_is_linear_at_first():
    # 1 V on 100 kohm: 10 uW into 4.34e-10 J/K, 23.0 K/ms
    times = np.array([0.0, 1e-6])
    rise = model.pixel_rise(100e3, 298.15, 1.0, 0.0, 0.0, times)
    assert rise[-1] == approx(1e-5 / 4.34e-10 * 1e-6, rel=0.002)


def test_series_resistance_shares_the_step():
    # 1 V, TCR -2.6 %/K: 0.26 uA/K on 100 kohm alone, 10/11 of it with 10 kohm in series
    alone = model.current_per_kelvin(100e3, 298.15, 1.0, 0.0)
    shared = model.current_per_kelvin(100e3, 298.15, 1.0, 10e3)
    assert alone == approx(0.26e-6, rel=0.01)
    assert shared / alone == approx(100 / 110)


def test_pixel_step_charge_sign_and_size():
    # 10 mK at 25 C: 2.6 nA over 8.3 us, 21.6 fC, within the row's heating (about 1 %)
    charge = model.pixel_step_charge(100e3, 298.15, 0.01, 1.0, 0.0, 9.3e-6)
    assert charge == approx(0.26e-6 * 0.01 * T, rel=0.02)
    assert model.pixel_step_charge(100e3, 298.15, -0.01, 1.0, 0.0, 9.3e-6) < 0


def test_integrator_step_sign():
    # more detector current pulls int down
    assert model.integrator_step(2e-14, 2e-12) == approx(-0.01)
    assert model.integrator_step(-2e-14, 2e-12) == approx(0.01)


def test_dac_steps():
    assert model.lsb_at_gate(0.033, 74e-15, 40e-12) == approx(61.05e-6)
    # 30 uV at 27 uA/V over 8.3 us on 2 pF: 3.36 mV
    assert model.offset_lsb_step(30e-6, 27e-6, 2e-12) == approx(3.3615e-3)


# ---- NEdT

def test_planck_whole_band_is_stefan_boltzmann():
    # d/dT of sigma T^4 over all wavelengths
    assert model.band_exitance_per_kelvin(1e-7, 1e-2, 300) == approx(4 * SIGMA * 300 ** 3, rel=1e-4)


def test_planck_8_to_14_um_at_300k():
    # 2.624 W/(K m^2), table 1 of "Modelling and simulation of a pair-wise serial readout ROIC with
    # thermal modelling of an uncooled microbolometer array"
    assert model.band_exitance_per_kelvin(8e-6, 14e-6, 300) == approx(2.624, rel=0.005)


def test_optics_factor():
    # (17 um)^2 0.8 0.9 / (4 1.8^2) = 16.06 um^2
    assert model.optics_factor(17e-6, 1.8, 0.8, 0.9) == approx(16.056e-12, rel=1e-3)


def test_nedt_of_a_known_nep():
    # NEP 1e-11 W on 2.5 W/(K m^2) and 16e-12 m^2: 0.25 K
    assert model.nedt(1e-11, 2.5, 16e-12) == approx(0.25)


def test_nep_relation():
    # 10 uV on 1 V, 2.6 %/K, 1/G: 1e-5 G / 0.026 = 1.423e-11 W
    assert model.nep(10e-6, 1.0, -0.026) == approx(1e-5 * 3.7e-8 / 0.026)


def test_referred_volts():
    # 1 fC over 8.3 us is 0.1205 nA, times 110 kohm
    assert model.referred_volts(1e-15, T, 100e3, 10e3) == approx(1e-15 / T * 110e3)


def test_noise_charges_add_in_power_either_order():
    assert model.noise_charge(3e-16, 4e-16) == approx(5e-16)
    assert model.noise_charge(4e-16, 3e-16) == approx(5e-16)


def test_agreement_is_symmetric_in_sign():
    assert model.agreement_pct(-10.5, -10.0) == approx(5.0)
    assert model.agreement_pct(-9.5, -10.0) == approx(5.0)
    assert model.agreement_pct(-10.0, -9.5) == approx(100 * 0.5 / 9.5)


# ---- inputs that must fail

@pytest.mark.parametrize("value", [None, "", "nan", "1.2.3", float("nan"), float("inf"), 0.0, -2e-12])
def test_garbled_parameter_fails(value):
    with pytest.raises(model.ModelInputError):
        model.parameters({"c_int": value}, ["c_int"])


def test_missing_parameter_fails():
    with pytest.raises(model.ModelInputError, match="c_int"):
        model.parameters({"c_sum": 1e-13}, ["c_int", "c_sum"])


def test_agreement_with_nothing_fails():
    with pytest.raises(model.ModelInputError):
        model.agreement_pct(-1.0, 0.0)
    with pytest.raises(model.ModelInputError):
        model.agreement_pct(float("nan"), -1.0)


def test_bad_band_fails():
    with pytest.raises(model.ModelInputError):
        model.band_exitance_per_kelvin(14e-6, 8e-6, 300)


def test_bad_bolometer_fails():
    with pytest.raises(model.ModelInputError):
        model.resistance(-100e3, 298.15)
    with pytest.raises(model.ModelInputError):
        model.tcr(0.0)


# ---- the bench's reading of the whole-channel run

def test_row_steps_and_the_pixel_step():
    import model as model_bench
    got = {"int_a_reset": 1.65, "int_a_end": 1.640, "int_b_reset": 1.66, "int_b_end": 1.645,
           "int_c_reset": 1.66, "int_c_end": 1.655}
    steps = model_bench.row_steps(got)
    assert steps["a"] == approx(-0.010)
    assert steps["c"] == approx(-0.005)
    # against the mean of its neighbours: -0.015 - (-0.0075)
    assert model_bench.pixel_step(steps) == approx(-0.0075)


def test_pixel_step_cancels_a_straight_drift_either_way():
    import model as model_bench
    assert model_bench.pixel_step({"a": 1.0, "b": -8.0, "c": -1.0}) == approx(-8.0)
    assert model_bench.pixel_step({"a": -1.0, "b": -8.0, "c": 1.0}) == approx(-8.0)
    assert model_bench.pixel_step({"a": 0.0, "b": 10.0, "c": 0.0}) == approx(10.0)


def test_row_steps_missing_row_fails():
    import model as model_bench
    with pytest.raises(KeyError):
        model_bench.row_steps({"int_a_reset": 1.65, "int_a_end": 1.64})


def test_the_load_bolometers_pass_their_johnson_noise_by_gm_offset_rs():
    # R_b/3 = 33.3 kohm at 300 K with gm_offset Rs = 0.5: a quarter of its 4kT/R over the window
    load, kelvin = 100e3 / 3, 300.0
    full = 4 * model.BOLTZMANN * kelvin / load * model.WINDOW / 2
    got = model.load_johnson_charge_sq(load, kelvin, 0.5 / load)
    assert got == pytest.approx(full / 4, rel=1e-9, abs=0)
    assert model.load_johnson_charge_sq(load, kelvin, 1.0 / load) == pytest.approx(full, rel=1e-9, abs=0)
    with pytest.raises(model.ModelInputError):
        model.load_johnson_charge_sq(load, kelvin, 2.0 / load)
    with pytest.raises(model.ModelInputError):
        model.load_johnson_charge_sq(load, kelvin, -1e-6)


def test_noise_charge_adds_the_load_in_power():
    assert model.noise_charge(3e-16, 4e-16) == pytest.approx(5e-16, rel=1e-12, abs=0)
    assert model.noise_charge(1e-16, 2e-16, 2e-16) == pytest.approx(3e-16, rel=1e-12, abs=0)
    with pytest.raises(model.ModelInputError):
        model.noise_charge(1e-16, 2e-16, float("nan"))
