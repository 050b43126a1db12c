import json
from pathlib import Path

import pytest

from nodeshift import constraints as rules
from nodeshift.cells import load_cell, side_states
from nodeshift.constraint_tables import ConstraintTables, constraint_sides
from nodeshift.context import CellContext
from nodeshift.defects import RcView, defects
from nodeshift.delays import DelayTables
from nodeshift.extract import extract_cell
from nodeshift.kit import read_kit
from nodeshift.ngspice import Service

PROJECT = Path(__file__).parents[1]
COMMITTED = PROJECT / "dictionary" / "tt_025C_1v80"
CORNER = "tt_025C_1v80"
# The second simulation runs the Liberty flow's own decks, with their default gmin and abstol, so a
# shift is expected within 3 ps or 10% of the dictionary's, far tighter than a factor of 2
ABSOLUTE = 3.0  # ps
SHARE = 0.10
# Working bridges whose rise and fall shifts differ by far more than the tolerance in every pair
# compared, so that a swapped edge shows, with the setup compared on the data edge of the larger shift.
# No working dlclkp_1 bridge both separates its CLK to GCLK edges and shifts both setups by over 60 ps,
# so each clock-gate rule has a bridge of its own.
CASES = {
    "dlxtp_1": {"cell": "dlxtp_1", "defect": "B_D__VPB", "delays": ("GATE", "D"), "output": "Q", "pin": "D",
                "setup": "setup_falling", "edges": ("fall",)},
    "sdfxtp_1": {"cell": "sdfxtp_1", "defect": "B_CLK__a_193_47", "delays": ("CLK",), "output": "Q", "pin": "D",
                 "setup": "setup_rising", "edges": ("fall",)},
    "dlclkp_1 enabling": {"cell": "dlclkp_1", "defect": "B_a_193_47__a_642_307", "delays": ("CLK",),
                          "output": "GCLK", "pin": "GATE", "setup": "setup_rising", "edges": ("rise",)},
    "dlclkp_1 disabling": {"cell": "dlclkp_1", "defect": "B_VPWR__a_381_369", "delays": (), "output": "GCLK",
                           "pin": "GATE", "setup": "setup_rising", "edges": ("fall",)},
}
# The shift deck holds GATE high while CLK falls, so the GCLK fall is compared in that state
STATES = {"dlclkp_1": {"GATE": 1, "IQ": 1}}


def pick_state(cell, arc, edge: str) -> dict:
    states = side_states(cell, arc, edge)
    wanted = STATES.get(cell.short_name)
    return next(state for state in states if state == wanted) if wanted else states[0]


def disabling(cell, edge: str) -> bool:
    return cell.storage["group"] == "clock_gate" and edge == "fall"


def close(found: float, stored: float) -> bool:
    return abs(found - stored) <= max(ABSOLUTE, SHARE * abs(stored))


def row(content: dict, name: str) -> dict:
    return next(entry for entry in content["rows"] if entry["defect"] == name)


@pytest.fixture(scope="module", params=sorted(CASES))
def case(request, tmp_path_factory):
    """Liberty decks of one cell on its RC view, defect-free and with the bridge, at the reference point."""
    chosen = CASES[request.param]
    name = chosen["cell"]
    content = json.loads((COMMITTED / f"{name}.json").read_text())
    root = tmp_path_factory.mktemp(f"shift_figures_{name}")
    cell = load_cell(name, PROJECT / "cells")
    found = extract_cell(name, out_dir=root / "extract")
    view = RcView(found["rc_view"])
    bridge = next(defect for defect in defects(view, found["sites"]) if defect.name == chosen["defect"])
    kit = read_kit(CORNER, [cell.name])
    service = Service(root / "build", workers=2)
    decks = content["shift_run"]["decks"]
    contexts = {}
    for label, defect in (("free", None), ("bridge", bridge)):
        netlist = root / f"{label}.spice"
        netlist.write_text(view.with_defect(defect, cell.name) + "\n")
        context = CellContext(cell, kit, netlist, service, log=lambda *args: None)
        # the dictionary times its shifts at the reference load, not at the constraints' least load
        context.constraint_load = lambda: decks["load_pf"]
        contexts[label] = context
    yield {**chosen, "cell": cell, "content": content, "contexts": contexts, "decks": decks}
    service.close()


