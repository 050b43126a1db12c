import shutil
from pathlib import Path

import pytest
from drives import crossings, pwl

from nodeshift import constraints as rules
from nodeshift.cells import load_cell
from nodeshift import sampler
from nodeshift.characterise import Characteriser
from nodeshift.constraint_tables import constraint_sides, trial_plan
from nodeshift.context import CharacteriseError
from nodeshift.delays import load_midpoints, output_edges, slew_midpoints
from nodeshift.extract import extract_cell
from nodeshift.kit import load_kit, write_kit
from nodeshift.ngspice import Service

PROJECT = Path(__file__).parents[1]
TT = "tt_025C_1v80"
CELLS = ("sedfxtp_1", "dfrtp_4", "dlclkp_1", "sdlclkp_2")


# TREE

@pytest.fixture(scope="module")
def tree(tmp_path_factory) -> Path:
    root = tmp_path_factory.mktemp("kinds")
    shutil.copytree(PROJECT / "cells", root / "cells")
    for cell in CELLS:
        extract_cell(cell, out_dir=root / "build/extract")
    write_kit(TT, [f"sky130_fd_sc_hd__{cell}" for cell in CELLS], out_dir=root / "build/kit")
    return root


@pytest.fixture(autouse=True)
def inside(request, monkeypatch):
    if "tree" in request.fixturenames:
        monkeypatch.chdir(request.getfixturevalue("tree"))


def make(tree: Path, name: str, service=None) -> Characteriser:
    cell = load_cell(name, tree / "cells")
    kit = load_kit(tree / "build/kit" / f"{TT}.json")
    return Characteriser(cell, kit, tree / "build/extract" / f"{cell.name}.spice", service, log=lambda *args: None)


def arc_of(characteriser: Characteriser, pin: str):
    return next(arc for arc in characteriser.context.cell.constraints if arc.pin == pin)


# SIDE STATES WITH THE STORED VALUE

def sides(characteriser, pin):
    found = constraint_sides(characteriser.context.cell, arc_of(characteriser, pin))
    return sorted(tuple(sorted(side.items())) for side in found)


def test_data_enable_sides_carry_the_stored_value(tree):
    characteriser = make(tree, "sedfxtp_1")
    assert sides(characteriser, "DE") == [
        (("D", 0), ("IQ", 1), ("SCD", 0), ("SCE", 0)), (("D", 0), ("IQ", 1), ("SCD", 1), ("SCE", 0)),
        (("D", 1), ("IQ", 0), ("SCD", 0), ("SCE", 0)), (("D", 1), ("IQ", 0), ("SCD", 1), ("SCE", 0))]
    assert sides(characteriser, "D") == [(("DE", 1), ("SCD", 0), ("SCE", 0)), (("DE", 1), ("SCD", 1), ("SCE", 0))]

    # SCE reaches the state through D where DE is high and through the stored value where it is low
    found = sides(characteriser, "SCE")
    assert len(found) == 6
    assert [side for side in found if ("DE", 1) in side] == [
        (("D", 0), ("DE", 1), ("SCD", 1)), (("D", 1), ("DE", 1), ("SCD", 0))]
    assert all(dict(side)["IQ"] != dict(side)["SCD"] for side in found if ("DE", 0) in side)


def test_reset_and_gate_sides(tree):
    assert sides(make(tree, "dfrtp_4"), "RESET_B") == [(("D", 1),)]
    assert sides(make(tree, "dfrtp_4"), "D") == [(("RESET_B", 1),)]
    assert sides(make(tree, "dlclkp_1"), "GATE") == [()]
    assert sides(make(tree, "sdlclkp_2"), "GATE") == [(("SCE", 0),)]
    assert sides(make(tree, "sdlclkp_2"), "SCE") == [(("GATE", 0),)]


# PASS RULE OF EACH TRIAL

