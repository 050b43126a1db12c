import json
import re
from pathlib import Path

import pytest

from nodeshift import dictionary as dictionaries
from nodeshift import sequences as patterns
from nodeshift.cells import load_cell
from nodeshift.defects import Defect
from nodeshift.dictionary import (CURRENT_FACTOR, DictionaryError, compare, crossing_time, current_flag, detections,
                                  drifting, level, moving, read_list, verdict, worst_state)

PROJECT = Path(__file__).parents[1]
VDD = 1.8
STROBES = [{"sequence": 0}, {"sequence": 0}, {"sequence": 1}, {"sequence": 2}]
NAMES = ["first", "second", "third"]


# STROBE LEVELS

@pytest.mark.parametrize("volts, expected", [
    (0.7 * VDD + 1e-6, "1"), (0.7 * VDD - 1e-6, "X"), (0.3 * VDD + 1e-6, "X"), (0.3 * VDD - 1e-6, "0"),
    (VDD, "1"), (0.0, "0"), (0.5 * VDD, "X")])
def test_strobe_levels(volts, expected):
    assert level(volts, VDD) == expected


# STIMULUS

class Ramps:
    """Stands in for Bench: each edge a straight ramp of the given width about its 50% time."""

    def __init__(self, width: float):
        self.width = width

    def ramp(self, slew):
        return self.width

    def pwl(self, drive):
        points = [0.0, drive.level * VDD]
        for time, level, _ in drive.edges:
            points += [time - self.width / 2, (1 - level) * VDD, time + self.width / 2, level * VDD]
        return points


def sequences_of(name: str):
    cell = load_cell(name, PROJECT / "cells")
    return cell, patterns.full_set(cell)


def test_stimulus_times_keep_every_edge_apart():
    # The sdfxtp_1 set runs past 10 ms, where 6 digits would have written every 89 ps edge as a step
    cell, sequences = sequences_of("sdfxtp_1")
    stimulus = dictionaries.Stimulus(cell, Ramps(89e-12), sequences, 0.05)
    assert stimulus.stop > 10e-3
    times = [float(word) for word in stimulus.points["clk"].split()[::2]]
    widths = [later - earlier for earlier, later in zip(times[1::2], times[2::2])]
    assert min(widths) == pytest.approx(89e-12, rel=1e-3)


def test_stimulus_whose_written_times_do_not_increase_fails():
    # 1e-15 s edges past 10 ms are finer than 12 digits can write
    cell, sequences = sequences_of("sdfxtp_1")
    with pytest.raises(DictionaryError, match="PWL times do not increase as written"):
        dictionaries.Stimulus(cell, Ramps(1e-15), sequences, 0.05)


def test_hold_shorter_than_the_window_and_fine_steps_fails():
    cell, sequences = sequences_of("dlxtp_1")
    with pytest.raises(DictionaryError, match="leaves no room for the 20 us IDDQ window"):
        dictionaries.Stimulus(cell, Ramps(89e-12), sequences, 0.05, hold=21.99e-6)
    assert dictionaries.Stimulus(cell, Ramps(89e-12), sequences, 0.05, hold=22e-6).hold == 22e-6


def test_window_holds_a_point_every_microsecond():
    cell, sequences = sequences_of("dlxtp_1")
    stimulus = dictionaries.Stimulus(cell, Ramps(89e-12), sequences, 0.05)
    ticks = [float(word) for word in stimulus.ticks.split()[::2]]
    for strobe in stimulus.strobes:
        start, end = strobe["window"]
        inside = [time for time in ticks if start - 1e-12 <= time <= end + 1e-12]
        assert len(inside) == 21 and max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(1e-6, rel=1e-6)


# OPERATING POINT

@pytest.mark.parametrize("line, refused", [
    ("stderr Warning: Dynamic gmin stepping failed", True), ("stderr Warning: True gmin stepping failed", True),
    ("stderr Note: Starting source stepping", True), ("stderr Warning: source stepping failed", True),
    ("stderr Note: Starting dynamic gmin stepping", False), ("stderr Note: Dynamic gmin stepping completed", False),
    ("stdout Initial Transient Solution", False)])
def test_operating_point_refused_only_where_gmin_stepping_fails(line, refused):
    # ngspice's own wording of its operating-point fallbacks
    assert any(re.search(pattern, line, re.IGNORECASE) for pattern in dictionaries.STEPPING) == refused


# DETECTION BY VOLTAGE

def test_opposite_value_detects_and_x_is_only_possible():
    good = {"Q": "0110"}
    assert detections(good, {"Q": "0110"}, STROBES, NAMES) == ([], [])
    assert detections(good, {"Q": "1110"}, STROBES, NAMES) == (["first"], [])
    assert detections(good, {"Q": "01X0"}, STROBES, NAMES) == ([], ["second"])
    assert detections(good, {"Q": "0X11"}, STROBES, NAMES) == (["third"], ["first"])


def test_x_where_the_defect_free_cell_reads_x_is_nothing():
    assert detections({"Q": "X110"}, {"Q": "0110"}, STROBES, NAMES) == ([], [])


def test_a_sequence_that_detects_is_not_also_possible():
    assert detections({"Q": "0110"}, {"Q": "1X10"}, STROBES, NAMES) == (["first"], [])


