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


def secant(evaluate, first=(6000, 7000), tolerance=0.002, most=8):
    """Search v for evaluate(v) = 0. Returns (v, residual, trials), trials a list of (v, residual).

    evaluate takes an integer code value and returns the residual in volts. The
    search stops within tolerance, on a repeated code, or after most runs; the
    best code tried is returned, which may miss where no code can reach zero.
    """
    trials = []

    def run(value):
        value = min(max(int(round(value)), 0), LAST)
        for done, residual in trials:
            if done == value:
                return residual
        residual = evaluate(value)
        if residual is None or not math.isfinite(residual):
            raise SearchError(f"the run at code {value} gave no residual")
        trials.append((value, residual))
        return residual

    a, b = first
    fa, fb = run(a), run(b)
    while len(trials) < most and abs(fb) > tolerance:
        if fb == fa:
            break
        step = -fb * (b - a) / (fb - fa)
        # keep a wild step within the range the slope can be trusted over
        step = max(min(step, 4 * abs(b - a) + 200), -4 * abs(b - a) - 200)
        nxt = min(max(int(round(b + step)), 0), LAST)
        if nxt == b:
            # within a code: try the neighbour on the other side of zero
            nxt = min(max(b + (1 if (fb < 0) == (fb - fa) * (b - a) > 0 else -1), 0), LAST)
            if any(done == nxt for done, _ in trials):
                break
        a, fa = b, fb
        b, fb = nxt, run(nxt)
    best = min(trials, key=lambda trial: abs(trial[1]))
    return best[0], best[1], trials


def worst(residuals):
    """The residual farthest from zero, with its sign, of (name, residual) pairs."""
    if not residuals:
        raise SearchError("no judged residual")
    for name, value in residuals:
        if value is None or not math.isfinite(value):
            raise SearchError(f"judged run {name} gave no residual")
    return max(residuals, key=lambda pair: abs(pair[1]))
