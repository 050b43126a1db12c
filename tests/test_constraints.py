import math

import numpy as np
import pytest

from nodeshift.constraints import (
    MAX_STEPS,
    OUTWARD_STEP,
    OUTWARD_STEPS,
    BisectionError,
    BracketError,
    RelaxedError,
    Trial,
    bisect,
    bisect_from_prediction,
    bisect_outward,
    bracket_from_prediction,
    bracket_outward,
    clock_gate_disabling_trial,
    clock_gate_pulse_trial,
    clock_gate_enabling_trial,
    confirm_relaxed,
    flop_hold_trial,
    flop_keep_trial,
    flop_setup_trial,
    latch_hold_trial,
    latch_setup_trial,
    relaxed_distance,
)
from nodeshift.constraint_tables import confirm_growing
from nodeshift.waves import MeasureError, Wave

VDD = 1.8
THRESHOLD = 0.5
RELAXED = 300e-12
RAMP = 40e-12
EDGE = 1e-9
END = 5e-9
LEVELS = {"vdd": VDD, "threshold": THRESHOLD}


def wave(name: str, start: float, *changes: tuple[float, float]) -> Wave:
    """Piecewise-linear wave from start, with each change a RAMP-wide ramp centred on its time."""
    time, voltage, level = [0.0], [start], start
    for at, target in changes:
        time += [at - RAMP / 2, at + RAMP / 2]
        voltage += [level, target]
        level = target
    time.append(END)
    voltage.append(level)
    return Wave(np.array(time), np.array(voltage), name)


def rail(value: int) -> float:
    return VDD * value


def clock() -> Wave:
    return wave("CLK", 0.0, (EDGE, VDD))


# FLIP-FLOP SETUP AND RECOVERY


@pytest.mark.parametrize("new", [0, 1])
@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False)])
def test_flop_setup_pushout_limit(new, factor, passed):
    q = wave("Q", rail(1 - new), (EDGE + factor * RELAXED, rail(new)))
    trial = flop_setup_trial(clock(), q, new=new, relaxed=RELAXED, end=END, **LEVELS)
    assert trial.passed is passed
    assert trial.figures["delay"] == pytest.approx(factor * RELAXED)
    if not passed:
        assert "CLK-to-Q of Q" in trial.reason


def test_flop_setup_fails_when_q_never_moves():
    trial = flop_setup_trial(clock(), wave("Q", 0.0), new=1, relaxed=RELAXED, end=END, **LEVELS)
    assert not trial.passed
    assert "never crosses 50%" in trial.reason


@pytest.mark.parametrize("top, passed", [(0.901, True), (0.899, False)])
def test_flop_setup_needs_q_at_its_rail(top, passed):
    q = wave("Q", 0.0, (EDGE + RELAXED, top * VDD))
    trial = flop_setup_trial(clock(), q, new=1, relaxed=RELAXED, end=END, **LEVELS)
    assert trial.passed is passed


def test_flop_setup_fails_when_q_loses_the_value_by_the_end():
    q = wave("Q", 0.0, (EDGE + RELAXED, VDD), (3e-9, 0.0))
    trial = flop_setup_trial(clock(), q, new=1, relaxed=RELAXED, end=END, **LEVELS)
    assert not trial.passed
    assert "ends at 0.000 V" in trial.reason


def test_flop_setup_uses_the_edge_after_the_given_time():
    two_edges = wave("CLK", 0.0, (0.5e-9, VDD), (0.8e-9, 0.0), (EDGE, VDD))
    q = wave("Q", 0.0, (EDGE + RELAXED, VDD))
    trial = flop_setup_trial(two_edges, q, new=1, relaxed=RELAXED, end=END, after=0.9e-9, **LEVELS)
    assert trial.passed
    assert trial.figures["reference"] == pytest.approx(EDGE)


def test_flop_setup_wrong_start_state_raises():
    q = wave("Q", VDD, (EDGE + RELAXED, VDD))
    with pytest.raises(MeasureError, match="Q is at 1.800 V .* wrong state"):
        flop_setup_trial(clock(), q, new=1, relaxed=RELAXED, end=END, **LEVELS)


