import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from click.testing import CliRunner

from nodeshift.cells import load_cell
from nodeshift.cli import main
from nodeshift.extract import extract_cell
from nodeshift import provenance
from nodeshift.holdout import COLUMNS, FIRST_LINE, pending_key
from nodeshift.kit import KitError, read_kit, write_kit
from nodeshift.liberty import LibertyError, write_liberty_file

PROJECT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "cli"
LIBERTY_CASES = Path(__file__).parent / "cases" / "liberty"
TT = "tt_025C_1v80"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SETUP_ARC = "D<-GATE:setup_falling"
HOLD_ARC = "D<-GATE:hold_falling"


@pytest.fixture
def tree(tmp_path, monkeypatch) -> Path:
    shutil.copytree(PROJECT / "cells", tmp_path / "cells")
    (tmp_path / "signoff").mkdir()
    # The project's own list without its arc rows, so each test decides which arcs stand on it
    rows = [line for line in (PROJECT / "signoff/pending").read_text().splitlines() if not line.startswith("arc:")]
    (tmp_path / "signoff/pending").write_text("\n".join(rows) + "\n")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def invoke(*args: str):
    return CliRunner().invoke(main, list(args))


def refused(result, *names: str) -> None:
    """A handled failure: non-zero exit, an Error line, no stray exception, the names in the message."""
    assert result.exit_code != 0, result.output
    assert isinstance(result.exception, SystemExit), f"unhandled {result.exception!r}"
    assert "Error:" in result.output
    for name in names:
        assert name in result.output, (name, result.output)


def fit_dir(tree: Path, cell: str = "dlxtp_1") -> Path:
    return tree / "build/fit" / TT / cell


# KIT

def test_kit_unknown_cell(tree):
    result = invoke("kit", "nokit_1")
    refused(result, "nokit_1")
    assert not (tree / "build/kit").exists()


def test_kit_unknown_corner(tree):
    result = invoke("kit", "--corner", "nokit_025C_1v80", "dlxtp_1")
    refused(result, "nokit_025C_1v80")
    assert not (tree / "build/kit").exists()


def test_garbled_kit_header():
    with pytest.raises(KitError, match="garbled_header.lib: cannot parse library header"):
        read_kit(TT, [DLXTP], liberty_path=CASES / "garbled_header.lib")


def test_garbled_kit_header_through_cli(tree, monkeypatch):
    # The kit command takes no Liberty path, so the garbled file stands in for the kit's own under PDK_ROOT
    kit_root = tree / "pdk"
    (kit_root / KIT_LIBERTY).parent.mkdir(parents=True)
    shutil.copyfile(CASES / "garbled_header.lib", kit_root / KIT_LIBERTY)
    monkeypatch.setenv("PDK_ROOT", str(kit_root))
    result = invoke("kit", "dlxtp_1")
    refused(result, "sky130_fd_sc_hd__tt_025C_1v80.lib", "library header")
    assert not (tree / "build/kit").exists()


# EXTRACTION

def test_extract_without_magic(tree, monkeypatch):
    empty = tree / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    result = invoke("extract")
    refused(result, "Magic not found on PATH")
    assert not (tree / "build/extract").exists()


# CHARACTERISATION

def test_characterise_without_libngspice(tree):
    write_kit(TT, [DLXTP], out_dir=tree / "build/kit")
    extract_cell("dlxtp_1", out_dir=tree / "build/extract")

    # A subprocess, so a hang is caught by the timeout and the version cache of this process is not used
    environment = {**os.environ, "NODESHIFT_LIBNGSPICE": "libnokit.so",
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(PROJECT), os.environ.get("PYTHONPATH")]))}
    completed = subprocess.run(
        [sys.executable, "-c", "from nodeshift.cli import main; main()", "characterise", "--workers", "2", "dlxtp_1"],
        cwd=tree, env=environment, capture_output=True, text=True, timeout=120)
    assert completed.returncode != 0
    assert "libnokit.so" in completed.stderr
    assert not (fit_dir(tree) / "result.json").exists()
    assert not (tree / "grids").exists()
    assert "Traceback" not in completed.stderr, completed.stderr.strip().splitlines()[-1]
    assert completed.stderr.strip().splitlines()[-1].startswith("Error:")


