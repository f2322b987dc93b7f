"""Errors and noise of the column channel, written as their equations.

The parameters come from block runs at the corner (benches/model.py); nothing
here holds a fitted constant.
"""

import math

import numpy as np
from scipy import integrate

from . import timing

BOLTZMANN = 1.380649e-23
BOLTZMANN_EV = 8.617333e-5
PLANCK = 6.62607015e-34
LIGHT = 2.99792458e8
EULER = 0.5772156649015329

# bolometer, as in cells/bolometer.spice
ACTIVATION_EV = 0.1992
R25_KELVIN = 298.15
HEAT_CAPACITY = 4.34e-10
CONDUCTANCE = 3.7e-8
FRAME = 16.7e-3

# row timing in clock cycles from the row's start (lethe/timing.py)
BIAS_FROM = 1
RELEASE = 10
SAMPLE = 93
WINDOW = (SAMPLE - RELEASE) * timing.PERIOD


class ModelInputError(ValueError):
    """A parameter that the model can't use."""


def positive(name, value):
    """value as a float, or ModelInputError if it is missing, not a number, zero or negative."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelInputError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ModelInputError(f"{name} must be positive and finite, not {value!r}")
    return number


def parameters(figures, names):
    """{name: value} of the named figures of a block run, each positive and finite."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelInputError(f"the block runs printed no {', '.join(missing)}")
    return {name: positive(name, figures[name]) for name in names}


# ---- bolometer

def resistance(r25, kelvin):
    """R(T) = R25 exp(Ea/k (1/T - 1/298.15 K))."""
    positive("r25", r25)
    positive("temperature", kelvin)
    return r25 * math.exp(ACTIVATION_EV / BOLTZMANN_EV * (1 / kelvin - 1 / R25_KELVIN))


def tcr(kelvin):
    """(1/R) dR/dT = -Ea / (k T^2), per kelvin."""
    return -ACTIVATION_EV / (BOLTZMANN_EV * positive("temperature", kelvin) ** 2)


def thermal_time():
    return HEAT_CAPACITY / CONDUCTANCE


def periodic_rise(r25, kelvin, volts, bias_time):
    """Rise above the substrate at the start of a row, in the frame-periodic state:
    dT_row a / (1 - a), dT_row = P t_bias / H, a = exp(-t_frame / tau)."""
    row = volts ** 2 / resistance(r25, kelvin) * bias_time / HEAT_CAPACITY
    carried = math.exp(-FRAME / thermal_time())
    return row * carried / (1 - carried)


def pixel_rise(r25, kelvin, total_volts, series, start_rise, times):
    """Rise of a biased pixel above its substrate at the given times from the start of its bias:
    H dT/dt = V_b^2 / R(T) - G T, with V_b = V (R / (R + r)) from a held total V across the bolometer
    and its series resistance r."""
    def heating(_, rise):
        r = resistance(r25, kelvin + rise[0])
        return [(total_volts * r / (r + series)) ** 2 / r / HEAT_CAPACITY - rise[0] / thermal_time()]
    solved = integrate.solve_ivp(heating, (0.0, float(times[-1])), [start_rise], t_eval=times, rtol=1e-9, atol=1e-12)
    if not solved.success:
        raise ModelInputError(f"self-heating did not solve: {solved.message}")
    return solved.y[0]


# ---- detector and common-gate input

def detector_current(r25, kelvin, total_volts, series):
    """Current through the bolometer and the input's series resistance under a held voltage."""
    return total_volts / (resistance(r25, kelvin) + series)


def total_volts(r25, kelvin, bolometer_volts, series):
    """Voltage across bolometer and series resistance that puts bolometer_volts across the bolometer."""
    return bolometer_volts * (1 + series / resistance(r25, kelvin))


