import math
from collections.abc import Callable, Iterable, Mapping
from dataclasses import dataclass, field

import numpy as np

from nodeshift.waves import CrossingError, MeasureError, Wave, crossing, lowest, max_deviation, settles_at

PUSHOUT = 0.10  # allowed delay rise over the relaxed value
RAIL_BAND = 0.10  # fraction of VDD
RELAXED_AGREEMENT = 1e-12  # s, relaxed run against the run at twice the distance
RELAXED_MINIMUM = 3e-9  # s
RESOLUTION = 1e-12  # s
MAX_STEPS = 14
HALF_WIDTH = 25e-12  # s, first bracket around a prediction
HALF_WIDTH_MINIMUM = 5e-12  # s
WIDEN = 4
OUTWARD_STEP = 50e-12  # s, first step of the search from zero
OUTWARD_STEPS = 9  # steps, so the search reaches 25.55 ns and its last bracket bisects in 14


class ConstraintError(Exception):
    """A constraint that cannot be measured."""


class BracketError(ConstraintError):
    """A bracket that does not pass at one end and fail at the other."""


class BisectionError(ConstraintError):
    """A bisection that cannot reach its resolution within its step count."""


class RelaxedError(ConstraintError):
    """A relaxed reference that moves with the distance."""


@dataclass(frozen=True)
class Trial:
    passed: bool
    figures: Mapping[str, float] = field(default_factory=dict)
    reason: str = ""

    def __post_init__(self) -> None:
        object.__setattr__(self, "passed", bool(self.passed))
        if not self.passed and not self.reason:
            raise ValueError("a failed trial must carry a reason")


# ARGUMENT CHECKS


def _levels(vdd: float, threshold: float) -> tuple[float, float]:
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be a positive voltage, got {vdd!r}")
    if not 0 < threshold < 1:
        raise ValueError(f"threshold is a fraction of VDD between 0 and 1, got {threshold!r}")
    return threshold * vdd, RAIL_BAND * vdd


def _rail(value: int, vdd: float, name: str) -> float:
    if value not in (0, 1):
        raise ValueError(f"{name} must be 0 or 1, got {value!r}")
    return vdd if value else 0.0


def _limit(relaxed: float) -> float:
    if not (math.isfinite(relaxed) and relaxed > 0):
        raise ValueError(f"relaxed delay must be a positive time, got {relaxed!r}")
    return relaxed * (1 + PUSHOUT)


# MEASUREMENT PIECES


def _toward(value: int) -> str:
    return "rise" if value else "fall"


def _band_edge(rail: float, band: float, value: int) -> float:
    return rail - band if value else rail + band


def _find(wave: Wave, level: float, edge: str, after: float, before: float) -> float | None:
    try:
        return crossing(wave, level, edge, after=after, before=before)
    except CrossingError:
        return None


def _starts_at(wave: Wave, t: float, rail: float, band: float) -> None:
    value = settles_at(wave, t)
    if abs(value - rail) > band:
        raise MeasureError(
            f"{wave.name} is at {value:.3f} V at {t:.6g} s, not within {band:.3f} V of its start rail "
            f"{rail:.3f} V, so the trial starts from the wrong state"
        )


def _drift(wave: Wave, rail: float, entry: float, end: float) -> float:
    """Largest distance from rail over (entry, end], where entry is a band-edge crossing."""
    # The entry point itself is left out because it lies on the band edge, where rounding decides the comparison.
    later = (wave.time > entry) & (wave.time <= end)
    voltage = np.append(wave.voltage[later], settles_at(wave, end))
    return float(np.max(np.abs(voltage - rail)))


def _ps(t: float) -> str:
    return f"{t * 1e12:.1f} ps"


def _slow(wave: Wave, delay: float, limit: float, what: str) -> str:
    return f"{what} of {wave.name} is {_ps(delay)}, above the limit of {_ps(limit)}"


def _moves(wave: Wave, deviation: float, vdd: float) -> str:
    return f"{wave.name} moves {deviation:.3f} V ({deviation / vdd:.1%} of VDD) from its rail"