def test_opposite_value_at_a_moving_strobe_is_only_possible():
    good = {"Q": "0110"}
    assert detections(good, {"Q": "0100"}, STROBES, NAMES, {2}) == ([], ["second"])
    assert detections(good, {"Q": "0100"}, STROBES, NAMES, {1}) == (["second"], [])
    assert detections(good, {"Q": "0110"}, STROBES, NAMES, {0, 1, 2, 3}) == ([], [])


# STATIC STROBES

def record(volts=(1.8,), slopes=(0.0,), first=(1e-11,), last=(1e-11,)):
    """One copy's run record with one output, q."""
    return {"volts": {"q": list(volts)}, "slopes": {"q": list(slopes)}, "iddq": list(first),
            "iddq_first": list(first), "iddq_last": list(last)}


@pytest.mark.parametrize("volts, sign, threshold", [(0.9, 1, 0.7), (0.9, -1, 0.3), (0.2, 1, 0.3), (1.5, -1, 0.7)])
@pytest.mark.parametrize("factor, moves", [(0.999, True), (1.001, False)])
def test_output_moving_within_a_millisecond(volts, sign, threshold, factor, moves):
    # a slope that reaches the threshold it heads for in 0.999 ms or 1.001 ms
    slope = sign * abs(threshold * VDD - volts) / (factor * 1e-3)
    assert crossing_time(volts, slope, VDD) == pytest.approx(factor * 1e-3)
    assert (0 in moving(record([volts], [slope]), VDD)) == moves


@pytest.mark.parametrize("volts, slope", [(1.8, 1e3), (0.0, -1e3), (1.0, 0.0)])
def test_output_heading_for_no_threshold_is_static(volts, slope):
    assert crossing_time(volts, slope, VDD) is None
    assert moving(record([volts], [slope]), VDD) == {}


def test_slow_drift_near_a_threshold_is_moving():
    # Design review D3: 0.73 VDD falling 0.3 mV/us moves 5 mV between the window's fifths, and
    # crosses 0.7 VDD about 180 us later
    found = moving(record([0.73 * VDD], [-0.3e3]), VDD)
    assert list(found) == [0] and "q at 1.314 V" in found[0]


@pytest.mark.parametrize("first, last, moves", [
    (1e-11, 1.0199e-11, False), (1e-11, 1.0201e-11, True), (1e-11, 0.9801e-11, False), (1e-11, 0.9799e-11, True),
    (1.0201e-11, 1e-11, False), (0.9799e-11, 1e-11, True), (1.0, 1.02, True), (1.0, 0.98, True),
    (0.0, 0.0, False), (0.0, 1e-15, True)])
def test_iddq_drift_of_two_percent(first, last, moves):
    assert drifting(first, last) == moves
    assert (0 in moving(record(first=[first], last=[last]), VDD)) == moves


def test_moving_strobes_are_named_with_their_reasons():
    found = moving(record([1.8, 1.0, 0.0], [0.0, 1e3, 0.0], [1e-11, 1e-11, 1e-11], [1e-11, 1e-11, 2e-11]), VDD)
    assert sorted(found) == [1, 2]
    assert "q at 1.000 V" in found[1] and "IDDQ from 1e-11 A to 2e-11 A" in found[2]


def test_run_record_with_a_nan_fails():
    copy = record([1.8, float("nan")], [0.0, 0.0], [1e-11, 1e-11], [1e-11, 1e-11])
    with pytest.raises(DictionaryError, match="NaN or infinite"):
        moving(copy, VDD)
    with pytest.raises(DictionaryError, match="NaN or infinite"):
        moving(record([1.8], [0.0], [1e-11], [float("inf")]), VDD)


@pytest.mark.parametrize("broken", [
    lambda copy: copy.pop("slopes"), lambda copy: copy.pop("iddq_last"),
    lambda copy: copy["slopes"]["q"].pop(), lambda copy: copy["iddq_first"].append(1e-11)])
def test_run_record_without_slopes_or_fifths_fails(broken):
    copy = record([1.8, 0.0], [0.0, 0.0], [1e-11, 1e-11], [1e-11, 1e-11])
    broken(copy)
    with pytest.raises(DictionaryError, match="run record"):
        moving(copy, VDD)


# DETECTION BY CURRENT

@pytest.mark.parametrize("iddq", [[1e-11, 4e-11, 2e-11], [4e-11, 1e-11, 2e-11], [2e-11, 1e-11, 4e-11]])
def test_worst_state_is_the_largest_in_any_order(iddq):
    index, value = worst_state(iddq)
    assert value == 4e-11 and iddq[index] == 4e-11


def test_worst_state_of_nothing_fails():
    with pytest.raises(DictionaryError):
        worst_state([])


def test_current_threshold_at_ten_times_the_worst_state():
    worst = 3e-11
    assert CURRENT_FACTOR == 10
    assert not current_flag([1e-11, 10 * worst * (1 - 1e-6)], worst)
    assert not current_flag([10 * worst], worst)
    assert current_flag([1e-11, 10 * worst * (1 + 1e-6)], worst)


def row(detecting=(), iddq=(2e-11, 2e-11, 2e-11, 2e-11), unsettled=()):
    return {"detecting": list(detecting), "iddq": list(iddq), "moving": list(unsettled)}


