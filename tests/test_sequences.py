import itertools
from pathlib import Path

import pytest

from nodeshift.cells import CellError, clock_of, load_cell
from nodeshift.sequences import (
    Sequence,
    SequenceError,
    Step,
    detects,
    faults,
    full_set,
    outputs,
    stuck_at_set,
)

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases" / "sequences"

# sequences, steps, strobes and stuck-at set size
COUNTS = {
    "sdfxtp_1": (16, 112, 80, 2),
    "sedfxtp_1": (32, 224, 160, 4),
    "dfrtp_4": (10, 74, 54, 1),
    "dlxtp_1": (4, 28, 24, 1),
    "dlclkp_1": (4, 28, 24, 1),
    "sdlclkp_2": (8, 56, 48, 2),
}


@pytest.fixture(scope="module", params=list(COUNTS))
def cell(request):
    return load_cell(request.param, CELLS)


@pytest.fixture(scope="module")
def full(cell):
    return full_set(cell)


def strobed(sequence):
    return [step for step in sequence.steps if step.strobe]


def cut(sequence, count, name):
    return Sequence(name, sequence.steps[:count], [])


# FULL SET

def test_counts(cell, full):
    sequences, steps, strobes, _ = COUNTS[cell.short_name]
    assert len(full) == sequences
    assert sum(len(sequence.steps) for sequence in full) == steps
    assert sum(len(strobed(sequence)) for sequence in full) == strobes


def test_names(cell, full):
    names = [sequence.name for sequence in full]
    assert len(set(names)) == len(names)
    assert names == [sequence.name for sequence in full_set(cell)]


def test_sdfxtp_1_names():
    names = [sequence.name for sequence in full_set(load_cell("sdfxtp_1", CELLS))]
    assert names[:2] == ["IQ0_D0_SCD0_SCE0", "IQ0_D0_SCD0_SCE1"]
    assert "IQ0_D1_SCD0_SCE0" in names


def test_every_step_sets_every_input(cell, full):
    for sequence in full:
        for step in sequence.steps:
            assert list(step.values) == cell.inputs, sequence.name
            assert set(step.values.values()) <= {0, 1}


def test_clock_moves_alone(cell, full):
    clock, _ = clock_of(cell)
    for sequence in full:
        for before, after in zip(sequence.steps, sequence.steps[1:]):
            if before.values[clock] != after.values[clock]:
                moved = [pin for pin in cell.inputs if before.values[pin] != after.values[pin]]
                assert moved == [clock], (sequence.name, before, after)


def test_expected_is_the_model(cell, full):
    for sequence in full:
        assert len(sequence.expected) == len(strobed(sequence))
        assert sequence.expected == outputs(cell, sequence)
        for values in sequence.expected:
            assert list(values) == cell.outputs


def test_loading_is_not_strobed(cell, full):
    # the first step starts from an unknown state, and a flip-flop's capture step is loading too
    for sequence in full:
        assert not sequence.steps[0].strobe
        if cell.storage["group"] == "ff":
            assert not sequence.steps[1].strobe


@pytest.mark.parametrize("name", ["sdfxtp_1", "sedfxtp_1", "sdlclkp_2"])
def test_loading_uses_functional_path(name):
    for sequence in full_set(load_cell(name, CELLS)):
        assert sequence.steps[0].values["SCE"] == 0, sequence.name


def test_both_clock_phases_strobed(cell, full):
    clock, _ = clock_of(cell)
    for sequence in full:
        assert {step.values[clock] for step in strobed(sequence)} == {0, 1}, sequence.name


def test_inputs_move_while_clock_high(cell, full):
    clock, _ = clock_of(cell)
    for sequence in full:
        moved = [after for before, after in zip(sequence.steps, sequence.steps[1:])
                 if after.strobe and before.values[clock] == after.values[clock] == 1 and before != after]
        assert moved, sequence.name


@pytest.mark.parametrize("name", ["sdfxtp_1", "sedfxtp_1", "dfrtp_4"])
def test_flip_flop_clock_falls_with_the_inputs_still_moved(name):
    # The master opens on the last falling clock while the slave closes, with every input still at
    # the inverse of the vector that the rising clock captured
    cell = load_cell(name, CELLS)
    clock, _ = clock_of(cell)
    for sequence in full_set(cell):
        if sequence.name.endswith(("CLEAR", "PRESET")):
            continue
        steps = sequence.steps
        rise = max(k for k in range(1, len(steps)) if steps[k - 1].values[clock] == 0 and steps[k].values[clock] == 1)
        fall = max(k for k in range(1, len(steps)) if steps[k - 1].values[clock] == 1 and steps[k].values[clock] == 0)
        captured, before = steps[rise].values, steps[fall - 1].values
        assert all(before[pin] == 1 - captured[pin] for pin in cell.inputs if pin != clock), sequence.name
        assert steps[fall].strobe, sequence.name