def test_flop_setup_missing_clock_edge_raises():
    q = wave("Q", 0.0, (EDGE + RELAXED, VDD))
    with pytest.raises(MeasureError, match="CLK: no rise"):
        flop_setup_trial(wave("CLK", 0.0), q, new=1, relaxed=RELAXED, end=END, **LEVELS)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"new": 2, "relaxed": RELAXED, "vdd": VDD, "threshold": THRESHOLD}, "new must be 0 or 1"),
        ({"new": 1, "relaxed": -RELAXED, "vdd": VDD, "threshold": THRESHOLD}, "relaxed delay"),
        ({"new": 1, "relaxed": math.nan, "vdd": VDD, "threshold": THRESHOLD}, "relaxed delay"),
        ({"new": 1, "relaxed": RELAXED, "vdd": 0.0, "threshold": THRESHOLD}, "vdd"),
        ({"new": 1, "relaxed": RELAXED, "vdd": VDD, "threshold": 50.0}, "threshold"),
    ],
)
def test_flop_setup_bad_arguments_raise(arguments, message):
    q = wave("Q", 0.0, (EDGE + RELAXED, VDD))
    with pytest.raises(ValueError, match=message):
        flop_setup_trial(clock(), q, end=END, **arguments)


# FLIP-FLOP HOLD


def held(name: str, old: int, settle: float, glitch: float = 0.0) -> Wave:
    """Wave that moves from !old to old at settle, then dips glitch x VDD toward !old."""
    away = rail(old) + (glitch * VDD if old == 0 else -glitch * VDD)
    return wave(name, rail(1 - old), (settle, rail(old)), (2.5e-9, away), (2.8e-9, rail(old)))


@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False)])
def test_flop_hold_pushout_limit(old, factor, passed):
    q = held("Q", old, EDGE + factor * RELAXED)
    trial = flop_hold_trial(clock(), q, old=old, relaxed=RELAXED, end=END, **LEVELS)
    assert trial.passed is passed
    if not passed:
        assert "CLK-to-Q" in trial.reason


@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("glitch, passed", [(0.099, True), (0.101, False)])
def test_flop_hold_glitch_limit(old, glitch, passed):
    q = held("Q", old, EDGE + RELAXED, glitch)
    trial = flop_hold_trial(clock(), q, old=old, relaxed=RELAXED, end=END, **LEVELS)
    assert trial.passed is passed
    assert trial.figures["deviation"] == pytest.approx(glitch * VDD)


def test_flop_hold_fails_when_q_takes_the_new_value():
    q = wave("Q", 0.0, (EDGE + RELAXED, VDD), (1.6e-9, 0.0))
    trial = flop_hold_trial(clock(), q, old=1, relaxed=RELAXED, end=END, **LEVELS)
    assert not trial.passed
    assert "moves 1.800 V" in trial.reason


def test_flop_hold_fails_when_q_stops_short_of_the_rail():
    q = wave("Q", 0.0, (EDGE + RELAXED, 0.85 * VDD))
    trial = flop_hold_trial(clock(), q, old=1, relaxed=RELAXED, end=END, **LEVELS)
    assert not trial.passed
    assert "never within" in trial.reason


def test_flop_hold_fails_when_q_never_captures():
    trial = flop_hold_trial(clock(), wave("Q", 0.0), old=1, relaxed=RELAXED, end=END, **LEVELS)
    assert not trial.passed


def test_flop_hold_wrong_start_state_raises():
    with pytest.raises(MeasureError, match="wrong state"):
        flop_hold_trial(clock(), wave("Q", VDD), old=1, relaxed=RELAXED, end=END, **LEVELS)


@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False)])
def test_clear_pulse_is_timed_from_the_falling_reset(factor, passed):
    # A low reset pulse from 1 ns to 1.5 ns; Q falls from 1 and must stay cleared after the reset rises
    reset = wave("RESET_B", VDD, (EDGE, 0.0), (1.5e-9, VDD))
    q = wave("Q", VDD, (EDGE + factor * RELAXED, 0.0))
    trial = flop_setup_trial(reset, q, new=0, relaxed=RELAXED, end=END, reference_edge="fall", **LEVELS)
    assert trial.passed is passed
    assert trial.figures["reference"] == pytest.approx(EDGE)
    assert trial.figures["delay"] == pytest.approx(factor * RELAXED)


