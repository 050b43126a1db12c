import json
import math
import numbers
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import click

from nodeshift import cells as logic
from nodeshift import constraints as rules
from nodeshift.bench import BenchError
from nodeshift.characterise import Characteriser
from nodeshift.constraint_tables import constraint_sides
from nodeshift.context import CONSTRAINT_STEPS, STEP_AGREEMENT, CellContext, CharacteriseError, kit_tables, side_label
from nodeshift.kit import KitError
from nodeshift.ngspice import NgspiceError, Service
from nodeshift.paths import fit_dir, load_kit_json, netlist_path, short_name
from nodeshift.provenance import command_line, commit
from nodeshift.pulses import widest_pulse

STUDY_STEPS = (20e-12, 10e-12, 5e-12, 2.5e-12)  # s
STUDY_CELLS = ("sdfxtp_1", "dlxtp_1", "dlclkp_1")
RESOLUTION = 0.1e-12  # s
# 0.1 ps across the widest outward bracket (12.8 ns) takes 17 halvings
BISECTION_STEPS = 17
NEAR = rules.HALF_WIDTH_MINIMUM  # s, bracket half width around the value at the step before


class StudyError(Exception):
    pass


STUDY_ERRORS = (StudyError, CharacteriseError, rules.ConstraintError, NgspiceError, BenchError, KitError,
                logic.CellError, FileNotFoundError)


@dataclass(frozen=True)
class Point:
    cell: str
    kind: str  # storage group, "ff" or "latch"
    check: str
    where: str
    values: dict  # step (s) to bisected value (s)
    floor: float | None = None  # s, least pulse width tried


# JUDGEMENT

def _number(value, what: str) -> float:
    if value is None:
        raise StudyError(f"{what} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise StudyError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}, not finite")
    return float(value)


def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:g} ps"


def moves(values: Mapping) -> dict[float, float]:
    """Move (s) of the value at each step against the value at half that step.

    The least step serves only as the half of the one above it."""
    if not isinstance(values, Mapping):
        raise StudyError(f"values must map a step to a bisected value, not {type(values).__name__}")
    checked = {}
    for step, value in values.items():
        step = _number(step, "a step")
        if step <= 0:
            raise StudyError(f"step {step!r} s is not a positive time")
        checked[step] = _number(value, f"the value at the {_ps(step)} step")
    if len(checked) < 2:
        raise StudyError(f"values at {len(checked)} steps, but a step needs its half step too")

    steps = sorted(checked, reverse=True)
    found = {}
    for step in steps[:-1]:
        half = next((other for other in steps if math.isclose(other, step / 2, rel_tol=1e-9)), None)
        if half is None:
            raise StudyError(f"no value at {_ps(step / 2)}, half the {_ps(step)} step")
        found[step] = abs(checked[step] - checked[half])
    return found


def common_step(points: list[Mapping], agreement: float = STEP_AGREEMENT) -> float:
    """Largest step at which every point moves less than agreement against half that step."""
    agreement = _number(agreement, "the agreement")
    if agreement <= 0:
        raise StudyError(f"agreement {agreement!r} s is not a positive time")
    if not points:
        raise StudyError("no points to judge")
    qualifying = None
    for values in points:
        passed = {step for step, move in moves(values).items() if move < agreement}
        qualifying = passed if qualifying is None else {
            step for step in qualifying if any(math.isclose(step, other, rel_tol=1e-9) for other in passed)}
    if not qualifying:
        raise StudyError(f"no step moves less than {_ps(agreement)} against half that step")
    return max(qualifying)


def choose_step(values: Mapping, agreement: float = STEP_AGREEMENT) -> float:
    """Largest step whose bisected value moves less than agreement against the value at half that step."""
    return common_step([values], agreement)


# BISECTION AT EACH STEP

def _ordered(steps) -> list[float]:
    ordered = sorted((_number(step, "a step") for step in steps), reverse=True)
    if not ordered or ordered[-1] <= 0:
        raise StudyError(f"steps must be positive times, got {list(steps)!r}")
    return ordered


