import json
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from nodeshift import dictionary as dictionaries
from nodeshift import sequences as patterns
from nodeshift import shifts as shifts_module
from nodeshift.cells import load_cell
from nodeshift.cli import main
from nodeshift.defects import RcView
from nodeshift.extract import extract_cell
from nodeshift.kit import load_kit, write_kit
from nodeshift.shifts import ShiftDecks, ShiftError, Shifts, Slow

PROJECT = Path(__file__).parents[1]
TT = "tt_025C_1v80"
CELLS = {"dlxtp_1": "sky130_fd_sc_hd__dlxtp_1", "sdfxtp_1": "sky130_fd_sc_hd__sdfxtp_1",
         "dlclkp_1": "sky130_fd_sc_hd__dlclkp_1", "sdlclkp_2": "sky130_fd_sc_hd__sdlclkp_2"}
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def tree(tmp_path_factory) -> Path:
    root = tmp_path_factory.mktemp("shifts")
    shutil.copytree(PROJECT / "cells", root / "cells")
    for cell in CELLS:
        extract_cell(cell, out_dir=root / "build/extract")
    write_kit(TT, list(CELLS.values()), out_dir=root / "build/kit")
    return root


def decks(tree: Path, cell_name: str) -> ShiftDecks:
    cell = load_cell(cell_name, tree / "cells")
    kit = load_kit(tree / "build/kit" / f"{TT}.json")
    rc = RcView(tree / "build/extract" / f"{CELLS[cell_name]}.rc.spice")
    return ShiftDecks(dictionaries.Batches(cell, kit, rc, patterns.full_set(cell)))


def corners(points: str) -> list[tuple[float, float]]:
    """The time value pairs of a PWL."""
    words = [float(word) for word in points.split()]
    return list(zip(words[::2], words[1::2]))


def crossing_times(points: str, level: float) -> list[float]:
    """50% crossing times of a PWL written as time value pairs."""
    found = []
    # The driver shape puts a corner on the 50% level, so a segment that ends on the level is the
    # crossing, as in waves.crossing, and the segment that leaves it is not.
    for (t0, v0), (t1, v1) in zip(corners(points), corners(points)[1:]):
        if v0 < level <= v1 or v0 > level >= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("cell_name, reference", [("sdfxtp_1", "clk"), ("dlxtp_1", "gate")])
def test_each_copy_moves_its_data_at_its_own_offset(tree, cell_name, reference):
    shift_decks = decks(tree, cell_name)
    offsets = [{"rise": 3 * NS, "fall": 3 * NS}, {"rise": 0.2 * NS, "fall": -0.1 * NS}]
    drives, events, _ = shift_decks.timeline(offsets)
    half = 0.9
    for copy, offset in enumerate(offsets):
        data = crossing_times(drives[copy]["d"], half)[-2:]
        for edge, moment in zip(("rise", "fall"), data):
            timed = next(event for event in events if event["name"] == edge)
            edge_time = timed["end"] - shift_decks.slot
            assert edge_time - moment == pytest.approx(offset[edge], abs=1e-13)
    # the shared reference edge is the same in both copies
    assert drives[0][reference] == drives[1][reference]


def test_data_edge_past_half_the_slot_after_the_reference_is_refused(tree):
    shift_decks = decks(tree, "sdfxtp_1")
    with pytest.raises(ShiftError, match="past half the slot"):
        shift_decks.timeline([{"rise": -0.51 * shift_decks.slot, "fall": 0.0}])
    shift_decks.timeline([{"rise": -0.49 * shift_decks.slot, "fall": 0.0}])


def test_side_state_holds_scan_enable_low(tree):
    assert decks(tree, "sdfxtp_1").side["SCE"] == 0


# CLOCK GATES

HALF = 0.9
ENABLES = {"rise": "gate", "fall": "gate", "sce_rise": "sce", "sce_fall": "sce"}
# Each copy has the larger offset on some edges, so a lead taken from one copy alone would show
GATE_OFFSETS = [{"rise": 3.0 * NS, "fall": -0.1 * NS, "sce_rise": 2.0 * NS, "sce_fall": 0.15 * NS},
                {"rise": 0.2 * NS, "fall": 2.5 * NS, "sce_rise": -0.3 * NS, "sce_fall": 1.5 * NS}]


def gate_offsets(shift_decks: ShiftDecks) -> list[dict[str, float]]:
    return [{edge: offset[edge] for edge in shift_decks.edges} for offset in GATE_OFFSETS]