def test_dfrtp_4_reset():
    cell = load_cell("dfrtp_4", CELLS)
    sequences = full_set(cell)
    seen = set()
    for sequence in sequences:
        # loading never asserts the reset
        assert all(step.values["RESET_B"] == 1 for step in sequence.steps[:2])
        for before, after in zip(sequence.steps, sequence.steps[1:]):
            if after.strobe and before.values["RESET_B"] != after.values["RESET_B"]:
                seen.add((after.values["RESET_B"], after.values["CLK"]))
    assert seen == {(0, 0), (1, 0), (0, 1), (1, 1)}
    clear = next(sequence for sequence in sequences if sequence.name == "IQ1_CLEAR")
    assert [values["Q"] for values in clear.expected] == [1, 0, 0, 1, 0, 0, 0]


# INPUTS MOVING IN THE OTHER CLOCK PHASE

def test_transparent_master_caught():
    flop = load_cell("sdfxtp_1", CELLS)
    broken = load_cell(CASES / "transparent_master.toml")
    caught = 0
    for sequence in full_set(flop):
        differs = [number for number, (good, bad) in enumerate(zip(sequence.expected, outputs(broken, sequence)))
                   if good != bad]
        # strobes 0 to 2 come before the inputs move with CLK high
        assert all(number >= 3 for number in differs), sequence.name
        caught += bool(differs)
    assert caught > 0


def test_gclk_low_phase_caught():
    gate = load_cell("dlclkp_1", CELLS)
    broken = load_cell(CASES / "ungated_low.toml")
    caught = 0
    for sequence in full_set(gate):
        for step, good, bad in zip(strobed(sequence), sequence.expected, outputs(broken, sequence)):
            if good != bad:
                assert step.values["CLK"] == 0
                caught += 1
    assert caught > 0


# FAULTS AND DETECTION

def test_faults():
    cell = load_cell("dlxtp_1", CELLS)
    assert faults(cell) == [("D", 0), ("D", 1), ("GATE", 0), ("GATE", 1), ("Q", 0), ("Q", 1)]


def test_detection_needs_both_start_values():
    cell = load_cell("dlxtp_1", CELLS)
    loaded = cut(full_set(cell)[1], 2, "loaded")
    # GATE stuck low never loads, so Q keeps its power-up value
    assert outputs(cell, loaded, ("GATE", 0)) == [{"Q": None}]
    assert not detects(cell, loaded, ("GATE", 0))
    assert detects(cell, loaded, ("D", 1))


def test_strobe_before_load():
    cell = load_cell("sdfxtp_1", CELLS)
    sequence = full_set(cell)[0]
    early = Sequence("early", [Step(sequence.steps[0].values, True)] + sequence.steps[1:], [])
    with pytest.raises(SequenceError, match="early: strobe 1 reads Q"):
        outputs(cell, early)


# STUCK-AT SET

def test_stuck_at_set(cell, full):
    chosen = stuck_at_set(cell, full)
    assert len(chosen) == COUNTS[cell.short_name][3]
    assert chosen == stuck_at_set(cell, full_set(cell))
    picked = [sequence for sequence in full if sequence.name in chosen]
    assert len(picked) == len(chosen)
    for fault in faults(cell):
        assert any(detects(cell, sequence, fault) for sequence in picked), fault

    # greedy order: the first pick detects the most
    counts = {sequence.name: sum(detects(cell, sequence, fault) for fault in faults(cell)) for sequence in full}
    assert counts[chosen[0]] == max(counts.values())


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_greedy_takes_more_detections(order):
    cell = load_cell("dlxtp_1", CELLS)
    strong = full_set(cell)[1]
    sequences = {"strong": Sequence("strong", strong.steps, []), "weak": cut(strong, 2, "weak")}
    assert sum(detects(cell, sequences["strong"], fault) for fault in faults(cell)) == 6
    assert sum(detects(cell, sequences["weak"], fault) for fault in faults(cell)) == 2
    assert stuck_at_set(cell, [sequences[name] for name in order]) == ["strong"]


def test_greedy_tie_takes_earlier():
    cell = load_cell("dlxtp_1", CELLS)
    strong = full_set(cell)[1]
    twins = [Sequence(name, strong.steps, []) for name in ("first", "second")]
    assert stuck_at_set(cell, twins) == ["first"]
    assert stuck_at_set(cell, twins[::-1]) == ["second"]


def test_repeated_name():
    cell = load_cell("dlxtp_1", CELLS)
    sequence = full_set(cell)[1]
    with pytest.raises(SequenceError, match="repeat"):
        stuck_at_set(cell, [sequence, sequence])


def test_undetectable_fault():
    cell = load_cell(CASES / "ignored_input.toml")
    with pytest.raises(SequenceError, match="E stuck-at-0, E stuck-at-1"):
        stuck_at_set(cell, full_set(cell))


def test_missing_description():
    with pytest.raises(CellError, match="does not exist"):
        full_set(load_cell(CASES / "missing.toml"))


# CLOCK GATES

# pins of each posedge gate, with the enables that are ORed into its latch
GATE_PINS = {"dlclkp_1": ["CLK", "GATE", "GCLK"], "sdlclkp_2": ["CLK", "GATE", "SCE", "GCLK"]}
ENABLES = {"dlclkp_1": ["GATE"], "sdlclkp_2": ["GATE", "SCE"]}


