import copy
from pathlib import Path

import numpy as np
import pytest
from drives import crossings, pwl

from nodeshift import cells as logic
from nodeshift.bench import GAP, QUIET, START
from nodeshift.characterise import Characteriser
from nodeshift.context import CharacteriseError
from nodeshift.kit import read_kit

CASES = Path(__file__).parent / "cases" / "unate"
TT = "tt_025C_1v80"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"

# Made-up figures (ns, pJ) by output edge and SCD level, so that a swapped edge or a wrong side state
# shows in the tables. The worst rise is at SCD=1 and the worst fall at SCD=0.
DELAYS = {("rise", 0): 0.100, ("rise", 1): 0.130, ("fall", 0): 0.230, ("fall", 1): 0.200}
DELAY_PER_PF = 0.4  # ns


def figures(edge: str, side: dict, load_pf: float) -> dict:
    delay = DELAYS[edge, side["SCD"]] + DELAY_PER_PF * load_pf
    return {"delay": delay, "transition": delay / 2, "energy": delay / 50}


# LOGIC-LEVEL SERVICE

class LogicService:
    """Answers edge jobs of a latch or flip-flop from its logic, the stored value stepped through every edge.

    An event fails unless its input crosses exactly once inside the window, in the named direction, with
    no other input crossing there, and the output moves as named. The figures come from the output edge
    that the logic gives and the side levels at the input crossing.
    """

    def __init__(self, cell: logic.Cell, vdd: float):
        self.cell = cell
        self.vdd = vdd
        self.jobs: list = []

    def run(self, jobs, retried: list | None = None):
        jobs = list(jobs)
        self.jobs += jobs
        if retried is not None:
            retried[:] = [False] * len(jobs)
        return [self.answer(job) for job in jobs]

    def history(self, job) -> list[tuple[float, str | None, dict, int | None]]:
        cell = self.cell
        flop = cell.storage["group"] == "ff"
        clock = logic.parse_expression(cell.storage["clocked_on" if flop else "enable"])
        data = logic.parse_expression(cell.storage["next_state" if flop else "data_in"])
        levels, changes = {}, []
        for pin in cell.inputs:
            times, volts = pwl(job, pin)
            levels[pin] = int(volts[0] > self.vdd / 2)
            changes += [(time, pin, int(edge == "rise")) for time, edge in crossings(times, volts, self.vdd)]

        # A flip-flop holds no known value until its first clock edge
        stored = logic.evaluate(data, levels) if not flop and logic.evaluate(clock, levels) else None
        steps = [(0.0, None, dict(levels), stored)]
        for time, pin, level in sorted(changes):
            before = dict(levels)
            levels[pin] = level
            if flop and not logic.evaluate(clock, before) and logic.evaluate(clock, levels):
                stored = logic.evaluate(data, self.with_stored(before, stored))
            elif not flop and logic.evaluate(clock, levels):
                stored = logic.evaluate(data, levels)
            steps.append((time, pin, dict(levels), stored))
        return steps

    def with_stored(self, levels: dict, stored: int | None) -> dict:
        if stored is None:
            return dict(levels)
        state, inverse = self.cell.storage["variables"]
        return {**levels, state: stored, inverse: 1 - stored}

    def output(self, pin: str, levels: dict, stored: int | None) -> int:
        if stored is None:
            raise AssertionError("the deck never sets the stored value")
        function = logic.parse_expression(self.cell.pins[pin].function)
        return logic.evaluate(function, self.with_stored(levels, stored))

    def answer(self, job) -> dict:
        assert job.measure == "edges"
        names = {pin.lower(): pin for pin in self.cell.pins}
        steps = self.history(job)
        results = {}
        for event in job.settings["events"]:
            start, end = event["window"]
            inside = [k for k, step in enumerate(steps) if start < step[0] < end]
            moved = [steps[k][1] for k in inside]
            if moved != [names[event["input"]]]:
                raise AssertionError(f"event {event['name']}: inputs {moved} cross inside its window")
            k = inside[0]
            _, pin, levels, stored = steps[k]
            assert levels[pin] == (event["input_edge"] == "rise"), f"{pin} moves the wrong way"
            output = names[event["output"]]
            before = self.output(output, steps[k - 1][2], steps[k - 1][3])
            after = self.output(output, levels, stored)
            edge = {(0, 1): "rise", (1, 0): "fall"}.get((before, after))
            if edge != event["output_edge"]:
                raise AssertionError(f"event {event['name']}: {output} goes {before} to {after}, "
                                     f"not {event['output_edge']}")
            side = {name: level for name, level in levels.items() if name != pin}
            values = figures(edge, side, event["load"] * 1e12)
            results[event["name"]] = {"delay": values["delay"] * 1e-9, "transition": values["transition"] * 1e-9,
                                      "energy": values["energy"]}
        return results


# SET-UP