def test_clear_pulse_that_lets_q_recover_fails():
    reset = wave("RESET_B", VDD, (EDGE, 0.0), (1.5e-9, VDD))
    q = wave("Q", VDD, (EDGE + RELAXED, 0.0), (2e-9, VDD))
    trial = flop_setup_trial(reset, q, new=0, relaxed=RELAXED, end=END, reference_edge="fall", **LEVELS)
    assert not trial.passed
    assert "ends at" in trial.reason


def test_unknown_reference_edge_raises():
    with pytest.raises(ValueError, match="reference_edge"):
        flop_setup_trial(clock(), wave("Q", 0.0), new=1, relaxed=RELAXED, end=END, reference_edge="both",
                         **LEVELS)


# FLIP-FLOP REMOVAL AND KEPT VALUES


@pytest.mark.parametrize("glitch, passed", [(0.099, True), (0.101, False)])
def test_flop_removal_glitch_limit(glitch, passed):
    q = wave("Q", 0.0, (EDGE + RELAXED, glitch * VDD), (EDGE + 2 * RELAXED, 0.0))
    trial = flop_keep_trial(clock(), q, old=0, end=END, **LEVELS)
    assert trial.passed is passed


def test_flop_removal_fails_when_clock_captures():
    q = wave("Q", 0.0, (EDGE + RELAXED, VDD))
    trial = flop_keep_trial(clock(), q, old=0, end=END, **LEVELS)
    assert not trial.passed


@pytest.mark.parametrize("old", [0, 1])
def test_keep_rule_holds_either_stored_value(old):
    # A data enable that selects the stored value: Q must stay at old through the edge, glitches included
    q = wave("Q", rail(old), (EDGE + RELAXED, abs(rail(old) - 0.101 * VDD)), (EDGE + 2 * RELAXED, rail(old)))
    assert not flop_keep_trial(clock(), q, old=old, end=END, **LEVELS).passed
    assert flop_keep_trial(clock(), wave("Q", rail(old)), old=old, end=END, **LEVELS).passed


def test_flop_removal_wrong_start_state_raises():
    with pytest.raises(MeasureError, match="wrong state"):
        flop_keep_trial(clock(), wave("Q", VDD), old=0, end=END, **LEVELS)


# LATCH SETUP_FALLING


CLOSE = 2e-9
LAUNCH = 1e-9


def gate() -> Wave:
    return wave("GATE", VDD, (CLOSE, 0.0))


@pytest.mark.parametrize("new", [0, 1])
@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False)])
def test_latch_setup_pushout_limit(new, factor, passed):
    data = wave("D", rail(1 - new), (LAUNCH, rail(new)))
    q = wave("Q", rail(1 - new), (LAUNCH + factor * RELAXED, rail(new)))
    trial = latch_setup_trial(data, gate(), q, new=new, relaxed=RELAXED, end=END, **LEVELS)
    assert trial.passed is passed
    assert trial.figures["delay"] == pytest.approx(factor * RELAXED)
    if not passed:
        assert "D-to-Q" in trial.reason


def test_latch_setup_fails_when_q_loses_the_value_after_gate_falls():
    data = wave("D", 0.0, (1.8e-9, VDD))
    q = wave("Q", 0.0, (1.8e-9 + RELAXED, VDD), (2.3e-9, 0.0))
    trial = latch_setup_trial(data, gate(), q, new=1, relaxed=RELAXED, end=END, **LEVELS)
    assert not trial.passed
    assert "after GATE falls" in trial.reason


@pytest.mark.parametrize("glitch, passed", [(0.099, True), (0.101, False)])
def test_latch_setup_glitch_after_gate_falls(glitch, passed):
    data = wave("D", 0.0, (LAUNCH, VDD))
    q = wave("Q", 0.0, (LAUNCH + RELAXED, VDD), (2.2e-9, (1 - glitch) * VDD), (2.5e-9, VDD))
    trial = latch_setup_trial(data, gate(), q, new=1, relaxed=RELAXED, end=END, **LEVELS)
    assert trial.passed is passed


