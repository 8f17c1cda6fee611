"""Least passing offset of one timing-check point: a verified bracket, then Illinois regula falsi."""
from dataclasses import dataclass
import math
from typing import NamedTuple

import numpy as np

# the criterion's own push-out limit, so that the search and the independent check judge alike
from .criterion import PUSH_OUT as PUSH_OUT_LIMIT

# resolution of a constraint value, absolute
RESOLUTION = 1e-12
# A first setting, to be revisited with the misses of the first sg13g2_dfrbp_1 runs: its CLK->Q
# cell_rise and cell_fall scale by 160x and 244x at tt_0p44V_m40C (reports/vth.md), about a
# quarter either side of their mean, and a constraint may follow either edge or a mix of both
BRACKET_SHARE = 0.25
# shipped typ_1p20V_25C setup and hold of sg13g2_dfrbp_1 cross zero along the transition index
# (-0.17 to 0.61 ns), where a share of the value is no width at all; a quarter of the about 0.1 ns
# between neighbouring table values
BRACKET_FLOOR = 25e-12
# four times wider per try, three tries: a prediction off by up to 64 half-widths is still found
BRACKET_GROWTH = 4.0
BRACKET_TRIES = 3
# The model residuals of tests/test_search.py end within 10 steps from a 15 ns bracket (bisection:
# 14 steps). Bisection from the widest bracket the widening can verify, h (4**3 - 4**2) with h a
# quarter of a 150 ns constraint (0.6 ns shipped setup times the 244x CLK->Q ratio of
# tt_0p44V_m40C), needs 21; a search that has not ended in twice that is not following a residual
# that falls with the offset.
MAX_STEPS = 42


class SearchError(RuntimeError):
    pass


class Outcome(NamedTuple):
    """One offset's transient: whether the DUT captured the right value, and its push-out.

    push_out is t_cq / t_cq(long offset) - 1 where captured; None or NaN where not.
    """
    captured: bool
    push_out: float | None = None


@dataclass(frozen=True)
class Search:
    """A constraint value with its cost: evaluate() calls, offsets simulated (DUT transients), and
    every (offset, outcome) in the order simulated. bracket is the verified bracket the regula
    falsi started from, final the one it ended with."""
    point: str
    value: float
    calls: int
    transients: int
    trace: tuple
    bracket: tuple
    final: tuple


def checked(outcome, point="", offset=None):
    """The outcome as Outcome(bool, float or None); a garbled one is refused."""
    where = f"{point} at offset {offset!r}"
    try:
        captured, push_out = outcome
    except (TypeError, ValueError):
        raise SearchError(f"{where}: outcome {outcome!r} is not (captured, push_out)") from None
    if not isinstance(captured, (bool, np.bool_)):
        raise SearchError(f"{where}: captured {captured!r} is not a boolean")
    if not captured:
        if push_out is None or (isinstance(push_out, (float, np.floating)) and math.isnan(push_out)):
            return Outcome(False, None)
        # a delay measured on a DUT that ended in the wrong state timed some other edge
        raise SearchError(f"{where}: push-out {push_out!r} given for a DUT that did not capture")
    if isinstance(push_out, (bool, np.bool_)) or not isinstance(push_out, (int, float, np.integer, np.floating)):
        raise SearchError(f"{where}: push-out {push_out!r} is not a number")
    push_out = float(push_out)
    # push-out -1 or below is a delay of zero or less
    if not math.isfinite(push_out) or push_out <= -1.0:
        raise SearchError(f"{where}: push-out {push_out!r} of a DUT that captured is not a delay ratio")
    return Outcome(True, push_out)


def residual(outcome, point="", offset=None):
    """g = push_out - PUSH_OUT_LIMIT where captured, +inf where not."""
    captured, push_out = checked(outcome, point, offset)
    return push_out - PUSH_OUT_LIMIT if captured else math.inf


def half_width(predicted, share=BRACKET_SHARE, floor=BRACKET_FLOOR):
    """h = max(share * |predicted|, floor)."""
    return max(share * abs(predicted), floor)


def bisection_count(low, high, resolution=RESOLUTION):
    """Steps of plain bisection from [low, high] to a bracket of at most resolution:
    ceil(log2((high - low) / resolution)), the bracket's two ends not counted."""
    width = high - low
    if not width > resolution:
        return 0
    count = math.ceil(math.log2(width / resolution))
    # log2 rounds; the count is the least n with width / 2**n <= resolution
    while width / 2 ** count > resolution:
        count += 1
    while count > 0 and width / 2 ** (count - 1) <= resolution:
        count -= 1
    return count