@pytest.mark.parametrize("name, pin, kind, edge, side, rule, expected", [
    ("dfrtp_4", "RESET_B", "recovery_rising", "rise", {"D": 1}, "flop_setup", 1),
    ("dfrtp_4", "RESET_B", "removal_rising", "rise", {"D": 1}, "flop_keep", 0),
    ("dfrtp_4", "D", "setup_rising", "fall", {"RESET_B": 1}, "flop_setup", 0),
    ("dfrtp_4", "D", "hold_rising", "fall", {"RESET_B": 1}, "flop_hold", 1),
    ("sedfxtp_1", "DE", "setup_rising", "rise", {"D": 0, "SCD": 0, "SCE": 0, "IQ": 1}, "flop_setup", 0),
    ("sedfxtp_1", "DE", "setup_rising", "fall", {"D": 0, "SCD": 0, "SCE": 0, "IQ": 1}, "flop_keep", 1),
    ("sedfxtp_1", "DE", "hold_rising", "rise", {"D": 0, "SCD": 0, "SCE": 0, "IQ": 1}, "flop_keep", 1),
    ("sedfxtp_1", "DE", "hold_rising", "fall", {"D": 0, "SCD": 0, "SCE": 0, "IQ": 1}, "flop_hold", 0),
    ("sedfxtp_1", "SCE", "setup_rising", "fall", {"D": 1, "DE": 0, "SCD": 1, "IQ": 0}, "flop_keep", 0),
    ("sedfxtp_1", "SCE", "setup_rising", "fall", {"D": 1, "DE": 1, "SCD": 0}, "flop_setup", 1),
    ("dlclkp_1", "GATE", "setup_rising", "rise", {}, "gate_enabling", 1),
    ("dlclkp_1", "GATE", "setup_rising", "fall", {}, "gate_disabling", 0),
    ("dlclkp_1", "GATE", "hold_rising", "rise", {}, "gate_disabling", 0),
    ("dlclkp_1", "GATE", "hold_rising", "fall", {}, "gate_enabling", 1),
    ("sdlclkp_2", "SCE", "hold_rising", "rise", {"GATE": 0}, "gate_disabling", 0),
])
def test_trial_plan(tree, name, pin, kind, edge, side, rule, expected):
    characteriser = make(tree, name)
    plan = trial_plan(characteriser.context.cell, arc_of(characteriser, pin), kind, edge, side)
    assert (plan["rule"], plan["expected"]) == (rule, expected)
    assert plan["relaxed"] == (rule not in ("flop_keep", "gate_disabling"))


def test_keep_and_disabling_rules_take_no_relaxed_run(tree):
    # A run would fail here, since there is no service, so None shows that none was asked for
    characteriser = make(tree, "dfrtp_4")
    assert characteriser.constraints.relaxed(arc_of(characteriser, "RESET_B"), "removal_rising", "rise", {"D": 1},
                                             0.5, 0.5, (0.01, 1.5)) is None
    gate = make(tree, "dlclkp_1")
    assert gate.constraints.relaxed(arc_of(gate, "GATE"), "hold_rising", "rise", {}, 0.5, 0.5, (0.01, 1.5)) is None


# CLEAR AND PRESET

def test_clear_arc_times_only_the_fall(tree):
    characteriser = make(tree, "dfrtp_4")
    clear = next(arc for arc in characteriser.context.cell.delays if arc.timing_type == "clear")
    clock = next(arc for arc in characteriser.context.cell.delays if arc.timing_type == "rising_edge")
    assert output_edges(clear) == ("fall",)
    assert output_edges(clock) == ("rise", "fall")
    assert characteriser.context.asserting("RESET_B") == (0, 0)
    assert characteriser.context.asserting("CLK") is None
    assert characteriser.context.asserting("D") is None

    job = characteriser.delays.delay_job(clear, 0.5, 0.05, None, {"CLK": 0, "D": 1, "IQ": 1})
    (event,) = job.settings["events"]
    assert (event["input"], event["input_edge"], event["output_edge"]) == ("reset_b", "fall", "fall")
    vdd = characteriser.context.bench.vdd
    edges = crossings(*pwl(job, "RESET_B"), vdd)
    assert [edge for _, edge in edges] == ["fall"]
    assert event["window"][0] < edges[0][0] < event["window"][1] <= job.stop

    # The flop is loaded with 1 through the clock before the reset falls
    clock_edges = crossings(*pwl(job, "CLK"), vdd)
    assert clock_edges[0][1] == "rise" and clock_edges[-1][0] < edges[0][0]


def test_reset_pulse_is_judged_from_its_falling_edge(tree):
    characteriser = make(tree, "dfrtp_4")
    job = characteriser.pulses.clear_pulse_job("RESET_B", 0.01, 0.3e-9, 0.33e-9)
    assert job.settings["rule"] == "flop_setup"
    assert (job.settings["new"], job.settings["reference_edge"]) == (0, "fall")
    edges = crossings(*pwl(job, "RESET_B"), characteriser.context.bench.vdd)
    assert [edge for _, edge in edges] == ["fall", "rise"]
    assert edges[1][0] - edges[0][0] == pytest.approx(0.3e-9, abs=1e-13)