# HOLDOUT CHECK

RUN = {"command": "nodeshift run", "commit": "0123abcd4567", "clean": True}
HOLDOUT_RUN = {"command": "nodeshift holdout", "commit": "0123abcd4567", "clean": True}


def arc_entries(table_text: str) -> list[dict]:
    """Timing entries with exactly the arcs and tables that a holdout table names, values left out."""
    entries = {}
    for line in table_text.splitlines()[1:]:
        arc, table = line.split(",")[1:3]
        pin, rest = arc.split("<-")
        related, kind = rest.split(":")
        entry = entries.setdefault(arc, {"pin": pin, "related_pin": related, "timing_type": kind, "tables": {}})
        entry["tables"][table] = {}
    return list(entries.values())


def holdout_text(table_text: str, result_path: Path, grid: Path, run: dict = HOLDOUT_RUN) -> str:
    digest = provenance.digest
    lines = [FIRST_LINE, f"# command: {run['command']}", f"# commit: {run['commit']}",
             f"# clean: {'yes' if run['clean'] else 'no'}", f"# result_sha256: {digest(result_path)}",
             f"# grids_sha256: {digest(grid)}"]
    return "\n".join(lines) + "\n" + table_text


def grid_file(tree: Path, cell: str = "dlxtp_1") -> Path:
    return tree / "grids" / TT / f"{cell}.json"


def place_holdout(tree: Path, case: str, failed: tuple[dict, ...] = (), extra: tuple[dict, ...] = ()) -> None:
    """A holdout table from the cases under the header that ties it to a result.json and grid file."""
    fit_dir(tree).mkdir(parents=True, exist_ok=True)
    table = (CASES / case).read_text()
    try:
        entries = arc_entries(table)
    except ValueError:
        entries = []
    place_result(tree, failed, entries + list(extra))
    (fit_dir(tree) / "holdout.csv").write_text(holdout_text(table, fit_dir(tree) / "result.json", grid_file(tree)))


def place_result(tree: Path, failed: tuple[dict, ...] = (), timing: list[dict] | None = None) -> None:
    grid_file(tree).parent.mkdir(parents=True, exist_ok=True)
    grid_file(tree).write_text(json.dumps({"cell": DLXTP, "corner": TT, "tables": {}}))
    fit_dir(tree).mkdir(parents=True, exist_ok=True)
    result = {"cell": DLXTP, "corner": TT, "failed": list(failed), "timing": timing or [], "run": RUN,
              "grids_sha256": provenance.digest(grid_file(tree))}
    (fit_dir(tree) / "result.json").write_text(json.dumps(result))


def hold_failure() -> dict:
    return {"arc": HOLD_ARC, "reason": "BracketError: dlxtp_1 D hold_falling rise side none at (1.5, 1.5): "
                                       "every trial from 0.0 ps to -25550.0 ps passed"}


def add_pending(tree: Path, key: str) -> None:
    with open(tree / "signoff/pending", "a") as handle:
        handle.write(f"{key}  rise_constraint misses by 0.1 ps at the slow corner\n")


def missed_lines(result) -> list[str]:
    return [line for line in result.output.splitlines() if line.startswith("missed its bound")]


def failed_lines(result) -> list[str]:
    return [line for line in result.output.splitlines() if line.startswith("could not be characterised")]


@pytest.mark.parametrize("case", ["holdout_miss.csv", "holdout_miss_first.csv"])
def test_holdout_check_names_missed_arc(tree, case):
    place_holdout(tree, case)
    result = invoke("holdout", "--check", "dlxtp_1")
    refused(result, "1 arcs missed their bound")
    missed = missed_lines(result)
    assert len(missed) == 1
    assert SETUP_ARC in missed[0] and "5.10 ps" in missed[0]


@pytest.mark.parametrize("case", ["holdout_miss.csv", "holdout_miss_first.csv"])
def test_holdout_check_passes_pending_arc(tree, case):
    place_holdout(tree, case)
    add_pending(tree, pending_key("dlxtp_1", TT, SETUP_ARC))
    result = invoke("holdout", "--check", "dlxtp_1")
    assert result.exit_code == 0, result.output
    assert missed_lines(result) == []
    assert "every arc meets its bound" in result.output


