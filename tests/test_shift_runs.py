import json
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from nodeshift import dictionary as dictionaries
from nodeshift import sequences as patterns
from nodeshift.cells import load_cell
from nodeshift.cli import main
from nodeshift.defects import RcView
from nodeshift.extract import extract_cell
from nodeshift.kit import load_kit, write_kit
from nodeshift.shifts import ShiftDecks, ShiftError

PROJECT = Path(__file__).parents[1]
TT = "tt_025C_1v80"
CELLS = {"dlxtp_1": "sky130_fd_sc_hd__dlxtp_1", "sdfxtp_1": "sky130_fd_sc_hd__sdfxtp_1"}
NS = 1e-9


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


def crossing_times(points: str, level: float) -> list[float]:
    """50% crossing times of a PWL written as time value pairs."""
    words = [float(word) for word in points.split()]
    pairs = list(zip(words[::2], words[1::2]))
    found = []
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if (v0 - level) * (v1 - level) < 0:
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