def test_rising_reset_pulse_is_refused(tree):
    characteriser = make(tree, "dfrtp_4")
    pulse = next(pulse for pulse in characteriser.context.cell.pulse_widths if pulse.pin == "RESET_B")
    characteriser.context.kit["cells"][characteriser.context.cell.name]["pins"]["RESET_B"]["timing"] = [
        {"related_pin": "RESET_B", "timing_type": "min_pulse_width",
         "tables": {"rise_constraint": {"index_1": [0.01, 0.5, 1.5]}}}]
    with pytest.raises(CharacteriseError, match="only the pulse that asserts it"):
        characteriser.pulses.pulse_table(pulse)


# CLOCK-GATE TRIAL TIMELINE

@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("offset", [-0.4e-9, 0.0, 0.3e-9])
def test_clock_gate_trial_timeline(tree, kind, offset):
    characteriser = make(tree, "dlclkp_1")
    arc = arc_of(characteriser, "GATE")
    vdd = characteriser.context.bench.vdd
    job = characteriser.constraints.constraint_job(arc, kind, "rise", {}, 0.5, 0.5, offset, 0.15e-9)

    clock = crossings(*pwl(job, "CLK"), vdd)
    gate = crossings(*pwl(job, "GATE"), vdd)
    assert [edge for _, edge in clock] == ["rise", "fall", "rise", "fall"]
    assert [edge for _, edge in gate] == ["rise"]
    rise, fall = clock[2][0], clock[3][0]
    expected = rise - offset if kind.startswith("setup") else rise + offset
    assert gate[0][0] == pytest.approx(expected, abs=1e-12)

    # An earlier pulse with GATE still low, and its GCLK edges settled before GATE moves or the rule looks
    ramp = characteriser.context.bench.ramp(0.5)
    settled = clock[1][0] + characteriser.context.bench.settle(0.01)
    assert settled < gate[0][0] - ramp and settled < job.settings["after"]

    # The whole GATE ramp lies before CLK falls, so the rule judges a high phase that saw it
    assert gate[0][0] + ramp < fall
    assert job.settings["after"] < rise < fall < job.settings["end"] < job.stop


def test_clock_gate_relaxed_run_follows_a_pulse(tree):
    characteriser = make(tree, "sdlclkp_2")
    arc = arc_of(characteriser, "SCE")
    job = characteriser.constraints.constraint_job(arc, "hold_rising", "fall", {"GATE": 0}, 0.5, 0.5, 1e-9, None,
                                                   measure="delay")
    vdd = characteriser.context.bench.vdd
    clock = crossings(*pwl(job, "CLK"), vdd)
    assert [edge for _, edge in clock] == ["rise", "fall", "rise", "fall"]
    times, levels = pwl(job, "SCE")
    assert levels[0] == pytest.approx(vdd)
    assert crossings(times, levels, vdd)[0][0] > clock[2][0]
    assert clock[1][0] < job.settings["window"][0] < clock[2][0]


def test_quiet_states(tree):
    gate = make(tree, "sdlclkp_2")
    assert gate.pins.quiet_state("CLK") == {"GATE": 0, "SCE": 0, "IQ": 0}
    assert gate.pins.quiet_state("GATE")["CLK"] == 1
    flop = make(tree, "dfrtp_4")
    state = flop.pins.quiet_state("RESET_B")
    assert state["IQ"] == 0 and state["CLK"] == 0


# DECK RUNS

def bisected(characteriser, arc, kind, edge, side, related, constrained):
    span = (0.01, 1.5)
    return characteriser.constraints.bisect_point(arc, kind, edge, side, related, constrained, span)


def test_clock_gate_runt_pulse_fails(tree, tmp_path):
    # Disabling setup of dlclkp_1: GATE falls before CLK rises. Just short of the bisected value the
    # latch lets part of a pulse through, which the rule must refuse although GCLK never reaches VDD
    with Service(build=tmp_path, workers=2) as service:
        characteriser = make(tree, "dlclkp_1", service)
        arc = arc_of(characteriser, "GATE")
        found = bisected(characteriser, arc, "setup_rising", "fall", {}, 0.5, 0.5)
        value = found["value"]

        def trial(offset):
            return service.run([characteriser.constraints.constraint_job(arc, "setup_rising", "fall", {}, 0.5, 0.5,
                                                                         offset, None)])[0]

        passing = trial(value)
        assert passing["passed"], passing
        runts = [trial(value - step) for step in (2e-12, 5e-12, 10e-12, 20e-12)]
        vdd = characteriser.context.bench.vdd
        peaks = [result["figures"]["deviation"] for result in runts]
        assert not any(result["passed"] for result in runts), runts
        assert any(rules.RAIL_BAND * vdd < peak < 0.5 * vdd for peak in peaks), peaks