def test_holdout_check_pending_other_corner(tree):
    place_holdout(tree, "holdout_miss.csv")
    add_pending(tree, pending_key("dlxtp_1", "ss_100C_1v60", SETUP_ARC))
    result = invoke("holdout", "--check", "dlxtp_1")
    refused(result, SETUP_ARC)


@pytest.mark.parametrize("case, message", [
    ("holdout_bad_figure.csv", "line 9: a figure is not a number"),
    ("holdout_bad_columns.csv", "does not have the columns"),
    ("holdout_bad_verdict.csv", "line 8: verdict disagrees"),
    ("holdout_no_side.csv", "line 9: no side state"),
])
def test_holdout_check_garbled(tree, case, message):
    place_holdout(tree, case)
    refused(invoke("holdout", "--check", "dlxtp_1"), "holdout.csv", message)


def test_holdout_check_empty(tree):
    place_result(tree)
    columns = (CASES / "holdout_miss.csv").read_text().splitlines()[0] + "\n"
    (fit_dir(tree) / "holdout.csv").write_text(holdout_text(columns, fit_dir(tree) / "result.json", grid_file(tree)))
    refused(invoke("holdout", "--check", "dlxtp_1"), "holdout.csv", "no rows")


def test_holdout_check_missing(tree):
    place_result(tree)
    refused(invoke("holdout", "--check", "dlxtp_1"), "holdout.csv", "not found")


def test_holdout_check_without_result(tree):
    place_holdout(tree, "holdout_pass.csv")
    (fit_dir(tree) / "result.json").unlink()
    refused(invoke("holdout", "--check", "dlxtp_1"), "result.json", "not found")


def test_holdout_check_passes_clean_arcs(tree):
    place_holdout(tree, "holdout_pass.csv")
    result = invoke("holdout", "--check", "dlxtp_1")
    assert result.exit_code == 0, result.output
    assert "every arc meets its bound" in result.output


def test_holdout_check_names_failed_arc(tree):
    place_holdout(tree, "holdout_pass.csv", failed=(hold_failure(),))
    result = invoke("holdout", "--check", "dlxtp_1")
    refused(result, "0 arcs missed their bound and 1 arcs failed")
    failed = failed_lines(result)
    assert len(failed) == 1 and missed_lines(result) == []
    assert f"dlxtp_1 {HOLD_ARC}" in failed[0] and "side none at (1.5, 1.5)" in failed[0]


def test_holdout_check_passes_listed_failed_arc(tree):
    place_holdout(tree, "holdout_pass.csv", failed=(hold_failure(),))
    add_pending(tree, pending_key("dlxtp_1", TT, HOLD_ARC))
    result = invoke("holdout", "--check", "dlxtp_1")
    assert result.exit_code == 0, result.output
    assert missed_lines(result) == []


def test_holdout_check_failed_arc_listed_elsewhere(tree):
    # Listed at another corner, and the other arc of the same pin at this one
    place_holdout(tree, "holdout_pass.csv", failed=(hold_failure(),))
    add_pending(tree, pending_key("dlxtp_1", "ss_100C_1v60", HOLD_ARC))
    add_pending(tree, pending_key("dlxtp_1", TT, SETUP_ARC))
    result = invoke("holdout", "--check", "dlxtp_1")
    refused(result, HOLD_ARC)
    assert len(failed_lines(result)) == 1 and missed_lines(result) == []


def test_holdout_check_without_pending(tree):
    place_holdout(tree, "holdout_miss.csv")
    (tree / "signoff/pending").unlink()
    refused(invoke("holdout", "--check", "dlxtp_1"), "signoff/pending")


# HOLDOUT TIED TO ITS FITS

def test_holdout_check_refuses_changed_result(tree):
    place_holdout(tree, "holdout_pass.csv")
    result_path = fit_dir(tree) / "result.json"
    result = json.loads(result_path.read_text())
    result["timing"][0]["tables"]["cell_rise"] = {"values": [[0.3]]}
    result_path.write_text(json.dumps(result))
    refused(invoke("holdout", "--check", "dlxtp_1"), "judged another result.json")


