from pathlib import Path

import pytest

from nodeshift import tables
from nodeshift.cells import load_cell
from nodeshift.context import CellContext
from nodeshift.delays import DelayTables
from nodeshift.extract import extract_cell
from nodeshift.holdout import delay_bound
from nodeshift.kit import read_kit
from nodeshift.liberty import read_written
from nodeshift.ngspice import Service

PROJECT = Path(__file__).parents[1]
CORNER = "tt_025C_1v80"

# Written values against direct runs on the C view, each in a side state that STA applies the table in.
# dfrtp_4 has no when on its clear arc, so STA applies it with CLK low too. There the slave latch holds Q
# until RESET_B is near 0.3 V, so Q falls on the tail of the ramp and its slew is 60% above CLK high's.
ROWS = {
    "dfrtp_4 clear with CLK low": {
        "cell": "dfrtp_4", "pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "edge": "fall",
        "state": {"CLK": 0, "D": 1, "IQ": 1}, "slew": 1.5, "load": 0.034978,
        "tables": {"cell_fall": "delay", "fall_transition": "transition"}},
}

# Rows that the committed files still miss, run and reported, which fail CI once they pass
MISSES: dict[str, str] = {}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("written_rows")
    views = {name: extract_cell(name, out_dir=root / "extract")["c_view"]
             for name in sorted({row["cell"] for row in ROWS.values()})}
    with Service(root / "build", workers=2) as service:
        yield views, service


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in sorted(ROWS)])
def test_written_value_against_a_direct_run(extracted, name):
    row = ROWS[name]
    views, service = extracted
    cell = load_cell(row["cell"], PROJECT / "cells")
    kit = read_kit(CORNER, [cell.name])
    written = read_written(PROJECT / "lib" / CORNER / f"{cell.name}.lib")
    entry = next(entry for entry in written["timing"] if entry["pin"] == row["pin"]
                 and entry["related_pin"] == row["related_pin"] and entry["timing_type"] == row["timing_type"])
    arc = next(arc for arc in cell.delays if arc.pin == row["pin"] and arc.related_pin == row["related_pin"]
               and arc.timing_type == row["timing_type"])

    context = CellContext(cell, kit, views[row["cell"]], service, log=lambda *args: None)
    states = {"rise": None, "fall": None, row["edge"]: row["state"]}
    job = DelayTables(context).delay_job(arc, row["slew"], row["load"], states["rise"], states["fall"])
    result = context.run_one(job)[row["edge"]]

    misses = []
    for table, figure in row["tables"].items():
        found = entry["tables"][table]
        value = float(tables.bilinear(found["index_1"], found["index_2"], found["values"], row["slew"], row["load"]))
        simulated = result[figure] * 1e9
        if abs(value - simulated) > delay_bound(simulated):
            misses.append(f"{table}: written {value * 1e3:.1f} ps, simulated {simulated * 1e3:.1f} ps, "
                          f"bound {delay_bound(simulated) * 1e3:.1f} ps")
    assert not misses, "; ".join(misses)
