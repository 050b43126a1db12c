import re
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from nodeshift.cli import main
from nodeshift.defects import OPEN_OHMS, DefectError, RcView, defects
from nodeshift.extract import extract_cell
from nodeshift.kit import write_kit
from nodeshift.paths import full_name, rc_view_path, sites_path

PROJECT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "defects"
CORNER = "tt_025C_1v80"
GATES = ["dlclkp_1", "sdlclkp_2"]

# Each garbled sites file of a clock gate spoils its third site, on line 4, and the error follows the path
GARBLED = {
    "missing_column": ": missing column element",
    "short_row": ":4: wrong number of fields",
    "bad_value": ":4: bad value '[0-9.]+a'",
    "negative": ":4: bad value '-1e-21'",
    "unknown_kind": ":4: unknown kind 'short'",
}
# a site that names a node of the other gate, and one that names a GCLK fragment the view lacks
STALE = {"dlclkp_1": ("B_GATE__SCE", "SCE.t1"), "sdlclkp_2": ("B_GCLK__VPB", "GCLK.t4")}


@pytest.fixture
def view() -> RcView:
    return RcView(CASES / "inverter.rc.spice")


def by_name(found):
    return {defect.name: defect for defect in found}


# RC VIEW

def test_ports_and_resistors(view):
    assert view.name == "inverter"
    assert view.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert set(view.resistors) == {f"R{k}" for k in range(7)}


def test_open_at_the_port_floats_both_gate_fragments(view):
    assert view.floating("R0") == ["A.n0", "A.t1", "A.t2"]


def test_open_of_one_gate_branch_floats_that_gate(view):
    assert view.floating("R1") == ["A.t1"]


def test_open_in_a_resistor_loop_splits_nothing(view):
    side_a, side_b = view.fragments("R3")
    assert side_a == side_b == {"Y", "Y.n0", "Y.t0", "Y.t1"}
    assert view.floating("R3") == ["Y", "Y.n0", "Y.t0", "Y.t1"]


def test_open_between_two_driven_fragments_starts_the_far_side(view):
    assert view.floating("R6") == ["Y", "Y.n0", "Y.t0"]


def test_missing_rc_view_fails(tmp_path):
    with pytest.raises(DefectError, match="not found; run nodeshift extract"):
        RcView(tmp_path / "nothing.rc.spice")


def test_two_subcircuits_fail(tmp_path):
    text = (CASES / "inverter.rc.spice").read_text()
    path = tmp_path / "twice.rc.spice"
    path.write_text(text + text)
    with pytest.raises(DefectError, match="one flat .subckt"):
        RcView(path)


def test_unknown_element_fails(tmp_path):
    text = (CASES / "inverter.rc.spice").read_text().replace("R6 Y.t1 Y 35", "L6 Y.t1 Y 1n")
    path = tmp_path / "coil.rc.spice"
    path.write_text(text)
    with pytest.raises(DefectError, match="L6 is neither"):
        RcView(path)


# INSERTION

def test_every_bridge_once_and_every_open_low_and_high(view):
    found = defects(view, CASES / "inverter.sites.csv")
    assert [defect.name for defect in found] == [
        "B_A__Y", "O_R0_L", "O_R0_H", "O_R1_L", "O_R1_H", "O_R3_L", "O_R3_H", "O_R6_L", "O_R6_H"]
    named = by_name(found)
    assert (named["O_R1_L"].start, named["O_R1_H"].start) == (0, 1)
    assert named["O_R1_H"].fragment == ["A.t1"]
    assert named["B_A__Y"].start is None and named["B_A__Y"].ohms == 1.0


def test_bridge_resistance_is_a_parameter(view):
    bridge = by_name(defects(view, CASES / "inverter.sites.csv", bridge_ohms=500.0))["B_A__Y"]
    text = view.with_defect(bridge, "copy3")
    assert text.splitlines()[0] == ".subckt copy3 A VGND VNB VPB VPWR Y"
    assert "Rdefect A.t1 Y.t0 500" in text.splitlines()
    assert text.splitlines()[-1] == ".ends"


@pytest.mark.parametrize("ohms", [0.0, -1.0])
def test_bridge_resistance_must_be_positive(view, ohms):
    with pytest.raises(DefectError, match="must be positive"):
        defects(view, CASES / "inverter.sites.csv", bridge_ohms=ohms)


def test_open_replaces_its_resistor_only(view):
    opened = by_name(defects(view, CASES / "inverter.sites.csv"))["O_R1_H"]
    lines = view.with_defect(opened, "copy1").splitlines()
    assert f"R1 A.n0 A.t1 {OPEN_OHMS:g}" in lines
    assert "R1 A.n0 A.t1 30" not in lines
    assert "R2 A.n0 A.t2 40" in lines
    assert len(lines) == len(view.with_defect(None, "copy0").splitlines())


def test_defect_free_copy_is_the_view_renamed(view):
    lines = view.with_defect(None, "copy0").splitlines()
    assert lines[0] == ".subckt copy0 A VGND VNB VPB VPWR Y"
    assert lines[1:] == view.lines[view.header + 1:view.end + 1]