def constraint_point(characteriser: Characteriser, steps=STUDY_STEPS) -> Point:
    """First setup arc, rise edge, first side state, at the centre of the kit table."""
    context, checks = characteriser.context, characteriser.constraints
    cell = context.cell
    arc = next((arc for arc in cell.constraints if any(kind.startswith("setup") for kind in arc.types)), None)
    if arc is None:
        raise StudyError(f"{cell.short_name} has no setup constraint")
    kind = next(kind for kind in arc.types if kind.startswith("setup"))
    edge = "rise"
    side = constraint_sides(cell, arc)[0]
    table = kit_tables(context.kit, cell, arc.pin, arc.related_pin, kind)["rise_constraint"]
    index_1, index_2 = table["index_1"], table["index_2"]
    related_slew, constrained_slew = index_1[len(index_1) // 2], index_2[len(index_2) // 2]
    span = checks.other_span(kind, index_1, index_2)

    values = {}
    previous = None
    for step in _ordered(steps):
        context.step = step
        relaxed = checks.relaxed(arc, kind, edge, side, related_slew, constrained_slew, span)

        def trial(offset, relaxed=relaxed):
            result = context.run_one(checks.constraint_job(
                arc, kind, edge, side, related_slew, constrained_slew, offset, relaxed))
            return rules.Trial(result["passed"], result["figures"], result["reason"])

        found = None
        if previous is not None:
            try:
                found = rules.bisect_from_prediction(trial, previous, half_width=NEAR, resolution=RESOLUTION,
                                                     max_steps=BISECTION_STEPS)
            except rules.BracketError:
                found = None
        if found is None:
            found = rules.bisect_outward(trial, resolution=RESOLUTION, bisect_steps=BISECTION_STEPS)
        values[step] = previous = found.value

    return Point(cell.short_name, cell.storage["group"], f"{arc.pin} {kind} {edge}, side {side_label(side)}",
                 f"{arc.related_pin} {related_slew:g} ns, {arc.pin} {constrained_slew:g} ns", values)


def high_pulse(characteriser: Characteriser) -> bool:
    cell = characteriser.context.cell
    if not cell.pulse_widths:
        return False
    pin = cell.pulse_widths[0].pin
    return "rise_constraint" in kit_tables(characteriser.context.kit, cell, pin, pin, "min_pulse_width")


def pulse_point(characteriser: Characteriser, steps=STUDY_STEPS) -> Point:
    """High pulse on the first pulse_width pin at the first slew, both captured values, the wider kept.

    From the middle slew on, a pulse one ramp wide already passes, so only the first slew is bisected."""
    context, pulses = characteriser.context, characteriser.pulses
    cell = context.cell
    if not cell.pulse_widths:
        raise StudyError(f"{cell.short_name} has no pulse_width pin")
    pin = cell.pulse_widths[0].pin
    index = kit_tables(context.kit, cell, pin, pin, "min_pulse_width")["rise_constraint"]["index_1"]
    slew = index[0]
    ramp = context.bench.ramp(slew)
    wide = widest_pulse(ramp)

    values = {}
    previous = {}
    for step in _ordered(steps):
        context.step = step
        widths = []
        for new in (1, 0):
            relaxed = context.run_one(pulses.pulse_job(pin, True, slew, wide, None, "delay", new))["delay"]

            def trial(width, relaxed=relaxed, new=new):
                result = context.run_one(pulses.pulse_job(pin, True, slew, width, relaxed, new=new))
                return rules.Trial(result["passed"], result["figures"], result["reason"])

            if trial(ramp).passed:
                widths.append(ramp)
                continue

            # Near the width found at the step before, never below the ramp
            found = None
            if new in previous:
                try:
                    found = rules.bisect(trial, min(previous[new] + NEAR, wide), max(previous[new] - NEAR, ramp),
                                         RESOLUTION, BISECTION_STEPS)
                except rules.BracketError:
                    found = None
            if found is None:
                found = rules.bisect(trial, wide, ramp, RESOLUTION, BISECTION_STEPS)
            widths.append(found.value)
            previous[new] = found.value
        values[step] = max(widths)

    return Point(cell.short_name, cell.storage["group"], f"{pin} min_pulse_width high", f"{pin} {slew:g} ns", values,
                 floor=ramp)


# ONE CELL

def delay_result(corner: str, cell_name: str) -> Path:
    path = fit_dir(corner, cell_name) / "result.json"
    if not path.is_file():
        raise StudyError(f"{path} not found; the relaxed distance needs the cell's delay tables, so run "
                         f"nodeshift characterise --corner {corner} first")
    return path


def restore_delays(context: CellContext, path: Path) -> None:
    """Delay tables from a characterisation result, which expected_delay reads."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} not found; the relaxed distance needs the cell's delay tables")
    try:
        result = json.loads(path.read_text())
        context.restore_delays(result)
    except (json.JSONDecodeError, TypeError, KeyError, AttributeError) as error:
        raise StudyError(f"{path} holds no readable timing list: {type(error).__name__}: {error}") from None
    if not context.delay_entries:
        raise StudyError(f"{path} holds no delay table")


def open_characteriser(cell_name: str, corner: str, service: Service) -> Characteriser:
    path = delay_result(corner, cell_name)
    cell = logic.load_cell(cell_name)
    netlist = netlist_path(cell.short_name)
    characteriser = Characteriser(cell, load_kit_json(corner), netlist, service, log=lambda *args: None)
    restore_delays(characteriser.context, path)
    return characteriser


def study_cell(cell_name: str, corner: str, service: Service, steps=STUDY_STEPS) -> list[Point]:
    # Each point has its own characteriser, because the step is an attribute of its context. The pulse point is a
    # high pulse, which a clock gate's CLK has no table for, so a clock gate gives its constraint point only
    probe = open_characteriser(cell_name, corner, service)
    studies = (constraint_point, pulse_point) if high_pulse(probe) else (constraint_point,)
    characterisers = [probe] + [open_characteriser(cell_name, corner, service) for _ in studies[1:]]
    with ThreadPoolExecutor(len(studies)) as pool:
        futures = [pool.submit(study, characteriser, steps) for study, characteriser in zip(studies, characterisers)]
        return [future.result() for future in futures]


# NOTE

def kind_steps(points: list[Point]) -> dict[str, float | None]:
    """Step chosen per cell kind, or None where no step studied qualifies."""
    chosen = {}
    for kind in dict.fromkeys(point.kind for point in points):
        try:
            chosen[kind] = common_step([point.values for point in points if point.kind == kind])
        except StudyError:
            chosen[kind] = None
    return chosen


def note(points: list[Point], corner: str, command: str, commit: str) -> str:
    steps = sorted({step for point in points for step in point.values}, reverse=True)
    lines = [
        f"<!-- Generated by nodeshift: {command}, commit {commit}. Do not edit; rebuild with the command. -->",
        "",
        "# Time step of constraint and pulse-width decks",
        "",
        "Constraint and pulse-width decks run with a maximum time step that is set per cell kind. We bisect "
        "one constraint point and one pulse-width point of each cell at every step studied "
        f"({', '.join(f'{step * 1e12:g}' for step in steps)} ps), each to {RESOLUTION * 1e12:g} ps, and the "
        "relaxed reference is measured again at every step. The step of a cell kind is the largest at which "
        f"every point of that kind moves less than {STEP_AGREEMENT * 1e12:g} ps against the value at half "
        "that step.",
        "",
        f"The values below were made by `{command}` at commit {commit}, at {corner}. The constraint point is "
        "the first setup arc of the cell, rise edge, first side state, at the centre of the kit table. The "
        "pulse-width point is a high pulse at the first slew of the kit index, the wider of the two captured "
        "values, because from the middle slew on a pulse one ramp wide already passes.",
    ]
    for point in points:
        found = moves(point.values)
        lines += ["", f"## {point.cell} {point.check}", "",
                  "| cell | kind | check | point | step (ps) | value (ps) | move against half the step (ps) |",
                  "|---|---|---|---|---|---|---|"]
        for step in sorted(point.values, reverse=True):
            move = f"{found[step] * 1e12:.2f}" if step in found else "n/a"
            lines.append(f"| {point.cell} | {point.kind} | {point.check} | {point.where} | {step * 1e12:g} | "
                         f"{point.values[step] * 1e12:.2f} | {move} |")
        if point.floor is not None and all(math.isclose(value, point.floor) for value in point.values.values()):
            lines += ["", f"A pulse of one ramp ({point.floor * 1e12:.2f} ps) passes at every step, so the value is "
                          "the floor of the search and this point does not bound the step."]

    lines += ["", "## Chosen step", "",
              "| cell kind | cells | chosen step (ps) | CONSTRAINT_STEPS (ps) | equal |", "|---|---|---|---|---|"]
    for kind, step in kind_steps(points).items():
        cells = ", ".join(dict.fromkeys(point.cell for point in points if point.kind == kind))
        present = CONSTRAINT_STEPS.get(kind)
        shown = "none qualifies" if step is None else f"{step * 1e12:g}"
        equal = "yes" if step is not None and present is not None and math.isclose(step, present) else "no"
        written = "not set" if present is None else f"{present * 1e12:g}"
        lines.append(f"| {kind} | {cells} | {shown} | {written} | {equal} |")
    return "\n".join(lines) + "\n"


def figures(points: list[Point], chosen: dict, command: str, commit: str, corner: str) -> dict:
    """The study's values for the characterisation report, generated with the note."""
    rows = []
    for point in points:
        found = moves(point.values)
        for step in sorted(point.values, reverse=True):
            rows.append({"cell": point.cell, "kind": point.kind, "check": point.check, "point": point.where,
                         "step_ps": step * 1e12, "value_ps": point.values[step] * 1e12,
                         "move_ps": found[step] * 1e12 if step in found else None})
    return {"generated_by": {"command": command, "commit": commit, "note": "generated, do not edit"},
            "corner": corner, "points": rows, "chosen": {kind: None if step is None else step * 1e12 for kind, step in chosen.items()}}


@click.command(name="step-study")
@click.option("--corner", default="tt_025C_1v80", show_default=True)
@click.option("--workers", type=int, default=None, help="ngspice workers (default: cores in the affinity mask)")
@click.option("--out", default="doc/step_study.md", show_default=True)
@click.argument("cells", nargs=-1)
def step_study(corner, workers, out, cells):
    """Bisect one constraint and one pulse-width point per cell at each step and choose the step per cell kind."""
    names = [short_name(cell) for cell in (cells or STUDY_CELLS)]
    try:
        # Every cell's delay result is looked for before any run
        for name in names:
            delay_result(corner, name)
        with Service(workers=workers) as service:
            points = [point for name in names for point in study_cell(name, corner, service)]
    except STUDY_ERRORS as error:
        raise click.ClickException(f"{type(error).__name__}: {error}") from None

    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(note(points, corner, command_line(), commit()))
    chosen = kind_steps(points)
    path.with_suffix(".json").write_text(json.dumps(figures(points, chosen, command_line(), commit(), corner), indent=1) + "\n")
    for kind, step in chosen.items():
        shown = "no step studied qualifies" if step is None else f"{step * 1e12:g} ps"
        click.echo(f"step study {kind}: {shown}")
    click.echo(f"step study: {path}")
    missing = [kind for kind, step in chosen.items() if step is None]
    if missing:
        raise click.ClickException(f"no step studied moves less than {STEP_AGREEMENT * 1e12:g} ps for "
                                   f"{', '.join(missing)}")