def _capture(
    wave: Wave,
    value: int,
    start: float,
    end: float,
    relaxed: float,
    vdd: float,
    threshold: float,
    what: str,
    figures: dict[str, float],
) -> tuple[float, str]:
    """Delay and rail entry of wave moving to value after start; returns (entry, reason)."""
    middle, band = _levels(vdd, threshold)
    rail = _rail(value, vdd, "value")
    limit = figures["limit"] = _limit(relaxed)

    settle = _find(wave, middle, _toward(value), start, end)
    if settle is None:
        return math.nan, f"{wave.name} never crosses {threshold:.0%} of VDD toward {value} by {end:.6g} s"
    delay = figures["delay"] = settle - start
    if delay > limit:
        return math.nan, _slow(wave, delay, limit, what)

    entry = _find(wave, _band_edge(rail, band, value), _toward(value), settle, end)
    if entry is None:
        final = figures["final"] = settles_at(wave, end)
        return math.nan, f"{wave.name} ends at {final:.3f} V, never within {band:.3f} V of its rail {rail:.3f} V"
    return entry, ""


# FLIP-FLOP RULES


def flop_setup_trial(
    clock: Wave,
    q: Wave,
    *,
    new: int,
    relaxed: float,
    vdd: float,
    threshold: float,
    end: float,
    after: float | None = None,
    reference_edge: str = "rise",
) -> Trial:
    """Setup or recovery trial: Q takes new at the first reference edge after `after`.

    A clear or preset pulse is judged the same way, with its asserting edge as the reference."""
    middle, band = _levels(vdd, threshold)
    rail = _rail(new, vdd, "new")
    if reference_edge not in ("rise", "fall"):
        raise ValueError(f"reference_edge must be rise or fall, got {reference_edge!r}")
    edge = crossing(clock, middle, reference_edge, after=after)
    _starts_at(q, edge, vdd - rail, band)
    figures = {"reference": edge}

    _, reason = _capture(q, new, edge, end, relaxed, vdd, threshold, "CLK-to-Q", figures)
    if reason:
        return Trial(False, figures, reason)

    final = figures["final"] = settles_at(q, end)
    if abs(final - rail) > band:
        return Trial(False, figures, f"{q.name} ends at {final:.3f} V, not within {band:.3f} V of {rail:.3f} V")
    return Trial(True, figures)


def flop_hold_trial(
    clock: Wave,
    q: Wave,
    *,
    old: int,
    relaxed: float,
    vdd: float,
    threshold: float,
    end: float,
    after: float | None = None,
) -> Trial:
    """Hold trial: Q starts at !old, captures old at CLK rise and keeps it while D moves to !old."""
    middle, band = _levels(vdd, threshold)
    rail = _rail(old, vdd, "old")
    edge = crossing(clock, middle, "rise", after=after)
    _starts_at(q, edge, vdd - rail, band)
    figures = {"reference": edge}

    entry, reason = _capture(q, old, edge, end, relaxed, vdd, threshold, "CLK-to-Q", figures)
    if reason:
        return Trial(False, figures, reason)

    deviation = figures["deviation"] = _drift(q, rail, entry, end)
    if deviation > band:
        return Trial(False, figures, _moves(q, deviation, vdd))
    return Trial(True, figures)


def flop_keep_trial(
    clock: Wave,
    q: Wave,
    *,
    old: int,
    vdd: float,
    threshold: float,
    end: float,
    after: float | None = None,
) -> Trial:
    """Keep trial: Q holds old through the CLK rise.

    This judges removal, where old is the cleared or preset value, and a setup or hold whose correct
    outcome is the value already stored (a data enable or scan enable selecting the stored value)."""
    middle, band = _levels(vdd, threshold)
    rail = _rail(old, vdd, "old")
    edge = crossing(clock, middle, "rise", after=after)
    _starts_at(q, edge, rail, band)
    figures = {"reference": edge}

    deviation = figures["deviation"] = max_deviation(q, rail, edge, end)
    if deviation > band:
        return Trial(False, figures, _moves(q, deviation, vdd))
    return Trial(True, figures)


# LATCH RULES