@pytest.fixture(scope="module")
def kit() -> dict:
    """The kit's dlxtp_1 grids and settings, lent to the made-up cells."""
    read = read_kit(TT, [DLXTP])
    timing = read["cells"][DLXTP]["pins"]["Q"]["timing"]
    through = next(entry for entry in timing if entry["timing_type"] == "combinational")
    edge = next(entry for entry in timing if entry["timing_type"] == "rising_edge")
    read["cells"] = {
        "nokit__latch_qn": {"pins": {pin: {"timing": [copy.deepcopy(through)]} for pin in ("Q", "Q_N")}},
        "nokit__flop_qn": {"pins": {pin: {"timing": [{**copy.deepcopy(edge), "related_pin": "CLK"}]}
                                    for pin in ("Q", "Q_N")}}}
    return read


def characteriser_for(kit: dict, name: str, service=None) -> Characteriser:
    cell = logic.load_cell(CASES / f"{name}.toml")
    if service is None:
        service = LogicService(cell, float(kit["vdd"]))
    return Characteriser(cell, kit, CASES / f"{name}.spice", service, log=lambda *args: None)


def arc_of(characteriser: Characteriser, pin: str, related: str) -> logic.DelayArc:
    return next(arc for arc in characteriser.context.cell.delays if arc.pin == pin and arc.related_pin == related)


def event_crossing(job, event: dict) -> tuple[float, int]:
    """Time at which the event's input crosses inside its window, and the level it moves to."""
    times, volts = pwl(job, event["input"])
    start, end = event["window"]
    inside = [(time, int(edge == "rise")) for time, edge in crossings(times, volts, job.settings["vdd"])
              if start < time < end]
    assert len(inside) == 1
    return inside[0]


def level_at(job, pin: str, time: float) -> int:
    times, volts = pwl(job, pin)
    return int(np.interp(time, times, volts) > job.settings["vdd"] / 2)


def expected_table(entry: dict, edge: str, scd: int, figure: str) -> np.ndarray:
    rows = [[figures(edge, {"SCD": scd}, load)[figure] for load in entry["index_2"]] for _ in entry["index_1"]]
    return np.array(rows)


def check_tables(result: dict, rise_scd: int, fall_scd: int) -> None:
    timing = result["timing"]["tables"]
    power = result["power"]["tables"]
    for table, entry, edge, scd, figure in (
            ("cell_rise", timing, "rise", rise_scd, "delay"),
            ("rise_transition", timing, "rise", rise_scd, "transition"),
            ("rise_power", power, "rise", rise_scd, "energy"),
            ("cell_fall", timing, "fall", fall_scd, "delay"),
            ("fall_transition", timing, "fall", fall_scd, "transition"),
            ("fall_power", power, "fall", fall_scd, "energy")):
        written = np.array(entry[table]["values"])
        expected = expected_table(entry[table], edge, scd, figure)
        assert np.allclose(written, expected, rtol=0, atol=1e-4), table


# COMBINATIONAL ARCS

@pytest.mark.parametrize("pin, related_rise", [("Q_N", "fall"), ("Q", "rise")])
def test_tables_from_their_own_output_edge(kit, pin, related_rise):
    characteriser = characteriser_for(kit, "latch_qn")
    service = characteriser.context.service
    arc = arc_of(characteriser, pin, "D")

    result = characteriser.delays.delay_table(arc)

    # The worst rise is the second side state and the worst fall the first
    check_tables(result, rise_scd=1, fall_scd=0)
    states = result["states"]
    assert states["rise"]["SCD"] == 1 and states["fall"]["SCD"] == 0

    pairings = characteriser.context.report["side_states"][f"D->{pin} combinational"]
    assert service.jobs
    for job in service.jobs:
        rise, fall = job.settings["events"]
        assert (rise["name"], rise["output_edge"], rise["input_edge"]) == ("rise", "rise", related_rise)
        assert (fall["name"], fall["output_edge"]) == ("fall", "fall")
        assert fall["input_edge"] != rise["input_edge"]

        # D moves the way the event names, each edge from the side state of one pairing
        seen = {}
        for event in (rise, fall):
            time, level = event_crossing(job, event)
            assert level == (event["input_edge"] == "rise")
            seen[event["name"]] = {side: level_at(job, side, time) for side in ("SCD", "SCE", "GATE")}
        assert any(all(seen[edge][side] == pairing[edge][side] for edge in seen for side in seen[edge])
                   for pairing in pairings), seen


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_side_inputs_settle_between_the_events(kit, pin):
    characteriser = characteriser_for(kit, "latch_qn")
    arc = arc_of(characteriser, pin, "D")
    rises = logic.side_states(characteriser.context.cell, arc, "rise")
    falls = logic.side_states(characteriser.context.cell, arc, "fall")
    rise_state = next(state for state in rises if state["SCD"] == 1)
    fall_state = next(state for state in falls if state["SCD"] == 0)
    entry = kit["cells"]["nokit__latch_qn"]["pins"][pin]["timing"][0]["tables"]["cell_rise"]

    for slew in entry["index_1"]:
        for load in (entry["index_2"][0], entry["index_2"][-1]):
            job = characteriser.delays.delay_job(arc, slew, load, rise_state, fall_state)
            rise, fall = job.settings["events"]
            times, volts = pwl(job, "SCD")
            ramp_start = next(times[k - 1] for k in range(1, len(times)) if volts[k] != volts[k - 1])
            assert len(crossings(times, volts, job.settings["vdd"])) == 1
            assert ramp_start > rise["window"][1] + GAP / 2, slew
            assert max(times) < fall["quiet"][0], slew
            for pin_name in ("SCE", "GATE"):
                assert len(pwl(job, pin_name)[0]) == 1