def gated(name, steps, start, fault=None):
    """Latched enable and GCLK after each step: the latch follows the enables while CLK is low."""
    latched, found = start, []
    for step in steps:
        seen = dict(step.values)
        if fault is not None and fault[0] in seen:
            seen[fault[0]] = fault[1]
        if seen["CLK"] == 0:
            latched = max(seen[pin] for pin in ENABLES[name])
        gclk = seen["CLK"] & latched
        if fault is not None and fault[0] == "GCLK":
            gclk = fault[1]
        found.append((latched, gclk))
    return found


def enables(name, values):
    return tuple(values[pin] for pin in ENABLES[name])


def gate_strobes(name, sequence, start, fault=None):
    return [{"GCLK": gclk} for step, (_, gclk) in zip(sequence.steps, gated(name, sequence.steps, start, fault))
            if step.strobe]


@pytest.mark.parametrize("name", list(GATE_PINS))
def test_clock_gate_expected_follows_the_latch(name):
    for sequence in full_set(load_cell(name, CELLS)):
        assert gate_strobes(name, sequence, 0) == gate_strobes(name, sequence, 1) == sequence.expected, sequence.name


@pytest.mark.parametrize("name", list(GATE_PINS))
def test_clock_gate_enables_moved_while_clock_high_are_not_seen(name):
    latched_values, flips = set(), set()
    for sequence in full_set(load_cell(name, CELLS)):
        steps = sequence.steps
        walks = [gated(name, steps, start) for start in (0, 1)]
        expected = iter(sequence.expected)
        risen, moved = None, 0
        for k, step in enumerate(steps):
            if k and steps[k - 1].values["CLK"] == 0 and step.values["CLK"] == 1:
                risen = enables(name, step.values)
            if not step.strobe:
                continue
            wanted = next(expected)["GCLK"]
            if step.values["CLK"] == 0 or risen is None or enables(name, step.values) == risen:
                continue

            # the latch closed on the rise with the enables it saw while CLK was low
            moved += 1
            assert walks[0][k] == walks[1][k], sequence.name
            latched = walks[0][k][0]
            assert latched == max(risen), sequence.name
            assert wanted == step.values["CLK"] & latched, sequence.name
            latched_values.add(latched)
            if max(enables(name, step.values)) != latched:
                assert wanted != step.values["CLK"] & max(enables(name, step.values)), sequence.name
                flips.add(latched)
        assert moved, sequence.name
    assert latched_values == {0, 1}
    assert flips == {0, 1}


@pytest.mark.parametrize("name", list(GATE_PINS))
def test_clock_gate_full_set_is_every_stored_value_and_enable(name):
    cell = load_cell(name, CELLS)
    sequences = full_set(cell)
    combinations = list(itertools.product((0, 1), repeat=1 + len(ENABLES[name])))
    assert [sequence.name for sequence in sequences] == [
        "_".join([f"IQ{bits[0]}"] + [f"{pin}{bit}" for pin, bit in zip(ENABLES[name], bits[1:])])
        for bits in combinations]
    assert len(sequences) == {"dlclkp_1": 4, "sdlclkp_2": 8}[name]

    # the load leaves the named value in the latch, read through GCLK on the first rise
    for sequence, (stored, *_) in zip(sequences, combinations):
        rise = next(k for k, step in enumerate(sequence.steps) if step.values["CLK"] == 1)
        assert [gated(name, sequence.steps, start)[rise][0] for start in (0, 1)] == [stored, stored]
        assert sequence.steps[rise].strobe and sequence.expected[0] == {"GCLK": stored}, sequence.name


@pytest.mark.parametrize("name", list(GATE_PINS))
def test_clock_gate_vectors_strobed_in_both_clock_phases(name):
    for sequence in full_set(load_cell(name, CELLS)):
        vector = tuple(int(part[-1]) for part in sequence.name.split("_")[1:])
        steps = sequence.steps
        loaded = next(k for k, step in enumerate(steps) if step.values["CLK"] == 1)
        applied = next(k for k in range(loaded + 1, len(steps)) if enables(name, steps[k].values) == vector)
        held = itertools.takewhile(lambda step: enables(name, step.values) == vector, steps[applied:])
        assert {step.values["CLK"] for step in held if step.strobe} == {0, 1}, sequence.name


@pytest.mark.parametrize("name", list(GATE_PINS))
def test_clock_gate_stuck_at_set_detects_every_pin_fault(name):
    cell = load_cell(name, CELLS)
    every = [(pin, value) for pin in GATE_PINS[name] for value in (0, 1)]
    assert faults(cell) == every
    sequences = full_set(cell)
    chosen = [sequence for sequence in sequences if sequence.name in stuck_at_set(cell, sequences)]
    for fault in every:
        assert any(detects(cell, sequence, fault) for sequence in chosen), fault

    # the same detections from the gate walk, from either power-up value
    for sequence in sequences:
        for fault in every:
            seen = all(gate_strobes(name, sequence, start, fault) != sequence.expected for start in (0, 1))
            assert detects(cell, sequence, fault) == seen, (sequence.name, fault)