def test_removal_and_recovery_of_the_reset(tree, tmp_path):
    with Service(build=tmp_path, workers=2) as service:
        characteriser = make(tree, "dfrtp_4", service)
        # Made-up CLK-to-Q of 0.4 ns standing in for the cell's own fit, which only sets the relaxed distance
        flat = {"index_1": [0.01, 1.5], "index_2": [0.001, 0.5], "values": [[0.4, 0.4], [0.4, 0.4]]}
        characteriser.context.delay_entries = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                                                "tables": {"cell_rise": flat, "cell_fall": flat}}]
        arc = arc_of(characteriser, "RESET_B")

        # Recovery times CLK-to-Q against a relaxed run that agrees with one at twice the distance
        relaxed = characteriser.constraints.relaxed(arc, "recovery_rising", "rise", {"D": 1}, 0.5, 0.5, (0.01, 1.5))
        assert 0.2e-9 < relaxed < 0.6e-9
        recovery = bisected(characteriser, arc, "recovery_rising", "rise", {"D": 1}, 0.5, 0.5)["value"]
        removal = bisected(characteriser, arc, "removal_rising", "rise", {"D": 1}, 0.5, 0.5)["value"]

        # A reset released before the clock edge by the recovery time lets the edge capture D; released
        # after it by the removal time, it keeps Q cleared. So the two windows cannot overlap.
        assert recovery + removal > 0
        keep = service.run([characteriser.constraints.constraint_job(arc, "removal_rising", "rise", {"D": 1}, 0.5, 0.5,
                                                                     removal - 20e-12, None)])[0]
        assert not keep["passed"] and "moves" in keep["reason"]


@pytest.mark.parametrize("new", [1, 0])
def test_clock_gate_pulse_timeline(tree, new):
    characteriser = make(tree, "dlclkp_1")
    width = 0.2e-9
    job = characteriser.pulses.pulse_job("CLK", False, 0.01, width, 0.1e-9 if new else None, new=new)
    assert job.settings["rule"] == "gate_pulse" and job.settings["new"] == new
    assert ("relaxed" in job.settings) == bool(new)
    vdd = characteriser.context.bench.vdd
    clock = crossings(*pwl(job, "CLK"), vdd)
    gate = crossings(*pwl(job, "GATE"), vdd)

    # Load 1 - new, close the latch, move GATE to new while CLK is high, then the timed low pulse
    assert [edge for _, edge in clock] == ["fall", "rise", "fall", "rise", "fall"]
    assert [edge for _, edge in gate][-1] == ("rise" if new else "fall")
    assert clock[1][0] < gate[-1][0] < clock[2][0]
    assert clock[3][0] - clock[2][0] == pytest.approx(width, abs=1e-13)
    assert clock[1][0] < job.settings["after"] < clock[2][0]
    assert clock[4][0] < job.settings["end"] < job.stop


def test_high_clock_pulse_of_a_clock_gate_is_refused(tree):
    characteriser = make(tree, "dlclkp_1")
    characteriser.context.kit["cells"][characteriser.context.cell.name]["pins"]["CLK"]["timing"] = [
        {"related_pin": "CLK", "timing_type": "min_pulse_width",
         "tables": {"rise_constraint": {"index_1": [0.01, 0.5, 1.5]}}}]
    with pytest.raises(CharacteriseError, match="high pulse"):
        characteriser.pulses.pulse_table(characteriser.context.cell.pulse_widths[0])


# DELAY CANDIDATES

def test_delay_candidates_take_the_load_midpoints():
    slews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    loads = [0.0005, 0.00145308, 0.00422286, 0.0122723, 0.0356652, 0.103648, 0.301218]
    middle = load_midpoints(slews, loads)
    assert len(middle) == 7 * 6
    assert (0.01, pytest.approx(0.202433)) in middle
    rest = slew_midpoints(slews, loads)
    assert len(rest) == 6 * 13

    # With the kit points they make the grid refined once, and none is a holdout or off-grid point
    kit = [(a, b) for a in slews for b in loads]
    every = set(kit) | set(middle) | set(rest)
    assert len(every) == 13 * 13
    excluded = set(sampler.excluded_points(slews, loads, "delay"))
    assert not excluded & (set(middle) | set(rest))