def test_holdout_check_refuses_changed_grid(tree):
    place_holdout(tree, "holdout_pass.csv")
    grid_file(tree).write_text(json.dumps({"cell": DLXTP, "corner": TT, "tables": {"Q": {}}}))
    refused(invoke("holdout", "--check", "dlxtp_1"), "another grid file")


def test_holdout_check_refuses_unjudged_arc(tree):
    unjudged = {"pin": "Q", "related_pin": "D", "timing_type": "combinational", "tables": {"cell_rise": {}}}
    place_holdout(tree, "holdout_pass.csv", extra=(unjudged,))
    refused(invoke("holdout", "--check", "dlxtp_1"), "no rows for 1 written tables", "Q<-D:combinational cell_rise")


def test_holdout_check_refuses_unjudged_table(tree):
    place_holdout(tree, "holdout_pass.csv")
    result_path = fit_dir(tree) / "result.json"
    result = json.loads(result_path.read_text())
    result["timing"][0]["tables"]["fall_transition"] = {}
    result_path.write_text(json.dumps(result))
    (fit_dir(tree) / "holdout.csv").write_text(holdout_text((CASES / "holdout_pass.csv").read_text(), result_path,
                                                            grid_file(tree)))
    refused(invoke("holdout", "--check", "dlxtp_1"), "Q<-GATE:rising_edge fall_transition")


def test_holdout_check_needs_no_pulse_width_rows(tree):
    pulse = {"pin": "GATE", "related_pin": "GATE", "timing_type": "min_pulse_width",
             "tables": {"rise_constraint": {}, "fall_constraint": {}}}
    place_holdout(tree, "holdout_pass.csv", extra=(pulse,))
    result = invoke("holdout", "--check", "dlxtp_1")
    assert result.exit_code == 0, result.output


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "does not start with the line"),
    (lambda text: text.replace("# clean: yes\n", ""), "records no clean"),
    (lambda text: text.replace("# clean: yes", "# clean: maybe"), "not yes or no"),
    (lambda text: text.replace("# commit:", "# comit:"), "is not one '# key: value'"),
    (lambda text: text.replace("# grids_sha256:", "# result_sha256:"), "is not one '# key: value'"),
])
def test_holdout_check_garbled_header(tree, change, message):
    place_holdout(tree, "holdout_pass.csv")
    path = fit_dir(tree) / "holdout.csv"
    path.write_text(change(path.read_text()))
    refused(invoke("holdout", "--check", "dlxtp_1"), "holdout.csv", message)


def test_holdout_check_refuses_result_without_run(tree):
    place_holdout(tree, "holdout_pass.csv")
    result_path = fit_dir(tree) / "result.json"
    result = json.loads(result_path.read_text())
    del result["run"]
    result_path.write_text(json.dumps(result))
    refused(invoke("holdout", "--check", "dlxtp_1"), "records no run")


def test_holdout_refuses_a_result_fitted_on_another_grid(tree):
    place_holdout(tree, "holdout_pass.csv")
    (fit_dir(tree) / "report.json").write_text(json.dumps({"tables": {}}))
    grid_file(tree).write_text(json.dumps({"cell": DLXTP, "corner": TT, "tables": {"Q": {}}}))
    refused(invoke("holdout", "dlxtp_1"), "fitted on another grid file")


def test_failed_holdout_leaves_no_old_rows(tree):
    # report.json is missing, so the holdout stops before any run, and the old rows must be gone
    place_holdout(tree, "holdout_pass.csv")
    (fit_dir(tree) / "holdout_sides.json").write_text("[]")
    refused(invoke("holdout", "dlxtp_1"), "report.json", "not found")
    assert not (fit_dir(tree) / "holdout.csv").exists()
    assert not (fit_dir(tree) / "holdout_sides.json").exists()


# LIBERTY

def place_full_result(tree: Path) -> dict:
    """The liberty case's result with a run and a grid file, and the kit it was written for."""
    write_kit(TT, [DLXTP], out_dir=tree / "build/kit")
    place_result(tree)
    result = json.loads((LIBERTY_CASES / "dlxtp_1_result.json").read_text())
    result.update(run=RUN, grids_sha256=provenance.digest(grid_file(tree)))
    (fit_dir(tree) / "result.json").write_text(json.dumps(result))
    return result


