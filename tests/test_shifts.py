import threading

import numpy as np
import pytest

from nodeshift import constraints as rules
from nodeshift import measure
from nodeshift import shifts
from nodeshift.shifts import (LockStep, OverLimit, ShiftError, Slow, agrees, compare, no_shift_reason, setup_search,
                              shift_record, working)

VDD = 1.8
NS = 1e-9
PS = 1e-12
TIME = np.linspace(0.0, 10 * NS, 100001)  # 0.1 ps grid


def trace(*corners) -> np.ndarray:
    return np.interp(TIME, [t * NS for t, _ in corners], [v for _, v in corners])


# SIGN AND RECORDS

@pytest.mark.parametrize("defect, reference, expected", [(420e-12, 400e-12, 20.0), (400e-12, 420e-12, -20.0)])
def test_shift_is_positive_where_the_defect_is_slower(defect, reference, expected):
    assert shift_record(defect, reference)["ps"] == pytest.approx(expected)
    assert shift_record(defect, reference)["defect_ps"] == pytest.approx(defect / PS)


def test_output_past_its_bound_is_recorded_slow_with_the_bound():
    assert shift_record(None, 400e-12, 4e-9) == {"kind": "slow", "bound_ps": 4000.0}


# WORKING ROWS

GOOD = {"Q": "0101"}
STROBES = [{"sequence": 0}, {"sequence": 0}, {"sequence": 1}, {"sequence": 1}]
NAMES = ["load", "capture"]


def test_row_with_the_defect_free_levels_is_working():
    assert working({"levels": {"Q": "0101"}}, GOOD)


@pytest.mark.parametrize("levels, reason", [
    ("01X1", "Q reads X at strobe 2 (capture), where the defect-free cell reads 0"),
    ("0111", "Q reads 1 at strobe 2 (capture), where the defect-free cell reads 0")])
def test_row_with_an_x_or_a_failing_strobe_gets_no_shift(levels, reason):
    row = {"defect": "B_Q__VGND", "levels": {"Q": levels}}
    assert not working(row, GOOD)
    assert no_shift_reason(row, GOOD, STROBES, NAMES) == reason


def test_unsimulated_row_gets_no_shift():
    row = {"defect": "B_A__B", "levels": {}, "unsimulated": "the run reached its point limit"}
    assert not working(row, GOOD)
    assert no_shift_reason(row, GOOD, STROBES, NAMES).startswith("unsimulated: the run reached")


def test_working_row_has_no_reason_to_give():
    with pytest.raises(ShiftError, match="working"):
        no_shift_reason({"defect": "O_R1_L", "levels": {"Q": "0101"}}, GOOD, STROBES, NAMES)


# TIMED EDGES

def edge_data(delay_ns: float) -> dict:
    """CLK of copy 0 rising at 1 ns, Q of copy 0 rising delay_ns later, both 20 ps ramps."""
    return {"time": TIME, "clk_0": trace((0.99, 0.0), (1.01, VDD)),
            "q_0": trace((1.0 + delay_ns - 0.01, 0.0), (1.0 + delay_ns + 0.01, VDD))}


def event(bound: float, trial=None) -> dict:
    return {"name": "rise", "input": "clk", "input_edge": "rise", "output": "q", "output_edge": "rise",
            "after": [0.5 * NS], "end": 9.5 * NS, "bound": bound, "trials": [trial]}


SETTINGS = {"vdd": VDD, "threshold": 0.5, "copies": 1}


@pytest.mark.parametrize("delay_ns, timed", [(2.999, True), (3.001, False)])
def test_too_slow_just_inside_and_past_its_bound(delay_ns, timed):
    found = measure._shift_event(edge_data(delay_ns), SETTINGS, event(3 * NS), 0)
    if timed:
        assert found["delay"] == pytest.approx(delay_ns * NS, abs=0.05 * PS)
    else:
        assert found["delay"] is None


@pytest.mark.parametrize("delay_ns, passed", [(0.4399, True), (0.4401, False)])
def test_setup_trial_just_inside_and_past_the_pushout(delay_ns, passed):
    # relaxed 400 ps, so the pushout allows 440 ps
    trial = {"rule": "flop_setup", "new": 1, "relaxed": 400 * PS}
    found = measure._shift_event(edge_data(delay_ns), SETTINGS, event(4 * NS, trial), 0)
    assert found["passed"] is passed
    assert bool(found["reason"]) is not passed


