import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from nodeshift.cli import BUILT_CELLS, main
from nodeshift.holdout import pending_key
from nodeshift.listing import ListingError, check_listing, described_arcs
from nodeshift.cells import load_cell

PROJECT = Path(__file__).parents[1]
TT = "tt_025C_1v80"
PREFIX = "sky130_fd_sc_hd__"
LISTED = pending_key("sdlclkp_2", TT, "GATE<-CLK:hold_rising")  # a row that each test adds with its miss


@pytest.fixture
def tree(tmp_path, monkeypatch) -> Path:
    shutil.copytree(PROJECT / "cells", tmp_path / "cells")
    shutil.copytree(PROJECT / "lib", tmp_path / "lib")
    (tmp_path / "signoff").mkdir()
    shutil.copy(PROJECT / "signoff/pending", tmp_path / "signoff/pending")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def library(tree: Path, short: str, corner: str = TT) -> Path:
    return tree / "lib" / corner / f"{PREFIX}{short}.lib"


def check(tree: Path):
    return check_listing(tree / "lib", tree / "signoff/pending", BUILT_CELLS, tree / "cells")


def add_row(tree: Path, key: str) -> None:
    with open(tree / "signoff/pending", "a") as handle:
        handle.write(f"{key}  left out for this test\n")


def drop_row(tree: Path, key: str) -> None:
    path = tree / "signoff/pending"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(key + " ")))


def drop_arc(path: Path, pin: str, timing_type: str) -> None:
    """Removes the timing group of one arc from a written Liberty file."""
    lines = path.read_text().splitlines(keepends=True)
    start = lines.index(f'        pin ("{pin}") {{\n')
    for number in range(start + 1, len(lines)):
        if lines[number].startswith('        pin ("'):
            break
        head = "".join(lines[number + 1:number + 4])
        if lines[number] == "            timing () {\n" and f'timing_type : "{timing_type}";' in head:
            end = lines.index("            }\n", number)
            path.write_text("".join(lines[:number] + lines[end + 1:]))
            return
    raise AssertionError(f"{path.name} has no {timing_type} on {pin}")


def invoke(*args: str):
    return CliRunner().invoke(main, ["arc-check", *args])


def refused(result, *names: str) -> None:
    assert result.exit_code != 0, result.output
    assert isinstance(result.exception, SystemExit), f"unhandled {result.exception!r}"
    assert "Error:" in result.stderr
    for name in names:
        assert name in result.stdout + result.stderr, (name, result.stdout, result.stderr)


# COMMITTED TREE

def test_committed_tree_passes(monkeypatch):
    monkeypatch.chdir(PROJECT)
    result = invoke()
    assert result.exit_code == 0, result.stdout + result.stderr
    assert "6 Liberty files and 41 arcs read under lib" in result.stdout
    assert "0 arc rows" in result.stdout
    assert "ss_100C_1v60, ff_n40C_1v95" in result.stdout


def test_committed_tree_has_every_arc_and_no_arc_row(tree):
    found = check(tree)
    assert found.problems() == 0
    assert found.files == len(BUILT_CELLS)
    assert found.rows == 0
    assert found.absent_corners == ["ss_100C_1v60", "ff_n40C_1v95"]


def test_descriptions_name_arcs_as_holdout_does():
    assert described_arcs(load_cell("dlclkp_1", PROJECT / "cells")) == [
        "GCLK<-CLK:combinational", "GATE<-CLK:setup_rising", "GATE<-CLK:hold_rising", "CLK<-CLK:min_pulse_width"]


# MISSING ARCS

def test_removed_arc_without_row_fails(tree):
    drop_arc(library(tree, "sdlclkp_2"), "SCE", "hold_rising")
    found = check(tree)
    assert found.unlisted == [f"sdlclkp_2 {TT} SCE<-CLK:hold_rising: not in {library(tree, 'sdlclkp_2')}"]
    assert found.problems() == 1
    refused(invoke(), "missing and not on signoff/pending: sdlclkp_2", "SCE<-CLK:hold_rising")


def test_removed_arc_with_row_passes(tree):
    drop_arc(library(tree, "sdlclkp_2"), "SCE", "hold_rising")
    add_row(tree, pending_key("sdlclkp_2", TT, "SCE<-CLK:hold_rising"))
    assert check(tree).problems() == 0
    assert invoke().exit_code == 0


def test_miss_whose_row_is_dropped_fails(tree):
    drop_arc(library(tree, "sdlclkp_2"), "GATE", "hold_rising")
    add_row(tree, LISTED)
    assert check(tree).problems() == 0
    drop_row(tree, LISTED)
    found = check(tree)
    assert found.unlisted == [f"sdlclkp_2 {TT} GATE<-CLK:hold_rising: not in {library(tree, 'sdlclkp_2')}"]
    refused(invoke(), "sdlclkp_2", "GATE<-CLK:hold_rising")


@pytest.mark.parametrize("short, pin, timing_type", [
    ("dfrtp_4", "Q", "clear"),
    ("sedfxtp_1", "DE", "setup_rising"),
    ("dlxtp_1", "GATE", "min_pulse_width"),
    ("sdfxtp_1", "Q", "rising_edge"),
])
def test_every_kind_of_arc_is_counted(tree, short, pin, timing_type):
    drop_arc(library(tree, short), pin, timing_type)
    found = check(tree)
    assert len(found.unlisted) == 1
    assert f"{short} {TT} {pin}<-" in found.unlisted[0]
    assert f":{timing_type}: not in" in found.unlisted[0]