def latch_setup_trial(
    data: Wave,
    gate: Wave,
    q: Wave,
    *,
    new: int,
    relaxed: float,
    vdd: float,
    threshold: float,
    end: float,
    after: float | None = None,
) -> Trial:
    """setup_falling trial: D moves to new, Q follows through the open latch and keeps it after GATE falls."""
    middle, band = _levels(vdd, threshold)
    rail = _rail(new, vdd, "new")
    launch = crossing(data, middle, _toward(new), after=after)
    close = crossing(gate, middle, "fall", after=after)
    if close > end:
        raise MeasureError(f"{gate.name} falls at {close:.6g} s, after the window end {end:.6g} s")
    _starts_at(q, launch, vdd - rail, band)
    figures = {"constrained": launch, "reference": close}

    # Delay is timed from the D edge because the GATE-referred figure is negative in the relaxed run.
    entry, reason = _capture(q, new, launch, end, relaxed, vdd, threshold, "D-to-Q", figures)
    if reason:
        return Trial(False, figures, reason)

    deviation = figures["deviation"] = _drift(q, rail, max(entry, close), end)
    if deviation > band:
        return Trial(False, figures, _moves(q, deviation, vdd) + " after GATE falls")
    return Trial(True, figures)


def latch_hold_trial(
    data: Wave,
    gate: Wave,
    q: Wave,
    *,
    old: int,
    vdd: float,
    threshold: float,
    end: float,
    after: float | None = None,
) -> Trial:
    """hold_falling trial: Q keeps old, latched at the GATE fall, while D moves to !old."""
    middle, band = _levels(vdd, threshold)
    rail = _rail(old, vdd, "old")
    close = crossing(gate, middle, "fall", after=after)
    change = crossing(data, middle, _toward(1 - old), after=after)

    # Watch Q from the earlier edge, since a negative hold moves D while the latch is still open.
    start = min(close, change)
    _starts_at(q, start, rail, band)
    figures = {"constrained": change, "reference": close}

    deviation = figures["deviation"] = max_deviation(q, rail, start, end)
    if deviation > band:
        return Trial(False, figures, _moves(q, deviation, vdd))
    return Trial(True, figures)


# CLOCK-GATE RULES


def _high_phase(clock: Wave, middle: float, after: float | None) -> tuple[float, float]:
    rise = crossing(clock, middle, "rise", after=after)
    fall = crossing(clock, middle, "fall", after=rise)
    return rise, fall


def clock_gate_enabling_trial(
    clock: Wave,
    gclk: Wave,
    *,
    relaxed: float,
    vdd: float,
    threshold: float,
    after: float | None = None,
) -> Trial:
    """Enabling setup or hold trial: GCLK gives a full pulse in the first CLK high phase after `after`."""
    middle, band = _levels(vdd, threshold)
    rise, fall = _high_phase(clock, middle, after)
    _starts_at(gclk, rise, 0.0, band)
    figures = {"reference": rise, "phase_end": fall}

    entry, reason = _capture(gclk, 1, rise, fall, relaxed, vdd, threshold, "CLK-to-GCLK", figures)
    if reason:
        return Trial(False, figures, reason + " in the CLK high phase")

    deviation = figures["deviation"] = _drift(gclk, vdd, entry, fall)
    if deviation > band:
        return Trial(False, figures, _moves(gclk, deviation, vdd) + " before CLK falls")
    return Trial(True, figures)


def clock_gate_disabling_trial(
    clock: Wave,
    gclk: Wave,
    *,
    vdd: float,
    threshold: float,
    after: float | None = None,
) -> Trial:
    """Disabling setup or hold trial: GCLK stays at ground for the first CLK high phase after `after`."""
    middle, band = _levels(vdd, threshold)
    rise, fall = _high_phase(clock, middle, after)
    _starts_at(gclk, rise, 0.0, band)
    figures = {"reference": rise, "phase_end": fall}

    deviation = figures["deviation"] = max_deviation(gclk, 0.0, rise, fall)
    if deviation > band:
        return Trial(False, figures, _moves(gclk, deviation, vdd) + " in the CLK high phase")
    return Trial(True, figures)


def clock_gate_pulse_trial(
    clock: Wave,
    gclk: Wave,
    *,
    new: int,
    relaxed: float | None,
    vdd: float,
    threshold: float,
    after: float | None = None,
) -> Trial:
    """Low CLK pulse trial: GCLK reaches ground in the pulse, and the next high phase shows the new enable."""
    middle, band = _levels(vdd, threshold)
    fall = crossing(clock, middle, "fall", after=after)
    rise = crossing(clock, middle, "rise", after=fall)
    floor = lowest(gclk, fall, rise)
    if floor > band:
        return Trial(False, {"pulse_start": fall, "pulse_end": rise, "lowest": floor},
                     f"{gclk.name} stays at {floor:.3f} V or above through the low pulse, above {band:.3f} V")
    if new:
        return clock_gate_enabling_trial(clock, gclk, relaxed=relaxed, vdd=vdd, threshold=threshold, after=fall)
    return clock_gate_disabling_trial(clock, gclk, vdd=vdd, threshold=threshold, after=fall)


