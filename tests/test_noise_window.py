"""Window integration of current noise into integrator charge."""

import math

import numpy as np
import pytest

from lethe import noise

T = 8.3e-6
EULER = 0.5772156649015329


def sweep(density_of_f, start=1.0, stop=1e7, per_decade=10):
    f = np.logspace(math.log10(start), math.log10(stop), int(math.log10(stop / start) * per_decade) + 1)
    return f, density_of_f(f)


def test_white_current_gives_half_window():
    # white S: Q^2 = S * T / 2
    s = 1.645e-25
    f, density = sweep(lambda f: np.full_like(f, math.sqrt(s)))
    assert noise.window_charge_sq(f, density, T) == pytest.approx(s * T / 2, rel=0.01, abs=0)


def test_white_current_scales_with_window():
    s = 1e-24
    f, density = sweep(lambda f: np.full_like(f, math.sqrt(s)))
    ratio = noise.window_charge_sq(f, density, 2 * T) / noise.window_charge_sq(f, density, T)
    assert ratio == pytest.approx(2.0, rel=0.01, abs=0)


def test_flicker_current_closed_form():
    # S = K/f from f1: Q^2 = K T^2 (ln(1/(pi f1 T)) + 3/2 - gamma - ln 2)
    k = 3e-22
    f, density = sweep(lambda f: np.sqrt(k / f))
    expected = k * T ** 2 * (math.log(1 / (math.pi * 1.0 * T)) + 1.5 - EULER - math.log(2))
    assert noise.window_charge_sq(f, density, T) == pytest.approx(expected, rel=0.01, abs=0)


def test_flicker_counts_from_one_hertz_not_from_the_window():
    # a reset does not cancel 1/f: starting at 1 Hz rather than 1 kHz adds ln(1000) in T^2 units
    k = 3e-22
    f, density = sweep(lambda f: np.sqrt(k / f))
    low = noise.window_charge_sq(f, density, T, f_low=1.0)
    high = noise.window_charge_sq(f[30:], density[30:], T, f_low=1e3)
    assert (low - high) / (k * T ** 2) == pytest.approx(math.log(1000), rel=0.02, abs=0)


def test_johnson_charge_of_100k_at_25c():
    # 0.83 fC over 8.3 us
    q = math.sqrt(noise.johnson_charge_sq(100e3, 298.15, T))
    assert q == pytest.approx(0.826e-15, rel=0.01, abs=0)


def test_johnson_charge_refuses_zero_resistance():
    with pytest.raises(noise.NoiseInputError):
        noise.johnson_charge_sq(0.0, 298.15, T)


@pytest.mark.parametrize("f, density", [
    ([1.0], [1e-12]),
    ([1.0, 10.0], [1e-12]),
    ([1.0, 10.0, 5.0], [1e-12] * 3),
    ([1.0, 10.0], [1e-12, float("nan")]),
    ([1.0, 10.0], [1e-12, -1e-12]),
    ([100.0, 1000.0], [1e-12, 1e-12]),
])
def test_bad_spectra_fail(f, density):
    with pytest.raises(noise.NoiseInputError):
        noise.window_charge_sq(np.array(f), np.array(density), T)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseInputError):
        noise.read_wrdata(tmp_path / "absent.txt")


def test_wrdata_garbled_line_fails():
    with pytest.raises(noise.NoiseInputError):
        noise.read_wrdata("tests/cases/noise_garbled.txt")


def test_wrdata_short_row_fails():
    with pytest.raises(noise.NoiseInputError):
        noise.read_wrdata("tests/cases/noise_short_row.txt")


def test_device_totals_split_flicker():
    columns = noise.read_wrdata("tests/cases/noise_two_devices.txt")
    devices = noise.device_totals(columns)
    assert set(devices) == {"n.xm1.nmos", "rs"}
    total, flicker = devices["n.xm1.nmos"]
    # two flicker generators of one name add in power: sqrt(3^2 + 4^2) = 5
    assert flicker[0] == pytest.approx(5e-12)
    assert total[0] == pytest.approx(6e-12)


def test_wrdata_repeated_scale_kept_once():
    columns = noise.read_wrdata("tests/cases/noise_repeated_scale.txt")
    assert list(columns["frequency"]) == [1.0, 10.0, 100.0]


