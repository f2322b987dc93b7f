"""Offset-code search for the trim bench.

The offset DAC's two arrays sum on one top plate, the LSB array swinging a
hundredth of the MSB span, so a code is one number v = 100*msb + lsb from 0 to
12827. The integrator residual is monotonic in v, and a secant search finds the
code that brings it to zero in three to five runs.
"""

import math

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


def secant(evaluate, first=(6000, 7000), tolerance=0.002, most=12, rising=True):
    """Search v for evaluate(v) = 0. Returns (v, residual, trials), trials a list of (v, residual).

    evaluate takes an integer code value and returns the residual in volts. Secant
    steps, clamped, until the residual changes sign; then false position inside the
    bracket, halving the retained end's residual when one end sticks (Illinois), so
    that a residual clipped by a saturated integrator still converges. The search
    stops within tolerance, when the bracket closes to one code, or after most runs;
    the best code tried is returned, which may miss where no code reaches zero.
    rising says whether the residual grows with the code; it sets the direction
    while both ends are clipped alike.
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
