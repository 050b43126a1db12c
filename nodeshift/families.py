import json
from dataclasses import dataclass
from pathlib import Path

import click
import numpy as np

from nodeshift import cells as logic
from nodeshift import kit as kits
from nodeshift import sampler
from nodeshift.constraint_tables import constant_bound
from nodeshift.context import CharacteriseError, kit_tables, side_label
from nodeshift.paths import fit_dir, load_kit_json
from nodeshift.provenance import command_line, commit
from nodeshift.surrogate import AXIS_KINDS, MODEL_NAMES, Space, SurrogateError, fit, fit_best

FAMILIES = MODEL_NAMES + ("chosen",)
PER_TABLE = "per table"
WARPS = AXIS_KINDS + (PER_TABLE,)
DEFAULT_CELLS = ("sdfxtp_1", "dlxtp_1")
DEFAULT_CORNER = "tt_025C_1v80"
LIMIT_PS = sampler.CONSTRAINT_BOUND * 1000
MATCH = 1e-9  # relative tolerance when two slews name the same point


class FamiliesError(Exception):
    pass


@dataclass
class TableSide:
    name: str
    train_points: np.ndarray  # ns
    train_values: np.ndarray
    test_points: np.ndarray
    test_values: np.ndarray


@dataclass
class Summary:
    warp: str
    family: str
    worst_ps: float
    worst_side: str
    within: int
    sides: int


# INPUTS

def read_json(path: Path):
    if not path.is_file():
        raise FamiliesError(f"{path} not found; run nodeshift characterise and nodeshift holdout first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FamiliesError(f"{path} is garbled: {error}") from None


def same_point(first, second) -> bool:
    return bool(np.allclose(first, second, rtol=MATCH, atol=0.0))


def split_table_name(name: str) -> tuple[str, str, str, str]:
    """PIN->RELATED TYPE TABLE into its four words."""
    words = name.split(" ")
    pins = words[0].split("->") if words else []
    if len(words) != 3 or len(pins) != 2 or not all(pins):
        raise FamiliesError(f"constraint table name {name!r} is not of the form 'PIN->RELATED TYPE TABLE'")
    return pins[0], pins[1], words[1], words[2]


def holdout_table_name(entry: dict, where: str) -> str:
    pins, _, kind = entry["arc"].partition(":")
    pin, _, related = pins.partition("<-")
    if not (pin and related and kind):
        raise FamiliesError(f"{where}: arc {entry['arc']!r} is not of the form 'PIN<-RELATED:TYPE'")
    return f"{pin}->{related} {kind} {entry['table']}"


def holdout_values(entries, cell: str, source: Path) -> dict[str, list[tuple[tuple[float, float], dict]]]:
    """Holdout and off-grid values by table name, each a point and its value per side label (ns)."""
    if not isinstance(entries, list) or not entries:
        raise FamiliesError(f"{source} does not hold a list of holdout entries")
    found: dict[str, list] = {}
    for number, entry in enumerate(entries):
        where = f"{source} entry {number}"
        try:
            if entry["cell"] != cell:
                raise FamiliesError(f"{where} is for cell {entry['cell']!r}, not {cell}")
            name = holdout_table_name(entry, where)
            point = tuple(float(value) for value in entry["point"])
            sides = {str(label): float(value) for label, value in entry["sides"].items()}
        except (KeyError, TypeError, ValueError, AttributeError):
            raise FamiliesError(f"{where} lacks a cell, arc, table, point or side values") from None
        if len(point) != 2 or not sides or not np.all(np.isfinite([*point, *sides.values()])):
            raise FamiliesError(f"{where} holds no finite point or side values")
        found.setdefault(name, []).append((point, sides))
    return found


def side_samples(summary, where: str) -> tuple[str, np.ndarray, np.ndarray]:
    try:
        label = side_label(summary["side"])
        points = np.asarray(summary["points"], dtype=float)
        values = np.asarray(summary["values"], dtype=float)
    except (KeyError, TypeError, ValueError, AttributeError):
        raise FamiliesError(f"{where}: a side lacks its side, points or values") from None
    if points.ndim != 2 or points.shape[1] != 2 or values.shape != (len(points),):
        raise FamiliesError(f"{where} side {label}: {points.shape} points against {values.shape} values")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values))):
        raise FamiliesError(f"{where} side {label}: a point or value is not finite")
    return label, points, values


# TRAINING AND TEST SETS

def training_design(index_1, index_2) -> np.ndarray:
    """Kit grid points and the centres of the kit grid cells, as points of the refined grid."""
    first, second = sampler.refined(index_1, index_2)
    return np.array([(first[i], second[j]) for i in range(len(first)) for j in range(len(second))
                     if i % 2 == j % 2])