def test_latch_setup_fails_when_q_stops_short_of_the_rail():
    data = wave("D", 0.0, (LAUNCH, VDD))
    q = wave("Q", 0.0, (LAUNCH + RELAXED, 0.8 * VDD))
    trial = latch_setup_trial(data, gate(), q, new=1, relaxed=RELAXED, end=END, **LEVELS)
    assert not trial.passed
    assert "never within" in trial.reason


def test_latch_setup_fails_when_data_arrives_after_gate_falls():
    data = wave("D", 0.0, (2.2e-9, VDD))
    trial = latch_setup_trial(data, gate(), wave("Q", 0.0), new=1, relaxed=RELAXED, end=END, **LEVELS)
    assert not trial.passed


def test_latch_setup_gate_fall_after_window_raises():
    data = wave("D", 0.0, (LAUNCH, VDD))
    q = wave("Q", 0.0, (LAUNCH + RELAXED, VDD))
    with pytest.raises(MeasureError, match="GATE falls"):
        latch_setup_trial(data, gate(), q, new=1, relaxed=RELAXED, end=1.8e-9, **LEVELS)


def test_latch_setup_missing_data_edge_raises():
    with pytest.raises(MeasureError, match="D: no rise"):
        latch_setup_trial(wave("D", 0.0), gate(), wave("Q", 0.0), new=1, relaxed=RELAXED, end=END, **LEVELS)


# LATCH HOLD_FALLING


@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("glitch, passed", [(0.099, True), (0.101, False)])
def test_latch_hold_glitch_limit(old, glitch, passed):
    data = wave("D", rail(old), (2.1e-9, rail(1 - old)))
    away = rail(old) + (glitch * VDD if old == 0 else -glitch * VDD)
    q = wave("Q", rail(old), (2.3e-9, away), (2.6e-9, rail(old)))
    trial = latch_hold_trial(data, gate(), q, old=old, end=END, **LEVELS)
    assert trial.passed is passed
    assert trial.figures["deviation"] == pytest.approx(glitch * VDD)


def test_latch_hold_watches_q_from_a_data_edge_before_gate_falls():
    data = wave("D", VDD, (1.7e-9, 0.0))
    q = wave("Q", VDD, (1.9e-9, 0.7 * VDD), (2.2e-9, VDD))
    trial = latch_hold_trial(data, gate(), q, old=1, end=END, **LEVELS)
    assert not trial.passed
    assert trial.figures["constrained"] == pytest.approx(1.7e-9)


def test_latch_hold_fails_when_q_follows_data():
    data = wave("D", VDD, (1.9e-9, 0.0))
    q = wave("Q", VDD, (2.1e-9, 0.0))
    trial = latch_hold_trial(data, gate(), q, old=1, end=END, **LEVELS)
    assert not trial.passed


def test_latch_hold_missing_gate_fall_raises():
    data = wave("D", VDD, (2.1e-9, 0.0))
    with pytest.raises(MeasureError, match="GATE: no fall"):
        latch_hold_trial(data, wave("GATE", VDD), wave("Q", VDD), old=1, end=END, **LEVELS)


# CLOCK GATE


FALL = 3e-9


def gate_clock() -> Wave:
    return wave("CLK", 0.0, (EDGE, VDD), (FALL, 0.0))


@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False)])
def test_enabling_pushout_limit(factor, passed):
    gclk = wave("GCLK", 0.0, (EDGE + factor * RELAXED, VDD), (FALL + RELAXED, 0.0))
    trial = clock_gate_enabling_trial(gate_clock(), gclk, relaxed=RELAXED, **LEVELS)
    assert trial.passed is passed
    if not passed:
        assert "CLK-to-GCLK" in trial.reason


def test_enabling_fails_on_runt_pulse():
    gclk = wave("GCLK", 0.0, (EDGE + RELAXED, 0.6 * VDD), (1.6e-9, 0.0))
    trial = clock_gate_enabling_trial(gate_clock(), gclk, relaxed=RELAXED, **LEVELS)
    assert not trial.passed
    assert "never within" in trial.reason