class _Runs:
    """evaluate() with its calls counted and every outcome checked and traced."""

    def __init__(self, evaluate, point):
        self.evaluate, self.point = evaluate, point
        self.calls, self.trace = 0, []

    def __call__(self, offsets):
        offsets = [float(x) for x in offsets]
        outcomes = self.evaluate(list(offsets))
        self.calls += 1
        try:
            outcomes = list(outcomes)
        except TypeError:
            raise SearchError(f"{self.point}: evaluate gave {outcomes!r}, not a list of outcomes") from None
        if len(outcomes) != len(offsets):
            raise SearchError(f"{self.point}: evaluate gave {len(outcomes)} outcomes for "
                              f"{len(offsets)} offsets")
        outcomes = [checked(outcome, self.point, x) for x, outcome in zip(offsets, outcomes)]
        self.trace.extend(zip(offsets, outcomes))
        return [residual(outcome) for outcome in outcomes]


def _bracket(runs, predicted, half, growth, tries, least=None):
    """Unsafe end, its residual, safe end, its residual; both evaluated, the first failing and the
    second passing, or SearchError. With a least offset no end lies below it, and where that least
    offset itself passes, the unsafe end is None: nothing below it may be run."""
    clamp = (lambda x: x) if least is None else (lambda x: max(x, least))
    low = clamp(predicted - half)
    high = max(predicted + half, low + half)
    g_low, g_high = runs([low, high])
    if g_low <= 0 < g_high:
        raise SearchError(f"{runs.point}: passes at {low!r} and fails at {high!r}, the safer offset; "
                          f"pass/fail is not monotone in the offset")
    for k in range(1, tries + 1):
        if g_low > 0 and g_high <= 0:
            return low, g_low, high, g_high
        if g_low <= 0 and low == least:
            return None, None, low, g_low
        if g_high > 0:
            # the safe end failed: it is the best unsafe end known, and the constraint lies above it
            low, g_low = high, g_high
            high = max(predicted + half * growth ** k, low + half)
            (g_high,) = runs([high])
        else:
            high, g_high = low, g_low
            low = clamp(predicted - half * growth ** k)
            (g_low,) = runs([low])
    if g_low > 0 and g_high <= 0:
        return low, g_low, high, g_high
    if g_low <= 0 and low == least:
        return None, None, low, g_low
    side = "fails at both ends" if g_high > 0 else "passes at both ends"
    raise SearchError(f"{runs.point}: no bracket after {tries} widenings by {growth}: "
                      f"[{low!r}, {high!r}] {side} (prediction {predicted!r}, half-width {half!r})")