def test_bridge_verdicts():
    worst = 3e-11
    assert verdict([row(["first"])], worst) == "voltage"
    assert verdict([row([], [2e-11, 1e-3, 2e-11, 2e-11])], worst) == "current"
    assert verdict([row()], worst) == "undetected"


def test_open_needs_the_same_sequence_from_both_start_values():
    worst = 3e-11
    assert verdict([row(["first", "second"]), row(["second"])], worst) == "voltage"
    assert verdict([row(["first"]), row(["second"])], worst) == "undetected"


def test_open_caught_by_current_at_one_start_value_and_voltage_at_the_other():
    worst = 3e-11
    high = [2e-11, 1e-6, 2e-11, 2e-11]
    assert verdict([row([], high), row(["second"])], worst) == "current"
    assert verdict([row(["second"]), row([], high)], worst) == "current"


def test_open_needs_current_from_both_start_values():
    worst = 3e-11
    high = [2e-11, 1e-6, 2e-11, 2e-11]
    assert verdict([row([], high), row([], high)], worst) == "current"
    assert verdict([row([], high), row()], worst) == "undetected"
    assert verdict([row(), row([], high)], worst) == "undetected"


def test_gate_net_open_that_voltage_misses_stands_undetected():
    # Design review R5: the 1e15 ohm open draws no current of its own, so a gate fragment left at
    # its start value leaves IDDQ at the defect-free level
    worst = 3e-11
    quiet = [2.1e-11, 2.9e-11, 2.5e-11, 2.0e-11]
    assert verdict([row([], quiet), row([], quiet)], worst) == "undetected"


def test_current_at_a_moving_strobe_is_no_detection():
    worst = 3e-11
    high = [2e-11, 1e-6, 2e-11, 2e-11]
    assert verdict([row([], high, [1])], worst) == "undetected"
    assert verdict([row([], high, [2])], worst) == "current"


def test_stuck_at_verdict_takes_static_strobes_of_its_own_sequences():
    worst = 3e-11
    high_in_third = [2e-11, 2e-11, 2e-11, 1e-3]
    assert verdict([row([], high_in_third)], worst, {"third"}, STROBES, NAMES) == "current"
    assert verdict([row([], high_in_third, [3])], worst, {"third"}, STROBES, NAMES) == "undetected"
    assert verdict([row([], high_in_third, [0])], worst, {"third"}, STROBES, NAMES) == "current"


def test_unsimulated_start_value_makes_the_site_unsimulated():
    assert verdict([{**row(["first"]), "unsimulated": "PointLimit"}, row(["first"])], 3e-11) == "unsimulated"


def test_stuck_at_verdict_looks_at_its_own_sequences_only():
    worst = 3e-11
    high_in_third = [2e-11, 2e-11, 2e-11, 1e-3]
    rows = [row(["second"], high_in_third)]
    assert verdict(rows, worst, {"first"}, STROBES, NAMES) == "undetected"
    assert verdict(rows, worst, {"third"}, STROBES, NAMES) == "current"
    assert verdict(rows, worst, {"second"}, STROBES, NAMES) == "voltage"


# PLAYBACK COMPARISON

def test_playback_agrees_within_two_percent():
    entry = row(["first"], [1e-11, 2e-11, 3e-11, 4e-11])
    assert compare(entry, row(["first"], [1.019e-11, 2e-11, 3e-11, 3.93e-11])) == []


@pytest.mark.parametrize("scale", [1.021, 0.979])
def test_playback_iddq_past_two_percent_disagrees(scale):
    entry = row(["first"], [1e-11, 2e-11, 3e-11, 4e-11])
    problems = compare(entry, row(["first"], [1e-11, 2e-11, 3e-11 * scale, 4e-11]))
    assert len(problems) == 1 and "strobe 2" in problems[0]


def test_playback_detecting_set_must_be_exact():
    problems = compare(row(["first", "second"]), row(["first", "third"]))
    assert problems == ["detecting set differs (alone adds third, drops second)"]


def test_playback_with_other_strobes_disagrees():
    assert compare(row(), row([], [2e-11] * 3)) == ["3 IDDQ strobes against 4"]


def test_playback_moving_strobes_must_be_exact():
    assert compare(row(unsettled=[1]), row(unsettled=[1])) == []
    assert compare(row(unsettled=[1]), row(unsettled=[2])) == ["moving strobes differ (alone adds 2, drops 1)"]
    assert compare(row(), row(unsettled=[3])) == ["moving strobes differ (alone adds 3, drops none)"]


def test_playback_iddq_is_compared_where_both_are_static():
    entry = row([], [1e-11, 2e-11, 3e-11, 4e-11], [2])
    assert compare(entry, row([], [1e-11, 2e-11, 6e-11, 4e-11], [2])) == []
    assert compare(entry, row([], [1e-11, 2e-11, 6e-11, 4.081e-11], [2])) == [
        "IDDQ at strobe 3 is 4.081e-11 A alone against 4e-11 A"]