def split_side(name: str, points: np.ndarray, values: np.ndarray, design: np.ndarray) -> TableSide | str:
    """The side split into training and test points, or the reason why it has no full reference."""
    for number in range(len(points)):
        if any(same_point(points[number], points[other]) for other in range(number)):
            raise FamiliesError(f"{name}: point {tuple(points[number])} was bisected twice")
    train = np.array([any(same_point(point, wanted) for wanted in design) for point in points], dtype=bool)
    if train.sum() < len(design):
        missing = [tuple(float(v) for v in wanted) for wanted in design
                   if not any(same_point(point, wanted) for point in points)]
        return (f"{name}: the training set holds {int(train.sum())} of its {len(design)} points, "
                f"missing {', '.join(f'({x:.4g}, {y:.4g})' for x, y in missing)}")
    if train.all():
        raise FamiliesError(f"{name}: every bisected point is a training point, so there is nothing to test")
    return TableSide(name, points[train], values[train], points[~train], values[~train])


def check_values(name: str, entries: list, checks: list, labels: list[str], source: Path) -> dict[str, list[float]]:
    """Every side's value at every holdout and off-grid point, in the order of checks (ns)."""
    found: list[dict | None] = [None] * len(checks)
    for point, values in entries:
        place = next((number for number, check in enumerate(checks) if same_point(point, check)), None)
        if place is None:
            raise FamiliesError(f"{source} {name}: ({point[0]:.4g}, {point[1]:.4g}) is no holdout or "
                                f"off-grid point")
        if found[place] is not None:
            raise FamiliesError(f"{source} {name}: ({point[0]:.4g}, {point[1]:.4g}) stands twice")
        strange = sorted(set(values) - set(labels))
        if strange:
            raise FamiliesError(f"{source} {name}: side {strange[0]} is not in the report")
        found[place] = values
    for check, values in zip(checks, found):
        for label in labels:
            if values is None or label not in values:
                raise FamiliesError(f"{source} has no value of {name} side {label} "
                                    f"at ({check[0]:.4g}, {check[1]:.4g})")
    return {label: [values[label] for values in found] for label in labels}


def cell_sides(cell_name: str, corner: str, kit: dict, skipped: list[str] | None = None) -> list[TableSide]:
    """Every table side with a full reference; the others are named in skipped, or refused without it."""
    cell = logic.load_cell(cell_name)
    folder = fit_dir(corner, cell.short_name)
    report = read_json(folder / "report.json")
    holdout_path = folder / "holdout_sides.json"
    held = holdout_values(read_json(holdout_path), cell.short_name, holdout_path)
    if not isinstance(report, dict) or not isinstance(report.get("tables"), dict):
        raise FamiliesError(f"{folder / 'report.json'} has no table map")

    constraint = {}
    for name, table in report["tables"].items():
        if not isinstance(table, dict) or "kind" not in table:
            raise FamiliesError(f"{folder / 'report.json'} table {name!r} has no kind")
        if table["kind"] == "constraint":
            constraint[name] = table
    if not constraint:
        raise FamiliesError(f"{folder / 'report.json'} holds no constraint table")
    strays = sorted(set(held) - set(constraint))
    if strays:
        raise FamiliesError(f"{holdout_path} names tables the report lacks: {', '.join(strays)}")

    sides = []
    for name, table in constraint.items():
        pin, related, kind, table_kind = split_table_name(name)
        try:
            index = kit_tables(kit, cell, pin, related, kind)[table_kind]
            index_1, index_2 = index["index_1"], index["index_2"]
        except KeyError:
            raise FamiliesError(f"the kit has no {table_kind} index of {cell.short_name} {name}") from None
        design = training_design(index_1, index_2)
        checks = sampler.excluded_points(index_1, index_2, "constraint")
        where = f"{cell.short_name} {name}"
        if not isinstance(table.get("sides"), list) or not table["sides"]:
            raise FamiliesError(f"{where}: the report lists no side states")
        samples = [side_samples(summary, where) for summary in table["sides"]]
        labels = [label for label, _, _ in samples]

        extra = check_values(name, held.get(name, []), checks, labels, holdout_path)
        for label, points, values in samples:
            side = split_side(f"{where} side {label}", np.vstack([points, np.asarray(checks, dtype=float)]),
                              np.concatenate([values, extra[label]]), design)
            if isinstance(side, str):
                if skipped is None:
                    raise FamiliesError(side)
                skipped.append(side)
                continue
            sides.append(side)
    return sides


# FITS

