"""Secant search and worst-case pick of the trim bench."""

import math

import pytest

from lethe import trim


def linear(target, slope=0.013):
    return lambda value: slope * (value - target)


def test_split_places_msb_and_lsb():
    assert trim.split(0) == (0, 0)
    assert trim.split(6437) == (64, 37)
    assert trim.split(12827) == (127, 127)
    with pytest.raises(trim.SearchError):
        trim.split(12828)


def test_linear_residual_found_in_few_runs():
    value, residual, trials = trim.secant(linear(3217.4))
    assert value in (3217, 3218)
    assert abs(residual) < 0.013
    assert len(trials) <= 5


def test_falling_residual_found_too():
    value, _, _ = trim.secant(lambda v: -0.002 * (v - 9100.2), rising=False)
    assert value == 9100


def test_bent_residual_converges():
    # a residual that bends like the MOS law still lands within one code
    value, residual, _ = trim.secant(lambda v: 1e-9 * (v - 4000) ** 3 + 0.004 * (v - 4000))
    assert abs(value - 4000) <= 1 and abs(residual) < 0.005


def test_unreachable_target_returns_best_code_with_its_miss():
    value, residual, _ = trim.secant(linear(20000))
    assert value == trim.LAST
    assert residual < -0.05


def test_failed_run_stops_the_search():
    with pytest.raises(trim.SearchError):
        trim.secant(lambda value: float("nan"))


def test_worst_is_farthest_from_zero_in_either_order():
    assert trim.worst([("a", 0.01), ("b", -0.03)]) == ("b", -0.03)
    assert trim.worst([("b", -0.03), ("a", 0.01)]) == ("b", -0.03)
    assert trim.worst([("a", 0.02), ("b", -0.01)]) == ("a", 0.02)
    assert trim.worst([("b", -0.01), ("a", 0.02)]) == ("a", 0.02)


def test_worst_refuses_missing_residual():
    with pytest.raises(trim.SearchError):
        trim.worst([("a", 0.01), ("b", math.nan)])
    with pytest.raises(trim.SearchError):
        trim.worst([])


def clipped(target, slope=0.0035, rail=1.2):
    # an integrator that saturates 1.2 V from mid-scale
    return lambda value: max(-rail, min(rail, slope * (value - target)))


@pytest.mark.parametrize("target", [1234.6, 7900.3, 9950.8, 12400.1])
def test_clipped_residual_still_converges(target):
    value, residual, trials = trim.secant(clipped(target), first=(5000, 7000))
    assert abs(value - target) <= 1
    assert abs(residual) < 0.004
    assert len(trials) <= 12


def test_slope_ignores_clipped_trials():
    trials = [(5000, -1.2), (7000, 1.2), (6000, 0.1), (6100, 0.45)]
    assert trim.slope(trials) == pytest.approx(0.35 / 100)
    assert trim.slope([(5000, -1.2), (7000, 1.2)]) is None


def test_falling_clipped_residual_goes_the_right_way():
    value, _, _ = trim.secant(lambda v: max(-1.2, min(1.2, -0.0035 * (v - 11000.4))), first=(5000, 7000),
                              rising=False)
    assert value == 11000


def test_settled_first_code_takes_one_run():
    value, residual, trials = trim.secant(linear(3217.0), first=(3217, 3317), settle_first=True)
    assert (value, len(trials)) == (3217, 1)
    # a first code outside tolerance still searches
    value, _, trials = trim.secant(linear(3217.0), first=(3300, 3400), settle_first=True)
    assert value == 3217 and len(trials) > 1


def test_drift_is_largest_change_per_kelvin_with_sign():
    assert trim.drift({"a": 0.010, "b": -0.020}, {"a": 0.012, "b": -0.030}, 5) == ("b", pytest.approx(-0.002))
    assert trim.drift({"b": -0.020, "a": 0.010}, {"b": -0.021, "a": 0.025}, 5) == ("a", pytest.approx(0.003))


def test_drift_refuses_missing_or_garbled():
    with pytest.raises(trim.SearchError):
        trim.drift({"a": 0.01, "b": 0.02}, {"a": 0.01}, 5)
    with pytest.raises(trim.SearchError):
        trim.drift({"a": 0.01}, {"a": math.nan}, 5)
    with pytest.raises(trim.SearchError):
        trim.drift({}, {}, 5)


def test_last_instant():
    lines = [".meas tran a find v(x) at=2.198e-06", ".meas tran b find v(x) at=1.0498e-05",
             "Idroop 0 x pwl(0 0 1e-3 1e-9)"]
    assert trim.last_instant(lines) == pytest.approx(1.0498e-05)
    with pytest.raises(trim.SearchError):
        trim.last_instant(["Idroop 0 x pwl(0 0 1e-3 1e-9)"])


DECK = """Vrst rst_ls 0 pwl(0 {vddd} 2e-07 {vddd} 2.01e-07 0 1.1e-06 0 1.101e-06 {vddd})
Vc3 c3s 0 pwl(0 0 2e-07 0 2.01e-07 {vddd})
Rc3 c3s c3 100"""


def test_hold_takes_each_level_at_the_instant():
    held = trim.hold(DECK, 5e-7)
    assert "Vrst rst_ls 0 0\n" in held and "Vc3 c3s 0 {vddd}\n" in held
    held = trim.hold(DECK, 1e-7)
    assert "Vrst rst_ls 0 {vddd}\n" in held and "Vc3 c3s 0 0\n" in held
    assert trim.hold(DECK, 2e-6).startswith("Vrst rst_ls 0 {vddd}\n")


def test_hold_refuses_an_edge_or_a_garbled_pwl():
    with pytest.raises(trim.SearchError):
        trim.hold(DECK, 2.005e-7)
    with pytest.raises(trim.SearchError):
        trim.hold("V1 a 0 pwl(0 0 1e-7)", 5e-8)
    with pytest.raises(trim.SearchError):
        trim.hold("V1 a 0 pwl(0 0 x 1)", 5e-8)


def test_extended_residual_scales_the_early_step_near_a_rail():
    assert trim.extended(1.65, 1.70, 2.05, 0.12) == pytest.approx(0.40)
    assert trim.extended(1.65, 1.80, 2.70, 0.125) == pytest.approx(1.2)
    assert trim.extended(1.65, 1.40, 0.35, 0.125) == pytest.approx(-2.0)
    with pytest.raises(trim.SearchError):
        trim.extended(1.65, None, 2.0, 0.12)
    with pytest.raises(trim.SearchError):
        trim.extended(1.65, 1.7, 2.0, 0)


def test_extended_residual_keeps_the_end_when_the_early_step_disagrees():
    # bent by self-heating: early step near zero, end on the low rail
    assert trim.extended(1.65, 1.652, 0.29, 0.12) == pytest.approx(-1.36)
    assert trim.extended(1.65, 1.648, 3.0, 0.12) == pytest.approx(1.35)


def test_extended_residual_is_monotonic_along_a_bent_ramp():
    # int(t) = reset + a t + b t^2 with a growing with the code, clipped at 1.3 V from reset
    def run(a, b=1.5):
        early, end = a * 0.12 + b * 0.12 ** 2, a + b
        clip = lambda value: max(-1.3, min(1.3, value))
        return trim.extended(0.0, clip(early), clip(end), 0.12)
    values = [run(a / 10) for a in range(-200, 100)]
    assert all(later >= earlier for earlier, later in zip(values, values[1:]))
    crossings = [a for a in range(-200, 99) if (run(a / 10) < 0) != (run((a + 1) / 10) < 0)]
    assert crossings == [-16]