def clock_edges(drive: dict) -> tuple[list[float], list[float]]:
    """CLK rises and falls of one copy: the pulse with every enable low, the first trial, then a
    pulse of its own ahead of each later trial."""
    moments = crossing_times(drive["clk"], HALF)
    return moments[0::2], moments[1::2]


def trial_pulses(rises: list[float], falls: list[float]) -> list[tuple[float, float]]:
    return [(rises[1], falls[1])] + list(zip(rises[3::2], falls[3::2]))


def enable_moves(drive: dict, edges: list[str]) -> dict[str, float]:
    moves = {}
    for pin in dict.fromkeys(ENABLES[edge] for edge in edges):
        named = [edge for edge in edges if ENABLES[edge] == pin]
        moments = crossing_times(drive[pin], HALF)
        assert len(moments) == len(named)
        moves.update(zip(named, moments))
    return moves


@pytest.mark.parametrize("cell_name, events, untimed, names", [
    ("dlclkp_1", ["rise", "clock_fall", "fall"], ["fall"],
     ["CLK_GCLK_rise", "CLK_GCLK_fall", "GATE_setup_rise", "GATE_setup_fall"]),
    ("sdlclkp_2", ["rise", "clock_fall", "fall", "sce_rise", "sce_fall"], ["fall", "sce_fall"],
     ["CLK_GCLK_rise", "CLK_GCLK_fall", "GATE_setup_rise", "GATE_setup_fall", "SCE_setup_rise", "SCE_setup_fall"])])
def test_clock_gate_events_untimed_edges_and_quantities(tree, cell_name, events, untimed, names):
    shift_decks = decks(tree, cell_name)
    assert shift_decks.events() == events
    assert shift_decks.untimed == untimed
    assert [quantity.name for quantity in shift_decks.quantities] == names
    _, timed, _ = shift_decks.timeline(gate_offsets(shift_decks))
    assert [event["name"] for event in timed] == events


@pytest.mark.parametrize("cell_name", ["dlclkp_1", "sdlclkp_2"])
def test_clock_gate_copy_moves_each_enable_at_its_own_offset(tree, cell_name):
    shift_decks = decks(tree, cell_name)
    offsets = gate_offsets(shift_decks)
    drives, _, _ = shift_decks.timeline(offsets)
    edges = list(shift_decks.edges)
    for drive, offset in zip(drives, offsets):
        rises, falls = clock_edges(drive)
        moves = enable_moves(drive, edges)
        assert len(rises) == 2 * len(edges)
        for edge, (rise, _) in zip(edges, trial_pulses(rises, falls)):
            assert rise - moves[edge] == pytest.approx(offset[edge], abs=1e-13)


def copy_edges(shift_decks: ShiftDecks) -> list[tuple[list[float], list[float], dict[str, float]]]:
    """CLK rises, CLK falls and enable moves of each copy of the timeline at GATE_OFFSETS."""
    drives, _, _ = shift_decks.timeline(gate_offsets(shift_decks))
    return [(*clock_edges(drive), enable_moves(drive, list(shift_decks.edges))) for drive in drives]


@pytest.mark.parametrize("cell_name", ["dlclkp_1", "sdlclkp_2"])
def test_clock_gate_enable_moves_a_slot_after_the_clock_fall_before_it(tree, cell_name):
    shift_decks = decks(tree, cell_name)
    for _, falls, moves in copy_edges(shift_decks):
        for edge, fall in zip(shift_decks.edges, falls[0::2]):
            assert moves[edge] - fall >= shift_decks.slot


@pytest.mark.parametrize("cell_name", ["dlclkp_1", "sdlclkp_2"])
def test_clock_gate_trial_after_the_first_follows_a_pulse_of_its_own(tree, cell_name):
    shift_decks = decks(tree, cell_name)
    edges = list(shift_decks.edges)
    for rises, falls, moves in copy_edges(shift_decks):
        trials = trial_pulses(rises, falls)
        for number, edge in enumerate(edges[1:], start=1):
            before, after = rises[2 * number], falls[2 * number]
            assert trials[number - 1][1] < before < after < moves[edge]