@pytest.mark.parametrize("droop, passed", [(0.099, True), (0.101, False)])
def test_enabling_pulse_must_hold_until_clock_falls(droop, passed):
    gclk = wave("GCLK", 0.0, (EDGE + RELAXED, VDD), (2e-9, (1 - droop) * VDD), (2.4e-9, VDD), (FALL + RELAXED, 0.0))
    trial = clock_gate_enabling_trial(gate_clock(), gclk, relaxed=RELAXED, **LEVELS)
    assert trial.passed is passed


def test_enabling_fails_without_pulse():
    trial = clock_gate_enabling_trial(gate_clock(), wave("GCLK", 0.0), relaxed=RELAXED, **LEVELS)
    assert not trial.passed
    assert "in the CLK high phase" in trial.reason


@pytest.mark.parametrize("runt, passed", [(0.15, False), (0.05, True), (0.101, False), (0.099, True)])
def test_disabling_runt_pulse(runt, passed):
    gclk = wave("GCLK", 0.0, (EDGE + RELAXED, runt * VDD), (EDGE + 2 * RELAXED, 0.0))
    trial = clock_gate_disabling_trial(gate_clock(), gclk, **LEVELS)
    assert trial.passed is passed
    assert trial.figures["deviation"] == pytest.approx(runt * VDD)


def test_disabling_missing_clock_fall_raises():
    with pytest.raises(MeasureError, match="CLK: no fall"):
        clock_gate_disabling_trial(clock(), wave("GCLK", 0.0), **LEVELS)


# CLOCK-GATE LOW PULSE

PULSE_START, PULSE_END, LAST_FALL = 1e-9, 1.4e-9, 3e-9


def pulse_clock() -> Wave:
    return wave("CLK", VDD, (PULSE_START, 0.0), (PULSE_END, VDD), (LAST_FALL, 0.0))


@pytest.mark.parametrize("floor, passed", [(0.099, True), (0.101, False)])
def test_pulse_gclk_must_reach_ground_in_the_pulse(floor, passed):
    # GCLK leaves a previous enabled phase, dips in the pulse and stays low after it (disabled)
    gclk = wave("GCLK", VDD, (PULSE_START + 0.1e-9, floor * VDD), (PULSE_END + 0.05e-9, 0.0))
    trial = clock_gate_pulse_trial(pulse_clock(), gclk, new=0, relaxed=None, after=0.5e-9, **LEVELS)
    assert trial.passed is passed
    if not passed:
        assert "through the low pulse" in trial.reason
        assert trial.figures["lowest"] == pytest.approx(floor * VDD)


@pytest.mark.parametrize("new, after_pulse, passed", [
    (1, [(PULSE_END + 1.05 * RELAXED, VDD), (LAST_FALL + RELAXED, 0.0)], True),
    (1, [(PULSE_END + 1.15 * RELAXED, VDD), (LAST_FALL + RELAXED, 0.0)], False),
    (0, [(PULSE_END + RELAXED, 0.05 * VDD), (PULSE_END + 2 * RELAXED, 0.0)], True),
    (0, [(PULSE_END + RELAXED, 0.5 * VDD), (PULSE_END + 2 * RELAXED, 0.0)], False),
])
def test_pulse_next_phase_shows_the_new_enable(new, after_pulse, passed):
    gclk = wave("GCLK", 0.0, *after_pulse)
    trial = clock_gate_pulse_trial(pulse_clock(), gclk, new=new, relaxed=RELAXED, after=0.5e-9, **LEVELS)
    assert trial.passed is passed


def test_pulse_without_clock_fall_raises():
    with pytest.raises(MeasureError, match="CLK: no fall"):
        clock_gate_pulse_trial(clock(), wave("GCLK", 0.0), new=0, relaxed=None, **LEVELS)


# TRIAL RESULT


def test_failed_trial_needs_reason():
    with pytest.raises(ValueError, match="reason"):
        Trial(False)


# BISECTION


STEP = 123.4567e-12


class Step:
    """Trial that passes on the given side of `at` and counts its calls."""

    def __init__(self, side: int = 1, at: float = STEP):
        self.side = side
        self.at = at
        self.calls: list[float] = []

    def __call__(self, offset: float) -> Trial:
        self.calls.append(offset)
        if (offset - self.at) * self.side >= 0:
            return Trial(True)
        return Trial(False, reason="step")


