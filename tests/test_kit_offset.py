import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "kit_offset"
CELL = "sky130_fd_sc_hd__nokit_1"

spec = importlib.util.spec_from_file_location("kit_offset", ROOT / "benchmarks" / "kit_offset.py")
kit_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_offset)
OffsetError = kit_offset.OffsetError


def liberty() -> str:
    return (CASES / "nokit.lib").read_text()


# KIT VALUES

def test_value_at_the_grid_point():
    found = kit_offset.kit_values(liberty(), CELL, "Y", "A", (1, 2))
    assert (found["slew"], found["load"]) == (0.5, 0.05)
    assert found["values"] == {"cell_rise": 0.47, "cell_fall": 0.39, "rise_transition": 0.55,
                               "fall_transition": 0.38}


def test_value_at_the_first_corner():
    found = kit_offset.kit_values(liberty(), CELL, "Y", "A", (0, 0))
    assert (found["slew"], found["load"]) == (0.01, 0.001)
    assert found["values"]["cell_rise"] == 0.1


def test_point_past_the_table_fails():
    with pytest.raises(OffsetError, match=r"cell_rise is garbled at \(2, 0\)"):
        kit_offset.kit_values(liberty(), CELL, "Y", "A", (2, 0))


def test_missing_cell_fails():
    with pytest.raises(OffsetError, match="sky130_fd_sc_hd__nokit_2 appears 0 times"):
        kit_offset.kit_values(liberty(), "sky130_fd_sc_hd__nokit_2", "Y", "A", (0, 0))


def test_missing_arc_fails():
    with pytest.raises(OffsetError, match="0 timing groups from B"):
        kit_offset.kit_values(liberty(), CELL, "Y", "B", (0, 0))


def test_short_values_row_fails():
    garbled = liberty().replace('"0.15, 0.26, 0.47"', '"0.15, 0.26"')
    with pytest.raises(OffsetError, match="cell_rise"):
        kit_offset.kit_values(garbled, CELL, "Y", "A", (0, 0))


def test_unclosed_cell_fails():
    garbled = liberty().rstrip().rstrip("}").rstrip().rstrip("}")
    with pytest.raises(OffsetError, match="never closed|can.t be parsed"):
        kit_offset.kit_values(garbled, CELL, "Y", "A", (0, 0))


def test_missing_subckt_fails():
    with pytest.raises(OffsetError, match="no .subckt sky130_fd_sc_hd__nokit_1"):
        kit_offset.subckt(".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n", CELL)


# OFFSETS

@pytest.mark.parametrize("simulated, kit, expected", [(0.11, 0.10, 10.0), (0.10, 0.11, -100 / 11)])
def test_offset_sign_in_both_orders(simulated, kit, expected):
    values = dict.fromkeys(kit_offset.TABLES, 0.1)
    found = kit_offset.offsets({**values, "cell_rise": simulated}, {**values, "cell_rise": kit})
    assert found["cell_rise"] == pytest.approx(expected)
    assert found["cell_fall"] == 0.0


# SIMULATION

# An ideal inverter behind a resistor: the output follows VDD minus the input ramp through R and the
# load, so its crossings have a closed form.
RC_INVERTER = f""".subckt {CELL} A VGND VNB VPB VPWR Y
B1 n VGND V=V(VPWR)-V(A)
R1 n Y 1k
.ends"""


def ramp_response(fraction: float, ramp: float, tau: float) -> float:
    """Time after the ramp starts at which a ramp of length ramp through RC tau reaches fraction of the swing."""

    def level(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)

    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < fraction else (low, middle)
    return low


def test_measurements_against_the_rc_closed_form(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    slew, load, vdd = 0.3, 0.05, 1.8  # ns, pF, V
    ramp, tau = slew / 0.6, 1e3 * load * 1e-12 * 1e9  # ns
    deck = kit_offset.deck(RC_INVERTER, CELL, "tt", 25.0, vdd, slew, load)
    found = kit_offset.simulate(deck, tmp_path)
    delay = ramp_response(0.5, ramp, tau) - ramp / 2
    transition = ramp_response(0.8, ramp, tau) - ramp_response(0.2, ramp, tau)
    for name, expected in (("cell_rise", delay), ("cell_fall", delay), ("rise_transition", transition),
                           ("fall_transition", transition)):
        assert found[name] == pytest.approx(expected, rel=2e-3), name


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    deck = kit_offset.deck(RC_INVERTER, CELL, "nokit", 25.0, 1.8, 0.3, 0.05)
    with pytest.raises(OffsetError, match="ngspice exit|missing"):
        kit_offset.simulate(deck, tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(OffsetError, match="unknown corner nokit"):
        kit_offset.measure("sky130_fd_sc_hd__inv_1", ["nokit"], Path("/opt/pdk"))
