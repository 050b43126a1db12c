import json

import pytest

from nodeshift import coverage
from nodeshift import dictionary as dictionaries
from nodeshift.dictionary import DictionaryError

GOOD = {"Q": "0110"}
FAILING = {"Q": "0100"}
QUANTITIES = {"CLK_Q_rise": "delay", "CLK_Q_fall": "delay", "D_setup_rise": "setup", "D_setup_fall": "setup"}
STAMP = {"command": "nodeshift dictionary coverage", "commit": "abc", "clean": True}
SLOW = {"kind": "slow", "bound_ps": 3000.0}
OVER = {"kind": "over_limit", "limit_ps": 5000.0}
ERROR = {"kind": "error", "reason": "no pushout found"}


def value(ps: float) -> dict:
    return {"kind": "value", "ps": ps, "defect_ps": 300.0 + ps}


def shifted(rise, fall, setup_rise, setup_fall) -> dict:
    return dict(zip(QUANTITIES, (rise, fall, setup_rise, setup_fall)))


def row(defect: str, verdict: str, start=None, stuck_at="undetected", shifts=None, levels=None) -> dict:
    found = {"defect": defect, "site": defect if start is None else defect[:-2],
             "kind": "bridge" if start is None else "open", "start": start, "verdict": verdict,
             "stuck_at_verdict": stuck_at, "detecting": [], "possible": [], "shifts": shifts,
             "levels": levels or (GOOD if shifts is not None else FAILING)}
    if shifts is None:
        found["no_shift"] = "Q reads 0 at strobe 2 where the defect-free cell reads 1"
    return found


def made(cell: str = "sdfxtp_1") -> dict:
    rows = [
        row("B_A__Y", "voltage", stuck_at="voltage"),
        row("O_R1_L", "current", 0),
        row("O_R1_H", "current", 1, shifts=shifted(value(3), value(12), SLOW, value(-1))),
        row("O_R2_L", "undetected", 0, shifts=shifted(ERROR, value(600), value(4), value(2))),
        row("O_R2_H", "undetected", 1, shifts=shifted(value(-1), value(-3), OVER, ERROR)),
        row("B_C__Y", "undetected", shifts=shifted(value(50), value(7), value(-3), value(-2.5))),
        {**row("B_B__Y", "unsimulated", stuck_at="unsimulated", levels={}), "unsimulated": "point limit"},
    ]
    free = {"defect": dictionaries.DEFECT_FREE, "site": "", "kind": "none", "start": None, "levels": GOOD,
            "verdict": "", "stuck_at_verdict": ""}
    return {"cell": f"sky130_fd_sc_hd__{cell}", "corner": "tt_025C_1v80", "strobes": [], "defect_free": {},
            "batches": [], "thresholds": {}, "simulator": {},
            "run": {"command": f"nodeshift dictionary {cell}", "commit": "abc", "clean": True},
            "shift_run": {"run": {"command": f"nodeshift dictionary shifts {cell}", "commit": "def", "clean": True},
                          "seconds": 812.4, "transients": 12, "cached": 0, "quantities": QUANTITIES},
            "rows": [free, *rows]}


def rows_of(content: dict) -> dict:
    return {found["defect"]: found for found in content["rows"]}


# BINS

def test_bins_against_a_hand_count():
    # below -2: -2.001. -2 to 2: -2 and 1.999. 2 to 5: 2. 200 to 500: 499.999.
    # top: 500, slow and over the limit. apart: the error.
    records = [value(-2.001), value(-2), value(1.999), value(2), value(499.999), value(500), SLOW, OVER, ERROR]
    assert coverage.binned(records) == ([1, 2, 1, 0, 0, 0, 0, 0, 1, 3], 1)
    assert len(coverage.bin_labels()) == len(coverage.BIN_EDGES) + 1


def test_report_bins_each_row_at_its_largest_shift_of_each_kind():
    # delay: O_R1_H 12 in 10 to 20, O_R2_H -1 in -2 to 2, B_C__Y 50 in 50 to 100, O_R2_L failed
    # setup: O_R1_H slow and O_R2_H over the limit (beside an error) on top, O_R2_L 4 in 2 to 5, B_C__Y -2.5 below -2
    text = coverage.report({"sdfxtp_1": made()}, "delay_shift.png")
    for line in ["| < -2 | 0 | 1 | 0 | 1 |", "| -2 to 2 | 1 | 0 | 1 | 0 |", "| 2 to 5 | 0 | 1 | 0 | 1 |",
                 "| 10 to 20 | 1 | 0 | 1 | 0 |", "| 50 to 100 | 1 | 0 | 1 | 0 |",
                 "| ≥500 ps, slow, over limit | 0 | 2 | 0 | 2 |", "| not binned, a quantity failed | 1 | 0 | 1 | 0 |",
                 "| working rows | 4 | 4 | 4 | 4 |"]:
        assert line in text
    assert "- sdfxtp_1 O_R2_L CLK_Q_rise: no pushout found" in text


@pytest.mark.parametrize("first, second, expected", [
    (value(3), value(7), value(7)), (value(-5), value(-1), value(-1)), (value(900), SLOW, SLOW),
    (value(900), ERROR, ERROR), (ERROR, OVER, OVER)])