def test_playback_names_the_worst_strobe_in_either_order():
    entry = row([], [1e-11, 2e-11, 3e-11, 4e-11])
    assert compare(entry, row([], [1.03e-11, 2e-11, 3e-11, 4.1e-11])) == [
        "IDDQ at strobe 0 is 1.03e-11 A alone against 1e-11 A"]
    assert compare(entry, row([], [1.025e-11, 2e-11, 3e-11, 4.12e-11])) == [
        "IDDQ at strobe 3 is 4.12e-11 A alone against 4e-11 A"]


def test_playback_of_a_strobe_moving_in_one_run_skips_its_iddq():
    entry = row([], [1e-11, 2e-11, 3e-11, 4e-11], [])
    assert compare(entry, row([], [1e-11, 9e-11, 3e-11, 4e-11], [1])) == [
        "moving strobes differ (alone adds 1, drops none)"]


def test_playback_with_every_strobe_moving_compares_no_iddq():
    entry = row([], [1e-11, 2e-11, 3e-11, 4e-11], [0, 1, 2, 3])
    assert compare(entry, row([], [5e-11, 5e-11, 5e-11, 5e-11], [0, 1, 2, 3])) == []


# FILES

def content(rows):
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "corner": "tt_025C_1v80", "rows": rows, "strobes": STROBES,
            "defect_free": {}, "batches": [], "thresholds": {}, "simulator": {"gmin": 1e-15, "abstol": 1e-15}}


def entry(name, detecting=()):
    return {"defect": name, "site": name, "kind": "bridge", "ohms": 1.0, "start": None, "nodes": ["A.t1", "Y.t0"],
            "fragment": [], "detecting": list(detecting), "possible": [], "levels": {"Q": "0101"},
            "iddq": [2e-11] * 4, "moving": [], "moving_reasons": {},
            "verdict": "voltage" if detecting else "undetected", "stuck_at_verdict": ""}


def test_dictionary_written_with_the_defect_free_row_first(tmp_path):
    free = {**entry(dictionaries.DEFECT_FREE), "site": "", "ohms": None, "verdict": ""}
    made = content([free, entry("B_A__Y", ["first"])])
    dictionaries.write(made, tmp_path / "d.csv", tmp_path / "d.json", ["Generated by a test; do not edit."])
    lines = (tmp_path / "d.csv").read_text().splitlines()
    assert lines[0] == "# Generated by a test; do not edit."
    assert lines[1].startswith("defect,site,kind")
    assert lines[2].startswith("defect_free,")
    assert dictionaries.load(tmp_path / "d.json")["rows"][1]["defect"] == "B_A__Y"


def test_a_failed_write_leaves_no_dictionary(tmp_path):
    broken = entry("B_A__Y")
    del broken["iddq"]
    with pytest.raises(KeyError):
        dictionaries.write(content([entry(dictionaries.DEFECT_FREE), broken]), tmp_path / "d.csv",
                           tmp_path / "d.json", ["test"])
    assert not (tmp_path / "d.csv").exists() and not (tmp_path / "d.json").exists()


def test_dictionary_whose_first_row_is_a_defect_is_refused(tmp_path):
    path = tmp_path / "d.json"
    path.write_text(json.dumps(content([entry("B_A__Y")])))
    with pytest.raises(DictionaryError, match="first row is not the defect-free cell"):
        dictionaries.load(path)


@pytest.mark.parametrize("text, message", [("{", "not JSON"), ("{}", "no cell")])
def test_garbled_dictionary_is_refused(tmp_path, text, message):
    path = tmp_path / "d.json"
    path.write_text(text)
    with pytest.raises(DictionaryError, match=message):
        dictionaries.load(path)


def test_missing_dictionary_is_refused(tmp_path):
    with pytest.raises(DictionaryError, match="run nodeshift dictionary first"):
        dictionaries.load(tmp_path / "none.json")


# PLAYBACK LIST

def test_playback_list(tmp_path):
    path = tmp_path / "list.toml"
    path.write_text('[dlxtp_1]\ndefects = ["B_D__VGND", "O_R2_L"]\n')
    assert read_list(path) == {"dlxtp_1": (["B_D__VGND", "O_R2_L"], [], [])}


def test_playback_list_with_misses(tmp_path):
    path = tmp_path / "list.toml"
    path.write_text('[dlxtp_1]\ndefects = ["B_D__VGND", "O_R2_L"]\nmisses = ["O_R2_L"]\n')
    assert read_list(path) == {"dlxtp_1": (["B_D__VGND", "O_R2_L"], ["O_R2_L"], [])}


def test_playback_list_with_shifts(tmp_path):
    path = tmp_path / "list.toml"
    path.write_text('[dlxtp_1]\ndefects = ["B_D__VGND", "O_R2_L"]\nshifts = ["O_R2_L"]\n')
    assert read_list(path) == {"dlxtp_1": (["B_D__VGND", "O_R2_L"], [], ["O_R2_L"])}


@pytest.mark.parametrize("shifts", ['["O_R9_L"]', '["O_R2_L", "O_R2_L"]', '"O_R2_L"'])
def test_shifts_must_name_listed_defects(tmp_path, shifts):
    path = tmp_path / "list.toml"
    path.write_text(f'[dlxtp_1]\ndefects = ["B_D__VGND", "O_R2_L"]\nshifts = {shifts}\n')
    with pytest.raises(DictionaryError, match="shifts must name listed defects"):
        read_list(path)