def current_per_kelvin(r25, kelvin, bolometer_volts, series):
    """dI/dT = V_b |TCR| / (R + r): the series resistance of the common gate (1/gm of MP1 and the
    switches) takes its share of the bolometer's change."""
    return bolometer_volts * abs(tcr(kelvin)) / (resistance(r25, kelvin) + series)


def window_times(points=400):
    """Times from the start of the pixel's bias across the integration window."""
    first = (RELEASE - BIAS_FROM) * timing.PERIOD
    return np.linspace(first, first + WINDOW, points)


def window_charge(r25, kelvin, total, series, start_rise):
    """Charge that the detector puts into the summing node over the window, with the pixel's
    self-heating in the row."""
    times = window_times()
    rise = pixel_rise(r25, kelvin, total, series, start_rise, np.concatenate(([0.0], times)))[1:]
    current = [detector_current(r25, kelvin + step, total, series) for step in rise]
    return float(integrate.trapezoid(current, times))


def pixel_step_charge(r25, substrate_kelvin, step, bolometer_volts, series, bias_time):
    """Charge of a pixel step kelvin warmer minus that of the nominal pixel, both at their
    frame-periodic state, under the same held voltage (set for the nominal pixel at mid-row)."""
    mid = np.array([0.0, (50 - BIAS_FROM) * timing.PERIOD])
    start = periodic_rise(r25, substrate_kelvin, bolometer_volts, bias_time)
    # the bias code holds the voltage across the nominal pixel at mid-row, which its heating in the
    # row moves a little: two passes find the total voltage for it
    total = total_volts(r25, substrate_kelvin + start, bolometer_volts, series)
    for _ in range(2):
        at_mid = pixel_rise(r25, substrate_kelvin, total, series, start, mid)[-1]
        total = total_volts(r25, substrate_kelvin + at_mid, bolometer_volts, series)
    charges = []
    for shift in (0.0, step):
        kelvin = substrate_kelvin + shift
        charges.append(window_charge(r25, kelvin, total, series, periodic_rise(r25, kelvin, bolometer_volts, bias_time)))
    return charges[1] - charges[0]


# ---- integrator and DACs

def integrator_step(charge, c_int):
    """More detector current pulls int down: dV = -Q / C_int."""
    return -charge / positive("c_int", c_int)


def lsb_at_gate(swing, c_unit, c_top):
    """A DAC's LSB at its gate, charge sharing of one unit over the top plate's whole capacitance."""
    return swing * positive("c_unit", c_unit) / positive("c_top", c_top)


def offset_lsb_step(lsb_volts, gm_offset, c_int, window=WINDOW):
    """int moved by one offset LSB: the load current's change over the window on C_int."""
    return lsb_volts * gm_offset * window / positive("c_int", c_int)


# ---- noise in charge over the window

def window_weight(f, window=WINDOW):
    """|sin(pi f T) / (pi f)|^2."""
    return window ** 2 * np.sinc(np.asarray(f, dtype=float) * window) ** 2


def window_charge_sq(density_sq, window=WINDOW, f_low=1.0, decades=9):
    """Charge variance of a current noise power density (A^2/Hz, a function of f) over the window,
    from f_low, taken decade by decade."""
    total = 0.0
    for decade in range(decades):
        low, high = f_low * 10 ** decade, f_low * 10 ** (decade + 1)
        part, _ = integrate.quad(lambda f: density_sq(f) * window_weight(f, window), low, high, limit=400)
        total += part
    return total


def white_charge_sq(density_sq, window=WINDOW):
    """White current S over the window: S T / 2."""
    return density_sq * window / 2


def flicker_charge_sq(k, window=WINDOW, f_low=1.0):
    """S = K / f from f_low: K T^2 (ln(1 / (pi f_low T)) + 3/2 - gamma - ln 2), for f_low T << 1."""
    return k * window ** 2 * (math.log(1 / (math.pi * f_low * window)) + 1.5 - EULER - math.log(2))


