import json

import pytest

from nodeshift import holdout
from nodeshift.report import ReportError, arc_class, characterisation

CORNER = "tt_025C_1v80"
HOLD_TABLE = "D->GATE hold_falling rise_constraint"


def row(arc, table, error, bound=0.005, where="holdout", side="none"):
    return {"cell": "dlxtp_1", "arc": arc, "table": table, "where": where, "side": side, "index_1": 0.01,
            "index_2": 1.5, "simulated": 0.1, "written": 0.1 + error, "error": error, "bound": bound,
            "verdict": "pass" if error <= bound else "miss"}


def side_summary(side, transients=100):
    summary = {"side": side, "simulated": 13, "candidates": 22, "refined": 0, "winners": {"value": "cubic"},
               "warps": {"value": "log_shift"}, "stop": "converged"}
    if transients is not None:
        summary["transients"] = transients
    return summary


def fit_tree(tmp_path, rows, transients=True, sides=None):
    folder = tmp_path / "fit" / "dlxtp_1"
    folder.mkdir(parents=True)
    if sides is None:
        sides = [side_summary({})]
    table = {"kind": "constraint", "sides": sides, "relaxed_transients": 20, "written": [5, 5], "step_ps": 10.0}
    if transients:
        table["transients"] = sum(side.get("transients", 0) for side in sides) + 20
    (folder / "report.json").write_text(json.dumps({"tables": {HOLD_TABLE: table}}))
    holdout.write_rows(folder / "holdout.csv", rows)
    return tmp_path / "fit"


def step_study(tmp_path, **drop):
    study = {"generated_by": {"command": "python scripts/step_study.py", "commit": "abc123"},
             "points": [{"cell": "dlxtp_1", "check": "setup_falling", "point": [0.5, 0.5], "step_ps": 10.0,
                         "value_ps": 151.25, "move_ps": 0.31},
                        {"cell": "dlxtp_1", "check": "setup_falling", "point": [0.5, 0.5], "step_ps": 5.0,
                         "value_ps": 151.56, "move_ps": None}],
             "chosen": {"ff": 20.0, "latch": 10.0}}
    for key in drop:
        del study[key]
    path = tmp_path / "step_study.json"
    path.write_text(json.dumps(study))
    return path


def signoff_report(tmp_path, figures):
    path = tmp_path / "signoff.json"
    path.write_text(json.dumps({"figures": figures}))
    return path


def report_text(tmp_path, fit_root, figures=None, study=None):
    if figures is None:
        figures = {f"kit_median_error_{CORNER}_extracted_pct": 5.5}
    return characterisation(CORNER, ["dlxtp_1"], fit_root, signoff_report(tmp_path, figures), "nodeshift report",
                            "abc123", "signoff run x", "nodeshift run", study or step_study(tmp_path))


def class_lines(text, name):
    return [line for line in text.splitlines() if f"| {name} |" in line]


def test_arc_class():
    assert arc_class(row("Q<-GATE:rising_edge", "cell_rise", 0.001)) == "delay"
    assert arc_class(row("Q<-GATE:rising_edge", "fall_transition", 0.001)) == "slew"
    assert arc_class(row("D<-GATE:hold_falling", "rise_constraint", 0.001)) == "hold"
    assert arc_class(row("D<-GATE:setup_falling", "fall_constraint", 0.001)) == "setup"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_class_in_both_orders(tmp_path, order):
    rows = [row("D<-GATE:hold_falling", "rise_constraint", 0.0031),
            row("D<-GATE:hold_falling", "fall_constraint", 0.0049, where="offgrid")][::order]
    text = report_text(tmp_path, fit_tree(tmp_path, rows))
    line = next(line for line in text.splitlines() if "| hold |" in line)
    assert "fall_constraint" in line and "4.90" in line and "pass" in line
    assert "commit abc123" in text.splitlines()[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_side_in_both_orders(tmp_path, order):
    rows = [row("SCE<-CLK:setup_rising", "fall_constraint", 0.0012, side="D=1 SCD=0"),
            row("SCE<-CLK:setup_rising", "fall_constraint", 0.0051, where="offgrid", side="D=0 SCD=1"),
            row("SCE<-CLK:setup_rising", "rise_constraint", 0.0034, side="D=1 SCD=0"),
            row("SCE<-CLK:setup_rising", "rise_constraint", 0.0007, side="D=0 SCD=1")][::order]
    text = report_text(tmp_path, fit_tree(tmp_path, rows))
    lines = class_lines(text, "setup")
    assert len(lines) == 2
    first = next(line for line in lines if "| D=0 SCD=1 |" in line)
    second = next(line for line in lines if "| D=1 SCD=0 |" in line)
    assert "5.10" in first and "offgrid" in first and "miss" in first
    assert "3.40" in second and "rise_constraint" in second and "pass" in second


def test_transients_per_side_state(tmp_path):
    sides = [side_summary({"D": 0, "SCD": 1}, 100), side_summary({"D": 1, "SCD": 0}, 120)]
    text = report_text(tmp_path, fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)],
                                          sides=sides))
    assert any("| D=0 SCD=1 |" in line and "| 100 |" in line and "| cubic in log_shift |" in line
               for line in text.splitlines())
    assert any("| D=1 SCD=0 |" in line and "| 120 |" in line for line in text.splitlines())
    assert any("relaxed runs, all sides" in line and "| 20 |" in line for line in text.splitlines())

    # Relaxed runs are shared by the sides, so they are added once before the mean
    assert "used 120.0 transients per side state" in text


def test_step_study_in_report(tmp_path):
    text = report_text(tmp_path, fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)]))
    assert "`python scripts/step_study.py` at commit abc123" in text
    assert "| dlxtp_1 | setup_falling | [0.5, 0.5] | 10 | 151.25 | 0.31 |" in text
    assert "Chosen steps: ff 20 ps, latch 10 ps." in text


def test_missing_signoff_report_fails(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        characterisation(CORNER, ["dlxtp_1"], fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)]),
                         tmp_path / "nokit.json", "c", "abc", "s", "f", step_study(tmp_path))


def test_missing_kit_median_fails(tmp_path):
    with pytest.raises(ReportError, match="no kit median"):
        report_text(tmp_path, fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)]), figures={})


def test_missing_transient_count_fails(tmp_path):
    tree = fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)], transients=False)
    with pytest.raises(ReportError, match="no transient count"):
        report_text(tmp_path, tree)


def test_missing_side_transient_count_fails(tmp_path):
    sides = [side_summary({"D": 0, "SCD": 1}), side_summary({"D": 1, "SCD": 0}, transients=None)]
    tree = fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)], sides=sides)
    with pytest.raises(ReportError, match="a side state has no transient count"):
        report_text(tmp_path, tree)


def test_constraint_table_without_sides_fails(tmp_path):
    tree = fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)], sides=[])
    with pytest.raises(ReportError, match=f"{HOLD_TABLE}: the report has no side states"):
        report_text(tmp_path, tree)


def test_missing_step_study_fails(tmp_path):
    tree = fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)])
    with pytest.raises(ReportError, match="absent_step_study.json not found"):
        report_text(tmp_path, tree, study=tmp_path / "absent_step_study.json")


@pytest.mark.parametrize("key", ["generated_by", "points", "chosen"])
def test_garbled_step_study_fails(tmp_path, key):
    tree = fit_tree(tmp_path, [row("D<-GATE:hold_falling", "rise_constraint", 0.001)])
    with pytest.raises(ReportError, match=f"has no {key}"):
        report_text(tmp_path, tree, study=step_study(tmp_path, **{key: True}))
