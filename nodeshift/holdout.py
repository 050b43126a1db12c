import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nodeshift import cells as logic
from nodeshift import constraints as rules
from nodeshift import sampler, tables
from nodeshift.characterise import Characteriser, kit_tables, side_label

COLUMNS = ("cell", "arc", "table", "where", "side", "index_1", "index_2", "simulated", "written", "error", "bound",
           "verdict")
DELAY_TARGETS = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
                 "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}


class HoldoutError(Exception):
    pass


def delay_bound(simulated: float) -> float:
    return max(sampler.DELAY_BOUND_RELATIVE * abs(simulated), sampler.DELAY_BOUND_FLOOR)


def constraint_bound(simulated: float) -> float:
    return sampler.CONSTRAINT_BOUND


def _row(cell, arc, table, where, point, simulated, written, bound, side="-") -> dict:
    error = abs(written - simulated)
    return {"cell": cell, "arc": arc, "table": table, "where": where, "side": side,
            "index_1": point[0], "index_2": point[1],
            "simulated": simulated, "written": written, "error": error, "bound": bound,
            "verdict": "pass" if error <= bound else "miss"}


def _points(index_1, index_2, kind):
    return ([("holdout", point) for point in sampler.holdout_coordinates(index_1, index_2, kind)]
            + [("offgrid", point) for point in sampler.offgrid_points(index_1, index_2, kind)])


def arc_name(entry: dict) -> str:
    return f"{entry['pin']}<-{entry['related_pin']}:{entry['timing_type']}"


def delay_rows(characteriser: Characteriser, entry: dict, states: dict) -> list[dict]:
    cell = characteriser.cell
    arc = next(a for a in cell.delays if a.pin == entry["pin"] and a.related_pin == entry["related_pin"]
               and a.timing_type == entry["timing_type"])
    kit = kit_tables(characteriser.kit, cell, arc.pin, arc.related_pin, arc.timing_type)
    points = _points(kit["cell_rise"]["index_1"], kit["cell_rise"]["index_2"], "delay")
    jobs = [characteriser.delay_job(arc, s, c, states["rise"], states["fall"]) for _, (s, c) in points]
    results = characteriser.run(jobs)
    rows = []
    for (where, point), result in zip(points, results):
        for table, (edge, figure) in DELAY_TARGETS.items():
            written = entry["tables"][table]
            value = float(tables.bilinear(written["index_1"], written["index_2"], written["values"], *point))
            simulated = result[edge][figure] * 1e9
            rows.append(_row(cell.short_name, arc_name(entry), table, where, point, simulated, value,
                             delay_bound(simulated)))
    return rows


def worst_side(values: list[tuple[str, float]]) -> tuple[str, float]:
    """The side with the largest constraint, the first one on a tie."""
    if not values:
        raise HoldoutError("no side state was bisected")
    best = values[0]
    for label, value in values[1:]:
        if value > best[1]:
            best = (label, value)
    return best


def _side_prediction(summary: dict, point) -> tuple[float, float]:
    """The side's own surrogate at a check point (ns) and a bracket half width (s)."""
    for x, y, value in summary["checks"]:
        if abs(x - point[0]) <= 1e-9 * abs(x) and abs(y - point[1]) <= 1e-9 * abs(y):
            return value, max(2 * summary["loo_ps"] * 1e-12, rules.HALF_WIDTH_MINIMUM)
    raise HoldoutError(f"the fit of side {side_label(summary['side'])} gave no prediction at {point}")


def constraint_rows(characteriser: Characteriser, entry: dict, report: dict) -> list[dict]:
    cell = characteriser.cell
    arc = next(a for a in cell.constraints if a.pin == entry["pin"] and a.related_pin == entry["related_pin"]
               and entry["timing_type"] in a.types)
    kind = entry["timing_type"]
    kit = kit_tables(characteriser.kit, cell, arc.pin, arc.related_pin, kind)
    name = f"{entry['pin']}->{entry['related_pin']} {kind}"
    rows = []
    for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
        table_name = f"{name} {table}"
        if table_name not in report["tables"]:
            raise HoldoutError(f"{cell.short_name} {table_name}: the report has no sides")
        summaries = report["tables"][table_name]["sides"]
        written = entry["tables"][table]
        index_1, index_2 = kit[table]["index_1"], kit[table]["index_2"]
        points = _points(index_1, index_2, "constraint")
        span = characteriser.other_span(kind, index_1, index_2)

        # Every side state is bisected at every point, and the worst is compared with the table
        def one(item):
            (where, point), summary = item
            predicted, half = _side_prediction(summary, point)
            found = characteriser.bisect_point(arc, kind, edge, summary["side"], point[0], point[1], span,
                                               predicted * 1e-9, half)
            return side_label(summary["side"]), found["value"] * 1e9

        work = [(item, summary) for item in points for summary in summaries]
        with ThreadPoolExecutor(len(work)) as pool:
            found = list(pool.map(one, work))
        for number, (where, point) in enumerate(points):
            values = found[number * len(summaries):(number + 1) * len(summaries)]
            label, simulated = worst_side(values)
            value = float(tables.bilinear(written["index_1"], written["index_2"], written["values"], *point))
            row = _row(cell.short_name, arc_name(entry), table, where, point, simulated, value,
                       constraint_bound(0.0), label)
            row["sides"] = dict(values)
            rows.append(row)
    return rows


