import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nodeshift.cells import load_cell
from nodeshift.holdout import pending_key
from nodeshift.liberty import read_written, write_liberty_file
from nodeshift.pending import load_pending

PROJECT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
SCRIPT = PROJECT / "sta" / "clock_gating.tcl"
COMMITTED = PROJECT / "lib" / "tt_025C_1v80"
RUNS = {"liberty": {"command": "nodeshift liberty --corner tt_025C_1v80", "commit": "0123abc", "clean": True},
        "fits": {"command": "nodeshift run --regrid", "commit": "4567def", "clean": True},
        "holdout": {"command": "nodeshift run --regrid", "commit": "4567def", "clean": True}}

# Top module of designs/clock_gate.v and the gating pins of its one clock gate
GATES = {"dlclkp_1": ("clock_gate_plain", ["GATE"]), "sdlclkp_2": ("clock_gate_scan", ["GATE", "SCE"])}


def sta_script(directory: Path, settings: dict[str, str]) -> subprocess.CompletedProcess:
    sta = shutil.which("sta")
    assert sta is not None, "sta is not on PATH"
    lines = [f"set {name} {value}" for name, value in settings.items()]
    lines.append(f"source {{{SCRIPT}}}")
    (directory / "wrapper.tcl").write_text("\n".join(lines) + "\n")
    return subprocess.run([sta, "-no_splash", "-exit", "wrapper.tcl"], cwd=directory, capture_output=True,
                          text=True, timeout=120)


def run_clean(directory: Path, settings: dict[str, str]) -> str:
    done = sta_script(directory, settings)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def gating_checks(output: str) -> set[tuple[str, str]]:
    """(pin, check) for every path that OpenSTA ends at the clock gate as a clock gating check."""
    found = set()
    for path in output.split("Startpoint:")[1:]:
        if "Endpoint: icg (rising clock gating-check end-point clocked by clk)" not in path:
            continue
        pins = re.findall(r"\s(?:\^|v) icg/(\w+) \(sky130_fd_sc_hd__\w+\)", path)
        data_pins = [pin for pin in pins if pin != "CLK"]
        for check in ("setup", "hold"):
            if f"library {check} time" in path and len(data_pins) == 1:
                found.add((data_pins[0], check))
    return found


def expected_checks(short: str) -> set[tuple[str, str]]:
    return {(pin, check) for pin in GATES[short][1] for check in ("setup", "hold")}


def library_list(paths: list[Path]) -> str:
    return "[list " + " ".join(f"{{{path}}}" for path in paths) + "]"


@pytest.fixture
def written_gates(tmp_path) -> dict[str, Path]:
    kit = json.loads((CASES / "kit_tt_025C_1v80_read.json").read_text())
    paths = {}
    for short in GATES:
        cell = load_cell(short, PROJECT / "cells")
        result = json.loads((CASES / f"{short}_result.json").read_text())
        paths[short] = write_liberty_file(tmp_path / f"{cell.name}.lib", kit, cell, result, RUNS)
    return paths


@pytest.mark.parametrize("short", list(GATES))
def test_clock_gating_checks_on_written_gates(short, written_gates, tmp_path):
    output = run_clean(tmp_path, {"liberty_files": library_list(list(written_gates.values())),
                                  "top": GATES[short][0]})
    assert gating_checks(output) == expected_checks(short)


def written_checks(path: Path) -> set[tuple[str, str]]:
    """(pin, check) for every setup_rising and hold_rising that a Liberty file carries."""
    return {(entry["pin"], entry["timing_type"].split("_")[0]) for entry in read_written(path)["timing"]
            if entry["timing_type"] in ("setup_rising", "hold_rising")}


def unlisted_checks(short: str) -> set[tuple[str, str]]:
    """The gate's setup and hold checks but those whose arc stands on signoff/pending."""
    pending = load_pending(PROJECT / "signoff" / "pending")
    return {(pin, check) for pin, check in expected_checks(short)
            if pending_key(short, COMMITTED.name, f"{pin}<-CLK:{check}_rising") not in pending}


@pytest.mark.parametrize("short", list(GATES))
def test_clock_gating_checks_on_committed_gates(short, tmp_path):
    # An arc that missed its holdout bound is left out of the file and stands on signoff/pending
    paths = [COMMITTED / f"sky130_fd_sc_hd__{name}.lib" for name in GATES]
    missing = [path.name for path in paths if not path.is_file()]
    assert not missing, f"committed Liberty missing: {', '.join(missing)}"
    expected = unlisted_checks(short)
    assert written_checks(COMMITTED / f"sky130_fd_sc_hd__{short}.lib") == expected
    output = run_clean(tmp_path, {"liberty_files": library_list(paths), "top": GATES[short][0]})
    assert gating_checks(output) == expected


def test_a_gate_without_its_style_is_no_clock_gate(written_gates, tmp_path):
    path = written_gates["dlclkp_1"]
    path.write_text(path.read_text().replace('clock_gating_integrated_cell : "latch_posedge";', ""))
    output = run_clean(tmp_path, {"liberty_files": library_list([path]), "top": "clock_gate_plain"})
    assert gating_checks(output) == set()
    assert "rising edge-triggered flip-flop clocked by clk" in output


def test_gating_checks_parsed_from_a_report():
    path = (
        "Startpoint: enable (input port clocked by clk)\n"
        "Endpoint: icg (rising clock gating-check end-point clocked by clk)\n"
        "   0.00    2.00 v icg/GATE (sky130_fd_sc_hd__dlclkp_1)\n"
        "          10.00 ^ icg/CLK (sky130_fd_sc_hd__dlclkp_1)\n"
        "  -0.19    9.81   library setup time\n"
    )
    assert gating_checks(path) == {("GATE", "setup")}
    assert gating_checks(path.replace("setup", "hold")) == {("GATE", "hold")}
    assert gating_checks(path.replace("clock gating-check end-point", "edge-triggered flip-flop")) == set()
    assert gating_checks(path.replace("icg/GATE", "icg/CLK")) == set()
    assert gating_checks(path.replace("Startpoint:", "Begin:")) == set()


@pytest.mark.parametrize("settings, message", [
    ({"top": "clock_gate_plain"}, "liberty_files is not set"),
    ({"liberty_files": "[list]"}, "top is not set"),
    ({"liberty_files": "[list missing.lib]", "top": "clock_gate_plain"}, "cannot read file missing.lib"),
])
def test_script_refuses_missing_settings(settings, message, tmp_path):
    done = sta_script(tmp_path, settings)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_script_refuses_a_design_without_the_gate(written_gates, tmp_path):
    (tmp_path / "empty.v").write_text("module empty (clk, enable);\n  input clk;\n  input enable;\nendmodule\n")
    done = sta_script(tmp_path, {"liberty_files": library_list(list(written_gates.values())), "top": "empty",
                                 "netlist": "empty.v"})
    assert done.returncode == 1
    assert "empty has no icg/GATE" in done.stdout + done.stderr


def test_script_refuses_an_unknown_top(written_gates, tmp_path):
    done = sta_script(tmp_path, {"liberty_files": library_list(list(written_gates.values())),
                                 "top": "clock_gate_none"})
    assert done.returncode != 0
    assert "clock_gate_none" in done.stdout + done.stderr
