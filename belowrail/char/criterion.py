"""Pass criterion of a timing-check point, the error budget and the independent check."""
from dataclasses import dataclass
import math
import numbers

import numpy as np

from . import spice
from .delay import FINAL_SHARE

# a clock-to-output delay this share above its long-offset value is a failed capture
PUSH_OUT = 0.10
# The same margin as the final-state rule: an output within a tenth of the swing of a rail counts as
# at that rail, so a held output that strays that far has made a move the final rule would have
# called a state if it had been sampled then.
RUNT_SHARE = 1 - FINAL_SHARE
# ngspice's max and min see the simulated time points, its find ... at= interpolates between them, so
# the final value of a held output may lie a little outside them (30 uV at typ_1p20V_25C: removal,
# 18.6 ps edges); this share of the supply is the most that is taken as that, not as a garbled deck
EXTREMES_SLACK = 1e-3
# interpolation miss + 2 x resolution + 2 x noise floor must stay within this
ERROR_BOUND = 10e-12
RESOLUTION_FACTOR = 2
NOISE_FACTOR = 2
# the independent check moves the interpolated value by the whole budget
CHECK_OFFSET = ERROR_BOUND
SWEEP_STEP = 1e-12
# A sweep that reaches 40 ps past the checked point (50 ps from the table, five times the budget)
# without finding the edge stops: the figure is then a broken table, not an error to quote.
SWEEP_STEPS = 40
# spread of one constraint searched under the noise variants must be under this
NOISE_BOUND = 2e-12

KINDS = ("final", "tcq", "peak", "trough")


class CheckError(RuntimeError):
    """The independent check could not give an edge: contradictory sides, a sweep that ran out of
    steps, or a pass function that returned no verdict."""


@dataclass(frozen=True)
class Outcome:
    """One DUT at one offset. captured: it passed the criterion. push_out: tcq / tcq_long - 1 where the
    output crossed. settled: it took (or held) the right value, late or not, so that a search can tell a
    capture that came too late, or a held output that ended right after a runt, which have a push-out
    or an excursion to steer by, from one that never came. excursion: a held output's largest distance
    from its rail over the window, as a share of the supply."""
    dut: str
    captured: bool
    push_out: float = None
    why: str = ""
    settled: bool = None
    excursion: float = None

    def __post_init__(self):
        if self.settled is None:
            object.__setattr__(self, "settled", self.captured)


def measures_of(values, dut):
    """The measures of one DUT out of a deck's {name: value}, each named kind_<dut>:

        final_<dut>   .meas tran final_<dut> find v(out) at=<end of window>
        tcq_<dut>     .meas tran tcq_<dut> trig v(clk) ... targ v(out) val=<threshold> rise|fall=last
        peak_<dut>    .meas tran peak_<dut> max v(out) from=<settled> to=<end of window>
        trough_<dut>  .meas tran trough_<dut> min v(out) from=<settled> to=<end of window>

    tcq times the last crossing, so an output that crosses, falls back and settles late is timed at
    its settling edge. peak_ and trough_ are measured only where the output must not move. Values are
    SI (V, s) as spice.parse returns them, None where the measure itself failed."""
    dut = dut.lower()
    return {f"{kind}_{dut}": values[f"{kind}_{dut}"] for kind in KINDS if f"{kind}_{dut}" in values}


def _split(measures):
    """{kind: value} and the DUT name; a name of no known kind or a second DUT is a garbled input."""
    if not isinstance(measures, dict) or not measures:
        raise spice.SpiceError(f"no measures given: {measures!r}")
    found, duts = {}, set()
    for name, value in measures.items():
        kind, _, dut = str(name).lower().partition("_")
        if kind not in KINDS or not dut:
            raise spice.SpiceError(f"{name}: not a measure of a constraint deck ({', '.join(KINDS)})")
        if value is not None and (isinstance(value, bool) or not isinstance(value, numbers.Real)
                                  or not math.isfinite(value)):
            raise spice.SpiceError(f"{name}: garbled value {value!r}")
        found[kind] = None if value is None else float(value)
        duts.add(dut)
    if len(duts) > 1:
        raise spice.SpiceError(f"measures of more than one DUT: {', '.join(sorted(duts))}")
    return found, duts.pop()


def _need(found, kind, dut):
    if kind not in found:
        raise spice.SpiceError(f"{kind}_{dut} missing from the measures")
    if found[kind] is None:
        raise spice.SpiceError(f"{kind}_{dut} failed")
    return found[kind]