@pytest.mark.parametrize("swapped", [False, True])
def test_largest_shift_in_either_order(first, second, expected, swapped):
    records = {"CLK_Q_rise": second, "CLK_Q_fall": first} if swapped else {"CLK_Q_rise": first, "CLK_Q_fall": second}
    assert coverage.worst_shift(records, ["CLK_Q_rise", "CLK_Q_fall"]) == expected


# SHARES

def test_shares_against_a_hand_count():
    # five sites and seven defects. B_A__Y by voltage in both sets, O_R1 by voltage from L and
    # current from H so by current, O_R2 and B_C__Y undetected, B_B__Y unsimulated and so not detected
    content = made()
    found = coverage.shares(content)
    assert {key: found[key] for key in ("sites", "defects", "stuck_at", "voltage", "with_current")} == {
        "sites": 5, "defects": 7, "stuck_at": 1, "voltage": 1, "with_current": 2}
    assert found["unsimulated"] == ["B_B__Y"]
    assert found["undetected"] == {"O_R2": ["O_R2_L", "O_R2_H"], "B_C__Y": ["B_C__Y"]}
    text = coverage.report({"sdfxtp_1": content}, "delay_shift.png")
    assert "| 5 | 7 | 1 (20.0%) | 1 (20.0%) | 2 (40.0%) |" in text
    assert "The unsimulated site is sdfxtp_1 B_B__Y." in text
    assert "| sdfxtp_1 | O_R2 | open | O_R2_L O_R2_H |" in text


def test_rows_not_detected_by_voltage_sorted_by_largest_shift():
    text = coverage.report({"sdfxtp_1": made()}, "delay_shift.png")
    table = text.split("### sdfxtp_1\n\n")[1].split("\n\n")[0].splitlines()[2:]
    assert [line.split(" | ")[0].removeprefix("| ") for line in table] == ["O_R1_H", "O_R2_H", "O_R2_L", "B_C__Y"]
    assert "| O_R2_L | undetected | at least +600.0 | error | +600.0 | +4.0 | +2.0 |" in text


# REFUSALS

def test_dictionary_without_shifts_fails(tmp_path):
    content = made()
    del content["shift_run"]
    path = tmp_path / "sdfxtp_1.json"
    path.write_text(json.dumps(content))
    with pytest.raises(DictionaryError, match="sdfxtp_1: the dictionary has no delay shifts; "
                                              "run nodeshift dictionary shifts sdfxtp_1"):
        coverage.report({"sdfxtp_1": dictionaries.load(path)}, "delay_shift.png")


@pytest.mark.parametrize("garble, message", [
    (lambda rows: rows["O_R1_H"].update(shifts=None), "O_R1_H: the row works logically and has no shifts"),
    (lambda rows: rows["O_R1_H"]["shifts"].update(CLK_Q_rise={"kind": "late"}), "kind 'late'"),
    (lambda rows: rows["O_R1_H"]["shifts"].update(CLK_Q_rise={"kind": "value", "defect_ps": 3.0}),
     "CLK_Q_rise: a value record holds defect_ps kind"),
    (lambda rows: rows["O_R1_H"]["shifts"].update(CLK_Q_rise=value(float("nan"))), "not a finite number"),
    (lambda rows: rows["O_R1_H"]["shifts"].update(GATE_Q_rise=value(1)), "GATE_Q_rise, which the shift run"),
    (lambda rows: rows["O_R1_H"]["shifts"].pop("D_setup_fall"), "no shift of D_setup_fall"),
    (lambda rows: rows["O_R1_H"].update(no_shift="too slow"), "both shifts and a reason"),
    (lambda rows: rows["B_A__Y"].update(shifts=rows["O_R1_H"]["shifts"], no_shift=None), "reads other levels"),
    (lambda rows: rows["O_R1_L"].update(verdict="voltage"), "site O_R1: its rows differ in verdict"),
])
def test_garbled_shifts_fail(garble, message):
    content = made()
    garble(rows_of(content))
    with pytest.raises(DictionaryError, match=message):
        coverage.report({"sdfxtp_1": content}, "delay_shift.png")


def test_shift_run_with_a_quantity_of_no_kind_fails():
    content = made()
    content["shift_run"]["quantities"] = {**QUANTITIES, "D_hold_rise": "hold"}
    with pytest.raises(DictionaryError, match="kind delay or setup"):
        coverage.report({"sdfxtp_1": content}, "delay_shift.png")


def test_missing_dictionary_fails(tmp_path):
    with pytest.raises(DictionaryError, match="not found"):
        dictionaries.load(tmp_path / "sdfxtp_1.json")


# FILES

def test_report_and_histogram_written_alike_twice(tmp_path):
    contents = {"dlxtp_1": made("dlxtp_1"), "sdfxtp_1": made()}
    pictures = []
    for number in range(2):
        out = tmp_path / str(number)
        coverage.write_report(contents, out / "coverage.md", out / "delay_shift.png", STAMP)
        pictures.append((out / "delay_shift.png").read_bytes())
        lines = (out / "coverage.md").read_text().splitlines()
        assert lines[0] == ("<!-- Generated by nodeshift dictionary coverage, commit abc, clean tree; "
                            "do not edit. -->")
        assert "![Delay and setup shift of the working defects](delay_shift.png)" in lines
    assert pictures[0].startswith(b"\x89PNG\r\n\x1a\n")
    assert pictures[0] == pictures[1]
    assert b"Matplotlib" not in pictures[0]