def test_band_power_of_white_noise():
    f, density = sweep(lambda f: np.full_like(f, 10e-9), stop=1e6)
    assert noise.band_power(f, density) == pytest.approx(1e-16 * (1e6 - 1), rel=0.01, abs=0)


def test_band_power_of_flicker_is_logarithmic():
    f, density = sweep(lambda f: np.sqrt(1e-12 / f), stop=1e6)
    assert noise.band_power(f, density) == pytest.approx(1e-12 * math.log(1e6), rel=0.01, abs=0)


def test_band_power_refuses_a_late_start():
    with pytest.raises(noise.NoiseInputError):
        noise.band_power(np.array([10.0, 100.0]), np.array([1e-9, 1e-9]))


def test_wrdata_names_with_spaces_stay_whole():
    columns = noise.read_wrdata("tests/cases/noise_spaced_names.txt")
    assert "onoise_n.xr1.nr1_parasitic resistance 1 thermal noise" in columns
    assert columns["onoise_n.xr1.nr1_thermal noise"][0] == pytest.approx(3e-12)
    devices = noise.device_totals(columns)
    assert set(devices) == {"n.xr1.nr1"}
    total, flicker = devices["n.xr1.nr1"]
    assert flicker[0] == pytest.approx(4e-12)


def test_device_names_that_extend_each_other_stay_apart():
    ones = np.ones(3)
    columns = {"frequency": ones, "onoise_spectrum": ones, "onoise_rcm": ones, "onoise_rcm2": 2 * ones,
               "onoise_rcm_thermal": ones, "onoise_rcm2_thermal": 2 * ones}
    devices = noise.device_totals(columns)
    assert set(devices) == {"rcm", "rcm2"}
    assert devices["rcm2"][0][0] == 2


def test_flat_and_excess_split_a_rising_density():
    # flat 1 up to 1 MHz, 3 above: the flat level is 1 and the excess sqrt(8) above
    f = np.logspace(0, 9, 91)
    density = np.where(f < 1e6, 1.0, 3.0)
    flat, excess = noise.flat_and_excess(f, density, 1e3, 1e5)
    assert flat[0] == pytest.approx(1.0) and flat[-1] == pytest.approx(1.0)
    assert excess[10] == pytest.approx(0.0)
    assert excess[-1] == pytest.approx(math.sqrt(8))


def test_flat_level_is_the_least_in_its_band_whichever_end_it_sits():
    f = np.logspace(0, 6, 61)
    falling = np.linspace(3.0, 1.0, 61)
    rising = falling[::-1].copy()
    assert noise.flat_and_excess(f, falling, 10, 1e6)[0][0] == pytest.approx(1.0)
    assert noise.flat_and_excess(f, rising, 10, 1e6)[0][0] == pytest.approx(rising[10])


def test_flat_and_excess_refuses_an_empty_band():
    f = np.logspace(0, 3, 31)
    with pytest.raises(noise.NoiseInputError):
        noise.flat_and_excess(f, np.ones_like(f), 1e4, 1e5)


def test_held_below_keeps_the_density_at_the_edge():
    f = np.logspace(0, 6, 61)
    density = 1e-9 * np.sqrt(1 + (1e4 / f) ** 2)
    held = noise.held_below(f, density, 1e5)
    assert held[0] == pytest.approx(1e-9 * math.sqrt(1.01), rel=1e-3, abs=0)
    assert held[-1] == pytest.approx(density[-1])


def test_held_below_refuses_an_edge_outside_the_sweep():
    f = np.logspace(0, 3, 31)
    with pytest.raises(noise.NoiseInputError):
        noise.held_below(f, np.ones_like(f), 1e4)


def test_current_on_capacitor_of_a_known_case():
    # 1 uV/sqrt(Hz) on 2 pF at 1 MHz: 2 pi 1e6 2e-12 1e-6 = 12.57 pA/sqrt(Hz)
    current = noise.current_on_capacitor(np.array([1e6]), np.array([1e-6]), 2e-12)
    assert current[0] == pytest.approx(12.566e-12, rel=1e-3, abs=0)
    with pytest.raises(noise.NoiseInputError):
        noise.current_on_capacitor(np.array([1e6]), np.array([1e-6]), 0.0)