def johnson_charge_sq(resistance_ohm, kelvin, window=WINDOW):
    """4kT/R over the window."""
    return white_charge_sq(4 * BOLTZMANN * positive("temperature", kelvin) / positive("resistance", resistance_ohm),
                           window)


def load_johnson_charge_sq(load_ohm, kelvin, gm_offset, window=WINDOW):
    """The offset load's bolometers (R_b/3, at the substrate's temperature): their Johnson current
    reaches MN1's drain by gm Rs / (1 + gm Rs), which is gm_offset Rs, gm_offset being the load
    current's change per volt on MN1's gate (a block run's figure)."""
    passed = positive("gm_offset", gm_offset) * positive("load resistance", load_ohm)
    if passed > 1:
        raise ModelInputError(f"gm_offset x Rs = {passed:.3g}: a degenerated load passes at most all of its noise")
    return johnson_charge_sq(load_ohm, kelvin, window) * passed ** 2


def noise_charge(electronics, johnson, load=None):
    """Electronics, the detector's and (when given) the load bolometers' Johnson charge (rms),
    uncorrelated."""
    parts = [positive("electronics charge", electronics), positive("Johnson charge", johnson)]
    if load is not None:
        parts.append(positive("load Johnson charge", load))
    return math.sqrt(sum(part ** 2 for part in parts))


# ---- NEdT by the NEP relation

def planck_exitance_per_kelvin(wavelength, kelvin):
    """dM/dT of a black body per metre of wavelength: M_lambda x e^x / (e^x - 1) / T,
    M_lambda = 2 pi h c^2 / lambda^5 / (e^x - 1), x = h c / (lambda k T)."""
    x = PLANCK * LIGHT / (wavelength * BOLTZMANN * kelvin)
    exitance = 2 * math.pi * PLANCK * LIGHT ** 2 / wavelength ** 5 / math.expm1(x)
    return exitance * x / -math.expm1(-x) / kelvin


def band_exitance_per_kelvin(first, last, kelvin):
    """dM/dT over a band of wavelengths, W/(m^2 K)."""
    if not 0 < first < last:
        raise ModelInputError(f"the band {first} to {last} m is not a band")
    value, _ = integrate.quad(planck_exitance_per_kelvin, first, last, args=(positive("scene", kelvin),))
    return value


def optics_factor(pitch, f_number, absorption, transmission, fill=1.0):
    """F_op, m^2: A beta tau eps / (4 F^2), the pixel's share of the scene's exitance change
    ("Modelling and simulation of a pair-wise serial readout ROIC with thermal modelling of an
    uncooled microbolometer array", section 3, the flux difference on a pixel)."""
    return positive("pitch", pitch) ** 2 * fill * transmission * absorption / (4 * positive("f-number", f_number) ** 2)


def referred_volts(charge, window, resistance_ohm, series):
    """Noise charge over the window as an rms voltage in series with the bolometer: the current
    averaged over the window times the resistance that turns a bolometer voltage into current."""
    return charge / positive("window", window) * (resistance_ohm + series)


def nep(volts_rms, bias_volts, tcr_per_kelvin, conductance=CONDUCTANCE):
    """NEP = v_rms / (V_bias |TCR| Z_th), with Z_th = 1/G for a scene held over many thermal
    time constants ("Low Cost 160 x 128 uncooled infrared sensor array", section 2)."""
    return volts_rms / (positive("bias", bias_volts) * abs(tcr_per_kelvin) / positive("G", conductance))


def nedt(nep_watts, exitance_per_kelvin, optics):
    """NEdT = NEP / (dM/dT F_op) (the same section)."""
    return positive("NEP", nep_watts) / (positive("dM/dT", exitance_per_kelvin) * positive("F_op", optics))


def agreement_pct(model, transistors):
    """100 |model - transistors| / |transistors|."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors == 0:
        raise ModelInputError(f"no agreement of {model!r} with {transistors!r}")
    return 100 * abs(model - transistors) / abs(transistors)