def test_bisect_finds_step_within_resolution():
    trial = Step()
    result = bisect(trial, 400e-12, -100e-12)
    assert STEP <= result.value <= STEP + 1e-12
    assert result.failing < STEP
    assert result.trials == len(trial.calls) == 2 + 9
    assert result.trail[0] == (400e-12, True)


def test_bisect_with_smaller_offsets_passing():
    trial = Step(side=-1)
    result = bisect(trial, -100e-12, 400e-12)
    assert STEP - 1e-12 <= result.value <= STEP


def test_bisect_reuses_known_results():
    trial = Step()
    result = bisect(trial, 150e-12, 100e-12, known=[(150e-12, True), (100e-12, False)])
    assert 150e-12 not in trial.calls and 100e-12 not in trial.calls
    assert result.trials == len(trial.calls) + 2


@pytest.mark.parametrize("passing, failing, message", [(0.0, 400e-12, "passing end"), (400e-12, 200e-12, "failing end")])
def test_bisect_bad_bracket_raises(passing, failing, message):
    with pytest.raises(BracketError, match=message):
        bisect(Step(), passing, failing)


def test_bisect_equal_ends_raise():
    with pytest.raises(BracketError, match="both"):
        bisect(Step(), 200e-12, 200e-12)


def test_bisect_step_count_exhausted_raises():
    trial = Step()
    with pytest.raises(BisectionError, match="needs 10 steps"):
        bisect(trial, 1e-9, 0.0, max_steps=9)
    assert trial.calls == []


def test_bisect_rejects_foreign_trial_result():
    with pytest.raises(TypeError, match="not Trial"):
        bisect(lambda offset: True, 400e-12, 0.0)


# BRACKET FROM PREDICTION


@pytest.mark.parametrize("side", [1, -1])
def test_bracket_around_good_prediction(side):
    trial = Step(side)
    bracket = bracket_from_prediction(trial, STEP + 3e-12 * side, passing_side=side)
    assert bracket.passing == pytest.approx(STEP + 28e-12 * side)
    assert bracket.failing == pytest.approx(STEP - 22e-12 * side)
    assert len(trial.calls) == 2


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("miss, calls", [(60e-12, 4), (-60e-12, 3)])
def test_bracket_widens_toward_the_step(side, miss, calls):
    trial = Step(side)
    bracket = bracket_from_prediction(trial, STEP + miss * side, passing_side=side)
    low, high = sorted((bracket.passing, bracket.failing))
    assert low < STEP < high
    assert (bracket.passing - STEP) * side >= 0
    assert len(trial.calls) == calls
    assert high - low == pytest.approx(50e-12)


def test_bracket_widens_at_most_four_times():
    trial = Step()
    bracket = bracket_from_prediction(trial, STEP + 390e-12)
    assert bracket.failing == pytest.approx(STEP - 10e-12)
    with pytest.raises(BracketError, match="within 400.0 ps .* passed"):
        bracket_from_prediction(Step(), STEP + 410e-12)
    with pytest.raises(BracketError, match="failed"):
        bracket_from_prediction(Step(), STEP - 410e-12)


def test_bracket_rejects_bad_side():
    with pytest.raises(ValueError, match="passing_side"):
        bracket_from_prediction(Step(), STEP, passing_side=0)


def test_bisect_from_prediction_takes_few_trials():
    trial = Step()
    result = bisect_from_prediction(trial, STEP + 5e-12)
    assert STEP <= result.value <= STEP + 1e-12
    assert result.trials == len(trial.calls) <= 8


# OUTWARD SEARCH


LAST_REACH = 25.55e-9  # s, 50 ps times 2**9 - 1
LAST_INNER = 12.75e-9  # s, one step short of it


def test_outward_search_reaches_25_55_ns():
    assert OUTWARD_STEP == 50e-12 and OUTWARD_STEPS == 9
    assert OUTWARD_STEP * (2**OUTWARD_STEPS - 1) == pytest.approx(LAST_REACH)