# BISECTION


@dataclass(frozen=True)
class Bracket:
    passing: float  # s
    failing: float  # s
    trail: tuple[tuple[float, bool], ...]


@dataclass(frozen=True)
class Bisection:
    value: float  # s, passing end
    failing: float  # s
    trials: int
    trail: tuple[tuple[float, bool], ...]


def _run(trial: Callable[[float], Trial], offset: float) -> bool:
    result = trial(offset)
    if not isinstance(result, Trial):
        raise TypeError(f"trial at offset {offset!r} returned {type(result).__name__}, not Trial")
    return result.passed


def _offset(value: float, name: str) -> float:
    if not math.isfinite(value):
        raise ValueError(f"{name} offset must be finite, got {value!r}")
    return float(value)


def _steps_needed(width: float, resolution: float) -> int:
    steps = 0
    while width > resolution:
        width *= 0.5
        steps += 1
    return steps


def bisect(
    trial: Callable[[float], Trial],
    passing: float,
    failing: float,
    resolution: float = RESOLUTION,
    max_steps: int = MAX_STEPS,
    known: Iterable[tuple[float, bool]] = (),
) -> Bisection:
    """Bisect offset between a passing and a failing end; `known` holds results already run."""
    passing = _offset(passing, "passing")
    failing = _offset(failing, "failing")
    if not (math.isfinite(resolution) and resolution > 0):
        raise ValueError(f"resolution must be a positive time, got {resolution!r}")
    if passing == failing:
        raise BracketError(f"passing and failing ends are both {_ps(passing)}")
    needed = _steps_needed(abs(passing - failing), resolution)
    if needed > max_steps:
        raise BisectionError(
            f"a bracket of {_ps(abs(passing - failing))} needs {needed} steps to reach {_ps(resolution)}, "
            f"more than the {max_steps} allowed"
        )

    trail = list(known)
    results = dict(trail)

    def outcome(offset: float) -> bool:
        if offset not in results:
            results[offset] = _run(trial, offset)
            trail.append((offset, results[offset]))
        return results[offset]

    if not outcome(passing):
        raise BracketError(f"the passing end {_ps(passing)} fails")
    if outcome(failing):
        raise BracketError(f"the failing end {_ps(failing)} passes")

    steps = 0
    while abs(passing - failing) > resolution:
        if steps == max_steps:
            raise BisectionError(
                f"{max_steps} steps leave a bracket of {_ps(abs(passing - failing))}, wider than {_ps(resolution)}"
            )
        middle = 0.5 * (passing + failing)
        if outcome(middle):
            passing = middle
        else:
            failing = middle
        steps += 1
    return Bisection(passing, failing, len(trail), tuple(trail))


def bracket_from_prediction(
    trial: Callable[[float], Trial],
    predicted: float,
    half_width: float = HALF_WIDTH,
    widen: int = WIDEN,
    passing_side: int = 1,
) -> Bracket:
    """Bracket around a predicted offset; passing_side is +1 when larger offsets pass, -1 when smaller do."""
    predicted = _offset(predicted, "predicted")
    if passing_side not in (1, -1):
        raise ValueError(f"passing_side must be +1 or -1, got {passing_side!r}")
    if not (math.isfinite(half_width) and half_width > 0):
        raise ValueError(f"half_width must be a positive time, got {half_width!r}")
    if widen < 0:
        raise ValueError(f"widen must not be negative, got {widen!r}")

    trail: list[tuple[float, bool]] = []
    passing: float | None = None
    failing: float | None = None

    # Only the side still unresolved is widened, and each end kept is the innermost one that was run.
    for doubling in range(widen + 1):
        reach = half_width * 2**doubling
        if passing is None:
            offset = predicted + passing_side * reach
            trail.append((offset, _run(trial, offset)))
            if trail[-1][1]:
                passing = offset
            else:
                failing = offset
                continue
        if failing is None:
            offset = predicted - passing_side * reach
            trail.append((offset, _run(trial, offset)))
            if trail[-1][1]:
                passing = offset
            else:
                failing = offset
        if passing is not None and failing is not None:
            return Bracket(passing, failing, tuple(trail))

    outcome = "passed" if failing is None else "failed"
    raise BracketError(
        f"every trial within {_ps(half_width * 2**widen)} of the prediction {_ps(predicted)} {outcome}"
    )