@pytest.mark.parametrize("misses", ['["O_R9_L"]', '["O_R2_L", "O_R2_L"]', '"O_R2_L"'])
def test_misses_must_name_listed_defects(tmp_path, misses):
    path = tmp_path / "list.toml"
    path.write_text(f'[dlxtp_1]\ndefects = ["B_D__VGND", "O_R2_L"]\nmisses = {misses}\n')
    with pytest.raises(DictionaryError, match="misses must name listed defects"):
        read_list(path)


def outcome(name, problems=()):
    return {"defect": name, "verdict": "voltage", "problems": list(problems)}


def test_listed_miss_does_not_fail_and_a_new_one_does():
    outcomes = [outcome("B_A__Y"), outcome("O_R1_H", ["IDDQ"]), outcome("O_R2_H", ["IDDQ"])]
    unlisted, listed, stale = dictionaries.judge(outcomes, ["O_R1_H"])
    assert [item["defect"] for item in unlisted] == ["O_R2_H"]
    assert [item["defect"] for item in listed] == ["O_R1_H"]
    assert stale == []


def test_listed_miss_that_agrees_is_stale():
    unlisted, listed, stale = dictionaries.judge([outcome("O_R1_H"), outcome("B_A__Y")], ["O_R1_H"])
    assert (unlisted, listed, stale) == ([], [], ["O_R1_H"])


@pytest.mark.parametrize("text, message", [
    ("[dlxtp_1\n", "Expected"), ("", "lists no cell"), ("[dlxtp_1]\ndefects = []\n", "non-empty list"),
    ('[dlxtp_1]\ndefects = ["B_D__VGND", "B_D__VGND"]\n', "twice"),
    ('[dlxtp_1]\ndefects = ["B_D__VGND"]\nwhy = "x"\n', "other than defects, misses and shifts")])
def test_garbled_playback_list_fails(tmp_path, text, message):
    path = tmp_path / "list.toml"
    path.write_text(text)
    with pytest.raises(DictionaryError, match=message):
        read_list(path)


def test_missing_playback_list_fails(tmp_path):
    with pytest.raises(DictionaryError, match="not found"):
        read_list(tmp_path / "none.toml")


# REPORT

def playback_file(tmp_path, rows: list[str], stamp=True) -> Path:
    path = tmp_path / "dlxtp_1.playback.csv"
    head = ["# Generated by nodeshift dictionary playback dlxtp_1, commit abc, clean tree; do not edit."] if stamp else []
    path.write_text("\n".join(head + ["defect,verdict,agrees,problems"] + rows) + "\n")
    return path


def dictionary_content():
    made = content([entry(dictionaries.DEFECT_FREE), entry("B_A__Y", ["first"]), entry("B_B__Y")])
    made["run"] = {"command": "nodeshift dictionary dlxtp_1", "commit": "abc", "clean": True}
    made["seconds"] = 12.0
    made["transients"] = 3
    made["cached"] = 4
    made["timing"] = {"batch": 8}
    made["thresholds"] = {"worst_iddq": 2.2e-11}
    return made


def test_report_names_every_disagreement_with_its_cause(tmp_path):
    path = playback_file(tmp_path, ['B_A__Y,voltage,yes,""', 'B_B__Y,undetected,no,"IDDQ at strobe 3 is 1e-11 A"'])
    causes = {"dlxtp_1": {"B_B__Y": "Its floating fragment drifts."}}
    text = dictionaries.report({"dlxtp_1": dictionary_content()}, {"dlxtp_1": dictionaries.read_playback(path)},
                               causes)
    assert "| dlxtp_1 | `nodeshift dictionary playback dlxtp_1, commit abc, clean tree` | 2 | 1 | 1 |" in text
    assert "- dlxtp_1 B_B__Y (undetected): IDDQ at strobe 3 is 1e-11 A. Its floating fragment drifts." in text


def test_report_counts_moving_strobes():
    made = dictionary_content()
    made["rows"][1]["moving_reasons"] = {"0": "q at 1.000 V moving 1 mV/us, across a threshold in 260 us",
                                         "2": "IDDQ from 1e-11 A to 2e-11 A across the window"}
    made["rows"][2]["moving_reasons"] = {"1": "the run reached its point limit"}
    assert dictionaries.moving_counts(made) == {"rows": 2, "strobes": 3, "output": 1, "iddq": 1, "limit": 1}


def test_report_refuses_a_disagreement_without_a_cause(tmp_path):
    path = playback_file(tmp_path, ['B_A__Y,voltage,yes,""', 'B_B__Y,undetected,no,"IDDQ at strobe 3 is 1e-11 A"'])
    with pytest.raises(DictionaryError, match="B_B__Y disagrees with its playback and the list of causes gives no"):
        dictionaries.report({"dlxtp_1": dictionary_content()}, {"dlxtp_1": dictionaries.read_playback(path)}, {})


def test_report_refuses_a_cause_of_an_entry_that_agrees(tmp_path):
    path = playback_file(tmp_path, ['B_A__Y,voltage,yes,""', 'B_B__Y,undetected,yes,""'])
    with pytest.raises(DictionaryError, match="explains entries that agree and are simulated: dlxtp_1 B_A__Y"):
        dictionaries.report({"dlxtp_1": dictionary_content()}, {"dlxtp_1": dictionaries.read_playback(path)},
                            {"dlxtp_1": {"B_A__Y": "None."}})