def test_output_off_its_start_rail_is_an_error():
    data = edge_data(0.4)
    data["q_0"] = np.full_like(TIME, 0.5 * VDD)
    found = measure._shift_event(data, SETTINGS, event(4 * NS), 0)
    assert "not within" in found["error"]


def test_shift_edges_of_an_unsaved_copy_fails():
    with pytest.raises(measure.MeasureError, match="not saved"):
        measure.shift_edges(edge_data(0.4), {**SETTINGS, "copies": 2, "events": [
            {**event(4 * NS), "after": [0.5 * NS] * 2, "trials": [None, None]}]})


# CLOCK-GATE EDGES

ENABLING = {"rule": "clock_gate_enabling", "relaxed": 400 * PS}
DISABLING = {"rule": "clock_gate_disabling"}


def gate_data(gclk: np.ndarray) -> dict:
    """CLK of copy 0 high from 1 ns to 4 ns, 20 ps ramps, with the given GCLK of copy 0."""
    return {"time": TIME, "clk_0": trace((0.99, 0.0), (1.01, VDD), (3.99, VDD), (4.01, 0.0)), "gclk_0": gclk}


def gate_event(trial: dict) -> dict:
    return {**event(4 * NS, trial), "output": "gclk", "end": 4 * NS}


@pytest.mark.parametrize("delay_ns, passed", [(0.4399, True), (0.4401, False)])
def test_enabling_trial_just_inside_and_past_the_pushout(delay_ns, passed):
    # relaxed 400 ps, so the pushout allows 440 ps
    gclk = trace((0.99 + delay_ns, 0.0), (1.01 + delay_ns, VDD), (4.04, VDD), (4.06, 0.0))
    found = measure._shift_event(gate_data(gclk), SETTINGS, gate_event(ENABLING), 0)
    assert found["delay"] == pytest.approx(delay_ns * NS, abs=0.05 * PS)
    assert found["passed"] is passed
    if not passed:
        assert "above the limit of 440.0 ps" in found["reason"]


@pytest.mark.parametrize("bump, passed", [(0.179, True), (0.181, False)])
def test_disabling_trial_just_inside_and_past_the_rail_band(bump, passed):
    # the band is 0.18 V at 1.8 V
    gclk = trace((2.0, 0.0), (2.1, bump), (2.3, bump), (2.4, 0.0))
    found = measure._shift_event(gate_data(gclk), SETTINGS, gate_event(DISABLING), 0)
    assert found["delay"] is None
    assert found["passed"] is passed
    if not passed:
        assert "moves 0.181 V" in found["reason"]


@pytest.mark.parametrize("trial", [ENABLING, DISABLING])
def test_gclk_high_at_the_clock_rise_is_an_error(trial):
    found = measure._shift_event(gate_data(np.full_like(TIME, VDD)), SETTINGS, gate_event(trial), 0)
    assert "not within" in found["error"]
    assert "passed" not in found


# SEARCHES

def pushout_ask(setup: float, relaxed: float = 400 * PS, edge: str = "rise"):
    """A cell whose clock-to-Q grows as data comes later than setup + 50 ps, past the pushout at setup."""

    def ask(request):
        offset = request["offset"]
        if not request["trial"]:
            return {edge: {"delay": relaxed}}
        delay = relaxed * (1 + 0.1 * (setup + 50 * PS - offset) / (50 * PS)) if offset < setup + 50 * PS else relaxed
        passed = delay <= relaxed * (1 + rules.PUSHOUT)
        return {edge: {"delay": delay, "passed": passed, "reason": "" if passed else "slow"}}

    return ask


@pytest.mark.parametrize("setup", [183.3 * PS, 650.0 * PS, -120.0 * PS])
def test_setup_search_finds_the_pushout_within_a_picosecond(setup):
    found = setup_search(210.9 * PS, 400 * PS, "rise", -2 * NS)(pushout_ask(setup))
    assert setup <= found <= setup + rules.RESOLUTION


def test_setup_just_past_the_pushout_fails_and_at_it_passes():
    ask = pushout_ask(183.3 * PS)
    assert ask({"offset": 183.3 * PS, "relaxed": 400 * PS, "trial": True})["rise"]["passed"]
    assert not ask({"offset": 183.2 * PS, "relaxed": 400 * PS, "trial": True})["rise"]["passed"]