def test_chosen_bridge_separates_its_edges(case):
    shifts = row(case["content"], case["defect"])["shifts"]
    assert all(record["kind"] == "value" for record in shifts.values())
    pairs = [(f"{pin}_{case['output']}_rise", f"{pin}_{case['output']}_fall") for pin in case["delays"]]
    pairs.append((f"{case['pin']}_setup_rise", f"{case['pin']}_setup_fall"))
    for first, second in pairs:
        larger = max(abs(shifts[first]["ps"]), abs(shifts[second]["ps"]))
        assert abs(shifts[first]["ps"] - shifts[second]["ps"]) > 2 * max(ABSOLUTE, SHARE * larger)
    # a factor of 2 shows on each setup that is compared
    for edge in case["edges"]:
        assert abs(shifts[f"{case['pin']}_setup_{edge}"]["ps"]) > 2 * ABSOLUTE / SHARE


def test_delay_shift_against_the_liberty_delay_deck(case):
    cell, decks = case["cell"], case["decks"]
    stored = row(case["content"], case["defect"])["shifts"]
    for related in case["delays"]:
        arc = next(arc for arc in cell.delays if arc.related_pin == related)
        states = {edge: pick_state(cell, arc, edge) for edge in ("rise", "fall")}
        delays = {}
        for label, context in case["contexts"].items():
            job = DelayTables(context).delay_job(arc, decks["slew_ns"], decks["load_pf"], states["rise"],
                                                 states["fall"])
            delays[label] = context.run_one(job)
        for edge in ("rise", "fall"):
            found = (delays["bridge"][edge]["delay"] - delays["free"][edge]["delay"]) * 1e12
            assert close(found, stored[f"{related}_{case['output']}_{edge}"]["ps"]), (related, edge, found, stored)


def test_setup_shift_against_the_liberty_constraint_deck(case):
    for edge in case["edges"]:
        setup_shift(case, edge)


def setup_shift(case, edge):
    cell, decks = case["cell"], case["decks"]
    arc = next(arc for arc in cell.constraints if arc.pin == case["pin"])
    side = constraint_sides(cell, arc)[0]
    slew = decks["slew_ns"]
    name = f"{case['pin']}_setup_{edge}"
    stored = row(case["content"], case["defect"])["shifts"][name]
    # each bracket is seeded at the dictionary's own figure, which the bisection must still confirm
    predicted = {"free": case["content"]["shift_run"]["reference_ps"][name] * 1e-12,
                 "bridge": stored["defect_ps"] * 1e-12}
    setups = {}
    for label, context in case["contexts"].items():
        tables = ConstraintTables(context)

        def delay(offset):
            job = tables.constraint_job(arc, case["setup"], edge, side, slew, slew, offset, None, measure="delay")
            return context.run_one(job)["delay"]

        # a disabling clock-gate trial times no GCLK edge, so it has no relaxed delay
        relaxed = None if disabling(cell, edge) else rules.confirm_relaxed(delay, rules.RELAXED_MINIMUM)

        def trial(offset):
            job = tables.constraint_job(arc, case["setup"], edge, side, slew, slew, offset, relaxed)
            outcome = context.run_one(job)
            return rules.Trial(outcome["passed"], outcome["figures"], outcome["reason"] or "")

        setups[label] = rules.bisect_from_prediction(trial, predicted[label]).value
    found = (setups["bridge"] - setups["free"]) * 1e12
    assert close(found, stored["ps"]), (found, stored)
