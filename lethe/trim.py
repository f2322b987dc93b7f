"""Offset-code search for the trim bench.

The offset DAC's two arrays sum on one top plate, the LSB array swinging a
hundredth of the MSB span, so a code is one number v = 100*msb + lsb from 0 to
12827. The integrator residual is monotonic in v, and a secant search finds the
code that brings it to zero in three to five runs.
"""

import math
import re

MSB_STEP = 100
LAST = 127 * MSB_STEP + 127


class SearchError(ValueError):
    """A run that gave no usable residual."""


def split(value):
    """(msb, lsb) codes of a value in LSB steps."""
    value = int(round(value))
    if not 0 <= value <= LAST:
        raise SearchError(f"code value {value} is outside 0..{LAST}")
    msb = min(value // MSB_STEP, 127)
    return msb, value - msb * MSB_STEP


def secant(evaluate, first=(6000, 7000), tolerance=0.002, most=12, rising=True, settle_first=False):
    """Search v for evaluate(v) = 0. Returns (v, residual, trials), trials a list of (v, residual).

    evaluate takes an integer code value and returns the residual in volts. Secant
    steps, clamped, until the residual changes sign; then false position inside the
    bracket, halving the retained end's residual when one end sticks (Illinois), so
    that a residual clipped by a saturated integrator still converges. The search
    stops within tolerance, when the bracket closes to one code, or after most runs;
    the best code tried is returned, which may miss where no code reaches zero.
    rising says whether the residual grows with the code; it sets the direction
    while both ends are clipped alike. With settle_first, a first code already
    within tolerance ends the search after one run.
    """
    trials = []

    def run(value):
        value = min(max(int(round(value)), 0), LAST)
        for done, residual in trials:
            if done == value:
                return value, residual
        residual = evaluate(value)
        if residual is None or not math.isfinite(residual):
            raise SearchError(f"the run at code {value} gave no residual")
        trials.append((value, residual))
        return value, residual

    a, fa = run(first[0])
    if settle_first and abs(fa) <= tolerance:
        return a, fa, trials
    b, fb = run(first[1])
    bracket, stuck = None, 0
    while len(trials) < most and abs(fb) > tolerance:
        if (fa < 0) != (fb < 0):
            bracket = (a, fa, b, fb)
        if bracket:
            low, flow, high, fhigh = bracket
            if abs(high - low) <= 1:
                break
            guess = high - fhigh * (high - low) / (fhigh - flow)
            # keep strictly inside the bracket
            guess = min(max(guess, min(low, high) + 1), max(low, high) - 1)
            value, residual = run(guess)
            if (residual < 0) == (fhigh < 0):
                flow = flow / 2 if stuck else flow
                stuck, high, fhigh = 1, value, residual
            else:
                stuck, low, flow, high, fhigh = 0, high, fhigh, value, residual
            bracket = (low, flow, high, fhigh)
            a, fa, b, fb = low, flow, high, fhigh
            continue
        toward = -1 if (fb > 0) == rising else 1
        if fb == fa or b == a or ((fb - fa) / (b - a) > 0) != rising:
            step = toward * (4 * abs(b - a) + 200)
        else:
            step = -fb * (b - a) / (fb - fa)
        step = max(min(step, 4 * abs(b - a) + 200), -4 * abs(b - a) - 200)
        value, residual = run(b + step)
        if value == b:
            break
        a, fa, b, fb = b, fb, value, residual
    best = min(trials, key=lambda trial: abs(trial[1]))
    return best[0], best[1], trials


def slope(trials, limit=0.8):
    """Residual per code from the two trials nearest zero that are not clipped, or None."""
    usable = sorted((trial for trial in trials if abs(trial[1]) < limit), key=lambda trial: abs(trial[1]))
    for index, (value, residual) in enumerate(usable):
        for other, other_residual in usable[index + 1:]:
            if other != value:
                return (other_residual - residual) / (other - value)
    return None


def worst(residuals):
    """The residual farthest from zero, with its sign, of (name, residual) pairs."""
    if not residuals:
        raise SearchError("no judged residual")
    for name, value in residuals:
        if value is None or not math.isfinite(value):
            raise SearchError(f"judged run {name} gave no residual")
    return max(residuals, key=lambda pair: abs(pair[1]))


def drift(before, after, kelvin):
    """Largest |after - before| / kelvin over the residuals named in before, with the name."""
    if not before or kelvin <= 0:
        raise SearchError("no residual to compare, or no temperature step")
    changes = []
    for name, value in before.items():
        if name not in after:
            raise SearchError(f"no residual {name} after the temperature step")
        change = (after[name] - value) / kelvin
        if not math.isfinite(change):
            raise SearchError(f"residual {name} is not a number")
        changes.append((name, change))
    return max(changes, key=lambda pair: abs(pair[1]))


def last_instant(measures):
    """Latest at= or to= instant in a list of measure lines; a run can stop just after it."""
    instants = [float(value) for line in measures for value in re.findall(r"\b(?:at|to)=([-+0-9.eE]+)", line)]
    if not instants:
        raise SearchError(f"no measured instant in {measures}")
    return max(instants)


def hold(text, instant):
    """Every pwl() source of a deck turned into its level at instant, for an operating point.

    Levels are kept as written ('0', '{vddd}'), so an instant on an edge between two
    levels is refused rather than interpolated."""

    def level(match):
        words = match.group(1).split()
        if not words or len(words) % 2:
            raise SearchError(f"pwl({match.group(1)}) has no (time, level) pairs")
        try:
            points = [(float(words[index]), words[index + 1]) for index in range(0, len(words), 2)]
        except ValueError as error:
            raise SearchError(f"pwl({match.group(1)}): {error}") from None
        if instant < points[0][0]:
            raise SearchError(f"instant {instant} is before pwl({match.group(1)})")
        for (start, value), (end, following) in zip(points, points[1:]):
            if start <= instant < end:
                if value != following:
                    raise SearchError(f"instant {instant} falls on an edge of pwl({match.group(1)})")
                return value
        return points[-1][1]
    return re.sub(r"pwl\(([^)]*)\)", level, text)


def extended(reset, early, end, fraction, limit=0.8):
    """The residual end - reset, carried on past a rail by the early step scaled to the whole window
    (fraction: the early instant's share of the window), so that a search far from the code still
    sees a residual that grows with the distance.

    Self-heating bends int over the window, so the early step's zero is not the end's: past a rail
    the farther of the two from zero is taken, which keeps the result monotonic in the code and
    leaves its only zero where the end is off the rails."""
    values = (reset, early, end)
    if not all(value is not None and math.isfinite(value) for value in values) or not 0 < fraction < 1:
        raise SearchError(f"no residual from reset {reset}, early {early}, end {end}")
    residual, scaled = end - reset, (early - reset) / fraction
    if residual <= -limit:
        return min(residual, scaled)
    if residual >= limit:
        return max(residual, scaled)
    return residual
