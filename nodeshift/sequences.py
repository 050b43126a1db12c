import itertools
from dataclasses import dataclass

from nodeshift.cells import clock_of, forced, hold, next_state, output_values, parse_expression, variables

# scan enable levels that select the scan path
TEST_MODE = {"test_scan_enable": 1, "test_scan_enable_inverted": 0}


class SequenceError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    values: dict[str, int]  # every input pin of the cell
    strobe: bool  # outputs and IDDQ read at the end of the step


@dataclass
class Sequence:
    name: str
    steps: list[Step]
    expected: list[dict[str, int]]  # every output pin, one entry per strobe


# LOGIC MODEL

def _state(cell) -> str:
    return cell.storage["variables"][0]


def _opens(cell) -> bool:
    # a clock gate's enable latch behaves as a latch
    return cell.storage["group"] in ("latch", "clock_gate")


def _idle(cell) -> int:
    # Clock level at which each vector is applied. A posedge gate's latch is open while its clock idles low.
    _, active = clock_of(cell)
    return active if cell.storage["group"] == "clock_gate" else 1 - active


def _walk(cell, steps: list[Step], fault, start: int):
    """The inputs that the storage sees and the stored value after each step."""
    clock, active = clock_of(cell)
    stored, before = start, None
    for step in steps:
        seen = dict(step.values)
        if fault is not None and fault[0] in seen:
            seen[fault[0]] = fault[1]
        values = {**seen, _state(cell): stored}
        if cell.storage["group"] == "ff" and before == 1 - active and seen[clock] == active:
            stored = next_state(cell, values)
        else:
            stored = hold(cell, values)
        before = seen[clock]
        yield seen, stored


def _strobes(cell, steps: list[Step], fault, start: int) -> list[dict[str, int]]:
    found = []
    for step, (seen, stored) in zip(steps, _walk(cell, steps, fault, start)):
        if step.strobe:
            values = output_values(cell, seen, stored)
            if fault is not None and fault[0] in values:
                values[fault[0]] = fault[1]
            found.append(values)
    return found


def outputs(cell, sequence: Sequence, fault=None) -> list[dict[str, int | None]]:
    """Outputs at each strobe. A faulty value that depends on the power-up state is None."""
    low, high = (_strobes(cell, sequence.steps, fault, start) for start in (0, 1))
    merged = [{pin: level if level == other[pin] else None for pin, level in values.items()}
              for values, other in zip(low, high)]
    if fault is None:
        for number, values in enumerate(merged, 1):
            unknown = [pin for pin, level in values.items() if level is None]
            if unknown:
                raise SequenceError(f"{cell.short_name} {sequence.name}: strobe {number} reads {', '.join(unknown)} "
                                    f"before the stored value is set")
    return merged


def fault_name(fault: tuple[str, int]) -> str:
    return f"{fault[0]} stuck-at-{fault[1]}"


def faults(cell) -> list[tuple[str, int]]:
    return [(pin, value) for pin in cell.inputs + cell.outputs for value in (0, 1)]


def detects(cell, sequence: Sequence, fault: tuple[str, int]) -> bool:
    # The faulty cell powers up in either state, so a detection must hold from both
    reference = outputs(cell, sequence)
    return all(any(got != wanted for got, wanted in zip(_strobes(cell, sequence.steps, fault, start), reference))
               for start in (0, 1))


# STEPS

def _vectors(names: list[str]):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def _test_pins(cell, vector: dict[str, int]) -> int:
    count = 0
    for name, level in vector.items():
        pin = cell.pins[name]
        if TEST_MODE.get(pin.signal_type) == level or (pin.clock_gate == "test" and level == 1):
            count += 1
    return count


def _ordered(cell, values: dict[str, int]) -> dict[str, int]:
    return {pin: values[pin] for pin in cell.inputs}


def _then(steps: list[Step], changes: dict[str, int], strobe: bool = True) -> None:
    steps.append(Step({**steps[-1].values, **changes}, strobe))