def test_written_arc_that_is_not_described_fails(tree):
    description = tree / "cells/dlclkp_1.toml"
    description.write_text(description.read_text().replace('[[pulse_width]]\npin = "CLK"\n', ""))
    found = check(tree)
    assert found.undescribed == [f"dlclkp_1 {TT} CLK<-CLK:min_pulse_width: in {library(tree, 'dlclkp_1')}, "
                                 f"not in cells/dlclkp_1.toml"]
    refused(invoke(), "written but not described", "CLK<-CLK:min_pulse_width")


# STALE ROWS

def test_row_for_an_arc_the_file_carries_fails(tree):
    key = pending_key("sdfxtp_1", TT, "D<-CLK:hold_rising")
    add_row(tree, key)
    found = check(tree)
    assert found.stale == [f"{key}: {library(tree, 'sdfxtp_1')} carries the arc"]
    refused(invoke(), "stale row on signoff/pending", key)


@pytest.mark.parametrize("key, reason", [
    (pending_key("nokit_1", TT, "D<-CLK:hold_rising"), "cell nokit_1 has no description"),
    (pending_key("dlclkp_1", "nokit_025C_1v80", "GATE<-CLK:hold_rising"), "is not a corner of the kit"),
    (pending_key("dlclkp_1", "ss_100C_1v60", "GATE<-CLK:hold_rising"), "does not exist"),
    (pending_key("dlclkp_1", TT, "GATE<-CLK:hold_falling"), "calls for no arc GATE<-CLK:hold_falling"),
    (pending_key("dlclkp_1", TT, "CLK<-GATE:hold_rising"), "calls for no arc CLK<-GATE:hold_rising"),
    (pending_key(f"{PREFIX}dlclkp_1", TT, "GATE<-CLK:setup_rising"), "not dlclkp_1"),
    ("arc:dlclkp_1/GATE<-CLK:hold_rising", "not arc:CELL/CORNER/PIN<-RELATED:TIMING_TYPE"),
])
def test_row_naming_nothing_that_exists_fails(tree, key, reason):
    add_row(tree, key)
    found = check(tree)
    assert len(found.stale) == 1 and found.stale[0].startswith(key + ": ")
    assert reason in found.stale[0]
    assert found.problems() == 1
    refused(invoke(), "1 stale arc rows")


def test_row_for_a_file_removed_by_its_cell_fails(tree):
    add_row(tree, LISTED)
    library(tree, "sdlclkp_2").unlink()
    found = check(tree)
    assert found.missing_files == [f"sdlclkp_2 {TT}: {library(tree, 'sdlclkp_2')}"]
    assert found.stale == [f"{LISTED}: {library(tree, 'sdlclkp_2')} does not exist"]


# FILES AND FOLDERS

def test_missing_file_of_a_built_cell_fails(tree):
    library(tree, "sdfxtp_1").unlink()
    found = check(tree)
    assert found.missing_files == [f"sdfxtp_1 {TT}: {library(tree, 'sdfxtp_1')}"]
    refused(invoke(), "no Liberty file for a built cell", "sky130_fd_sc_hd__sdfxtp_1.lib")


def test_empty_corner_folder_fails(tree):
    (tree / "lib/ss_100C_1v60").mkdir()
    found = check(tree)
    assert len(found.missing_files) == len(BUILT_CELLS)
    assert all(problem.split(": ")[0].endswith(" ss_100C_1v60") for problem in found.missing_files)


def test_garbled_file_fails(tree):
    path = library(tree, "dlxtp_1")
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ListingError, match="sky130_fd_sc_hd__dlxtp_1.lib"):
        check(tree)
    refused(invoke(), "sky130_fd_sc_hd__dlxtp_1.lib")


def test_file_without_header_fails(tree):
    path = library(tree, "dlxtp_1")
    path.write_text(path.read_text().split("*/\n", 1)[1])
    with pytest.raises(ListingError, match="sky130_fd_sc_hd__dlxtp_1.lib"):
        check(tree)


def test_file_of_another_cell_fails(tree):
    shutil.copy(library(tree, "dlclkp_1"), library(tree, "sdlclkp_2"))
    with pytest.raises(ListingError, match="holds cell sky130_fd_sc_hd__dlclkp_1, not sky130_fd_sc_hd__sdlclkp_2"):
        check(tree)


def test_file_of_another_corner_fails(tree):
    shutil.copytree(tree / "lib" / TT, tree / "lib/ss_100C_1v60")
    with pytest.raises(ListingError, match=f"written for {TT}, not the corner ss_100C_1v60"):
        check(tree)


def test_file_without_description_fails(tree):
    shutil.copy(library(tree, "dlclkp_1"), library(tree, "nokit_1"))
    with pytest.raises(ListingError, match="cell nokit_1 has no description"):
        check(tree)


def test_folder_that_is_no_corner_fails(tree):
    (tree / "lib/nokit_025C_1v80").mkdir()
    with pytest.raises(ListingError, match="nokit_025C_1v80, which is no corner of the kit"):
        check(tree)
    refused(invoke(), "nokit_025C_1v80")


def test_missing_lib_root_fails(tree):
    refused(invoke("--lib-root", "nowhere"), "nowhere is not a directory")


def test_missing_pending_list_fails(tree):
    (tree / "signoff/pending").unlink()
    refused(invoke(), "signoff/pending not found")


def test_garbled_pending_list_fails(tree):
    with open(tree / "signoff/pending", "a") as handle:
        handle.write("arc:dlclkp_1/tt_025C_1v80/GATE<-CLK:setup_rising\n")
    refused(invoke(), "not 'KEY  reason'")
