import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nodeshift import sequences as patterns
from nodeshift.bench import MODEL_LIBRARY
from nodeshift.cells import load_cell
from nodeshift.defects import RcView
from nodeshift.dictionary import CURRENT_FACTOR
from nodeshift.extract import extract_cell, net_name

PROJECT = Path(__file__).parents[1]
COMMITTED = PROJECT / "dictionary" / "tt_025C_1v80"
VDD = 1.8


@pytest.fixture(scope="module")
def view(tmp_path_factory) -> RcView:
    found = extract_cell("dlxtp_1", out_dir=tmp_path_factory.mktemp("extract"))
    return RcView(found["rc_view"])


@pytest.fixture(scope="module")
def latch() -> dict:
    return json.loads((COMMITTED / "dlxtp_1.json").read_text())


def entry(content: dict, name: str) -> dict:
    return next(row for row in content["rows"] if row["defect"] == name)


# HAND CALCULATIONS

def path_resistance(view: RcView, first: str, second: str) -> float:
    """Resistance between two nodes of one net through the RC view's resistors, by nodal analysis."""
    edges = [(a, b, float(view.lines[index].split()[3])) for index, a, b in view.resistors.values()
             if net_name(a) == net_name(first)]
    nodes = sorted({node for a, b, _ in edges for node in (a, b)})
    number = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        for x, y in ((a, b), (b, a)):
            matrix[number[x], number[x]] += 1 / ohms
            matrix[number[x], number[y]] -= 1 / ohms
    # one amp in at the first node and out at the grounded second
    keep = [k for k in range(len(nodes)) if k != number[second]]
    current = np.zeros(len(keep))
    current[keep.index(number[first])] = 1.0
    volts = np.linalg.solve(matrix[np.ix_(keep, keep)], current)
    return float(volts[keep.index(number[first])])