@pytest.mark.parametrize("pin, start_level", [("Q", 0), ("Q_N", 1)])
def test_timeline_kept_when_the_sides_agree(kit, pin, start_level):
    characteriser = characteriser_for(kit, "latch_qn")
    arc = arc_of(characteriser, pin, "D")
    rise_state = logic.side_states(characteriser.context.cell, arc, "rise")[0]
    fall_state = logic.side_states(characteriser.context.cell, arc, "fall")[0]
    assert all(rise_state[side] == fall_state[side] for side in ("SCD", "SCE", "GATE"))
    bench = characteriser.context.bench

    entry = kit["cells"]["nokit__latch_qn"]["pins"][pin]["timing"][0]["tables"]["cell_rise"]
    for slew, load in ((entry["index_1"][0], entry["index_2"][0]), (entry["index_1"][-1], entry["index_2"][-1])):
        job = characteriser.delays.delay_job(arc, slew, load, rise_state, fall_state)
        ramp = bench.ramp(slew)
        first = START + 3 * ramp + GAP
        second = first + ramp + bench.settle(load) + ramp + GAP
        times, volts = pwl(job, "D")
        assert volts[0] == start_level * bench.vdd
        found = crossings(times, volts, bench.vdd)
        assert [int(edge == "rise") for _, edge in found] == [1 - start_level, start_level]
        assert [time for time, _ in found] == pytest.approx([first, second], abs=2e-13)
        assert job.stop == pytest.approx(second + ramp + bench.settle(load) + ramp)
        rise, fall = job.settings["events"]
        assert rise["window"][0] == pytest.approx(first - ramp) and rise["quiet"][1] == rise["window"][0]
        assert fall["quiet"][0] == pytest.approx(second - ramp - QUIET)


def test_non_unate_combinational_arc_refused(kit):
    characteriser = characteriser_for(kit, "latch_qn")
    arc = arc_of(characteriser, "Q_N", "D")
    rise_state = logic.side_states(characteriser.context.cell, arc, "rise")[0]
    fall_state = logic.side_states(characteriser.context.cell, arc, "fall")[0]
    arc.timing_sense = "non_unate"
    with pytest.raises(CharacteriseError, match="non_unate combinational arc"):
        characteriser.delays.delay_job(arc, 0.1, 0.01, rise_state, fall_state)


def test_side_state_missing_a_pin_fails(kit):
    characteriser = characteriser_for(kit, "latch_qn")
    arc = arc_of(characteriser, "Q_N", "D")
    rise_state = logic.side_states(characteriser.context.cell, arc, "rise")[0]
    fall_state = {pin: level for pin, level in logic.side_states(characteriser.context.cell, arc, "fall")[0].items()
                  if pin != "SCD"}
    with pytest.raises(KeyError, match="SCD"):
        characteriser.delays.delay_job(arc, 0.1, 0.01, rise_state, fall_state)


# CLOCKED ARCS

@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_clocked_tables_from_their_own_output_edge(kit, pin):
    characteriser = characteriser_for(kit, "flop_qn")
    service = characteriser.context.service
    arc = arc_of(characteriser, pin, "CLK")

    result = characteriser.delays.delay_table(arc)

    states = result["states"]
    assert states["rise"]["SCD"] == 1 and states["fall"]["SCD"] == 0
    check_tables(result, rise_scd=1, fall_scd=0)
    for job in service.jobs:
        rise, fall = job.settings["events"]
        assert (rise["name"], rise["output_edge"], rise["input_edge"]) == ("rise", "rise", "rise")
        assert (fall["name"], fall["output_edge"], fall["input_edge"]) == ("fall", "fall", "rise")


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_clocked_side_inputs_settle_before_each_quiet_window(kit, pin):
    characteriser = characteriser_for(kit, "flop_qn")
    arc = arc_of(characteriser, pin, "CLK")
    cell = characteriser.context.cell
    rise_state = next(state for state in logic.side_states(cell, arc, "rise") if state["SCD"] == 1)
    fall_state = next(state for state in logic.side_states(cell, arc, "fall") if state["SCD"] == 0)
    entry = kit["cells"]["nokit__flop_qn"]["pins"][pin]["timing"][0]["tables"]["cell_rise"]

    for slew in entry["index_1"]:
        job = characteriser.delays.delay_job(arc, slew, entry["index_2"][-1], rise_state, fall_state)
        for event in job.settings["events"]:
            for side in ("D", "SCD", "SCE"):
                times, volts = pwl(job, side)
                ramping = [times[k] for k in range(1, len(times)) if volts[k] != volts[k - 1]
                           and times[k - 1] < event["window"][1]]
                assert not ramping or max(ramping) < event["quiet"][0], (slew, event["name"], side)