@pytest.mark.parametrize("setup", [7 * NS, 11.99 * NS])
def test_setup_that_an_outward_step_would_pass_is_found_below_the_limit(setup):
    # from 210.9 ps the steps reach 6.56 ns and then 12.96 ns, past the 12 ns limit
    found = setup_search(210.9 * PS, 400 * PS, "rise", -2 * NS)(pushout_ask(setup))
    assert setup <= found <= setup + rules.RESOLUTION


def test_setup_just_past_the_limit_is_over_the_limit():
    with pytest.raises(OverLimit):
        setup_search(210.9 * PS, 400 * PS, "rise", -2 * NS)(pushout_ask(12.01 * NS))


def test_setup_search_that_passes_past_the_deck_floor_is_an_error():
    with pytest.raises(rules.BracketError, match="past the deck"):
        setup_search(210.9 * PS, 400 * PS, "rise", -1 * NS)(pushout_ask(-5 * NS))


def disabling_ask(setup: float, asked: list, edge: str = "fall"):
    """A clock gate whose GCLK pulses where its enable falls less than setup ahead of CLK."""

    def ask(request):
        asked.append(request)
        passed = request["offset"] >= setup
        return {edge: {"delay": None, "passed": passed, "reason": "" if passed else "gclk_0 moves 1.800 V"}}

    return ask


def test_disabling_search_asks_for_trials_without_a_relaxed_delay():
    asked = []
    setup_search(210.9 * PS, None, "fall", -2 * NS)(disabling_ask(95.7 * PS, asked))
    assert asked
    assert all(request["trial"] is True and request["relaxed"] is None for request in asked)


@pytest.mark.parametrize("setup", [95.7 * PS, -143.2 * PS])
def test_disabling_search_finds_the_setup_within_a_picosecond(setup):
    found = setup_search(210.9 * PS, None, "fall", -2 * NS)(disabling_ask(setup, []))
    assert setup <= found <= setup + rules.RESOLUTION


def test_disabling_setup_just_inside_the_limit_is_found():
    found = setup_search(210.9 * PS, None, "fall", -2 * NS)(disabling_ask(11.99 * NS, []))
    assert 11.99 * NS <= found <= 11.99 * NS + rules.RESOLUTION


def test_disabling_setup_just_past_the_limit_is_over_the_limit():
    with pytest.raises(OverLimit):
        setup_search(210.9 * PS, None, "fall", -2 * NS)(disabling_ask(12.01 * NS, []))


def test_disabling_search_that_passes_everywhere_stops_at_the_deck_floor():
    with pytest.raises(rules.BracketError, match="past the deck"):
        setup_search(210.9 * PS, None, "fall", -1 * NS)(disabling_ask(-np.inf, []))


def test_untimed_edge_search_asks_for_no_relaxed_delay():
    decks = type("Decks", (), {"untimed": ["fall"], "slot": 2 * NS, "slew": 0.05})()
    asked = []
    found = shifts.edge_search(decks, 3 * NS, 210.9 * PS, "fall")(disabling_ask(95.7 * PS, asked))
    assert not [request for request in asked if not request["trial"]]
    assert found["delay"] is None
    assert 95.7 * PS <= found["setup"] <= 95.7 * PS + rules.RESOLUTION


def test_relaxed_delay_past_its_bound_is_slow():
    decks = type("Decks", (), {"slew": 0.05})()
    with pytest.raises(Slow):
        shifts.relaxed_search(decks, 3 * NS, "rise", {})(lambda request: {"rise": {"delay": None}})


def test_relaxed_distance_doubles_until_the_pair_agrees():
    # a tail of 20 ps decaying over 1.5 ns: 2.7 ps at 3 ns against 0.4 ps at 6 ns, which agree with 12 ns
    decks = type("Decks", (), {"slew": 0.05})()
    asked = []

    def ask(request):
        asked.append(request["offset"])
        return {"rise": {"delay": 400 * PS + 20 * PS * np.exp(-request["offset"] / (1.5 * NS))}}

    record = {}
    found = shifts.relaxed_search(decks, 3 * NS, "rise", record)(ask)
    assert found == pytest.approx(400 * PS + 20 * PS * np.exp(-4))
    assert asked == pytest.approx([3 * NS, 6 * NS, 12 * NS])
    assert record["distance"] == pytest.approx(6 * NS)