def run_holdout(characteriser: Characteriser, result: dict, report: dict) -> list[dict]:
    jobs = []
    with ThreadPoolExecutor(16) as pool:
        for entry in result["timing"]:
            if entry["timing_type"] == "min_pulse_width":
                continue
            if "cell_rise" in entry["tables"]:
                states = report["side_states"][f"{entry['related_pin']}->{entry['pin']} {entry['timing_type']}"]
                jobs.append(pool.submit(delay_rows, characteriser, entry, states))
            else:
                jobs.append(pool.submit(constraint_rows, characteriser, entry, report))
        rows = [row for job in jobs for row in job.result()]
    return rows


def write_rows(path: Path, rows: list[dict]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def side_values(rows: list[dict]) -> list[dict]:
    """Every side state's bisected value at the constraint holdout and off-grid points (ns)."""
    return [{"cell": row["cell"], "arc": row["arc"], "table": row["table"], "where": row["where"],
             "point": [row["index_1"], row["index_2"]], "sides": row["sides"]}
            for row in rows if "sides" in row]


def read_rows(path: Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise HoldoutError(f"{path} not found; run nodeshift holdout first")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise HoldoutError(f"{path} does not have the columns {', '.join(COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            try:
                for key in ("index_1", "index_2", "simulated", "written", "error", "bound"):
                    row[key] = float(row[key])
            except (TypeError, ValueError):
                raise HoldoutError(f"{path} line {number}: a figure is not a number") from None
            if not row["side"]:
                raise HoldoutError(f"{path} line {number}: no side state")
            if row["verdict"] not in ("pass", "miss"):
                raise HoldoutError(f"{path} line {number}: verdict {row['verdict']!r}")
            if (row["error"] <= row["bound"]) != (row["verdict"] == "pass"):
                raise HoldoutError(f"{path} line {number}: verdict disagrees with its error and bound")
            rows.append(row)
    if not rows:
        raise HoldoutError(f"{path} holds no rows")
    return rows


def worst_by_arc(rows: list[dict]) -> dict[str, dict]:
    return worst_by(rows, lambda row: row["arc"])


def worst_by(rows: list[dict], group) -> dict[str, dict]:
    """Worst row (largest error over bound) of every group, the first one on a tie."""
    worst = {}
    for row in rows:
        key = group(row)
        ratio = row["error"] / row["bound"]
        if key not in worst or ratio > worst[key]["error"] / worst[key]["bound"]:
            worst[key] = row
    return worst


def misses(rows: list[dict]) -> dict[str, dict]:
    return {arc: row for arc, row in worst_by_arc(rows).items() if row["verdict"] == "miss"}


def pending_key(cell: str, corner: str, arc: str) -> str:
    return f"arc:{cell}/{corner}/{arc}"


def unlisted(rows: list[dict], corner: str, pending: dict[str, str]) -> list[str]:
    """Arcs that miss their bound and do not stand on the pending list."""
    return [f"{row['cell']} {arc}: {row['table']} {row['where']} error {row['error'] * 1000:.2f} ps "
            f"against {row['bound'] * 1000:.2f} ps"
            for arc, row in misses(rows).items() if pending_key(row["cell"], corner, arc) not in pending]


def unlisted_failures(result: dict, corner: str, pending: dict[str, str]) -> list[str]:
    """Arcs that could not be characterised and do not stand on the pending list."""
    cell = result["cell"].removeprefix("sky130_fd_sc_hd__")
    return [f"{cell} {failure['arc']}: {failure['reason']}" for failure in result.get("failed", [])
            if pending_key(cell, corner, failure["arc"]) not in pending]