def find_constraint(evaluate, predicted, point, *, share=BRACKET_SHARE, floor=BRACKET_FLOOR,
                    growth=BRACKET_GROWTH, tries=BRACKET_TRIES, resolution=RESOLUTION,
                    max_steps=MAX_STEPS, least=None):
    """The least offset that passes, to `resolution`, from a verified bracket around `predicted`.

    A larger offset is safer. At offset x the DUT either fails to capture the right value, or captures
    it with push-out p(x) = t_cq(x) / t_cq(long offset) - 1, and the residual is

        g(x) = p(x) - PUSH_OUT_LIMIT    where the DUT captured,
        g(x) = +inf                     where it did not;

    x passes where g(x) <= 0, and g is taken to fall with x. The bracket is predicted +- h,
    h = max(share x |predicted|, floor), both ends in one evaluate call; it is verified when its
    unsafe end fails and its safe end passes. Where the safe end fails it becomes the unsafe end and
    a new safe end is tried h x growth**k above the prediction (the mirror image where the unsafe
    end passes), at most `tries` times. Then Illinois regula falsi (Dowell and Jarratt, BIT 11,
    1971): the next offset is the chord's zero x = b - g(b)(b - a) / (g(b) - g(a)) of the unsafe end
    a and the safe end b, and where the same end is replaced twice in a row the residual kept at the
    other end is halved. While the unsafe end has g = +inf there is no chord, and the step bisects.

    evaluate(offsets) simulates a list of offsets (s) together and returns one (captured, push_out)
    per offset, in order. `point` names the point in every error (e.g. 'setup_rising rise s3 c2').

    The safe end is returned, not the midpoint: it is the one offset known to pass, so the Liberty
    value is never below a simulated pass, and it is pessimistic by less than `resolution`. The
    midpoint would be closer on average but may be an offset at which the DUT fails.

    With `least` (a pulse width's one full ramp) no offset below it is run: the bracket's unsafe end
    is clamped to it, and where it passes it is the value.

    Raises SearchError naming `point` where no bracket verifies within `tries` widenings, where an
    outcome is garbled or their count is not the offsets', and after `max_steps` steps of regula
    falsi; no value is returned from an unverified bracket.
    """
    if not math.isfinite(predicted):
        raise SearchError(f"{point}: prediction {predicted!r} is not a number")
    if not (resolution > 0 and share >= 0 and floor > 0 and growth > 1 and tries >= 0):
        raise SearchError(f"{point}: resolution {resolution!r} and floor {floor!r} must be positive, "
                          f"share {share!r} not negative, growth {growth!r} above 1, "
                          f"tries {tries!r} not negative")
    if least is not None and not math.isfinite(least):
        raise SearchError(f"{point}: least offset {least!r} is not a number")
    runs = _Runs(evaluate, point)
    low, g_low, high, g_high = _bracket(runs, predicted, half_width(predicted, share, floor), growth, tries, least)
    if low is None:
        return Search(point, high, runs.calls, len(runs.trace), tuple(runs.trace), (high, high), (high, high))
    bracket = (low, high)
    replaced = 0
    steps = 0
    while high - low > resolution:
        if steps == max_steps:
            raise SearchError(f"{point}: {max_steps} regula falsi steps left the bracket at "
                              f"[{low!r}, {high!r}], {high - low:.3g} s wide; the residual does "
                              f"not fall steadily with the offset (noise, or a non-monotone pass/fail)")
        steps += 1
        bisect = math.isinf(g_low)
        if bisect:
            x = (low + high) / 2
        else:
            x = high - g_high * (high - low) / (g_high - g_low)
            # a chord's zero closer than half the resolution to an end would move that end by
            # less than that; half a resolution in, a root near the end is straddled in one step
            x = min(max(x, low + resolution / 2), high - resolution / 2)
        if not low < x < high:
            raise SearchError(f"{point}: resolution {resolution!r} is below the float spacing "
                              f"of the offsets at [{low!r}, {high!r}]")
        (g,) = runs([x])
        if g <= 0:
            high, g_high = x, g
            if replaced == 1 and not bisect:
                g_low /= 2
            replaced = 1
        else:
            low, g_low = x, g
            if replaced == -1 and not bisect:
                g_high /= 2
            replaced = -1
        if bisect:
            # a bisection says nothing about which end the chord keeps replacing
            replaced = 0
    return Search(point, high, runs.calls, len(runs.trace), tuple(runs.trace), bracket, (low, high))


def serpentine(rows, columns):
    """Grid order in which every point after the first neighbours the one before it."""
    return [(i, j if i % 2 == 0 else columns - 1 - j) for i in range(rows) for j in range(columns)]


def _on_axis(known, axis, index, at):
    """(count, value) of one axis: the line through the two nearest known neighbours, both on one side
    (extrapolated) or one either side (interpolated), else the one neighbour's value, else (0, None).
    known maps an index on this axis to a value; at is the point's position on the axis."""
    before = [k for k in (index - 1, index - 2) if 0 <= k < len(axis)]
    after = [k for k in (index + 1, index + 2) if 0 <= k < len(axis)]
    runs = []
    for side in (before, after):
        run = []
        for k in side:
            if k not in known:
                break
            run.append(k)
        runs.append(run)
    if runs[0][:1] and runs[1][:1]:
        pair = (runs[0][0], runs[1][0])
    else:
        pair = tuple(max(runs, key=len))
    if len(pair) == 2:
        (a, b) = pair
        x_a, x_b = float(axis[a]), float(axis[b])
        return 2, known[a] + (known[b] - known[a]) * (at - x_a) / (x_b - x_a)
    if len(pair) == 1:
        return 1, known[pair[0]]
    return 0, None


def predict_grid(known, i, j, index_1, index_2):
    """Prediction of grid point (i, j) of one table from its neighbours in the table, or None where no
    neighbour is known. known maps (i, j) to a searched value (s).

    Along each axis the two nearest known neighbours on the point's line give the line through them
    at the point's transition (linear extrapolation, or interpolation where they stand either side);
    one known neighbour gives its value unscaled. The axis with two beats the axis with one; where
    both axes have as many, the prediction is the mean of the two, so that neither axis is preferred.
    Linear in the transition, not the index: the axes are not evenly spaced.
    """
    along_1 = _on_axis({a: value for (a, b), value in known.items() if b == j}, index_1, i, float(index_1[i]))
    along_2 = _on_axis({b: value for (a, b), value in known.items() if a == i}, index_2, j, float(index_2[j]))
    count = max(along_1[0], along_2[0])
    if count == 0:
        return None
    return float(np.mean([value for found, value in (along_1, along_2) if found == count]))