def test_clock_gate_enable_sensitised_with_another_enable_high_is_refused(tree, monkeypatch):
    cell = load_cell("sdlclkp_2", tree / "cells")
    kit = load_kit(tree / "build/kit" / f"{TT}.json")
    rc = RcView(tree / "build/extract" / f"{CELLS['sdlclkp_2']}.rc.spice")
    batches = dictionaries.Batches(cell, kit, rc, patterns.full_set(cell))
    monkeypatch.setattr(shifts_module, "constraint_sides", lambda cell, arc: [{"GATE": 1, "IQ": 0}]
                        if arc.pin == "SCE" else [{"SCE": 0}])
    with pytest.raises(ShiftError, match="setup of SCE is sensitised with GATE high"):
        ShiftDecks(batches)
    monkeypatch.setattr(shifts_module, "constraint_sides", lambda cell, arc: [{"GATE": 0, "IQ": 1}]
                        if arc.pin == "SCE" else [{"SCE": 0}])
    assert ShiftDecks(batches).side == {}


def test_clock_gate_holds_the_other_enable_low(tree):
    shift_decks = decks(tree, "sdlclkp_2")
    drives, events, _ = shift_decks.timeline(gate_offsets(shift_decks))
    gate_done = next(event for event in events if event["name"] == "fall")["end"]
    for drive in drives:
        assert all(volts == 0 for moment, volts in corners(drive["sce"]) if moment <= gate_done)
        assert all(volts == 0 for moment, volts in corners(drive["gate"]) if moment >= gate_done)
        assert len(crossing_times(drive["sce"], HALF)) == 2


@pytest.mark.parametrize("cell_name", ["dlclkp_1", "sdlclkp_2"])
def test_clock_gate_copies_share_clk_and_one_clock_fall(tree, cell_name):
    shift_decks = decks(tree, cell_name)
    drives, events, _ = shift_decks.timeline(gate_offsets(shift_decks))
    assert drives[0]["clk"] == drives[1]["clk"]
    rises, falls = clock_edges(drives[0])
    [clock_fall] = [event for event in events if event["name"] == "clock_fall"]
    assert clock_fall["input_edge"] == "fall"
    assert clock_fall["end"] - shift_decks.slot == pytest.approx(falls[1], abs=1e-13)
    assert falls[1] - rises[1] == pytest.approx(shift_decks.slot, abs=1e-13)


@pytest.mark.parametrize("cell_name, edge", [("dlclkp_1", "fall"), ("sdlclkp_2", "sce_rise")])
def test_clock_gate_enable_past_half_the_slot_after_the_clk_rise_is_refused(tree, cell_name, edge):
    shift_decks = decks(tree, cell_name)
    offsets = dict.fromkeys(shift_decks.edges, 0.0)
    with pytest.raises(ShiftError, match="past half the slot"):
        shift_decks.timeline([{**offsets, edge: -0.51 * shift_decks.slot}])
    shift_decks.timeline([{**offsets, edge: -0.49 * shift_decks.slot}])


# CLOCK-GATE RECORDS

class Run:
    """Stands in for Shifts: real shift decks and a reference."""

    reason = staticmethod(Shifts.reason)

    def __init__(self, shift_decks: ShiftDecks, reference: dict | None = None):
        self.decks, self.cell, self.reference = shift_decks, shift_decks.cell, reference


GATE_REFERENCE = {"delays": {"rise": 310 * PS, "clock_fall": 268 * PS}, "setups": {"rise": 142 * PS, "fall": -57 * PS},
                  "distances": {"rise": 6 * NS, "fall": 3.5 * NS}}


def gate_run(tree: Path) -> Run:
    """dlclkp_1 with unequal bounds of its two timed events."""
    batches = decks(tree, "dlclkp_1").batches
    return Run(ShiftDecks(batches, 8 * NS, {"rise": 3.1 * NS, "clock_fall": 2.7 * NS}), GATE_REFERENCE)


def rise_outcome(delay, setup, first_rise, first_fall) -> dict:
    return {"record": {"first": {"rise": {"delay": first_rise}, "clock_fall": {"delay": first_fall},
                                 "fall": {"delay": None}}, "distance": 6 * NS},
            "delay": delay, "setup": setup}


def test_clock_gate_reference_takes_the_clock_fall_from_the_rise_edges_first_run(tree):
    outcomes = {(0, 0, "rise"): rise_outcome(310 * PS, 142 * PS, 312 * PS, 268 * PS),
                (0, 0, "fall"): {"record": {}, "delay": None, "setup": -57 * PS},
                (1, 0, "rise"): rise_outcome(330 * PS, 150 * PS, 333 * PS, 281 * PS),
                (1, 0, "fall"): {"record": {}, "delay": None, "setup": -40 * PS}}
    found = Shifts.reference_from(gate_run(tree), outcomes, 0, {"rise": 3 * NS, "fall": 3.5 * NS})
    assert found == GATE_REFERENCE