def side_errors(side: TableSide) -> dict[tuple[str, str], float]:
    """Largest absolute test error (ps) of every warp and family."""
    errors = {}
    for warp in WARPS:
        if warp == PER_TABLE:
            # What the sampler does: every warp of the product, the least leave-one-out error kept
            result = fit_best(side.train_points, side.train_values, sampler.space_for("constraint"), constant_bound)
        else:
            result = fit(side.train_points, side.train_values, Space((warp, warp)), constant_bound)
        for family in MODEL_NAMES:
            predicted = result.predict(side.test_points, model=family)[0]
            errors[warp, family] = float(np.max(np.abs(predicted - side.test_values))) * 1000
        errors[warp, "chosen"] = errors[warp, result.model_name]
    return errors


def summarise(errors: list[tuple[str, dict[tuple[str, str], float]]]) -> list[Summary]:
    """Worst table side of every warp and family, the first one on a tie."""
    if not errors:
        raise FamiliesError("no constraint table side to measure")
    rows = []
    for warp in WARPS:
        for family in FAMILIES:
            name, worst = errors[0][0], errors[0][1][warp, family]
            for other, values in errors[1:]:
                if values[warp, family] > worst:
                    name, worst = other, values[warp, family]
            within = sum(values[warp, family] <= LIMIT_PS for _, values in errors)
            rows.append(Summary(warp, family, worst, name, within, len(errors)))
    return rows


def best(rows: list[Summary]) -> Summary:
    """Least worst error, the first one in table order on a tie."""
    chosen = rows[0]
    for row in rows[1:]:
        if row.worst_ps < chosen.worst_ps:
            chosen = row
    return chosen


# NOTE

def note(rows: list[Summary], sides: list[TableSide], cells: list[str], corner: str, command: str,
         commit: str, skipped: list[str] = ()) -> str:
    winner = best(rows)
    tests = sum(len(side.test_values) for side in sides)
    lines = [f"<!-- Generated by {command} at commit {commit}. Do not edit; rebuild with the command. -->", "",
             "# Axis warp and model family of constraint surrogates", "",
             f"We refit the bisected constraint values of {', '.join(cells)} at {corner} with every axis warp and "
             f"model family of the surrogate and judge each fit at points it never saw. Each side state of a "
             f"constraint table is fitted on its kit grid points and the centres of the kit grid cells (13 points "
             f"on a 3 by 3 kit grid), and tested at every other point bisected for that side, which holds the "
             f"rest of the sampled points and the holdout and off-grid values. The warp is applied to both slew "
             f"axes, where log_shift is log(slew + 0.3 ns). The families are the GP, the quadratic and the cubic "
             f"polynomial, and chosen is the one that the surrogate picks by leave-one-out error. The warp "
             f"'{PER_TABLE}' is what the sampler does, a fit in every warp of the product with the least "
             f"leave-one-out error kept. Fits choose by leave-one-out error against the 5 ps bound. The error of a "
             f"table side is its largest absolute test error, and the table below gives the worst over all "
             f"{len(sides)} table sides ({tests} test points in all).", "",
             "| warp | family | worst error (ps) | table sides within 5 ps | worst table side |",
             "|---|---|---|---|---|"]
    lines += [f"| {row.warp} | {row.family} | {row.worst_ps:.2f} | {row.within} of {row.sides} | "
              f"{row.worst_side} |" for row in rows]
    lines += ["", f"By this measure the best choice is the {winner.family} family in {winner.warp} axes, with a worst "
                  f"error of {winner.worst_ps:.2f} ps and {winner.within} of {winner.sides} table sides within "
                  f"5 ps.", ""]
    if skipped:
        lines += ["A side that stopped sampling before it held every training point has no full reference, so it "
                  "is left out of the measurement:", ""]
        lines += [f"- {reason}" for reason in skipped] + [""]
    return "\n".join(lines)


@click.command(name="families")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--out", default="doc/constraint_families.md", show_default=True)
@click.argument("cells", nargs=-1)
def families_command(corner, out, cells):
    """Compare axis warps and model families of constraint fits at points the fits never saw."""
    names = list(cells or DEFAULT_CELLS)
    try:
        kit = load_kit_json(corner)
        skipped: list[str] = []
        sides = [side for name in names for side in cell_sides(name, corner, kit, skipped)]
        errors = [(side.name, side_errors(side)) for side in sides]
        rows = summarise(errors)
    except (FamiliesError, kits.KitError, logic.CellError, CharacteriseError, sampler.SamplerError,
            SurrogateError) as error:
        raise click.ClickException(f"{type(error).__name__}: {error}") from None

    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(note(rows, sides, names, corner, command_line(), commit(), skipped))
    winner = best(rows)
    click.echo(f"families: {len(sides)} table sides, best {winner.warp} {winner.family} at "
               f"{winner.worst_ps:.2f} ps worst, written to {path}")
