import dataclasses
import itertools
from pathlib import Path

import pytest

from nodeshift.cells import (
    CellError,
    ConstraintArc,
    DelayArc,
    WhenError,
    captures_on,
    check_cell,
    check_when,
    clock_of,
    data_pins_without_checks,
    evaluate,
    leakage_when,
    load_cell,
    next_state,
    parse_expression,
    sdf_cond,
    side_states,
    static_states,
    variables,
)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases" / "cells"


@pytest.fixture(scope="module")
def flop():
    return load_cell("sdfxtp_1", CELLS)


@pytest.fixture(scope="module")
def latch():
    return load_cell("dlxtp_1", CELLS)


@pytest.fixture(scope="module")
def reset_flop():
    return load_cell(CASES / "reset_flop.toml")


@pytest.fixture(scope="module")
def sedfxtp_1():
    return load_cell("sedfxtp_1", CELLS)


@pytest.fixture(scope="module")
def dfrtp_4():
    return load_cell("dfrtp_4", CELLS)


@pytest.fixture(scope="module")
def dlclkp_1():
    return load_cell("dlclkp_1", CELLS)


@pytest.fixture(scope="module")
def sdlclkp_2():
    return load_cell("sdlclkp_2", CELLS)


def assignments(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


# EXPRESSIONS

@pytest.mark.parametrize("text, reference", [
    ("A&B", lambda a, b: a & b),
    ("A*B", lambda a, b: a & b),
    ("A B", lambda a, b: a & b),
    ("A|B", lambda a, b: a | b),
    ("A+B", lambda a, b: a | b),
    ("A^B", lambda a, b: a ^ b),
    ("!A", lambda a, b: 1 - a),
    ("A'", lambda a, b: 1 - a),
    ("(A)", lambda a, b: a),
    ("0", lambda a, b: 0),
    ("1", lambda a, b: 1),
    ("A|B&!A", lambda a, b: a | (b & (1 - a))),
    ("A&B^A", lambda a, b: a & (b ^ a)),
    ("!A&B", lambda a, b: (1 - a) & b),
    ("(A|B)'", lambda a, b: 1 - (a | b)),
    ("A' B | A B'", lambda a, b: a ^ b),
    ("!(A&!B)", lambda a, b: 1 - (a & (1 - b))),
])
def test_expression_truth_table(text, reference):
    expr = parse_expression(text)
    for a, b in itertools.product((0, 1), repeat=2):
        assert evaluate(expr, {"A": a, "B": b}) == reference(a, b), (text, a, b)


def test_variables():
    assert variables(parse_expression("(D&!SCE)|(SCD&SCE)")) == {"D", "SCD", "SCE"}
    assert variables(parse_expression("IQ' + 1")) == {"IQ"}
    assert variables(parse_expression("0")) == set()


@pytest.mark.parametrize("text", [
    "", "   ", "(A", "A)", "(A&B))", "A &", "& A", "A | | B", "!", "A'!", "A(B)", "A # B", "2", "()",
])
def test_garbled_expression(text):
    with pytest.raises(CellError):
        parse_expression(text)


def test_expression_not_a_string():
    with pytest.raises(CellError):
        parse_expression(["D"])


def test_evaluate_missing_value():
    with pytest.raises(CellError, match="SCE"):
        evaluate(parse_expression("D&!SCE"), {"D": 1})
    with pytest.raises(CellError, match="logic level"):
        evaluate(parse_expression("D&!SCE"), {"D": 1, "SCE": 2})


@pytest.mark.parametrize("when, cond", [
    ("!SCE", "!SCE"),
    ("SCE", "SCE"),
    ("D&!SCD | !D&SCD", "D&&!SCD || !D&&SCD"),
    ("(D&!SCE)|(SCD&SCE)", "(D&&!SCE) || (SCD&&SCE)"),
    ("!(D&!SCD | !D&SCD)", "!(D&&!SCD || !D&&SCD)"),
    ("D' SCD + D SCD'", "!D&&SCD || D&&!SCD"),
    ("(D+SCD)'*SCE", "!(D || SCD)&&SCE"),
    ("D ^ SCD & SCE", "D^SCD&&SCE"),
    ("D & (SCD ^ SCE)", "D&&(SCD^SCE)"),
])
def test_sdf_cond(when, cond):
    assert sdf_cond(when) == cond


def test_sdf_cond_garbled():
    with pytest.raises(CellError):
        sdf_cond("D&&SCD")


# LOADING

def test_load_flop(flop):
    assert flop.name == "sky130_fd_sc_hd__sdfxtp_1"
    assert flop.short_name == "sdfxtp_1"
    assert flop.kind == "flip-flop"
    assert flop.test_cell is True
    assert flop.inputs == ["CLK", "D", "SCD", "SCE"]
    assert flop.outputs == ["Q"]
    assert flop.pins["SCD"].signal_type == "test_scan_in"
    assert flop.pins["SCE"].role == "control"
    assert flop.pins["Q"].function == "IQ"
    assert flop.power == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert flop.storage["next_state"] == "(D&!SCE)|(SCD&SCE)"
    assert flop.delays == [DelayArc("Q", "CLK", "rising_edge", "non_unate")]
    assert [(arc.pin, arc.when, arc.exclusive) for arc in flop.constraints] == [
        ("D", "!SCE", True), ("SCD", "SCE", True), ("SCE", "D&!SCD | !D&SCD", False),
    ]
    assert [width.pin for width in flop.pulse_widths] == ["CLK"]


def test_load_latch(latch):
    assert latch.kind == "latch"
    assert latch.test_cell is False
    assert latch.inputs == ["D", "GATE"]
    assert latch.delays[0] == DelayArc("Q", "D", "combinational", "positive_unate", "GATE")
    assert latch.constraints == [ConstraintArc("D", "GATE", ["setup_falling", "hold_falling"])]


def test_load_by_each_name(flop, monkeypatch):
    assert load_cell("sky130_fd_sc_hd__sdfxtp_1", CELLS) == flop
    assert load_cell(CELLS / "sdfxtp_1.toml") == flop
    assert load_cell(str(CELLS / "sdfxtp_1.toml")) == flop
    monkeypatch.chdir(ROOT)
    assert load_cell("sdfxtp_1") == flop


def test_missing_cell():
    with pytest.raises(CellError, match="nokit_cell has no description"):
        load_cell("nokit_cell", CELLS)
    with pytest.raises(CellError, match="nokit_cell has no description"):
        load_cell("sky130_fd_sc_hd__nokit_cell", CELLS)
    with pytest.raises(CellError, match="nokit_cell has no description"):
        load_cell(CASES / "nokit_cell.toml")


def test_file_describes_another_cell():
    with pytest.raises(CellError, match="describes sky130_fd_sc_hd__dlxtp_2"):
        load_cell("dlxtp_1", CASES / "misnamed")


@pytest.mark.parametrize("case, message", [
    ("garbled", "not valid TOML"),
    ("unknown_key", "unknown key whn"),
    ("unknown_top_key", "unknown key drive"),
    ("expression_unknown_pin", "names DATA"),
    ("delay_unknown_pin", "no pin DATA"),
    ("constraint_unknown_pin", "no pin SI"),
    ("when_unknown_pin", "names SE"),
    ("garbled_next_state", "unbalanced parenthesis"),
    ("garbled_when", "has no operand"),
    ("bad_kind", "kind 'transparent-latch'"),
    ("bad_group", "group 'latch_posedge'"),
    ("kind_group_mismatch", "does not suit a flip-flop"),
    ("bad_constraint_type", "'hold_fall'"),
    ("delay_missing_sense", "missing key timing_sense"),
    ("wrong_edge", "captures on its falling edge"),
    ("exclusive_without_when", "exclusive needs a when"),
])
def test_bad_description(case, message):
    with pytest.raises(CellError, match=message):
        load_cell(CASES / f"{case}.toml")


# LOGIC MODEL

def test_flop_next_state(flop):
    for values in assignments(["D", "SCD", "SCE", "IQ"]):
        expected = values["SCD"] if values["SCE"] else values["D"]
        assert next_state(flop, values) == expected, values


def test_latch_next_state(latch):
    assert next_state(latch, {"D": 1, "GATE": 1, "IQ": 0}) == 1
    assert next_state(latch, {"D": 0, "GATE": 1, "IQ": 1}) == 0
    assert next_state(latch, {"D": 1, "GATE": 0, "IQ": 0}) == 0
    assert next_state(latch, {"D": 0, "GATE": 0, "IQ": 1}) == 1


def test_clear_wins_over_data(reset_flop):
    assert next_state(reset_flop, {"D": 1, "RESET_B": 0, "IQ": 1}) == 0
    assert next_state(reset_flop, {"D": 1, "RESET_B": 1, "IQ": 0}) == 1


def test_next_state_needs_stored_value(flop, latch):
    with pytest.raises(CellError, match="IQ"):
        next_state(flop, {"D": 1, "SCD": 0, "SCE": 0})
    with pytest.raises(CellError, match="GATE"):
        next_state(latch, {"D": 1, "IQ": 0})


# SENSITISATION RULE

def test_described_cells_pass(flop, latch, reset_flop):
    check_cell(flop)
    check_cell(latch)
    check_cell(reset_flop)


def flop_arc(pin, when=None, exclusive=False):
    return ConstraintArc(pin, "CLK", ["setup_rising", "hold_rising"], when, exclusive)


@pytest.mark.parametrize("pin, when, exclusive", [
    ("D", "!SCE", True),
    ("SCD", "SCE", True),
    ("SCE", "D&!SCD | !D&SCD", False),
    ("SCE", "D^SCD", True),
    ("D", "!SCE & !(SCD&Q)", False),
    ("D", "!SCE&Q | !SCE&!Q", True),
    ("D", None, False),
    ("SCE", None, False),
])
def test_when_accepted(flop, pin, when, exclusive):
    check_when(flop, flop_arc(pin, when, exclusive))


@pytest.mark.parametrize("pin, when, exclusive, message", [
    ("D", "SCE", False, "does not depend on D in 4 of the 4"),
    ("SCE", "D&SCD", False, "does not depend on SCE in 2 of the 2"),
    ("D", "1", True, "does not depend on D in 4 of the 8"),
    ("D", "0", False, "never holds"),
    ("SCD", "!SCE", True, "does not depend on SCD"),
    ("D", "!SCE | SCE&SCD&Q", False, "in 1 of the 5"),
    ("D", "!SCE & !(SCD&Q)", True, "depends on D in 1 of the 5 states where the exclusive"),
    ("D", "!SCE&CLK", False, "names CLK"),
])
def test_when_refused(flop, pin, when, exclusive, message):
    with pytest.raises(WhenError, match=message):
        check_when(flop, flop_arc(pin, when, exclusive))


# Each arc of sdfxtp_1 with its when inverted, as the planted fault writes it, and the inverted
# SCE condition on the data pins.
@pytest.mark.parametrize("pin, when", [
    ("D", "SCE"),
    ("SCD", "!SCE"),
    ("SCE", "!(D&!SCD | !D&SCD)"),
    ("D", "!(D&!SCD | !D&SCD)"),
    ("SCD", "!(D&!SCD | !D&SCD)"),
])
@pytest.mark.parametrize("exclusive", [True, False])
def test_inverted_sce_when_refused(flop, pin, when, exclusive):
    with pytest.raises(WhenError):
        check_when(flop, flop_arc(pin, when, exclusive))


def test_when_on_unknown_pin(flop):
    with pytest.raises(CellError, match="SE") as caught:
        check_when(flop, flop_arc("D", "!SE", True))
    assert not isinstance(caught.value, WhenError)


def test_pin_that_never_reaches_the_state(flop):
    plain = dataclasses.replace(flop, storage={**flop.storage, "next_state": "D"})
    with pytest.raises(WhenError, match="SCD never reaches"):
        check_when(plain, flop_arc("SCD"))
    check_when(plain, flop_arc("D"))


def test_latch_when(latch):
    arc = ConstraintArc("D", "GATE", ["setup_falling", "hold_falling"])
    check_when(latch, arc)
    check_when(latch, dataclasses.replace(arc, when="Q"))
    with pytest.raises(WhenError, match="exclusive"):
        check_when(latch, dataclasses.replace(arc, when="Q", exclusive=True))
    with pytest.raises(CellError, match="falling edge"):
        check_when(latch, dataclasses.replace(arc, types=["setup_rising"]))


def test_check_cell_refuses_a_bad_arc(flop):
    inverted = dataclasses.replace(flop, constraints=[flop_arc("D", "SCE", True)])
    with pytest.raises(WhenError):
        check_cell(inverted)


def test_data_pins_have_setup_and_hold(flop, latch, reset_flop):
    assert data_pins_without_checks(flop) == []
    assert data_pins_without_checks(latch) == []
    assert data_pins_without_checks(reset_flop) == []


def test_data_pins_without_checks_found(flop, latch):
    no_hold = [arc if arc.pin != "D" else dataclasses.replace(arc, types=["setup_rising"]) for arc in flop.constraints]
    assert data_pins_without_checks(dataclasses.replace(flop, constraints=no_hold)) == ["D"]
    no_setup = [arc if arc.pin != "SCD" else dataclasses.replace(arc, types=["hold_rising"]) for arc in flop.constraints]
    assert data_pins_without_checks(dataclasses.replace(flop, constraints=no_setup)) == ["SCD"]
    assert data_pins_without_checks(dataclasses.replace(flop, constraints=[])) == ["D", "SCD", "SCE"]
    assert data_pins_without_checks(dataclasses.replace(latch, constraints=[])) == ["D"]


# SIDE STATES

# States are listed as a binary count over the other inputs in pin order, then IQ, with the first
# name as the most significant bit.
def test_flop_side_states(flop):
    arc = flop.delays[0]
    assert side_states(flop, arc, "rise") == [
        {"D": 0, "SCD": 1, "SCE": 1, "IQ": 0},
        {"D": 1, "SCD": 0, "SCE": 0, "IQ": 0},
        {"D": 1, "SCD": 1, "SCE": 0, "IQ": 0},
        {"D": 1, "SCD": 1, "SCE": 1, "IQ": 0},
    ]
    assert side_states(flop, arc, "fall") == [
        {"D": 0, "SCD": 0, "SCE": 0, "IQ": 1},
        {"D": 0, "SCD": 0, "SCE": 1, "IQ": 1},
        {"D": 0, "SCD": 1, "SCE": 0, "IQ": 1},
        {"D": 1, "SCD": 0, "SCE": 1, "IQ": 1},
    ]


def test_latch_side_states(latch):
    data_arc, gate_arc = latch.delays
    assert side_states(latch, gate_arc, "rise") == [{"D": 1, "IQ": 0}]
    assert side_states(latch, gate_arc, "fall") == [{"D": 0, "IQ": 1}]
    assert side_states(latch, data_arc, "rise") == [{"GATE": 1, "IQ": 0}]
    assert side_states(latch, data_arc, "fall") == [{"GATE": 1, "IQ": 1}]


def test_side_condition_filters(latch):
    data_arc = latch.delays[0]
    with pytest.raises(CellError, match="no state in which Q can rise"):
        side_states(latch, dataclasses.replace(data_arc, side="!GATE"), "rise")
    assert side_states(latch, dataclasses.replace(data_arc, side=None), "rise") == [{"GATE": 1, "IQ": 0}]


def test_clear_side_states(reset_flop):
    clock_arc, clear_arc = reset_flop.delays
    assert side_states(reset_flop, clock_arc, "rise") == [{"D": 1, "RESET_B": 1, "IQ": 0}]
    assert side_states(reset_flop, clear_arc, "fall") == [
        {"CLK": 0, "D": 0, "IQ": 1},
        {"CLK": 0, "D": 1, "IQ": 1},
        {"CLK": 1, "D": 0, "IQ": 1},
        {"CLK": 1, "D": 1, "IQ": 1},
    ]
    with pytest.raises(CellError, match="no state in which Q can rise"):
        side_states(reset_flop, clear_arc, "rise")


def test_side_states_bad_input(flop, latch):
    arc = flop.delays[0]
    with pytest.raises(CellError, match="neither rise nor fall"):
        side_states(flop, arc, "up")
    with pytest.raises(CellError, match="no pin QN"):
        side_states(flop, dataclasses.replace(arc, pin="QN"), "rise")
    with pytest.raises(CellError, match="rising edge"):
        side_states(flop, dataclasses.replace(arc, timing_type="falling_edge"), "rise")
    with pytest.raises(CellError, match="non_unate"):
        side_states(latch, dataclasses.replace(latch.delays[0], timing_sense="non_unate"), "rise")


# STATIC STATES

def test_latch_static_states(latch):
    assert static_states(latch) == [
        ({"D": 0, "GATE": 0, "IQ": 0}, "!D&!GATE&!Q"),
        ({"D": 0, "GATE": 0, "IQ": 1}, "!D&!GATE&Q"),
        ({"D": 0, "GATE": 1, "IQ": 0}, "!D&GATE&!Q"),
        ({"D": 1, "GATE": 0, "IQ": 0}, "D&!GATE&!Q"),
        ({"D": 1, "GATE": 0, "IQ": 1}, "D&!GATE&Q"),
        ({"D": 1, "GATE": 1, "IQ": 1}, "D&GATE&Q"),
    ]


def test_flop_static_states(flop):
    states = static_states(flop)
    assert len(states) == 32
    assert [values for values, _ in states] == list(assignments(["CLK", "D", "SCD", "SCE", "IQ"]))
    assert states[0][1] == "!CLK&!D&!SCD&!SCE&!Q"
    assert states[1][1] == "!CLK&!D&!SCD&!SCE&Q"
    assert states[-1][1] == "CLK&D&SCD&SCE&Q"
    assert len({when for _, when in states}) == 32


def test_reset_flop_static_states(reset_flop):
    states = static_states(reset_flop)
    assert len(states) == 12
    assert all(values["IQ"] == 0 for values, _ in states if values["RESET_B"] == 0)


def test_leakage_when_unequal_levels(flop):
    assert leakage_when(flop, {"CLK": 1, "D": 0, "SCD": 1, "SCE": 0, "IQ": 1}) == "CLK&!D&SCD&!SCE&Q"
    assert leakage_when(flop, {"CLK": 0, "D": 1, "SCD": 0, "SCE": 1, "IQ": 0}) == "!CLK&D&!SCD&SCE&!Q"


# DATA ENABLE FLOP

def test_sedfxtp_1_passes(sedfxtp_1):
    check_cell(sedfxtp_1)
    assert [(arc.pin, arc.exclusive) for arc in sedfxtp_1.constraints] == [
        ("D", True), ("DE", True), ("SCD", True), ("SCE", True),
    ]


@pytest.mark.parametrize("pin, when, exclusive", [
    ("DE", "!SCE&(D&!Q | !D&Q)", True),
    ("DE", "!SCE&D&!Q", False),
    ("DE", "!SCE&!D&Q", False),
    ("SCE", "DE&(D&!SCD | !D&SCD) | !DE&(Q&!SCD | !Q&SCD)", True),
    ("SCE", "DE&(D&!SCD | !D&SCD)", False),
])
def test_data_enable_when_accepted(sedfxtp_1, pin, when, exclusive):
    check_when(sedfxtp_1, flop_arc(pin, when, exclusive))


@pytest.mark.parametrize("pin, when, exclusive, message", [
    ("DE", "!SCE", True, "does not depend on DE in 4 of the 8"),
    ("DE", "!SCE", False, "does not depend on DE in 4 of the 8"),
    ("DE", "!SCE&D", False, "does not depend on DE in 2 of the 4"),
    ("DE", "!SCE&!D", False, "does not depend on DE in 2 of the 4"),
    ("DE", "!SCE&D&!Q", True, "depends on DE in 2 of the 14 states where the exclusive"),
    ("DE", "!SCE&!D&Q", True, "depends on DE in 2 of the 14 states where the exclusive"),
    ("SCE", "DE&(D&!SCD | !D&SCD)", True, "depends on SCE in 4 of the 12 states where the exclusive"),
    ("SCE", "!DE&(Q&!SCD | !Q&SCD)", True, "depends on SCE in 4 of the 12 states where the exclusive"),
])
def test_data_enable_when_refused(sedfxtp_1, pin, when, exclusive, message):
    with pytest.raises(WhenError, match=message):
        check_when(sedfxtp_1, flop_arc(pin, when, exclusive))


# RESET FLOP

def test_dfrtp_4_passes(dfrtp_4):
    check_cell(dfrtp_4)
    assert data_pins_without_checks(dfrtp_4) == []


def test_dfrtp_4_data_when(dfrtp_4):
    check_when(dfrtp_4, flop_arc("D", "RESET_B", True))
    check_when(dfrtp_4, flop_arc("D", "RESET_B", False))
    with pytest.raises(WhenError, match="does not depend on D in 2 of the 2"):
        check_when(dfrtp_4, flop_arc("D", "!RESET_B", False))


def test_dfrtp_4_reset_wins(dfrtp_4):
    for values in assignments(["CLK", "D", "RESET_B", "IQ"]):
        expected = values["D"] if values["RESET_B"] else 0
        assert next_state(dfrtp_4, values) == expected, values


def test_dfrtp_4_data_pin_without_check(dfrtp_4):
    without_data = [arc for arc in dfrtp_4.constraints if arc.pin != "D"]
    assert data_pins_without_checks(dataclasses.replace(dfrtp_4, constraints=without_data)) == ["D"]


def test_dfrtp_4_clear_side_states(dfrtp_4):
    clear_arc = dfrtp_4.delays[1]
    assert clear_arc.related_pin == "RESET_B"
    assert side_states(dfrtp_4, clear_arc, "fall") == [
        {"CLK": 0, "D": 0, "IQ": 1},
        {"CLK": 0, "D": 1, "IQ": 1},
        {"CLK": 1, "D": 0, "IQ": 1},
        {"CLK": 1, "D": 1, "IQ": 1},
    ]
    with pytest.raises(CellError, match="no state in which Q can rise"):
        side_states(dfrtp_4, clear_arc, "rise")


def test_dfrtp_4_static_states(dfrtp_4):
    states = static_states(dfrtp_4)
    assert len(states) == 12
    assert all(values["IQ"] == 0 for values, _ in states if values["RESET_B"] == 0)


# CLOCK GATES

def test_load_clock_gates(dlclkp_1, sdlclkp_2):
    assert dlclkp_1.kind == sdlclkp_2.kind == "clock-gate"
    assert {pin.name: pin.clock_gate for pin in dlclkp_1.pins.values()} == {
        "CLK": "clock", "GATE": "enable", "GCLK": "out",
    }
    assert {pin.name: pin.clock_gate for pin in sdlclkp_2.pins.values()} == {
        "CLK": "clock", "GATE": "enable", "SCE": "test", "GCLK": "out",
    }
    assert dlclkp_1.storage["clock_gating_integrated_cell"] == "latch_posedge"
    assert sdlclkp_2.storage["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    check_cell(dlclkp_1)
    check_cell(sdlclkp_2)
    assert data_pins_without_checks(dlclkp_1) == []
    assert data_pins_without_checks(sdlclkp_2) == []


@pytest.mark.parametrize("name, clock, edge", [
    ("flop", ("CLK", 1), "rising"),
    ("latch", ("GATE", 1), "falling"),
    ("dlclkp_1", ("CLK", 0), "rising"),
    ("sdlclkp_2", ("CLK", 0), "rising"),
])
def test_clock_and_capture_edge(request, name, clock, edge):
    cell = request.getfixturevalue(name)
    assert clock_of(cell) == clock
    assert captures_on(cell) == edge


def test_clock_gate_static_states(dlclkp_1, sdlclkp_2):
    assert [values for values, _ in static_states(dlclkp_1)] == [
        {"CLK": 0, "GATE": 0, "IQ": 0},
        {"CLK": 0, "GATE": 1, "IQ": 1},
        {"CLK": 1, "GATE": 0, "IQ": 0},
        {"CLK": 1, "GATE": 0, "IQ": 1},
        {"CLK": 1, "GATE": 1, "IQ": 0},
        {"CLK": 1, "GATE": 1, "IQ": 1},
    ]
    states = static_states(sdlclkp_2)
    assert len(states) == 12
    assert all(values["IQ"] == values["GATE"] | values["SCE"] for values, _ in states if values["CLK"] == 0)
    assert states[0][1] == "!CLK&!GATE&!SCE&!GCLK"
    assert states[-1][1] == "CLK&GATE&SCE&GCLK"


def test_clock_gate_side_states(dlclkp_1, sdlclkp_2):
    assert side_states(dlclkp_1, dlclkp_1.delays[0], "rise") == [{"GATE": 1, "IQ": 1}]
    assert side_states(dlclkp_1, dlclkp_1.delays[0], "fall") == [{"GATE": 0, "IQ": 1}, {"GATE": 1, "IQ": 1}]
    assert side_states(sdlclkp_2, sdlclkp_2.delays[0], "rise") == [
        {"GATE": 0, "SCE": 1, "IQ": 1},
        {"GATE": 1, "SCE": 0, "IQ": 1},
        {"GATE": 1, "SCE": 1, "IQ": 1},
    ]


@pytest.mark.parametrize("name", ["dlclkp_1", "sdlclkp_2"])
def test_clock_gate_falling_check_refused(request, name):
    cell = request.getfixturevalue(name)
    with pytest.raises(CellError, match="captures on its rising edge"):
        check_when(cell, ConstraintArc("GATE", "CLK", ["setup_falling"]))
    with pytest.raises(CellError, match="captures on its rising edge"):
        check_when(cell, ConstraintArc("GATE", "CLK", ["setup_rising", "hold_falling"]))


def edited(tmp_path, name, edits):
    text = (CELLS / f"{name}.toml").read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


EXTRA_OUTPUT = '[pins.GCLK_N]\ndirection = "output"\nfunction = "!(CLK&IQ)"\nclock_gate = "test"\n\n[power]'


@pytest.mark.parametrize("name, edits, message", [
    pytest.param("sdfxtp_1", [('role = "clock"\n', 'role = "clock"\nclock_gate = "clock"\n')],
                 "clock-gate cells only", id="role_on_flop"),
    pytest.param("dlxtp_1", [('role = "clock"\n', 'role = "clock"\nclock_gate = "clock"\n')],
                 "clock-gate cells only", id="role_on_latch"),
    pytest.param("sdlclkp_2", [('clock_gate = "test"', 'clock_gate = "enable"')],
                 "given to two pins", id="role_twice"),
    pytest.param("dlclkp_1", [('clock_gate = "out"\n', "")], 'no pin has clock_gate = "out"', id="no_out"),
    pytest.param("dlclkp_1", [('clock_gate = "clock"\n', "")], 'no pin has clock_gate = "clock"', id="no_clock"),
    pytest.param("dlclkp_1", [('clock_gate = "enable"\n', "")], 'no pin has clock_gate = "enable"',
                 id="no_enable"),
    pytest.param("sdlclkp_2", [('clock_gate = "out"\n', ""), ('clock_gate = "test"', 'clock_gate = "out"')],
                 'SCE with clock_gate = "out" must be an output', id="out_on_input"),
    pytest.param("dlclkp_1", [("[power]", EXTRA_OUTPUT)],
                 'GCLK_N with clock_gate = "test" must be an input', id="test_on_output"),
    pytest.param("sdlclkp_2", [('enable = "!CLK"', 'enable = "!SCE"'), ('data_in = "GATE|SCE"', 'data_in = "GATE"')],
                 "is not the clock pin CLK", id="enable_on_test_pin"),
    pytest.param("dlclkp_1", [('enable = "!CLK"', 'enable = "CLK"')],
                 "latch is enabled by !CLK", id="enable_high"),
    pytest.param("sdlclkp_2", [('data_in = "GATE|SCE"', 'data_in = "GATE"')],
                 "must name the enable and test pins", id="data_without_test"),
    pytest.param("sdlclkp_2", [('data_in = "GATE|SCE"', 'data_in = "SCE"')],
                 "must name the enable and test pins", id="data_without_enable"),
    pytest.param("dlclkp_1", [('data_in = "GATE"\n', "")], "missing key data_in", id="no_data_in"),
    pytest.param("dlclkp_1", [('"latch_posedge"', '"latch_posedge_precontrl"')],
                 "clock_gating_integrated_cell 'latch_posedge_precontrl' is not one of", id="unknown_style"),
    pytest.param("dlclkp_1", [('clock_gate = "enable"', 'clock_gate = "gate"')],
                 "clock_gate 'gate' is not one of", id="unknown_role"),
    pytest.param("dlclkp_1", [('types = ["setup_rising", "hold_rising"]', 'types = ["setup_falling", "hold_falling"]')],
                 "captures on its rising edge", id="falling_checks"),
])
def test_bad_clock_gate_description(tmp_path, name, edits, message):
    with pytest.raises(CellError, match=message):
        load_cell(edited(tmp_path, name, edits))


# A latch_posedge gate must hold its latch closed while CLK is high. With the constraint arcs taken
# out, only a check of the enable polarity itself can refuse this description.
def test_clock_gate_enable_polarity_without_checks(tmp_path):
    path = edited(tmp_path, "dlclkp_1", [('enable = "!CLK"', 'enable = "CLK"')])
    text = path.read_text()
    path.write_text(text[:text.index("[[constraint]]")])
    with pytest.raises(CellError):
        load_cell(path)
