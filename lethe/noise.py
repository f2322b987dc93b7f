"""Noise of an integrating readout, referred to integrator charge.

A current noise density S(f) into the summing node, integrated over a window T
and read once, gives a charge variance of the integral of S(f)*|sin(pi f T)/(pi f)|^2.
The reset does not difference low-frequency noise away, so flicker counts from
F_LOW up.
"""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
F_LOW = 1.0
# Above this many window frequencies the sin^2 term is replaced by its mean of 1/2.
MEAN_FROM = 10.0
POINTS_PER_DECADE = 4000


class NoiseInputError(ValueError):
    """A spectrum or a scalar that can't be used."""


def window_weight(f, t_window):
    """|sin(pi f T)/(pi f)|^2, T^2 at f = 0."""
    f = np.asarray(f, dtype=float)
    x = np.pi * f * t_window
    small = np.abs(x) < 1e-8
    safe = np.where(small, 1.0, x)
    return np.where(small, t_window ** 2, (np.sin(safe) / safe) ** 2 * t_window ** 2)


def _loglog(f_new, f, density_sq):
    """Power density at f_new, straight between points on log-log axes, flat past either end."""
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(density_sq)))


def checked(f, density, f_low):
    """Frequencies and amplitude densities as arrays, or NoiseInputError if they can't be integrated."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 2:
        raise NoiseInputError("a spectrum needs two or more points, one density for each frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise NoiseInputError("a spectrum holds a value that is not a number")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseInputError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseInputError("a noise density is negative")
    if f[0] > f_low * 1.0001:
        raise NoiseInputError(f"the spectrum starts at {f[0]:g} Hz, above {f_low:g} Hz")
    return f, density


def window_charge_sq(f, density, t_window, f_low=F_LOW):
    """Charge variance (C^2) from an amplitude density (A/sqrt(Hz)) given at frequencies f.

    The density is taken straight on log-log axes between points and flat past
    the last one; a white tail above the sweep adds S/(2 pi^2 f_max).
    """
    f, density = checked(f, density, f_low)
    if t_window <= 0:
        raise NoiseInputError("the window must be positive")
    power = np.maximum(density ** 2, 1e-300)
    f_max = f[-1]
    split = min(MEAN_FROM / t_window, f_max)

    # oscillating part, resolved point by point
    decades = math.log10(split / f_low)
    grid = np.logspace(math.log10(f_low), math.log10(split), max(int(decades * POINTS_PER_DECADE), 2))
    total = np.trapezoid(_loglog(grid, f, power) * window_weight(grid, t_window), grid)

    # above it, the mean of sin^2
    if f_max > split:
        grid = np.logspace(math.log10(split), math.log10(f_max), max(int(math.log10(f_max / split) * 200), 2))
        total += np.trapezoid(_loglog(grid, f, power) / (2 * np.pi ** 2 * grid ** 2), grid)
    total += power[-1] / (2 * np.pi ** 2 * f_max)
    return float(total)


def band_power(f, density, f_low=F_LOW):
    """Variance (V^2) of an amplitude density over the sweep from f_low up, taken once: no window, no tail."""
    f, density = checked(f, density, f_low)
    grid = np.logspace(math.log10(f_low), math.log10(f[-1]), max(int(math.log10(f[-1] / f_low) * 400), 2))
    return float(np.trapezoid(_loglog(grid, f, np.maximum(density ** 2, 1e-300)), grid))


def johnson_charge_sq(resistance, temperature_k, t_window):
    """Charge variance of a resistor's Johnson current, 4kT/R, over the window."""
    if not (resistance > 0 and temperature_k > 0 and t_window > 0):
        raise NoiseInputError("Johnson charge needs a positive resistance, temperature and window")
    return 4 * BOLTZMANN * temperature_k / resistance * t_window / 2


NAME_START = re.compile(r"^(frequency|onoise_|inoise_)")


def header_names(line):
    """Vector names of a wrdata header. Some generators' names hold spaces ('1/f noise'), so a
    name runs on until the next word that opens a noise vector."""
    names = []
    for word in line.split():
        if NAME_START.match(word) or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    return names


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale: {name: array}."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NoiseInputError(f"no spectrum file: {error}") from None
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) < 3:
        raise NoiseInputError(f"{path}: too few lines for a spectrum")
    names = header_names(lines[0])
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise NoiseInputError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseInputError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    table = np.array(rows)
    columns = {}
    for index, name in enumerate(names):
        # the scale can come twice; two generators of one name add in power
        if name in columns and np.array_equal(columns[name], table[:, index]):
            continue
        if name in columns:
            columns[name] = np.sqrt(columns[name] ** 2 + table[:, index] ** 2)
        else:
            columns[name] = table[:, index]
    return columns


FLICKER = re.compile(r"_(flicker|1overf|1/f noise)$", re.I)


def device_totals(columns, prefix="onoise_"):
    """Split noise vectors into each generator's total and its flicker part: {device: (total, flicker)}.

    A device's total is a vector whose name is followed by others that extend it with '_' and a
    generator's name; a vector that neither extends nor is extended is a device of one generator.
    """
    names = [name for name in columns if name.lower().startswith(prefix) and name.lower() != prefix + "spectrum"]
    known = set(names)
    parts = {}
    for name in names:
        owner = next((name[:cut] for cut, char in enumerate(name) if char == "_" and cut > len(prefix)
                      and name[:cut] in known), None)
        if owner is None:
            parts.setdefault(name, [])
        else:
            parts.setdefault(owner, []).append(name)
    result = {}
    for device, found in parts.items():
        total = columns[device]
        flicker_parts = [columns[part] for part in found if FLICKER.search(part)]
        flicker = np.sqrt(sum(part ** 2 for part in flicker_parts)) if flicker_parts else np.zeros_like(total)
        result[device[len(prefix):]] = (total, flicker)
    return result


def flat_and_excess(f, density, f_from, f_to):
    """Split an amplitude density into a flat level (its least value from f_from to f_to) and
    what rises above that level: (flat, excess), both amplitude densities over f."""
    f, density = checked(f, density, f[0] if len(f) else F_LOW)
    band = (f >= f_from) & (f <= f_to)
    if not np.any(band):
        raise NoiseInputError(f"no point of the spectrum lies from {f_from:g} to {f_to:g} Hz")
    level = float(np.min(density[band]))
    flat = np.full_like(density, level)
    excess = np.sqrt(np.clip(density ** 2 - level ** 2, 0, None))
    return flat, excess


def held_below(f, density, f_edge):
    """The density with every point below f_edge replaced by its value at f_edge (log-log)."""
    f, density = checked(f, density, f[0] if len(f) else F_LOW)
    if not f[0] <= f_edge <= f[-1]:
        raise NoiseInputError(f"{f_edge:g} Hz lies outside the spectrum")
    level = float(_loglog(np.array([f_edge]), f, np.maximum(density ** 2, 1e-300))[0]) ** 0.5
    return np.where(f < f_edge, level, density)


def current_on_capacitor(f, voltage_density, capacitance):
    """Amplitude density of the current that leaves a voltage density on a capacitance: v * 2 pi f C."""
    if not capacitance > 0:
        raise NoiseInputError("the capacitance must be positive")
    return np.asarray(voltage_density, dtype=float) * 2 * np.pi * np.asarray(f, dtype=float) * capacitance