def lone_device_current(line: str) -> float:
    """Drain current (A) of one pfet of the RC view alone, gate and drain at ground, source and body at VDD."""
    words = line.split()
    deck = "\n".join([
        "* lone pfet of the Q driver", f'.lib "{os.path.expandvars(MODEL_LIBRARY)}" tt', ".temp 25",
        f"X1 d g s b {' '.join(words[5:])}", f"Vs s 0 {VDD}", f"Vb b 0 {VDD}", "Vg g 0 0", "Vd d 0 0",
        ".control", "op", "print i(vd)", ".endc", ".end"])
    done = subprocess.run(["ngspice", "-b", "/dev/stdin"], input=deck, capture_output=True, text=True, timeout=120)
    found = re.search(r"i\(vd\)\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    return abs(float(found.group(1)))


def test_bridge_of_a_driven_high_output_to_ground_draws_vdd_over_its_path(view, latch):
    # B_Q__VGND joins Q to ground. Wherever the defect-free Q is high, the output pfet stays on and
    # feeds the bridge through the wiring of Q, VPWR and VGND.
    bridge = entry(latch, "B_Q__VGND")
    drivers = [line for line in view.lines if line.startswith("X") and "pfet" in line
               and any(net_name(word) == "Q" for word in line.split()[1:4:2])]
    assert len(drivers) == 1
    words = drivers[0].split()
    drain = words[1] if net_name(words[1]) == "Q" else words[3]
    supply = words[3] if drain == words[1] else words[1]
    wiring = (path_resistance(view, drain, bridge["nodes"][0]) + path_resistance(view, supply, "VPWR")
              + path_resistance(view, bridge["nodes"][1], "VGND") + bridge["ohms"])
    saturated = lone_device_current(drivers[0])
    expected = VDD / (VDD / saturated + wiring)

    high = [k for k, level in enumerate(latch["rows"][0]["levels"]["Q"]) if level == "1"]
    assert high
    drawn = np.median([bridge["iddq"][k] for k in high])
    assert drawn == pytest.approx(expected, rel=0.10)


def test_detecting_set_of_an_output_bridge_to_ground_is_q_stuck_at_0(latch):
    cell = load_cell("dlxtp_1", PROJECT / "cells")
    by_logic = [sequence.name for sequence in patterns.full_set(cell)
                if any(values["Q"] == 1 for values in patterns.outputs(cell, sequence))]
    assert entry(latch, "B_Q__VGND")["detecting"] == by_logic


# SECOND SIMULATION

STORAGE = ("a_560_47", "a_713_21")  # the latch node of dlxtp_1 and its inverse, which drives Q's inverter


def operating_point_iddq(view: RcView, inputs: dict[str, int], stored: int, gmin: float) -> float:
    """Supply current (A) of the defect-free RC view in a DC operating point, the stored value forced
    by a nodeset on every fragment of the latch node and its inverse."""
    nodesets = [f"v(x1.{node})={VDD * level}" for net, level in zip(STORAGE, (stored, 1 - stored))
                for node in sorted(view.nodes) if net_name(node) == net]
    assert len(nodesets) > 2
    deck = "\n".join([
        "* dlxtp_1 static state", f'.lib "{os.path.expandvars(MODEL_LIBRARY)}" tt', ".temp 25",
        f".option klu gmin={gmin:g} abstol={gmin:g}", view.with_defect(None, "cell"),
        f"Vvpwr vpwr 0 {VDD}", f"Vvpb vpb 0 {VDD}", "Vvgnd vgnd 0 0", "Vvnb vnb 0 0",
        *[f"V{pin} {pin} 0 {VDD * level}" for pin, level in inputs.items()],
        "X1 " + " ".join(port.lower() for port in view.ports) + " cell", " ".join([".nodeset", *nodesets]),
        ".control", "op", "print " + " ".join(f"i(v{source})" for source in ["vpwr", "vpb", *inputs]), ".endc", ".end"])
    done = subprocess.run(["ngspice", "-b", "/dev/stdin"], input=deck, capture_output=True, text=True, timeout=120)
    currents = {}
    for source in ["vpwr", "vpb", *inputs]:
        found = re.search(rf"i\(v{source}\)\s*=\s*([-+0-9.eE]+)", done.stdout)
        assert found, done.stdout[-2000:] + done.stderr[-2000:]
        currents[source] = -float(found.group(1))
    return currents["vpwr"] + currents["vpb"] + sum(currents[pin] for pin, level in inputs.items() if level)


def test_worst_state_iddq_against_an_operating_point(view, latch):
    # The worst static state of the transient, simulated again as a DC operating point. At ngspice's
    # default gmin this state read 22.0 pA against the cell's 6.9 pA, far outside 2%.
    assert latch["simulator"]["gmin"] == 1e-15 and latch["simulator"]["abstol"] == 1e-15
    free = latch["defect_free"]
    worst = max(range(len(free["iddq"])), key=lambda index: free["iddq"][index])
    strobe = latch["strobes"][worst]
    sequence = latch["sequences"][strobe["sequence"]]
    position = sum(1 for other in latch["strobes"][:worst] if other["sequence"] == strobe["sequence"])
    steps = [step for step in sequence["steps"] if step["strobe"]]
    inputs = {pin.lower(): level for pin, level in steps[position]["values"].items()}
    stored = sequence["expected"][position]["Q"]
    assert free["iddq"][worst] == latch["thresholds"]["worst_iddq"]
    assert operating_point_iddq(view, inputs, stored, 1e-15) == pytest.approx(free["iddq"][worst], rel=0.02, abs=0)


# DESIGN REVIEW R5

def test_gate_net_opens_that_voltage_misses_stand_undetected(view, latch):
    # Every open whose floating fragment reaches only gates, that no sequence detects by voltage from
    # either start value, and that draws under the current threshold from one start value at least
    worst = latch["thresholds"]["worst_iddq"]
    sites: dict[str, list[dict]] = {}
    for row in latch["rows"][1:]:
        fragment = set(row["fragment"])
        if row["kind"] == "open" and fragment & view.gates and not fragment & (view.driving | view.bodies):
            sites.setdefault(row["site"], []).append(row)
    missed = {site: rows for site, rows in sites.items()
              if not any(row["detecting"] for row in rows)
              and any(max(row["iddq"]) <= CURRENT_FACTOR * worst for row in rows)}
    assert missed, "no gate-net open of dlxtp_1 that voltage misses"
    for site, rows in missed.items():
        assert all(row["verdict"] == "undetected" for row in rows), site