def test_report_leaves_the_causes_of_another_cell_to_its_own_report(tmp_path):
    path = playback_file(tmp_path, ['B_A__Y,voltage,yes,""', 'B_B__Y,undetected,yes,""'])
    causes = {"sdfxtp_1": {"O_R1_L": "Drifts."}, "dlxtp_1": {"B_A__Y": "None."}}
    with pytest.raises(DictionaryError, match="agree and are simulated: dlxtp_1 B_A__Y$"):
        dictionaries.report({"dlxtp_1": dictionary_content()}, {"dlxtp_1": dictionaries.read_playback(path)}, causes)
    del causes["dlxtp_1"]
    text = dictionaries.report({"dlxtp_1": dictionary_content()}, {"dlxtp_1": dictionaries.read_playback(path)},
                               causes)
    assert "O_R1_L" not in text


def test_report_refuses_an_unsimulated_row_without_a_cause(tmp_path):
    made = dictionary_content()
    made["rows"][2]["unsimulated"] = "transient reached its limit of 10 time points"
    path = playback_file(tmp_path, ['B_A__Y,voltage,yes,""', 'B_B__Y,undetected,yes,""'])
    with pytest.raises(DictionaryError, match="B_B__Y stands as unsimulated and the list of causes gives no cause"):
        dictionaries.report({"dlxtp_1": made}, {"dlxtp_1": dictionaries.read_playback(path)}, {})
    text = dictionaries.report({"dlxtp_1": made}, {"dlxtp_1": dictionaries.read_playback(path)},
                               {"dlxtp_1": {"B_B__Y": "It oscillates."}})
    assert "- dlxtp_1 B_B__Y: transient reached its limit of 10 time points. It oscillates." in text


def test_report_refuses_a_playback_of_part_of_the_entries(tmp_path):
    path = playback_file(tmp_path, ['B_A__Y,voltage,yes,""'])
    with pytest.raises(DictionaryError, match="holds 1 entries of 2"):
        dictionaries.report({"dlxtp_1": dictionary_content()}, {"dlxtp_1": dictionaries.read_playback(path)}, {})


@pytest.mark.parametrize("text, message", [("[dlxtp_1\n", "Expected"), ('[dlxtp_1]\nB_A__Y = ""\n', "as text"),
                                           ('dlxtp_1 = "x"\n', "as text")])
def test_garbled_list_of_causes_fails(tmp_path, text, message):
    path = tmp_path / "causes.toml"
    path.write_text(text)
    with pytest.raises(DictionaryError, match=message):
        dictionaries.read_causes(path)


def test_missing_list_of_causes_fails(tmp_path):
    with pytest.raises(DictionaryError, match="not found"):
        dictionaries.read_causes(tmp_path / "none.toml")


def test_playback_record_without_its_run_is_refused(tmp_path):
    with pytest.raises(DictionaryError, match="does not name the run"):
        dictionaries.read_playback(playback_file(tmp_path, ['B_A__Y,voltage,yes,""'], stamp=False))


def test_missing_playback_record_is_refused(tmp_path):
    with pytest.raises(DictionaryError, match="run nodeshift dictionary playback first"):
        dictionaries.read_playback(tmp_path / "none.csv")


# POINT LIMITS

class Scripted:
    """Stands in for Service: answers each job, named by its copies, from a table, and refuses the
    operating point of those it lists."""

    def __init__(self, answers: dict, refused=()):
        self.answers = answers
        self.refused = refused
        self.calls = []

    def run(self, jobs, failed=None, fresh=False):
        self.calls.append(list(jobs))
        for index, job in enumerate(jobs):
            if job in self.refused:
                failed[index] = "Refused: transient refused: stderr Warning: source stepping failed"
        return [None if job in self.refused else self.answers[job] for job in jobs]


class Copies:
    """Stands in for Batches: a job is the tuple of its copies' names."""

    def job(self, members, starts, points=None):
        return tuple("free" if member is None else member.name for member in members)


def two_strobes(volts=(0.0, 1.8), iddq=(1e-11, 1e-11)):
    return record(volts, [0.0] * len(volts), iddq, iddq)


def answer(copies, limited=False):
    found = {"copies": copies, "points": 10}
    if limited:
        found["limited"] = "transient reached its limit of 10 time points at 1e-4 s of 3e-4 s"
    return found


def scripted_dictionary(answers: dict, refused=()):
    built = dictionaries.Dictionary.__new__(dictionaries.Dictionary)
    built.cell = type("Cell", (), {"short_name": "dlxtp_1", "outputs": ["Q"]})()
    built.vdd = VDD
    built.batch = 3
    built.defects = [Defect(name, name, "bridge", ("a", "b"), 1.0, "C1") for name in ("B_A", "B_B", "B_C", "B_D")]
    built.batches = Copies()
    built.strobes = [{"sequence": 0}, {"sequence": 1}]
    built.names = ["first", "second"]
    built.points = 10
    built.service = Scripted(answers, refused)
    built.standalone = lambda: two_strobes()
    built.starts = {}
    built.assemble = lambda good, rows, batches: {"rows": rows, "batches": batches}
    return built


