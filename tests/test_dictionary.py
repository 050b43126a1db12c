import json
from pathlib import Path

import pytest

from nodeshift import dictionary as dictionaries
from nodeshift.dictionary import (CURRENT_FACTOR, DictionaryError, compare, current_flag, detections, level,
                                  read_list, verdict, worst_state)

VDD = 1.8
STROBES = [{"sequence": 0}, {"sequence": 0}, {"sequence": 1}, {"sequence": 2}]
NAMES = ["first", "second", "third"]


# STROBE LEVELS

@pytest.mark.parametrize("volts, expected", [
    (0.7 * VDD + 1e-6, "1"), (0.7 * VDD - 1e-6, "X"), (0.3 * VDD + 1e-6, "X"), (0.3 * VDD - 1e-6, "0"),
    (VDD, "1"), (0.0, "0"), (0.5 * VDD, "X")])
def test_strobe_levels(volts, expected):
    assert level(volts, VDD) == expected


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


def row(detecting=(), iddq=(2e-11, 2e-11, 2e-11, 2e-11)):
    return {"detecting": list(detecting), "iddq": list(iddq)}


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


# FILES

def content(rows):
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "corner": "tt_025C_1v80", "rows": rows, "strobes": STROBES,
            "defect_free": {}, "batches": [], "thresholds": {}}


def entry(name, detecting=()):
    return {"defect": name, "site": name, "kind": "bridge", "ohms": 1.0, "start": None, "nodes": ["A.t1", "Y.t0"],
            "fragment": [], "detecting": list(detecting), "possible": [], "levels": {"Q": "0101"},
            "iddq": [2e-11] * 4, "verdict": "voltage" if detecting else "undetected", "stuck_at_verdict": ""}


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
    assert read_list(path) == {"dlxtp_1": (["B_D__VGND", "O_R2_L"], [])}


def test_playback_list_with_misses(tmp_path):
    path = tmp_path / "list.toml"
    path.write_text('[dlxtp_1]\ndefects = ["B_D__VGND", "O_R2_L"]\nmisses = ["O_R2_L"]\n')
    assert read_list(path) == {"dlxtp_1": (["B_D__VGND", "O_R2_L"], ["O_R2_L"])}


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
    ('[dlxtp_1]\ndefects = ["B_D__VGND"]\nwhy = "x"\n', "other than defects and misses")])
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


def test_report_names_every_disagreement(tmp_path):
    path = playback_file(tmp_path, ['B_A__Y,voltage,yes,""', 'B_B__Y,undetected,no,"IDDQ at strobe 3 is 1e-11 A"'])
    text = dictionaries.report({"dlxtp_1": dictionary_content()}, {"dlxtp_1": dictionaries.read_playback(path)})
    assert "| dlxtp_1 | `nodeshift dictionary playback dlxtp_1, commit abc, clean tree` | 2 | 1 | 1 |" in text
    assert "- dlxtp_1 B_B__Y (undetected): IDDQ at strobe 3 is 1e-11 A" in text


def test_report_refuses_a_playback_of_part_of_the_entries(tmp_path):
    path = playback_file(tmp_path, ['B_A__Y,voltage,yes,""'])
    with pytest.raises(DictionaryError, match="holds 1 entries of 2"):
        dictionaries.report({"dlxtp_1": dictionary_content()}, {"dlxtp_1": dictionaries.read_playback(path)})


def test_playback_record_without_its_run_is_refused(tmp_path):
    with pytest.raises(DictionaryError, match="does not name the run"):
        dictionaries.read_playback(playback_file(tmp_path, ['B_A__Y,voltage,yes,""'], stamp=False))


def test_missing_playback_record_is_refused(tmp_path):
    with pytest.raises(DictionaryError, match="run nodeshift dictionary playback first"):
        dictionaries.read_playback(tmp_path / "none.csv")


# POINT LIMITS

class LimitedService:
    """Stands in for Service: the job named 'slow' reaches its point limit, the others give a result."""

    def __init__(self, root: Path):
        self.cache_dir = root
        self.calls = []

    def key(self, job):
        return job

    def run(self, jobs, failed):
        self.calls.append(list(jobs))
        for index, job in enumerate(jobs):
            if job == "slow":
                failed[index] = "PointLimit: transient reached its limit of 10 time points"
        return [None if job == "slow" else {"job": job} for job in jobs]


def test_a_run_that_reached_its_point_limit_is_not_run_again(tmp_path):
    built = dictionaries.Dictionary.__new__(dictionaries.Dictionary)
    built.service = LimitedService(tmp_path)
    built.cell = type("Cell", (), {"short_name": "dlxtp_1"})()
    first = built.run(["fast", "slow"], "batch")
    second = built.run(["slow", "fast"], "batch")
    assert first == ([{"job": "fast"}, None], {1: "PointLimit: transient reached its limit of 10 time points"})
    assert second == ([None, {"job": "fast"}], {0: "PointLimit: transient reached its limit of 10 time points"})
    assert built.service.calls == [["fast", "slow"], ["fast"]]


def test_another_failure_in_a_batch_ends_the_dictionary(tmp_path):
    built = dictionaries.Dictionary.__new__(dictionaries.Dictionary)
    built.service = LimitedService(tmp_path)
    built.service.run = lambda jobs, failed: failed.update({0: "RunFailed: transient failed"}) or [None]
    built.cell = type("Cell", (), {"short_name": "dlxtp_1"})()
    with pytest.raises(DictionaryError, match="a batch failed, so no dictionary is written"):
        built.run(["broken"], "batch")


# CHECK

class Fresh:
    """Stands in for a Dictionary whose fresh defect-free run gives the stored one, or changed."""

    def __init__(self, stored: dict, scale: float = 1.0):
        self.fresh = {"volts": {"q": list(stored["volts"]["q"])}, "iddq": list(stored["iddq"])}
        self.fresh["iddq"][1] *= scale
        self.cell = type("Cell", (), {"short_name": "dlxtp_1", "outputs": ["Q"]})()
        self.vdd = VDD

    def standalone(self, fresh=False):
        assert fresh
        return self.fresh

    def check_controls(self, good, batches):
        dictionaries.Dictionary.check_controls(self, good, batches)


def stored_run():
    return {"volts": {"q": [0.0, 1.8, 1.8, 0.0]}, "iddq": [2e-11, 2.2e-11, 2.1e-11, 2e-11]}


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


def test_control_copy_with_another_logic_value_fails():
    stored = stored_run()
    control = stored_run()
    control["volts"]["q"][1] = 0.9
    problems = dictionaries.check(Fresh(stored), {"defect_free": stored,
                                                  "batches": [{"defects": ["B_A__Y"], "control": control}]})
    assert problems and "other logic values" in problems[0]