def bracket_outward(
    trial: Callable[[float], Trial],
    start: float = 0.0,
    step: float = OUTWARD_STEP,
    max_steps: int = OUTWARD_STEPS,
    passing_side: int = 1,
) -> Bracket:
    """Bracket found by stepping away from start, each step twice the last, toward the other outcome."""
    start = _offset(start, "start")
    if passing_side not in (1, -1):
        raise ValueError(f"passing_side must be +1 or -1, got {passing_side!r}")
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"step must be a positive time, got {step!r}")
    if max_steps < 1:
        raise ValueError(f"max_steps must be at least 1, got {max_steps!r}")

    trail = [(start, _run(trial, start))]

    # A passing start moves toward failing offsets, a failing one toward passing offsets
    direction = -passing_side if trail[0][1] else passing_side
    offset, width = start, step
    for _ in range(max_steps):
        offset += direction * width
        trail.append((offset, _run(trial, offset)))
        if trail[-1][1] != trail[-2][1]:
            ends = {outcome: place for place, outcome in trail[-2:]}
            return Bracket(ends[True], ends[False], tuple(trail))
        width *= 2
    outcome = "passed" if trail[0][1] else "failed"
    raise BracketError(f"every trial from {_ps(start)} to {_ps(offset)} {outcome}")


def bisect_outward(
    trial: Callable[[float], Trial],
    start: float = 0.0,
    step: float = OUTWARD_STEP,
    max_steps: int = OUTWARD_STEPS,
    passing_side: int = 1,
    resolution: float = RESOLUTION,
    bisect_steps: int = MAX_STEPS,
) -> Bisection:
    """Outward search from start, then bisection of the first bracket found."""
    bracket = bracket_outward(trial, start, step, max_steps, passing_side)
    return bisect(trial, bracket.passing, bracket.failing, resolution, bisect_steps, known=bracket.trail)


def bisect_from_prediction(
    trial: Callable[[float], Trial],
    predicted: float,
    passing_side: int = 1,
    half_width: float = HALF_WIDTH,
    widen: int = WIDEN,
    resolution: float = RESOLUTION,
    max_steps: int = MAX_STEPS,
) -> Bisection:
    """Bracket from a prediction, then bisect, reusing the bracket's trials."""
    bracket = bracket_from_prediction(trial, predicted, half_width, widen, passing_side)
    return bisect(trial, bracket.passing, bracket.failing, resolution, max_steps, known=bracket.trail)


# RELAXED REFERENCE


def relaxed_distance(
    related_slew: float,
    constrained_slew: float,
    expected_delay: float,
    minimum: float = RELAXED_MINIMUM,
    slew_span: float = 0.6,
) -> float:
    """Edge distance for the relaxed run: both full ramps plus three output delays, at least `minimum`."""
    for name, value in (("related_slew", related_slew), ("constrained_slew", constrained_slew)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be a non-negative time, got {value!r}")
    if not (math.isfinite(expected_delay) and expected_delay >= 0):
        raise ValueError(f"expected_delay must be a non-negative time, got {expected_delay!r}")
    if not 0 < slew_span <= 1:
        raise ValueError(f"slew_span is the fraction of the swing between the slew thresholds, got {slew_span!r}")
    distance = related_slew / slew_span + constrained_slew / slew_span + 3 * expected_delay
    return max(distance, minimum)


def confirm_relaxed(measure: Callable[[float], float], distance: float) -> float:
    """Relaxed delay at distance, which must agree with the run at twice the distance."""
    if not (math.isfinite(distance) and distance > 0):
        raise ValueError(f"distance must be a positive time, got {distance!r}")
    near = measure(distance)
    far = measure(2 * distance)
    if not (math.isfinite(near) and math.isfinite(far)):
        raise RelaxedError(f"relaxed delay is not finite ({near!r} at {distance:.6g} s, {far!r} at twice that)")
    if abs(near - far) > RELAXED_AGREEMENT:
        raise RelaxedError(
            f"relaxed delay is {_ps(near)} at {distance:.6g} s and {_ps(far)} at {2 * distance:.6g} s, "
            f"which differ by more than {_ps(RELAXED_AGREEMENT)}"
        )
    return near