def passing_rows(result: dict) -> str:
    """One passing holdout row for every table of every arc but pulse widths."""
    lines = [",".join(COLUMNS)]
    for entry in result["timing"]:
        if entry["timing_type"] == "min_pulse_width":
            continue
        arc = f"{entry['pin']}<-{entry['related_pin']}:{entry['timing_type']}"
        for table in entry["tables"]:
            lines.append(f"dlxtp_1,{arc},{table},holdout,-,0.5,0.01,0.3,0.301,0.001,0.005,pass")
    return "\n".join(lines) + "\n"


def test_liberty_without_holdout(tree):
    place_full_result(tree)
    refused(invoke("liberty", "dlxtp_1"), "holdout.csv", "not found")
    assert not (tree / "build/lib").exists()


def test_liberty_names_the_runs_it_was_made_from(tree, monkeypatch):
    result = place_full_result(tree)
    (fit_dir(tree) / "holdout.csv").write_text(holdout_text(passing_rows(result), fit_dir(tree) / "result.json",
                                                            grid_file(tree)))
    monkeypatch.setattr(sys, "argv", ["nodeshift", "liberty", "dlxtp_1"])
    done = invoke("liberty", "dlxtp_1")
    assert done.exit_code == 0, done.output
    lines = (tree / "build/lib" / TT / f"{DLXTP}.lib").read_text().splitlines()

    # The test tree is no git checkout
    assert lines[0] == "/* Generated by nodeshift: nodeshift liberty dlxtp_1, commit unrecorded, uncommitted changes."
    assert lines[1] == "   Fits: nodeshift run, commit 0123abcd4567, clean tree."
    assert lines[2] == "   Holdout: nodeshift holdout, commit 0123abcd4567, clean tree."


def test_liberty_refuses_a_stale_holdout(tree):
    # The holdout judged the fits, and then the fits were made again with another value
    result = place_full_result(tree)
    (fit_dir(tree) / "holdout.csv").write_text(holdout_text(passing_rows(result), fit_dir(tree) / "result.json",
                                                            grid_file(tree)))
    result["timing"][0]["tables"]["cell_rise"]["values"][0][0] *= 2
    (fit_dir(tree) / "result.json").write_text(json.dumps(result))
    refused(invoke("liberty", "dlxtp_1"), "judged another result.json")
    assert not (tree / "build/lib").exists()


def test_liberty_refuses_an_unjudged_arc(tree):
    result = place_full_result(tree)
    judged = {**result, "timing": [entry for entry in result["timing"] if entry["timing_type"] != "hold_falling"]}
    (fit_dir(tree) / "holdout.csv").write_text(holdout_text(passing_rows(judged), fit_dir(tree) / "result.json",
                                                            grid_file(tree)))
    refused(invoke("liberty", "dlxtp_1"), "no rows for 2 written tables", "D<-GATE:hold_falling")
    assert not (tree / "build/lib").exists()


def test_liberty_without_result(tree):
    result = invoke("liberty", "dlxtp_1")
    refused(result, "result.json")
    assert not (tree / "build/lib").exists()


# WHEN CHECK

def write_sdfxtp_liberty(tree: Path) -> Path:
    kit = json.loads((LIBERTY_CASES / f"kit_{TT}.json").read_text())
    result = json.loads((LIBERTY_CASES / "sdfxtp_1_result.json").read_text())
    path = tree / "build/lib" / TT / f"{SDFXTP}.lib"
    cell = load_cell("sdfxtp_1", tree / "cells")
    runs = {"liberty": {**RUN, "command": f"nodeshift liberty --corner {TT} sdfxtp_1"}, "fits": RUN,
            "holdout": HOLDOUT_RUN}
    return write_liberty_file(path, kit, cell, result, runs)


def test_when_check_passes(tree):
    write_sdfxtp_liberty(tree)
    result = invoke("when-check", "sdfxtp_1")
    assert result.exit_code == 0, result.output
    assert "every constraint when passes" in result.output


