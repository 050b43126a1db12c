from pathlib import Path

import pytest

from nodeshift import constraints as rules
from nodeshift import tables
from nodeshift.bench import GAP, START, Drive
from nodeshift.cells import load_cell
from nodeshift.constraint_tables import ConstraintTables, constraint_sides
from nodeshift.context import TAIL, CellContext, delay_tables, kit_tables
from nodeshift.delays import DelayTables
from nodeshift.extract import extract_cell
from nodeshift.holdout import constraint_bound, delay_bound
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

# Clock-gate constraints bisected on a deck of the test's own, in the cycle that STA checks: the enables
# stand at their levels through an earlier CLK pulse, which leaves the gate's internal nodes as a
# running clock does, and then the constrained pin moves against the timed CLK rise.
CONSTRAINTS = {
    "sdlclkp_2 GATE disabling setup after a CLK pulse": {
        "cell": "sdlclkp_2", "pin": "GATE", "related_pin": "CLK", "timing_type": "setup_rising",
        "table": "fall_constraint", "levels": {"GATE": 1, "SCE": 0}, "after": 0, "rule": "gate_disabling",
        "point": (0.01, 1.5)},
}

# Flip-flop constraints bisected with the characteriser's own trial in every side state, the worst of
# which is the written value, at written points of the table that the fit never saw
FLOP_CONSTRAINTS = {
    "sedfxtp_1 DE hold fall between the refined lines": {
        "cell": "sedfxtp_1", "pin": "DE", "related_pin": "CLK", "timing_type": "hold_rising",
        "table": "fall_constraint", "point": (0.178033, 0.2853553)},
}

# Rows that the committed files still miss, run and reported, which fail CI once they pass
MISSES: dict[str, str] = {}


def listed(names):
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES
            else name for name in sorted(names)]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("written_rows")
    names = {row["cell"] for rows in (ROWS, CONSTRAINTS, FLOP_CONSTRAINTS) for row in rows.values()}
    views = {name: extract_cell(name, out_dir=root / "extract")["c_view"] for name in sorted(names)}
    with Service(root / "build", workers=2) as service:
        yield views, service


def written_entry(row):
    """The row's cell, its kit at CORNER, the committed file's timing groups and that of the row's arc."""
    cell = load_cell(row["cell"], PROJECT / "cells")
    kit = read_kit(CORNER, [cell.name])
    timing = read_written(PROJECT / "lib" / CORNER / f"{cell.name}.lib")["timing"]
    entry = next(entry for entry in timing if entry["pin"] == row["pin"]
                 and entry["related_pin"] == row["related_pin"] and entry["timing_type"] == row["timing_type"])
    return cell, kit, timing, entry


def written_constraint(row):
    """written_entry() with the row's table interpolated at its point (ns)."""
    cell, kit, timing, entry = written_entry(row)
    found = entry["tables"][row["table"]]
    return cell, kit, timing, float(tables.bilinear(found["index_1"], found["index_2"], found["values"],
                                                    *row["point"]))


def row_context(extracted, row, cell, kit):
    """A characterising context of the row's cell on its extracted C view."""
    views, service = extracted
    return CellContext(cell, kit, views[row["cell"]], service, log=lambda *args: None)


def check_constraint(value, simulated, detail=""):
    bound = constraint_bound(simulated)
    assert abs(value - simulated) <= bound, \
        f"written {value * 1e3:.1f} ps, simulated {simulated * 1e3:.1f} ps{detail}, bound {bound * 1e3:.1f} ps"


@pytest.mark.parametrize("name", listed(ROWS))
def test_written_value_against_a_direct_run(extracted, name):
    row = ROWS[name]
    cell, kit, _, entry = written_entry(row)
    arc = next(arc for arc in cell.delays if arc.pin == row["pin"] and arc.related_pin == row["related_pin"]
               and arc.timing_type == row["timing_type"])

    context = row_context(extracted, row, cell, kit)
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


def gate_trial_job(context, row, offset):
    """A setup trial of a clock gate: a CLK pulse with the pins at row["levels"], then the constrained pin
    moves to row["after"] offset (s) ahead of the timed CLK rise, which stays high until GCLK has settled."""
    bench, cell = context.bench, context.cell
    related, constrained = row["point"]
    r_clock, r_data = bench.ramp(related), bench.ramp(constrained)
    load = context.constraint_load()
    settle = bench.settle(load) + r_clock
    drives = {pin: Drive(row["levels"].get(pin, 0)) for pin in cell.inputs}
    clock = drives[row["related_pin"]]
    pulse = START + r_clock
    clock.to(pulse, 1, related).to(pulse + settle, 0, related)
    edge_time = pulse + 2 * settle + GAP + r_data + max(offset, 0.0)
    drives[row["pin"]].to(edge_time - offset, row["after"], constrained)
    close = max(edge_time, edge_time - offset) + r_data + settle
    clock.to(edge_time, 1, related).to(close, 0, related)
    end = close + r_clock
    output = context.output()
    settings = {"rule": row["rule"], "reference": row["related_pin"].lower(), "output": output.lower(),
                "threshold": bench.threshold(), "end": end, "after": edge_time - r_clock}
    return bench.job(drives, {output: load}, end + TAIL, "trial", settings, step=context.step, table=row["table"])


@pytest.mark.parametrize("name", listed(CONSTRAINTS))
def test_written_constraint_against_a_direct_run(extracted, name):
    row = CONSTRAINTS[name]
    cell, kit, _, value = written_constraint(row)
    context = row_context(extracted, row, cell, kit)

    def trial(offset):
        result = context.run_one(gate_trial_job(context, row, offset))
        return rules.Trial(result["passed"], result["figures"], result["reason"])

    check_constraint(value, rules.bisect_from_prediction(trial, value * 1e-9).value * 1e9)


@pytest.mark.parametrize("name", listed(FLOP_CONSTRAINTS))
def test_written_flop_constraint_against_direct_runs(extracted, name):
    row = FLOP_CONSTRAINTS[name]
    cell, kit, timing, value = written_constraint(row)

    # The relaxed reference is timed from the committed delay tables, as in the run that wrote them
    context = row_context(extracted, row, cell, kit)
    context.delay_entries = [item for item in timing if delay_tables(item)]
    parts = ConstraintTables(context)
    arc = next(arc for arc in cell.constraints if arc.pin == row["pin"] and arc.related_pin == row["related_pin"])
    kind, edge = row["timing_type"], row["table"].split("_")[0]
    grid = kit_tables(kit, cell, arc.pin, arc.related_pin, kind)[row["table"]]
    span = parts.other_span(kind, grid["index_1"], grid["index_2"])
    values = {}
    for side in constraint_sides(cell, arc):
        bisected = parts.bisect_point(arc, kind, edge, side, *row["point"], span, predicted=value * 1e-9)
        values[str(side)] = bisected["value"] * 1e9

    sides = ", ".join(f"{side}: {figure * 1e3:.1f} ps" for side, figure in values.items())
    check_constraint(value, max(values.values()), f" in the worst side ({sides})")