def judge(measures, expected_level, vdd, long_delay, moves=True):
    """Outcome of one DUT from its measures; raises spice.SpiceError where the deck, not the cell, failed.

        captured  =  final beyond FINAL_SHARE of the swing on the expected side
                     and  tcq <= (1 + PUSH_OUT) x long_delay                  (moves)
                     and  max |v - rail| < RUNT_SHARE x vdd over the window   (held)

    rail = expected_level x vdd, so a held output's excursion needs no direction. The search and the
    independent check both call judge(), so they judge alike.

    A failed tcq is a capture failure only where the final value shows the output did not switch.
    An output that ended at the right value yet never crossed its threshold after the clock either
    started there (a wrong preset) or crossed before the window opened: both are deck errors, and
    taking them as a pass would list an offset the cell was never shown to meet.
    """
    if isinstance(expected_level, bool) or expected_level not in (0, 1):
        raise ValueError(f"expected level {expected_level!r} is not 0 or 1")
    for name, value in (("vdd", vdd), ("long_delay", long_delay)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a positive finite number")
    found, dut = _split(measures)
    final = _need(found, "final", dut)
    rail = expected_level * vdd
    reached = final > FINAL_SHARE * vdd if expected_level else final < (1 - FINAL_SHARE) * vdd
    tcq = found.get("tcq")
    if tcq is not None and tcq <= 0:
        raise spice.SpiceError(f"tcq_{dut}: clock-to-output delay {tcq:.6g} s is not positive")
    if moves:
        if "tcq" not in found:
            raise spice.SpiceError(f"tcq_{dut} missing from the measures")
        push_out = None if tcq is None else tcq / long_delay - 1
        if not reached:
            crossed = "never crossed" if tcq is None else f"crossed at {tcq * 1e12:.4g} ps"
            return Outcome(dut, False, push_out, f"{crossed}, ended at {final:.4g} V, expected {rail:.4g} V")
        if tcq is None:
            raise spice.SpiceError(f"tcq_{dut} failed although the output ended at {final:.4g} V "
                                   f"(expected {rail:.4g} V): no crossing after the clock")
        if tcq > (1 + PUSH_OUT) * long_delay:
            return Outcome(dut, False, push_out, f"tcq {tcq * 1e12:.4g} ps is {push_out * 100:.3g}% above "
                                                 f"{long_delay * 1e12:.4g} ps, limit {PUSH_OUT * 100:g}%", True)
        return Outcome(dut, True, push_out)
    peak, trough = _need(found, "peak", dut), _need(found, "trough", dut)
    slack = EXTREMES_SLACK * vdd
    if not (trough <= peak and trough - slack <= final <= peak + slack):
        raise spice.SpiceError(f"{dut}: final {final:.6g} V outside min {trough:.6g} V .. max {peak:.6g} V")
    peak, trough = max(peak, final), min(trough, final)
    excursion = max(abs(peak - rail), abs(trough - rail))
    share = excursion / vdd
    if not reached:
        return Outcome(dut, False, None, f"moved to {final:.4g} V, expected to hold {rail:.4g} V", False, share)
    if excursion >= RUNT_SHARE * vdd:
        return Outcome(dut, False, None, f"runt of {excursion:.4g} V from {rail:.4g} V, limit "
                                         f"{RUNT_SHARE * vdd:.4g} V, though it ended at {final:.4g} V", True, share)
    if tcq is not None:
        raise spice.SpiceError(f"tcq_{dut} crossed at {tcq:.6g} s while the output stayed within "
                               f"{excursion:.4g} V of {rail:.4g} V")
    return Outcome(dut, True, None, "", True, share)


def steer(outcome):
    """(settled, push-out) of an Outcome for search.find_constraint, whose residual is push-out - PUSH_OUT.

    A moving output gives its push-out. A held output gives PUSH_OUT x excursion / RUNT_SHARE, its
    excursion scaled so that the two limits meet: it passes the search where it passes judge(), and
    a runt that ended right still has a residual for the chord. One that flipped has none.
    """
    if not isinstance(outcome, Outcome):
        raise TypeError(f"{outcome!r} is not an Outcome")
    if not outcome.settled:
        return False, None
    if outcome.push_out is not None:
        push_out = outcome.push_out
    elif outcome.excursion is not None:
        push_out = PUSH_OUT * outcome.excursion / RUNT_SHARE
    else:
        raise ValueError(f"{outcome.dut}: settled with neither a push-out nor an excursion")
    if (push_out <= PUSH_OUT) != outcome.captured:
        # judge() compares the delay or excursion itself; the ratio here may round across the limit
        # at an exact tie, and then the verdict is judge()'s, the ratio moved onto its side of the limit
        if not math.isclose(push_out, PUSH_OUT, rel_tol=1e-12, abs_tol=0.0):
            raise ValueError(f"{outcome.dut}: the search's limit and the criterion disagree on {outcome!r}")
        push_out = PUSH_OUT if outcome.captured else math.nextafter(PUSH_OUT, math.inf)
    return True, push_out


def _badness(outcome):
    # a wrong value ranks above a late one, and one that never crossed above one that crossed and
    # fell back; a held output that passed has no delay and ranks below any that moved; name and
    # text settle ties so order never matters
    if outcome.push_out is not None:
        late = outcome.push_out
    else:
        late = -math.inf if outcome.captured else math.inf
    return (not outcome.captured, not outcome.settled, late, outcome.dut, outcome.why)


def worst(outcomes):
    """Of the Outcomes of one offset (edges of D, side states): a failing one if any (a wrong value
    before a late one), else the one with the largest push-out; the same one whatever the order."""
    outcomes = list(outcomes)
    if not outcomes:
        raise ValueError("no outcomes to take the worst of")
    for outcome in outcomes:
        if not isinstance(outcome, Outcome):
            raise TypeError(f"{outcome!r} is not an Outcome")
    return max(outcomes, key=_badness)


def captured(outcomes):
    """The offset passes only where every DUT of every edge and side state passes."""
    return worst(outcomes).captured


@dataclass(frozen=True)
class Budget:
    total: float
    holds: bool


def _length(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} {value!r} is not a finite non-negative time")
    return float(value)


def budget(interpolation_miss, resolution, noise_floor, bound=ERROR_BOUND):
    """total = miss + 2 x resolution + 2 x noise floor; holds where total <= bound."""
    total = (_length("interpolation miss", interpolation_miss)
             + RESOLUTION_FACTOR * _length("resolution", resolution)
             + NOISE_FACTOR * _length("noise floor", noise_floor))
    return Budget(total, total <= _length("bound", bound))


@dataclass(frozen=True)
class Check:
    """holds: the safe side passed and the unsafe side failed. error: where it did not hold, the
    least passing offset found by the sweep minus the interpolated value, else None. runs: calls of
    the criterion, each one simulation."""
    holds: bool
    error: float
    runs: int


def independent_check(interpolated, passes_at, offset=CHECK_OFFSET, step=SWEEP_STEP, steps=SWEEP_STEPS):
    """The independent check: interpolated + offset must pass and interpolated - offset must fail,
    larger offsets being safer (for a hold check the caller states the offset so that this holds).

    The check points are taken as they are, so an edge exactly at interpolated + offset holds (the
    criterion passes at its edge) and one exactly at interpolated - offset does not. Where one side
    misbehaves, the sweep walks away from the table in steps from one step beyond that side's point:
    the point itself already showed the edge lies further out, and starting at the table would only
    repeat it. The edge is the least offset on the step grid that passes, so the error is quoted on
    the passing side of the true edge, to within one step.
    """
    if isinstance(interpolated, bool) or not isinstance(interpolated, numbers.Real) or not math.isfinite(interpolated):
        raise ValueError(f"interpolated value {interpolated!r} is not a finite number")
    runs = 0

    def verdict(point):
        nonlocal runs
        runs += 1
        result = passes_at(point)
        if not isinstance(result, (bool, np.bool_)):
            raise CheckError(f"criterion at {point * 1e12:.4g} ps gave {result!r}, not a pass or a fail")
        return bool(result)

    safe = verdict(interpolated + offset)
    unsafe = verdict(interpolated - offset)
    if safe and not unsafe:
        return Check(True, None, runs)
    if not safe and unsafe:
        raise CheckError(f"at {interpolated * 1e12:.4g} ps the criterion fails {offset * 1e12:g} ps to the safe "
                         f"side and passes {offset * 1e12:g} ps to the unsafe side: not monotonic in offset")
    # safe side failed: the edge is later, walk up to the first pass; unsafe side passed: the edge is
    # earlier, walk down to the first fail and keep the last pass above it
    first = math.floor(offset / step * (1 + 1e-9)) + 1
    passing = -offset
    for k in range(first, first + steps):
        if not safe:
            if verdict(interpolated + k * step):
                return Check(False, k * step, runs)
        elif verdict(interpolated - k * step):
            passing = -k * step
        else:
            return Check(False, passing, runs)
    side = "up" if not safe else "down"
    raise CheckError(f"no edge within {(first + steps - 1) * step * 1e12:.4g} ps {side} of the interpolated "
                     f"{interpolated * 1e12:.4g} ps after {runs} runs")


@dataclass(frozen=True)
class Floor:
    spread: float
    holds: bool


def noise_floor(values, bound=NOISE_BOUND):
    """Spread (max - min) of one constraint searched under the noise variants; holds where < bound."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"a noise floor needs the constraint under at least two variants, got {len(values)}")
    for value in values:
        if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"noise variant value {value!r} is not a finite number")
    array = np.asarray(values, float)
    spread = float(array.max() - array.min())
    return Floor(spread, spread < bound)