def test_when_check_refuses_inverted_data_when(tree):
    # The writer refuses a when that differs from the description, so the written text is edited
    kit = json.loads((LIBERTY_CASES / f"kit_{TT}.json").read_text())
    result = json.loads((LIBERTY_CASES / "sdfxtp_1_result.json").read_text())
    inverted = {**result, "timing": [{**entry, "when": "SCE"} if entry["pin"] == "D" else entry
                                     for entry in result["timing"]]}
    with pytest.raises(LibertyError, match="differs from the description"):
        write_liberty_file(tree / "refused.lib", kit, load_cell("sdfxtp_1", tree / "cells"), inverted,
                           {"liberty": RUN, "fits": RUN, "holdout": HOLDOUT_RUN})

    path = write_sdfxtp_liberty(tree)
    text = path.read_text()
    assert text.count('"!SCE"') == 4
    path.write_text(text.replace('"!SCE"', '"SCE"'))

    result = invoke("when-check", "sdfxtp_1")
    refused(result, "2 constraint conditions fail")
    refusals = [line for line in result.output.splitlines() if line.startswith("when refused")]
    assert len(refusals) == 2
    assert any("sdfxtp_1 D setup_rising" in line for line in refusals)
    assert any("sdfxtp_1 D hold_rising" in line for line in refusals)


def test_when_check_missing_liberty(tree):
    refused(invoke("when-check", "sdfxtp_1"), f"{SDFXTP}.lib")


# RUN RECORD

class CountingRunner:
    """Stands in for the ngspice service of `nodeshift run`, with fixed counts."""

    workers, runs, hits, loads = 3, 120, 7, 6

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False


class QuietBar:
    def close(self):
        pass


def fake_run(monkeypatch, characterised: list, failing: str | None = None):
    from nodeshift import cli

    def characterise_cell(cell, corner, runner, regrid):
        if cell == failing:
            raise cli.Failure(f"{cell} failed")
        characterised.append((cell, corner))
        cli.fit_dir(corner, cell).mkdir(parents=True, exist_ok=True)

    monkeypatch.setattr(cli, "extract", lambda cells: None)
    monkeypatch.setattr(cli, "kit", lambda corners, cells: None)
    monkeypatch.setattr(cli, "service", lambda workers: (CountingRunner(), QuietBar()))
    monkeypatch.setattr(cli, "characterise_cell", characterise_cell)
    monkeypatch.setattr(cli, "holdout_cell", lambda cell, corner, runner: [])
    monkeypatch.setattr(cli, "write_library", lambda cell, corner, root: root / corner / cell)


def test_run_records_each_whole_corner(tree, monkeypatch):
    characterised = []
    fake_run(monkeypatch, characterised)
    result = invoke("run", "--corner", TT, "--corner", "ff_n40C_1v95", "dlxtp_1", "sdfxtp_1")
    assert result.exit_code == 0, result.output
    assert "ngspice: 120 runs, 7 from the cache, 6 deck loads" in result.output
    assert len(characterised) == 4
    for corner in (TT, "ff_n40C_1v95"):
        record = json.loads((tree / "build/fit" / corner / "run.json").read_text())
        assert record["corner"] == corner and record["cells"] == ["dlxtp_1", "sdfxtp_1"]
        assert (record["workers"], record["transients"], record["cached"], record["deck_loads"]) == (3, 120, 7, 6)
        assert set(record["cell_seconds"]) == {"dlxtp_1", "sdfxtp_1"}
        assert record["seconds"] >= 0 and set(record["run"]) == {"command", "commit", "clean"}


def test_failed_run_leaves_no_record(tree, monkeypatch):
    characterised = []
    fake_run(monkeypatch, characterised, failing="sdfxtp_1")
    stale = tree / "build/fit" / TT / "run.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    result = invoke("run", "--corner", TT, "dlxtp_1", "sdfxtp_1")
    refused(result, "sdfxtp_1 failed")
    assert not stale.exists()


# DICTIONARY REPORT

def test_dictionary_report_without_a_playback_record_fails(tree):
    refused(invoke("dictionary", "report", "--root", str(PROJECT / "dictionary"), "--playback", str(tree / "none"),
                   "dlxtp_1"), "playback record", "not found")

