import math
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from nodeshift import study
from nodeshift.cells import load_cell
from nodeshift.characterise import Characteriser
from nodeshift.context import CONSTRAINT_STEPS, STEP_AGREEMENT, CellContext
from nodeshift.extract import extract_cell
from nodeshift.kit import load_kit, write_kit
from nodeshift.ngspice import Service
from nodeshift.study import StudyError, choose_step, common_step, moves

PROJECT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "study"
TT = "tt_025C_1v80"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
PS = 1e-12
BASE = 170.0 * PS


def values(*pairs) -> dict:
    return {step * PS: value for step, value in pairs}


# JUDGEMENT

@pytest.mark.parametrize("sign", [1, -1])
def test_move_just_inside(sign):
    found = values((20, BASE + sign * 0.49 * PS), (10, BASE))
    assert choose_step(found) == 20 * PS
    assert moves(found)[20 * PS] == pytest.approx(0.49 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_move_just_past(sign):
    found = values((20, BASE + sign * 0.51 * PS), (10, BASE))
    with pytest.raises(StudyError, match="no step moves less than 0.5 ps"):
        choose_step(found)


@pytest.mark.parametrize("first, second, chosen", [(0.51, 0.49, 10), (0.49, 0.51, 20)])
def test_largest_qualifying_step(first, second, chosen):
    # 20 ps moves `first` against 10 ps, 10 ps moves `second` against 5 ps
    ordered = [(20, BASE + first * PS + second * PS), (10, BASE + second * PS), (5, BASE)]
    assert choose_step(values(*ordered)) == chosen * PS
    assert choose_step(values(*reversed(ordered))) == chosen * PS


def test_kind_needs_every_point():
    flat = values((20, BASE), (10, BASE), (5, BASE))
    moving = values((20, BASE + 0.51 * PS), (10, BASE), (5, BASE))
    assert common_step([flat, moving]) == 10 * PS
    assert common_step([moving, flat]) == 10 * PS


def test_no_step_qualifies():
    with pytest.raises(StudyError, match="no step moves"):
        choose_step(values((20, BASE + 2 * PS), (10, BASE + 1 * PS), (5, BASE)))


@pytest.mark.parametrize("found, message", [
    ({}, "values at 0 steps"),
    (values((20, BASE)), "values at 1 steps"),
    (values((20, BASE), (5, BASE)), "no value at 10 ps, half the 20 ps step"),
    (values((20, None), (10, BASE)), "value at the 20 ps step is missing"),
    (values((20, "182.34"), (10, BASE)), "not a number"),
    (values((20, math.nan), (10, BASE)), "not finite"),
    (values((20, BASE), (10, math.inf)), "not finite"),
    (values((20, True), (10, BASE)), "not a number"),
    ({-20 * PS: BASE, -10 * PS: BASE}, "not a positive time"),
    ({"20 ps": BASE, "10 ps": BASE}, "not a number"),
    ([(20 * PS, BASE), (10 * PS, BASE)], "must map a step"),
])
def test_garbled_or_missing_values(found, message):
    with pytest.raises(StudyError, match=message):
        choose_step(found)


def test_garbled_agreement():
    found = values((20, BASE), (10, BASE))
    for agreement in (0.0, -STEP_AGREEMENT, math.nan, None):
        with pytest.raises(StudyError):
            choose_step(found, agreement)


# DELAY RESULT

def test_delay_result_missing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(StudyError, match="build/fit/tt_025C_1v80/dlxtp_1/result.json not found"):
        study.delay_result(TT, "dlxtp_1")


@pytest.mark.parametrize("text", ["{", "[]", '{"timing": "none"}', '{"timing": []}'])
def test_delay_result_garbled(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    context = CellContext.__new__(CellContext)
    with pytest.raises(StudyError, match="result.json"):
        study.restore_delays(context, path)


# STUDY ON ONE POINT

@pytest.fixture(scope="module")
def tree(tmp_path_factory) -> Path:
    root = tmp_path_factory.mktemp("study")
    shutil.copytree(PROJECT / "cells", root / "cells")
    extract_cell("dlxtp_1", out_dir=root / "build/extract")
    write_kit(TT, [DLXTP], out_dir=root / "build/kit")
    return root


def test_latch_step_converges(tree):
    steps = (CONSTRAINT_STEPS["latch"], CONSTRAINT_STEPS["latch"] / 2)
    with Service(build=tree / "build", workers=2) as service:
        cell = load_cell("dlxtp_1", tree / "cells")
        characteriser = Characteriser(cell, load_kit(tree / "build/kit" / f"{TT}.json"),
                                      tree / "build/extract" / f"{DLXTP}.spice", service, log=lambda *args: None)
        # D to Q delays of the committed Liberty at its first two loads, for the relaxed distance
        study.restore_delays(characteriser.context, CASES / "result.json")
        point = study.constraint_point(characteriser, steps)

    assert point.cell == "dlxtp_1" and point.kind == "latch"
    assert point.check == "D setup_falling rise, side none"
    assert sorted(point.values) == sorted(steps)
    assert all(0 < value < 1e-9 for value in point.values.values()), point.values

    # The relaxed reference was measured at each step itself
    assert sorted(key[-1] for key in characteriser.constraints.relaxed_values) == sorted(steps)

    # The latch step holds the 0.5 ps bound against its half at this point
    assert moves(point.values)[steps[0]] < STEP_AGREEMENT, point.values
    assert choose_step(point.values) == CONSTRAINT_STEPS["latch"]


# NOTE

def test_note_marks_pulse_floor():
    ramp = 833.33 * PS
    flat = study.Point("dlxtp_1", "latch", "GATE min_pulse_width high", "GATE 0.5 ns",
                       {20 * PS: ramp, 10 * PS: ramp}, floor=ramp)
    above = study.Point("sdfxtp_1", "ff", "CLK min_pulse_width high", "CLK 0.01 ns",
                        {20 * PS: 160.3 * PS, 10 * PS: 160.1 * PS}, floor=16.67 * PS)
    text = study.note([flat, above], TT, "nodeshift step-study", "0123456789ab")
    assert text.count("does not bound the step") == 1
    assert "A pulse of one ramp (833.33 ps) passes at every step" in text


# COMMAND

def run_command(*args: str):
    return CliRunner().invoke(study.step_study, list(args))


def test_command_without_delay_result(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = run_command("dlxtp_1")
    assert result.exit_code != 0
    assert isinstance(result.exception, SystemExit), repr(result.exception)
    assert "build/fit/tt_025C_1v80/dlxtp_1/result.json not found" in result.output
    assert not (tmp_path / "doc").exists()


def fake_points(scales: dict):
    """Values that grow with the step, so each step moves scale * step / 5 ps against its half."""
    def study_cell(cell_name, corner, service, steps=study.STUDY_STEPS):
        kind = "latch" if cell_name == "dlxtp_1" else "ff"
        found = {step: BASE + scales[cell_name] * step / 2.5 for step in steps}
        return [study.Point(cell_name, kind, "D setup rise, side none", "0.5 ns", found),
                study.Point(cell_name, kind, "GATE min_pulse_width high", "0.5 ns", dict(found))]
    return study_cell


def write_results(tmp_path: Path, *cells: str) -> None:
    for cell in cells:
        folder = tmp_path / "build/fit" / TT / cell
        folder.mkdir(parents=True)
        shutil.copy(CASES / "result.json", folder / "result.json")


def test_command_note(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_results(tmp_path, "dlxtp_1", "sdfxtp_1")
    monkeypatch.setattr(study, "study_cell", fake_points({"sdfxtp_1": 0.05, "dlxtp_1": 0.1}))
    result = run_command("--out", "notes/steps.md", "sdfxtp_1", "dlxtp_1")
    assert result.exit_code == 0, result.output

    lines = (tmp_path / "notes/steps.md").read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by nodeshift: ") and lines[0].endswith("-->")
    assert ", commit " in lines[0]
    assert "| dlxtp_1 | latch | D setup rise, side none | 0.5 ns | 20 | 170.80 | 0.40 |" in lines
    assert "| dlxtp_1 | latch | D setup rise, side none | 0.5 ns | 2.5 | 170.10 | n/a |" in lines
    assert "| ff | sdfxtp_1 | 20 | 20 | yes |" in lines
    assert "| latch | dlxtp_1 | 20 | 10 | no |" in lines
    assert "step study latch: 20 ps" in result.output


def test_command_no_step_qualifies(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_results(tmp_path, "dlxtp_1")
    monkeypatch.setattr(study, "study_cell", fake_points({"dlxtp_1": 0.6}))
    result = run_command("dlxtp_1")
    assert result.exit_code != 0
    assert isinstance(result.exception, SystemExit), repr(result.exception)
    assert "no step studied moves less than 0.5 ps for latch" in result.output

    # The note is still written, so the values that failed are on record
    lines = (tmp_path / "doc/step_study.md").read_text().splitlines()
    assert "| latch | dlxtp_1 | none qualifies | 10 | no |" in lines
    assert "| dlxtp_1 | latch | D setup rise, side none | 0.5 ns | 5 | 171.20 | 0.60 |" in lines