@pytest.mark.parametrize("side", [1, -1])
def test_passing_start_searches_toward_failing_offsets(side):
    trial = Step(side, at=-120e-12 * side)
    bracket = bracket_outward(trial, passing_side=side)
    assert trial.calls == pytest.approx([0.0, -50e-12 * side, -150e-12 * side])
    assert bracket.passing == pytest.approx(-50e-12 * side)
    assert bracket.failing == pytest.approx(-150e-12 * side)
    assert bracket.trail == ((0.0, True), (trial.calls[1], True), (trial.calls[2], False))


@pytest.mark.parametrize("side", [1, -1])
def test_failing_start_searches_toward_passing_offsets(side):
    trial = Step(side, at=STEP * side)
    bracket = bracket_outward(trial, passing_side=side)
    assert trial.calls == pytest.approx([0.0, 50e-12 * side, 150e-12 * side])
    assert bracket.passing == pytest.approx(150e-12 * side)
    assert bracket.failing == pytest.approx(50e-12 * side)
    assert [outcome for _, outcome in bracket.trail] == [False, False, True]


def test_outward_search_from_a_given_start():
    trial = Step(at=0.9e-9)
    bracket = bracket_outward(trial, start=1e-9)
    assert trial.calls == pytest.approx([1e-9, 0.95e-9, 0.85e-9])
    assert (bracket.passing, bracket.failing) == pytest.approx((0.95e-9, 0.85e-9))


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("direction", [1, -1])
def test_bracket_found_on_the_last_step(side, direction):
    # direction -1 starts passing, +1 starts failing
    at = direction * side * (LAST_REACH - 10e-12)
    trial = Step(side, at=at)
    bracket = bracket_outward(trial, passing_side=side)
    assert len(trial.calls) == 1 + OUTWARD_STEPS
    ends = sorted((abs(bracket.passing), abs(bracket.failing)))
    assert ends == pytest.approx([LAST_INNER, LAST_REACH])
    assert (bracket.passing - at) * side >= 0 > (bracket.failing - at) * side


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("direction, outcome", [(1, "failed"), (-1, "passed")])
def test_bracket_one_step_further_raises(side, direction, outcome):
    trial = Step(side, at=direction * side * (LAST_REACH + 10e-12))
    with pytest.raises(BracketError, match=f"every trial from 0.0 ps to .*25550.0 ps {outcome}"):
        bracket_outward(trial, passing_side=side)
    assert len(trial.calls) == 1 + OUTWARD_STEPS


def test_step_count_is_a_limit():
    assert bracket_outward(Step(at=-140e-12), max_steps=2).failing == pytest.approx(-150e-12)
    with pytest.raises(BracketError, match="to -150.0 ps passed"):
        bracket_outward(Step(at=-160e-12), max_steps=2)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"passing_side": 0}, "passing_side"),
        ({"passing_side": 2}, "passing_side"),
        ({"step": 0.0}, "step"),
        ({"step": -50e-12}, "step"),
        ({"step": math.nan}, "step"),
        ({"step": math.inf}, "step"),
        ({"max_steps": 0}, "max_steps"),
        ({"start": math.nan}, "start"),
        ({"start": -math.inf}, "start"),
    ],
)
def test_outward_search_bad_arguments_raise(arguments, message):
    trial = Step()
    with pytest.raises(ValueError, match=message):
        bracket_outward(trial, **arguments)
    assert trial.calls == []


def test_outward_search_rejects_foreign_trial_result():
    with pytest.raises(TypeError, match="not Trial"):
        bracket_outward(lambda offset: offset > 0)


@pytest.mark.parametrize("side", [1, -1])
def test_bisect_outward_reaches_the_resolution(side):
    trial = Step(side, at=STEP * side)
    result = bisect_outward(trial, passing_side=side)
    assert 0 <= (result.value - trial.at) * side <= 1e-12
    assert (result.failing - trial.at) * side < 0
    assert abs(result.value - result.failing) <= 1e-12
    assert result.trials == len(trial.calls) == len(set(trial.calls))


def test_bisect_outward_on_the_last_bracket_needs_every_step():
    trial = Step(at=-(LAST_REACH - 10e-12))
    result = bisect_outward(trial)
    assert trial.at <= result.value <= trial.at + 1e-12
    assert result.trials == len(trial.calls) == 1 + OUTWARD_STEPS + MAX_STEPS
    with pytest.raises(BisectionError, match="needs 14 steps"):
        bisect_outward(Step(at=trial.at), bisect_steps=MAX_STEPS - 1)