# BAD SITES

def write_sites(tmp_path, rows: list[str]) -> Path:
    path = tmp_path / "inverter.sites.csv"
    path.write_text("name,kind,node_a,node_b,value,element\n" + "\n".join(rows) + "\n")
    return path


def test_garbled_sites_file_fails(view, tmp_path):
    path = write_sites(tmp_path, ["B_A__Y,bridge,A.t1,Y.t0"])
    with pytest.raises(DefectError, match="wrong number of fields"):
        defects(view, path)


def test_missing_sites_file_fails(view, tmp_path):
    with pytest.raises(DefectError, match="sites file not found"):
        defects(view, tmp_path / "none.sites.csv")


def test_empty_sites_file_fails(view, tmp_path):
    with pytest.raises(DefectError, match="lists no site"):
        defects(view, write_sites(tmp_path, []))


def test_site_on_a_node_the_view_lacks_fails(view, tmp_path):
    path = write_sites(tmp_path, ["B_A__Z,bridge,A.t1,Z.t0,5e-17,C0"])
    with pytest.raises(DefectError, match="names Z.t0"):
        defects(view, path)


def test_open_that_is_not_its_resistor_fails(view, tmp_path):
    path = write_sites(tmp_path, ["O_R1,open,A.n0,A.t2,30,R1"])
    with pytest.raises(DefectError, match="is not resistor R1"):
        defects(view, path)


def test_sites_of_another_view_fail(tmp_path):
    shutil.copy(CASES / "inverter.rc.spice", tmp_path / "inverter.rc.spice")
    text = (tmp_path / "inverter.rc.spice").read_text().replace("R6 Y.t1 Y 35\n", "")
    (tmp_path / "inverter.rc.spice").write_text(text)
    with pytest.raises(DefectError, match="is not resistor R6"):
        defects(RcView(tmp_path / "inverter.rc.spice"), CASES / "inverter.sites.csv")


# CLOCK GATE SITES

@pytest.fixture(scope="module", params=GATES)
def gate(request, tmp_path_factory) -> dict:
    """The clock gate's description, kit and extraction, laid out as the dictionary build reads them."""
    name = request.param
    root = tmp_path_factory.mktemp(f"gate_{name}")
    shutil.copytree(PROJECT / "cells", root / "cells")
    found = extract_cell(name, out_dir=root / "build/extract")
    write_kit(CORNER, [full_name(name)], out_dir=root / "build/kit")
    return {**found, "cell": name, "root": root}


def garbled(name: str, case: str, sites: Path, rc: Path) -> str:
    if case == "stale":
        site, node = STALE[name]
        reason = f": site {site} names {re.escape(node)}, which {re.escape(str(rc))} does not hold"
    else:
        reason = GARBLED[case]
    return f"{re.escape(str(sites))}{reason}$"


def files(root: Path) -> dict[str, bytes]:
    return {str(path.relative_to(root)): path.read_bytes() for path in sorted(root.rglob("*")) if path.is_file()}


def test_clock_gate_sites_as_extracted(gate):
    found = defects(RcView(gate["rc_view"]), gate["sites"])
    assert len(found) == gate["bridges"] + 2 * gate["opens"]


def test_missing_clock_gate_sites_file_fails(gate, tmp_path):
    path = tmp_path / f"{full_name(gate['cell'])}.sites.csv"
    with pytest.raises(DefectError, match=f"^sites file not found: {re.escape(str(path))}$"):
        defects(RcView(gate["rc_view"]), path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("case", [*GARBLED, "stale"])
def test_garbled_clock_gate_sites_file_fails(gate, case, tmp_path):
    path = tmp_path / f"{full_name(gate['cell'])}.sites.csv"
    shutil.copy(CASES / gate["cell"] / f"{case}.sites.csv", path)
    with pytest.raises(DefectError, match=garbled(gate["cell"], case, path, gate["rc_view"])):
        defects(RcView(gate["rc_view"]), path)
    assert list(files(tmp_path)) == [path.name]


@pytest.mark.parametrize("case", ["missing", *GARBLED, "stale"])
def test_clock_gate_dictionary_without_good_sites_writes_nothing(gate, case, tmp_path, monkeypatch):
    tree = tmp_path / "tree"
    shutil.copytree(gate["root"], tree)
    sites, rc = sites_path(gate["cell"]), rc_view_path(gate["cell"])
    if case == "missing":
        (tree / sites).unlink()
        reason = f"sites file not found: {re.escape(str(sites))}$"
    else:
        shutil.copy(CASES / gate["cell"] / f"{case}.sites.csv", tree / sites)
        reason = garbled(gate["cell"], case, sites, rc)
    before = files(tree)
    monkeypatch.chdir(tree)

    done = CliRunner().invoke(main, ["dictionary", "--workers", "1", "--out", "dictionary", gate["cell"]])
    assert done.exit_code != 0
    assert isinstance(done.exception, SystemExit), f"unhandled {done.exception!r}"
    assert re.search(f"^Error: DefectError: {reason}", done.output, re.MULTILINE), done.output
    assert not (tree / "dictionary").exists()
    assert files(tree) == before