def _load(cell, stored: int) -> list[Step]:
    """Two steps that set the stored value through the clock, with no clear or preset asserted."""
    clock, active = clock_of(cell)
    first = active if _opens(cell) else _idle(cell)
    others = [pin for pin in cell.inputs if pin != clock]
    # Prefer the functional path, so scan and test pins stay out of test mode where they can
    for vector in sorted(_vectors(others), key=lambda vector: _test_pins(cell, vector)):
        if forced(cell, vector) is not None:
            continue
        steps = [Step(_ordered(cell, {**vector, clock: level}), strobe)
                 for level, strobe in ((first, False), (1 - first, _opens(cell)))]
        if all(list(_walk(cell, steps, None, start))[-1][1] == stored for start in (0, 1)):
            return steps
    raise SequenceError(f"{cell.short_name}: no input vector loads {_state(cell)}={stored} through {clock}")


def _to_idle(cell, steps: list[Step]) -> None:
    clock, _ = clock_of(cell)
    if steps[-1].values[clock] != _idle(cell):
        _then(steps, {clock: _idle(cell)})


def _vector_steps(cell, stored: int, vector: dict[str, int]) -> list[Step]:
    clock, _ = clock_of(cell)
    idle = _idle(cell)
    steps = _load(cell, stored)
    _to_idle(cell, steps)
    _then(steps, vector)
    _then(steps, {clock: 1 - idle})

    # A master or a gate latch stuck transparent shows only when the inputs move in this phase
    _then(steps, {pin: 1 - level for pin, level in vector.items()})
    _then(steps, {clock: idle})
    if cell.storage["group"] == "latch":
        _then(steps, vector)  # closed latch ignores D
    return steps


def _override_steps(cell, stored: int, key: str) -> list[Step]:
    clock, _ = clock_of(cell)
    idle = _idle(cell)
    steps = _load(cell, stored)
    _to_idle(cell, steps)
    pins = [pin for pin in cell.inputs if pin in variables(parse_expression(cell.storage[key]))]
    released = {pin: steps[-1].values[pin] for pin in pins}
    target = 0 if key == "clear" else 1
    asserted = next((vector for vector in _vectors(pins) if forced(cell, {**steps[-1].values, **vector}) == target),
                    None)
    if asserted is None:
        raise SequenceError(f"{cell.short_name}: no level of {', '.join(pins)} asserts {key}")

    # assert and release in each clock phase
    for level in (idle, 1 - idle):
        if steps[-1].values[clock] != level:
            _then(steps, {clock: level})
        _then(steps, asserted)
        _then(steps, released)
    _then(steps, {clock: idle})
    return steps


# SETS

def _sequence(cell, name: str, steps: list[Step]) -> Sequence:
    sequence = Sequence(name, steps, [])
    sequence.expected = outputs(cell, sequence)
    return sequence


def full_set(cell) -> list[Sequence]:
    clock, _ = clock_of(cell)
    state = _state(cell)
    others = [pin for pin in cell.inputs if pin != clock]
    sequences = []
    for stored in (0, 1):
        for vector in _vectors(others):
            name = "_".join([f"{state}{stored}"] + [f"{pin}{level}" for pin, level in vector.items()])
            sequences.append(_sequence(cell, name, _vector_steps(cell, stored, vector)))
    for key in ("clear", "preset"):
        if key in cell.storage:
            for stored in (0, 1):
                sequences.append(_sequence(cell, f"{state}{stored}_{key.upper()}", _override_steps(cell, stored, key)))
    return sequences


def stuck_at_set(cell, sequences: list[Sequence]) -> list[str]:
    """Names in the order picked, most undetected faults first and the earlier sequence on a tie."""
    names = [sequence.name for sequence in sequences]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SequenceError(f"{cell.short_name}: sequence names repeat ({', '.join(repeated)})")
    every = faults(cell)
    detected = {sequence.name: {fault for fault in every if detects(cell, sequence, fault)} for sequence in sequences}
    missed = [fault for fault in every if not any(fault in found for found in detected.values())]
    if missed:
        raise SequenceError(f"{cell.short_name}: no sequence detects {', '.join(map(fault_name, missed))}")

    chosen, left = [], set(every)
    while left:
        # max keeps the first of equal candidates
        best = max(sequences, key=lambda sequence: len(detected[sequence.name] & left))
        chosen.append(best.name)
        left -= detected[best.name]
    return chosen