def test_defects_of_a_batch_at_its_point_limit_or_refused_run_alone():
    # Design review D2: the batch of B_A and B_B stops at its limit after one strobe, and the
    # operating point of the batch of B_C and B_D is refused. B_A and B_C then run alone to the end,
    # B_B reaches the limit alone too, and B_D is refused alone.
    reached = two_strobes((0.0,), (1e-11,))
    built = scripted_dictionary({
        ("free", "B_A", "B_B"): answer([reached, reached, reached], limited=True),
        ("B_A",): answer([two_strobes((1.8, 1.8))]),
        ("B_B",): answer([two_strobes((1.8,), (1e-11,))], limited=True),
        ("B_C",): answer([two_strobes()])}, refused={("free", "B_C", "B_D"), ("B_D",)})
    made = built.build(log=lambda text: None)
    assert built.service.calls[1] == [("B_A",), ("B_B",), ("B_C",), ("B_D",)]
    rows = {row["defect"]: row for row in made["rows"]}
    assert rows["B_A"]["alone"] and rows["B_A"]["detecting"] == ["first"] and "unsimulated" not in rows["B_A"]
    assert rows["B_B"]["unsimulated"].startswith("transient reached its limit")
    assert rows["B_B"]["moving"] == [0] and rows["B_B"]["detecting"] == [] and rows["B_B"]["possible"] == ["first"]
    assert rows["B_C"]["detecting"] == [] and "unsimulated" not in rows["B_C"]
    assert rows["B_D"]["unsimulated"].startswith("Refused") and rows["B_D"]["iddq"] == []
    assert [batch["control"] for batch in made["batches"]] == [None, None]
    assert made["batches"][0]["alone"].startswith("transient reached")
    assert made["batches"][1]["alone"].startswith("Refused")


def test_moving_strobe_over_the_current_threshold_is_only_possible():
    built = scripted_dictionary({})
    good = two_strobes((0.0, 1.8), (1e-11, 1e-11))
    drawing = record([0.0, 1.8], [0.0, 0.0], [1e-6, 1e-11], [1.1e-6, 1e-11])
    row_found = built.row(built.defects[0], drawing, good)
    assert row_found["moving"] == [0] and row_found["detecting"] == [] and row_found["possible"] == ["first"]
    steady = record([0.0, 1.8], [0.0, 0.0], [1e-6, 1e-11], [1e-6, 1e-11])
    assert built.row(built.defects[0], steady, good)["possible"] == []


def playback_content(built, entries: dict) -> dict:
    rows = [{"defect": "defect_free"}]
    for name, unsimulated in entries.items():
        found = built.row(next(defect for defect in built.defects if defect.name == name), two_strobes(), two_strobes())
        rows.append({**found, "verdict": "undetected", **({"unsimulated": unsimulated} if unsimulated else {})})
    return {"rows": rows, "defect_free": two_strobes(), "timing": {"point_limit": 10}}


def test_playback_of_refused_and_limited_entries():
    limit = "transient reached its limit of 10 time points at 1e-4 s of 3e-4 s"
    refusal = "Refused: transient refused: stderr Warning: source stepping failed"
    built = scripted_dictionary({
        ("B_C",): answer([two_strobes()]),
        ("B_D",): answer([two_strobes((0.0,), (1e-11,))], limited=True)}, refused={("B_A",), ("B_B",)})
    built.operating_point = lambda: {}
    built.stale = lambda content: []
    stored = playback_content(built, {"B_A": None, "B_B": refusal, "B_C": limit, "B_D": None})
    outcomes = {outcome["defect"]: outcome["problems"]
                for outcome in dictionaries.playback(built, stored, ["B_A", "B_B", "B_C", "B_D"])}
    assert outcomes["B_A"] == [f"failed alone: {refusal}"]
    assert outcomes["B_B"] == []
    assert outcomes["B_C"] == ["ran alone to its end within the point limit, where the entry reached it"]
    assert outcomes["B_D"] == ["reached the point limit alone, where the entry is simulated"]

    answered = scripted_dictionary({("B_B",): answer([two_strobes()])})
    answered.operating_point = lambda: {}
    answered.stale = lambda content: []
    problems = dictionaries.playback(answered, stored, ["B_B"])[0]["problems"]
    assert problems == ["its operating point was refused in the dictionary and not alone"]


@pytest.mark.parametrize("change, named", [
    (lambda stored: stored["timing"].update(hold_s=3e-4), "timing"),
    (lambda stored: stored["simulator"].update(gmin=1e-12), "simulator options"),
    (lambda stored: stored["sequences"][0].update(name="other"), "sequences or strobes"),
    (lambda stored: stored["strobes"].pop(), "sequences or strobes")])
def test_stale_dictionary_is_named(change, named):
    built = scripted_dictionary({})
    built.timing = lambda: {"hold_s": 1e-4, "window_s": 2e-5}
    built.sequence_records = lambda: [{"name": "first"}, {"name": "second"}]
    stored = {"timing": {"hold_s": 1e-4, "window_s": 2e-5, "batch": 4, "point_limit": 99},
              "simulator": dictionaries.Dictionary.simulator(), "sequences": built.sequence_records(),
              "strobes": list(built.strobes)}
    assert built.stale(stored) == []
    change(stored)
    assert len(built.stale(stored)) == 1 and named in built.stale(stored)[0]


