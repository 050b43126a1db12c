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
from nodeshift.holdout import pending_key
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

def place_holdout(tree: Path, case: str, failed: tuple[dict, ...] = ()) -> None:
    fit_dir(tree).mkdir(parents=True, exist_ok=True)
    shutil.copyfile(CASES / case, fit_dir(tree) / "holdout.csv")
    place_result(tree, failed)


def place_result(tree: Path, failed: tuple[dict, ...] = ()) -> None:
    # Only the cell and the failed arcs are read by the check
    (fit_dir(tree) / "result.json").write_text(json.dumps({"cell": DLXTP, "corner": TT, "failed": list(failed)}))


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
    ("holdout_bad_figure.csv", "line 3: a figure is not a number"),
    ("holdout_bad_columns.csv", "does not have the columns"),
    ("holdout_bad_verdict.csv", "line 2: verdict disagrees"),
    ("holdout_no_side.csv", "line 3: no side state"),
])
def test_holdout_check_garbled(tree, case, message):
    place_holdout(tree, case)
    refused(invoke("holdout", "--check", "dlxtp_1"), "holdout.csv", message)


def test_holdout_check_empty(tree):
    fit_dir(tree).mkdir(parents=True)
    place_result(tree)
    (fit_dir(tree) / "holdout.csv").write_text((CASES / "holdout_miss.csv").read_text().splitlines()[0] + "\n")
    refused(invoke("holdout", "--check", "dlxtp_1"), "holdout.csv", "no rows")


def test_holdout_check_missing(tree):
    fit_dir(tree).mkdir(parents=True)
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


# LIBERTY

def test_liberty_without_holdout(tree):
    fit_dir(tree).mkdir(parents=True)
    shutil.copyfile(LIBERTY_CASES / "dlxtp_1_result.json", fit_dir(tree) / "result.json")
    refused(invoke("liberty", "dlxtp_1"), "holdout.csv", "not found")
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
    return write_liberty_file(path, kit, cell, result, f"nodeshift liberty --corner {TT} sdfxtp_1", "0123abc")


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
        write_liberty_file(tree / "refused.lib", kit, load_cell("sdfxtp_1", tree / "cells"), inverted, "nodeshift",
                           "0123abc")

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