def test_clock_gate_fall_shift_comes_from_the_rise_edges_first_run(tree):
    found = {"rise": rise_outcome(325 * PS, 150 * PS, 330 * PS, 281 * PS),
             "fall": {"record": {}, "delay": None, "setup": -40 * PS}}
    records = Shifts.row_shifts(gate_run(tree), found)
    assert records["CLK_GCLK_fall"] == {"kind": "value", "ps": 13.0, "defect_ps": 281.0}
    assert records["CLK_GCLK_rise"] == {"kind": "value", "ps": 15.0, "defect_ps": 325.0}


def test_clock_gate_disabling_edge_gives_a_setup_record_only(tree):
    run = gate_run(tree)
    found = {"rise": rise_outcome(325 * PS, 150 * PS, 330 * PS, 281 * PS),
             "fall": {"record": {}, "delay": None, "setup": -40 * PS}}
    records = Shifts.row_shifts(run, found)
    assert [quantity.name for quantity in run.decks.quantities if quantity.event == "fall"] == ["GATE_setup_fall"]
    assert records["GATE_setup_fall"] == {"kind": "value", "ps": 17.0, "defect_ps": -40.0}
    assert records["GATE_setup_rise"] == {"kind": "value", "ps": 8.0, "defect_ps": 150.0}


def test_clock_gate_slow_rise_gives_slow_delay_and_setup_records(tree):
    found = {"rise": rise_outcome(Slow(), Slow(), None, None),
             "fall": {"record": {}, "delay": None, "setup": -40 * PS}}
    records = Shifts.row_shifts(gate_run(tree), found)
    assert records["CLK_GCLK_rise"] == {"kind": "slow", "bound_ps": 3100.0}
    assert records["GATE_setup_rise"] == {"kind": "slow", "bound_ps": 3100.0}
    assert records["CLK_GCLK_fall"] == {"kind": "slow", "bound_ps": 2700.0}
    assert records["GATE_setup_fall"]["kind"] == "value"


def invoke(tree, *args):
    return CliRunner().invoke(main, ["dictionary", "shifts", *args])


def test_shifts_of_a_missing_dictionary_fail(tree, monkeypatch):
    monkeypatch.chdir(tree)
    done = invoke(tree, "--root", "nowhere", "dlxtp_1")
    assert done.exit_code != 0
    assert "not found" in done.output


def test_shifts_of_a_garbled_dictionary_fail(tree, monkeypatch):
    monkeypatch.chdir(tree)
    folder = tree / "garbled" / TT
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dlxtp_1.json").write_text('{"cell": "sky130_fd_sc_hd__dlxtp_1", "rows": [')
    done = invoke(tree, "--root", "garbled", "dlxtp_1")
    assert done.exit_code != 0
    assert "not JSON" in done.output


def test_shifts_of_a_stale_dictionary_fail(tree, monkeypatch):
    monkeypatch.chdir(tree)
    content = json.loads((PROJECT / "dictionary" / TT / "dlxtp_1.json").read_text())
    content["timing"]["hold_s"] *= 2
    folder = tree / "stale" / TT
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dlxtp_1.json").write_text(json.dumps(content))
    done = invoke(tree, "--root", "stale", "dlxtp_1")
    assert done.exit_code != 0
    assert "stale" in done.output


def test_open_whose_fragment_holds_a_port_starts_from_its_operating_point(tree):
    shift_decks = decks(tree, "dlxtp_1")
    rc = shift_decks.batches.rc
    found = {defect.name: defect for defect in dictionaries.defects(
        rc, tree / "build/extract" / f"{CELLS['dlxtp_1']}.sites.csv")}
    whole, floating = found["O_R16_H"], found["O_R125_H"]
    assert "VGND" in whole.fragment and "VGND" not in floating.fragment
    drives, _, _ = shift_decks.timeline([{"rise": 3 * NS, "fall": 3 * NS}] * 3)
    deck = shift_decks.render([None, whole, floating], None, drives)
    assert ".ic v(x1." not in deck
    assert f".ic v(x2.{floating.fragment[0]})=1.8" in deck