def test_playback_of_a_stale_dictionary_fails():
    built = scripted_dictionary({})
    built.stale = lambda content: ["its simulator options differ from the current decks'"]
    with pytest.raises(DictionaryError, match="stale, so its entries can't be played back: its simulator options"):
        dictionaries.playback(built, {"rows": []}, [])


def test_another_failure_in_a_batch_ends_the_dictionary():
    built = scripted_dictionary({})
    built.service.run = lambda jobs, failed: failed.update({0: "RunFailed: transient failed"}) or [None]
    with pytest.raises(DictionaryError, match="a batch failed, so no dictionary is written"):
        built.run(["broken"], "batch")


# CHECK

class Fresh:
    """Stands in for a Dictionary whose fresh defect-free run gives the stored one, or changed."""

    def __init__(self, stored: dict, scale: float = 1.0):
        self.fresh = json.loads(json.dumps(stored))
        self.fresh["iddq"][1] *= scale
        self.cell = type("Cell", (), {"short_name": "dlxtp_1", "outputs": ["Q"]})()
        self.vdd = VDD

    def standalone(self, fresh=False):
        assert fresh
        return self.fresh

    def check_controls(self, good, batches):
        dictionaries.Dictionary.check_controls(self, good, batches)

    def stale(self, content):
        return []


def stored_run():
    return record([0.0, 1.8, 1.8, 0.0], [0.0] * 4, [2e-11, 2.2e-11, 2.1e-11, 2e-11], [2e-11, 2.2e-11, 2.1e-11, 2e-11])


def test_check_of_an_unchanged_dictionary_passes():
    stored = stored_run()
    content = {"defect_free": stored, "batches": [{"defects": ["B_A__Y"], "control": stored_run()}]}
    assert dictionaries.check(Fresh(stored), content) == []


def test_check_finds_a_defect_free_row_that_moved():
    stored = stored_run()
    content = {"defect_free": stored, "batches": []}
    assert dictionaries.check(Fresh(stored, 1.0001), content) == [
        "defect-free IDDQ differs from a fresh run at 1 strobes"]


@pytest.mark.parametrize("scale, agrees", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_control_copy_within_one_percent(scale, agrees):
    stored = stored_run()
    control = stored_run()
    control["iddq"][2] *= scale
    problems = dictionaries.check(Fresh(stored), {"defect_free": stored,
                                                  "batches": [{"defects": ["B_A__Y"], "control": control}]})
    assert (problems == []) == agrees


def test_control_copy_that_is_moving_fails():
    stored = stored_run()
    control = stored_run()
    control["iddq_last"][3] *= 1.03
    problems = dictionaries.check(Fresh(stored), {"defect_free": stored,
                                                  "batches": [{"defects": ["B_A__Y"], "control": control}]})
    assert problems and "is moving at 1 strobes" in problems[0]


def test_control_copy_with_another_logic_value_fails():
    stored = stored_run()
    control = stored_run()
    control["volts"]["q"][1] = 0.9
    problems = dictionaries.check(Fresh(stored), {"defect_free": stored,
                                                  "batches": [{"defects": ["B_A__Y"], "control": control}]})
    assert problems and "other logic values" in problems[0]


# DEFECT-FREE CHECK

def defect_free_row() -> dict:
    return {"volts": {"q": [0.0, 1.8]}, "slopes": {"q": [2.0e+7, -7.8e-09]},
            "iddq": [6.9e-12, 5.1e-12], "iddq_first": [6.9e-12, 5.1e-12], "iddq_last": [6.9e-12, 5.1e-12]}


@pytest.mark.parametrize("scale, agrees", [(1 + 0.9e-9, True), (1 - 0.9e-9, True), (1 + 1.1e-9, False),
                                           (1 - 1.1e-9, False)])
def test_defect_free_slopes_agree_within_a_billionth_of_a_large_slope(scale, agrees):
    fresh = defect_free_row()
    fresh["slopes"]["q"][0] *= scale
    found = dictionaries.defect_free_differences(fresh, defect_free_row())
    assert (found == []) is agrees
    assert (dictionaries.defect_free_differences(defect_free_row(), fresh) == []) is agrees


@pytest.mark.parametrize("change, agrees", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_defect_free_slopes_near_zero_agree_within_a_microvolt_per_millisecond(change, agrees):
    fresh = defect_free_row()
    fresh["slopes"]["q"][1] += change
    assert (dictionaries.defect_free_differences(fresh, defect_free_row()) == []) is agrees
    assert (dictionaries.defect_free_differences(defect_free_row(), fresh) == []) is agrees


@pytest.mark.parametrize("key", ["volts", "iddq", "iddq_first", "iddq_last"])
def test_defect_free_levels_and_currents_must_be_identical(key):
    fresh = defect_free_row()
    if key == "volts":
        fresh["volts"]["q"][1] = 1.8 * (1 + 1e-15)
    else:
        fresh[key][0] *= 1 + 1e-15
    assert dictionaries.defect_free_differences(fresh, defect_free_row())


def test_defect_free_row_missing_a_figure_differs():
    fresh = defect_free_row()
    del fresh["iddq_last"]
    assert "holds" in dictionaries.defect_free_differences(fresh, defect_free_row())[0]