def test_relaxed_pair_that_never_agrees_within_the_limit_is_over_it():
    decks = type("Decks", (), {"slew": 0.05})()
    record = {}
    with pytest.raises(OverLimit):
        shifts.relaxed_search(decks, 3 * NS, "rise", record)(
            lambda request: {"rise": {"delay": 400 * PS + request["offset"] * 1e-3}})
    assert "differ" in record["unconfirmed"]


# LOCK STEP

def test_lock_step_answers_every_open_request_in_one_round():
    rounds = []

    def answer(asked):
        rounds.append(sorted(asked))
        return {key: request * 2 for key, request in asked.items()}

    def counting(length):
        def search(ask):
            return [ask(step) for step in range(length)]
        return search

    found = LockStep(answer).run({"short": counting(2), "long": counting(4)})
    assert found == {"short": [0, 2], "long": [0, 2, 4, 6]}
    assert rounds == [["long", "short"], ["long", "short"], ["long"], ["long"]]


def test_lock_step_keeps_going_when_a_search_raises():
    def broken(ask):
        ask(1)
        raise ShiftError("no bracket")

    found = LockStep(lambda asked: dict(asked)).run({"broken": broken, "fine": lambda ask: ask(1) + ask(2)})
    assert isinstance(found["broken"], ShiftError)
    assert found["fine"] == 3
    assert threading.active_count() < 50


def test_lock_step_round_that_fails_reaches_every_search():
    def answer(asked):
        raise ShiftError("the run failed")

    found = LockStep(answer).run({"a": lambda ask: ask(1), "b": lambda ask: ask(2)})
    assert all(isinstance(value, ShiftError) for value in found.values())


# PLAYBACK

@pytest.mark.parametrize("stored, alone, same", [
    (10.0, 11.9, True), (10.0, 12.1, False), (100.0, 104.9, True), (100.0, 105.1, False),
    (-100.0, -95.1, True), (-100.0, -94.9, False)])
def test_playback_within_two_picoseconds_or_five_percent_the_larger(stored, alone, same):
    found = agrees({"kind": "value", "ps": stored}, {"kind": "value", "ps": alone})
    assert (found == "") is same


def test_playback_of_another_kind_disagrees():
    assert agrees({"kind": "slow", "bound_ps": 4000.0}, {"kind": "value", "ps": 3.0}) == "value alone against slow"
    assert agrees({"kind": "slow", "bound_ps": 4000.0}, {"kind": "slow", "bound_ps": 4000.0}) == ""


def test_playback_compares_every_quantity():
    stored = {"CLK_Q_rise": {"kind": "value", "ps": 3.0}, "D_setup_rise": {"kind": "value", "ps": 50.0}}
    alone = {"CLK_Q_rise": {"kind": "value", "ps": 3.5}, "D_setup_rise": {"kind": "value", "ps": 60.0}}
    assert compare(stored, alone) == ["shift D_setup_rise: 60.0 ps alone against 50.0 ps"]
    assert compare(stored, {"CLK_Q_rise": alone["CLK_Q_rise"]})[0].startswith("shift quantities")


# CONTROL COPY

class Reference:
    """Stands in for Shifts: a reference delay of 375 ps at a 3 ns distance."""

    reference = {"delays": {"rise": 375 * PS}, "distances": {"rise": 3 * NS}}
    decks = type("Decks", (), {"extra_of": staticmethod(lambda edge: [])})()


@pytest.mark.parametrize("delta, agrees", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_control_copy_within_half_a_picosecond_of_the_reference(delta, agrees):
    asked = {(0, 0, "rise"): {"offset": 3 * NS, "relaxed": None, "trial": False}}
    replies = {(0, 0, "rise"): {"rise": {"delay": (375 + delta) * PS}}}
    problem = shifts.Shifts.control_check(Reference(), asked, replies)
    assert (problem == "") is agrees


def test_control_copy_without_a_delay_fails():
    asked = {(0, 0, "rise"): {"offset": 3 * NS, "relaxed": None, "trial": False}}
    problem = shifts.Shifts.control_check(Reference(), asked, {(0, 0, "rise"): {"rise": {"delay": None}}})
    assert "has no rise delay" in problem