def test_bisect_outward_passes_a_missing_bracket_on():
    with pytest.raises(BracketError, match="passed"):
        bisect_outward(Step(at=-(LAST_REACH + 10e-12)))


# RELAXED REFERENCE


def test_relaxed_distance_floor():
    assert relaxed_distance(0.06e-9, 0.06e-9, 0.2e-9) == 3e-9


def test_relaxed_distance_above_floor():
    assert relaxed_distance(1.5e-9, 0.9e-9, 0.5e-9) == pytest.approx(2.5e-9 + 1.5e-9 + 1.5e-9)
    assert relaxed_distance(1.5e-9, 0.9e-9, 0.5e-9, slew_span=0.8) == pytest.approx(1.875e-9 + 1.125e-9 + 1.5e-9)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((-1e-12, 1e-10, 1e-10), "related_slew"),
        ((1e-10, math.nan, 1e-10), "constrained_slew"),
        ((1e-10, 1e-10, -1e-10), "expected_delay"),
    ],
)
def test_relaxed_distance_bad_input_raises(arguments, message):
    with pytest.raises(ValueError, match=message):
        relaxed_distance(*arguments)


def test_confirm_relaxed_within_one_ps():
    distances = []

    def measure(distance: float) -> float:
        distances.append(distance)
        return 300e-12 if distance == 4e-9 else 300.9e-12

    assert confirm_relaxed(measure, 4e-9) == 300e-12
    assert distances == [4e-9, 8e-9]


@pytest.mark.parametrize("far", [301.1e-12, 298.9e-12])
def test_confirm_relaxed_disagreement_raises(far):
    with pytest.raises(RelaxedError, match="differ"):
        confirm_relaxed(lambda distance: 300e-12 if distance == 4e-9 else far, 4e-9)


def test_confirm_relaxed_nan_raises():
    with pytest.raises(RelaxedError, match="not finite"):
        confirm_relaxed(lambda distance: math.nan, 4e-9)


# RELAXED DISTANCE GROWN BY DOUBLING

def settling(delays: dict[float, float]):
    """A made-up relaxed delay per distance (s), and the distances asked for."""
    asked = []

    def measure(distance):
        asked.append(distance)
        return delays[round(distance * 1e12)]

    return measure, asked


def test_first_pair_that_agrees_is_taken():
    measure, asked = settling({3000: 194.1e-12, 6000: 194.5e-12})
    assert confirm_growing(measure, 3e-9) == (194.1e-12, 2)
    assert asked == [3e-9, 6e-9]


def test_distance_doubled_once_when_the_first_pair_moves():
    # sdfxtp_1 at ff_n40C_1v95 moved by 2.3 ps between 3.16 ns and 6.33 ns
    measure, asked = settling({3000: 194.1e-12, 6000: 196.4e-12, 12000: 196.9e-12})
    assert confirm_growing(measure, 3e-9) == (196.4e-12, 4)
    assert asked == [3e-9, 6e-9, 6e-9, 12e-9]


def test_last_doubling_that_agrees():
    measure, _ = settling({3000: 190e-12, 6000: 192e-12, 12000: 194e-12, 24000: 194.9e-12})
    assert confirm_growing(measure, 3e-9, doublings=2) == (194e-12, 6)


def test_no_pair_agrees_names_every_pair():
    measure, _ = settling({3000: 190e-12, 6000: 192e-12, 12000: 194e-12, 24000: 196e-12})
    with pytest.raises(RelaxedError) as raised:
        confirm_growing(measure, 3e-9, doublings=2)
    assert str(raised.value).count("which differ by more than 1.0 ps") == 3


def test_no_doubling_is_the_rule_itself():
    measure, _ = settling({3000: 194.1e-12, 6000: 196.4e-12})
    with pytest.raises(RelaxedError, match="194.1 ps .* 196.4 ps"):
        confirm_growing(measure, 3e-9, doublings=0)


def test_negative_doublings_fail():
    with pytest.raises(ValueError, match="doublings"):
        confirm_growing(lambda distance: 1e-10, 3e-9, doublings=-1)
