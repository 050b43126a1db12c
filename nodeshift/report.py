import json
from pathlib import Path

from nodeshift import holdout as held
from nodeshift import liberty, provenance, sampler
from nodeshift.context import side_label
from nodeshift.paths import liberty_path, short_name

CLASSES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
DELAY_TABLES = ("cell_rise", "cell_fall")


class ReportError(Exception):
    pass


def arc_class(row: dict) -> str:
    if row["table"] in CLASSES:
        return CLASSES[row["table"]]
    return row["arc"].split(":")[1].split("_")[0]


def _load(path: Path) -> dict:
    if not path.is_file():
        raise ReportError(f"{path} not found")
    return json.loads(path.read_text())


def slew_interval(index: list[float], slew: float) -> tuple[float, float]:
    """The interval of a written slew index that holds a point, the left end included and the last closed."""
    for low, high in zip(index, index[1:]):
        if low <= slew < high:
            return low, high
    if slew == index[-1]:
        return index[-2], index[-1]
    raise ReportError(f"slew {slew:g} ns lies outside the written index {index[0]:g} to {index[-1]:g} ns")


def delay_bias(rows: list[dict], indices: dict[tuple[str, str, str], list[float]]) -> list[str]:
    """Which way the written delays err at the kit grid and off-grid points of the holdout, and where."""
    delays = [row for row in rows if row["table"] in DELAY_TABLES]
    if not delays:
        raise ReportError("the holdout has no delay rows")
    lines = ["### Direction of the delay errors", "",
             "The table below counts the delay points of the holdout (cell_rise and cell_fall) at which the written "
             "table is faster than ngspice, with the largest shortfall as a share of the simulated delay and the "
             "slew interval of the written table that holds most of the faster points.", "",
             "| points | count | table faster | largest shortfall | slew interval with most faster points (ns) |",
             "|---|---|---|---|---|"]
    for where, title in (("holdout", "kit grid"), ("offgrid", "off-grid")):
        group = [row for row in delays if row["where"] == where]
        if not group:
            raise ReportError(f"the holdout has no {title} delay rows")
        faster = [row for row in group if row["written"] < row["simulated"]]
        intervals: dict[tuple[float, float], int] = {}
        for row in faster:
            key = (row["cell"], row["arc"], row["table"])
            if key not in indices:
                raise ReportError(f"{' '.join(key)}: no written table gives its slew index")
            interval = slew_interval(indices[key], row["index_1"])
            intervals[interval] = intervals.get(interval, 0) + 1
        largest = max((row["simulated"] - row["written"]) / row["simulated"] for row in group)
        busiest = ""
        if faster:
            low, high = max(sorted(intervals), key=lambda interval: intervals[interval])
            busiest = f"{low:g} to {high:g} ({intervals[(low, high)]})"
        lines.append(f"| {title} | {len(group)} | {len(faster)} | {max(0.0, largest) * 100:.1f}% | {busiest} |")
    missed = [row for row in delays if row["verdict"] != "pass"]
    verdict = (f"{len(missed)} of the {len(delays)} points miss the bound of 5% or 2 ps, and their arcs are left out "
               f"of the Liberty." if missed else f"All {len(delays)} points pass the bound of 5% or 2 ps.")
    return lines + ["",
                    f"{verdict} A lean towards one side between grid lines is allowed "
                    "by the way the table is written. At a kit grid point the written delay is the surrogate itself, "
                    "so its error is the surrogate's. Between grid lines the table is interpolated from the surrogate "
                    "sampled on the kit's index and on the midpoints that the interpolation check inserted. That check "
                    "adds a midpoint only where bilinear interpolation strays more than 2% from the surrogate at the "
                    "middle of an interval or a cell, so there the table may differ from the surrogate by up to 2%, and "
                    "from ngspice by that plus the surrogate's own error. Where delay grows with input slew more "
                    "slowly than a straight line, the interpolated value lies below the curve, and the table reads "
                    "faster than ngspice.", ""]


def cell_files(corner: str, cell: str, fit_root: Path, lib_root: Path) -> dict:
    """What the report reads of one cell: its fits, the holdout and the runs named in its Liberty header."""
    folder = fit_root / cell
    try:
        meta, rows = held.read_holdout(folder / "holdout.csv")
        written = liberty.read_runs(liberty_path(lib_root, corner, cell))
    except (held.HoldoutError, liberty.LibertyError) as error:
        raise ReportError(str(error)) from None
    return {"result.json": _load(folder / "result.json"), "report.json": _load(folder / "report.json"),
            "meta": meta, "rows": rows, "liberty": written, "folder": folder}


def figure_runs(files: dict[str, dict]) -> dict[str, dict]:
    """Every run that made a figure of the report, by the file that records it."""
    runs = {}
    for cell, found in files.items():
        for name in ("result.json", "report.json"):
            try:
                runs[f"{cell} {name}"] = provenance.check_stamp(found[name].get("run"), str(found["folder"] / name))
            except provenance.ProvenanceError as error:
                raise ReportError(str(error)) from None
        runs[f"{cell} holdout.csv"] = {key: found["meta"][key] for key in ("command", "commit", "clean")}
        for key, run in found["liberty"].items():
            runs[f"{cell} Liberty ({key} run)"] = run
    return runs


def check_signoff_age(corner: str, cells: list[str], lib_root: Path, signoff_report: Path) -> None:
    """signoff's report must be newer than every Liberty file it is taken to judge."""
    if not signoff_report.is_file():
        raise ReportError(f"{signoff_report} not found")
    for cell in cells:
        path = liberty_path(lib_root, corner, cell)
        if path.stat().st_mtime > signoff_report.stat().st_mtime:
            raise ReportError(f"{signoff_report} is older than {path}; run signoff again")


def run_record(corner: str, fit_root: Path) -> dict:
    """The wall time, transients and deck loads that `nodeshift run` recorded for the whole corner."""
    path = fit_root / corner / "run.json"
    record = _load(path)
    for key in ("run", "cells", "workers", "seconds", "transients", "cached", "deck_loads"):
        if key not in record:
            raise ReportError(f"{path} has no {key}")
    return record


def full_run(records: dict[str, dict], cells: list[str]) -> list[str]:
    """One row per corner as its run recorded it, and the totals against the architecture's estimate."""
    lines = ["## Full run", "",
             "Each row is what `nodeshift run` recorded for a whole corner: the run's command, its workers, the "
             "wall time from the kit to the last holdout, the transients that ngspice ran, the runs that the run "
             "cache answered (a deck that an earlier run or the same run had already simulated), and the deck "
             "loads (models and circuit read into a worker). Runs that overlapped in time shared the machine's "
             "cores, so their wall times are not added.", "",
             "| corner | run | cells | workers | wall time (min) | transients | cache answers | deck loads |",
             "|---|---|---|---|---|---|---|---|"]
    transients, cached, loads = 0, 0, 0
    for corner, record in records.items():
        missing = [cell for cell in cells if cell not in [short_name(name) for name in record["cells"]]]
        if missing:
            raise ReportError(f"the run recorded at {corner} did not characterise {', '.join(missing)}")
        transients += record["transients"]
        cached += record["cached"]
        loads += record["deck_loads"]
        lines.append(f"| {corner} | `{record['run']['command']}` | {len(record['cells'])} | {record['workers']} | "
                     f"{record['seconds'] / 60:.1f} | {record['transients']} | {record['cached']} | "
                     f"{record['deck_loads']} |")
    lines += ["", f"The {len(records)} corners ran {transients} transients, took {cached} answers from the cache "
                  f"and loaded {loads} decks. The architecture's estimate for a full run is about 2.5 hours on 8 "
                  f"cores for characterisation and about 3,500 defect simulations together, of which about 40 "
                  f"minutes are constraint bisection (design review, finding R11). The dictionary is not built yet, "
                  f"so only the characterisation part is measured here.", ""]
    return lines


def characterisation(corners: list[str], cells: list[str], fit_root: Path, lib_root: Path, signoff_report: Path,
                     signoff_command: str, own: dict, step_studies: list[Path]) -> str:
    """The report over corners; own is the run that writes it, which must be at the figures' commit too.

    fit_root holds a folder per corner, with the run record and a folder per cell."""
    if not corners:
        raise ReportError("no corner to report")
    files = {(corner, cell): cell_files(corner, cell, fit_root / corner, lib_root)
             for corner in corners for cell in cells}
    records = {corner: run_record(corner, fit_root) for corner in corners}
    runs = {f"{corner} {key}": run for corner in corners
            for key, run in figure_runs({cell: files[(corner, cell)] for cell in cells}).items()}
    for corner, record in records.items():
        try:
            runs[f"{corner} run record"] = provenance.check_stamp(record["run"], str(fit_root / corner / "run.json"))
        except provenance.ProvenanceError as error:
            raise ReportError(str(error)) from None
    try:
        commit = provenance.one_commit({"this report": own, **runs})
    except provenance.ProvenanceError as error:
        raise ReportError(str(error)) from None
    for corner in corners:
        check_signoff_age(corner, cells, lib_root, signoff_report)
    commands = sorted({run["command"] for key, run in runs.items() if "Liberty (liberty run)" not in key})
    lines = [f"<!-- Generated by nodeshift: {own['command']}, commit {commit}. Do not edit; rebuild with the "
             f"command. -->",
             "", "# Characterisation at " + ", ".join(corners), "",
             f"The figures below were read from the fits, holdout and Liberty files that "
             f"{' and '.join(f'`{text}`' for text in commands)} made at commit {commit} with a clean tree. The kit "
             f"median error is signoff's figure from `{signoff_command}`, read from {signoff_report}, which is "
             f"newer than the Liberty files it judged. Transient counts per table are the runs each table asked "
             f"for, whether ngspice ran them or the cache answered.", ""]
    lines += full_run(records, cells)
    lines += step_section(step_studies)
    figures = _load(signoff_report).get("figures")
    if not isinstance(figures, dict):
        raise ReportError(f"{signoff_report} has no figures")
    for corner in corners:
        lines += corner_sections(corner, cells, {cell: files[(corner, cell)] for cell in cells}, figures,
                                 signoff_report)
    return "\n".join(lines).rstrip("\n") + "\n"


def corner_sections(corner: str, cells: list[str], files: dict[str, dict], figures: dict,
                    signoff_report: Path) -> list[str]:
    """Transients, retries, holdout, delay bias and kit median of one corner."""
    lines = [f"## {corner}", ""]

    # TRANSIENTS
    lines += ["### Transients per table", "",
              "One delay transient times both edges of an arc in one side state of each, so it serves the arc's "
              "two table pairs (delay and slew of each edge), and a full 7 by 7 grid costs 49 transients per arc "
              "and side state. A clear arc times only the falling output, so its transients serve one pair. Each "
              "side state is sampled on its own, and the points sampled are summed over them. The candidates "
              "are the kit grid and the midpoints of its load intervals, less the holdout points, and the grid "
              "refined once in both axes joins them when they run out first. The written grid is the kit's index "
              "plus the midpoints that the interpolation check inserted.", "",
              "| cell | table | side states | points sampled | candidates | transients | candidates and holdout | "
              "written grid | model | stop |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    delay_transients, delay_tables = 0, 0
    constraint_rows = []
    side_transients, side_count = 0, 0
    for cell in cells:
        report = files[cell]["report.json"]
        for name, table in sorted(report["tables"].items()):
            if "transients" not in table:
                raise ReportError(f"{cell} {name}: the report has no transient count")
            written = "x".join(str(size) for size in table["written"])
            if table["kind"] == "delay":
                if not table.get("sides"):
                    raise ReportError(f"{cell} {name}: the report has no side states")
                winners = ", ".join(sorted({winner for found in table["winners"].values() for winner in found}))
                full = table["candidates"] + sampler.HOLDOUT_COUNT
                delay_transients += table["transients"]
                # A clear or preset arc times one edge, so its transients serve one table pair
                delay_tables += len([target for target in table["winners"] if target.startswith("cell_")])
                lines.append(f"| {cell} | {name} | {len(table['sides'])} | {table['simulated']} | "
                             f"{table['candidates']} | {table['transients']} | {full} | {written} | {winners} | "
                             f"{', '.join(table['stop'])} |")
                continue
            if not table.get("sides"):
                raise ReportError(f"{cell} {name}: the report has no side states")
            for side in table["sides"]:
                if "transients" not in side:
                    raise ReportError(f"{cell} {name}: a side state has no transient count")
                side_transients += side["transients"]
                side_count += 1
                winners = ", ".join(f"{side['winners'][target]} in {side['warps'][target]}"
                                    for target in sorted(side["winners"]))
                constraint_rows.append(
                    f"| {cell} | {name} | {side_label(side['side'])} | {side['simulated']} | {side['candidates']} | "
                    f"{side['refined']} | {side['transients']} | {written} | {winners} | {side['stop']} |")
            side_transients += table["relaxed_transients"]
            constraint_rows.append(f"| {cell} | {name} | relaxed runs, all sides | | | | "
                                   f"{table['relaxed_transients']} | {written} | | |")
    if delay_tables:
        lines += ["", f"Delay and slew table pairs used {delay_transients / delay_tables:.1f} transients each on "
                      f"average, against the goal of at most 16 and the 49 of a full 7 by 7 grid.", ""]
    if constraint_rows:
        lines += ["### Transients per constraint table and side state", "",
                  "Each side state of a constraint table is sampled on its own from the kit grid refined once "
                  "(5 by 5 on the kit's 3 by 3), less the three holdout points. The start design is the whole "
                  "kit grid. A side's count holds every bisection trial of its sampled points, and the relaxed "
                  "runs are counted once per table, because each is shared along the other slew axis. The pool "
                  "column counts the candidates at the end, with the points that refinement added (refined).",
                  "", "| cell | table | side | points sampled | pool | refined | transients | written grid | "
                  "model | stop |", "|---|---|---|---|---|---|---|---|---|---|"]
        lines += constraint_rows
        lines += ["", f"Constraint tables used {side_transients / side_count:.1f} transients per side state on "
                      f"average, relaxed runs included, against the goal of at most 120 and about 350 per table "
                      f"(one side) in the first library. The goal is reported and not a gate.", ""]

    # RETRIES
    retried_rows, runs_total, retried_total = [], 0, 0
    for cell in cells:
        counts = files[cell]["report.json"].get("retries")
        if not isinstance(counts, dict) or not counts:
            raise ReportError(f"{cell}: the report has no retry counts")
        for name, count in sorted(counts.items()):
            runs_total += count["runs"]
            retried_total += count["retried"]
            if count["retried"]:
                retried_rows.append(f"| {cell} | {name} | {count['runs']} | {count['retried']} |")
    lines += ["### Runs accepted after a retry", "",
              "A run whose transient or measurement fails is run once more with gear integration at half the "
              "maximum step, and the second result is accepted when it succeeds. A run that fails twice is an "
              "error for its arc. Runs are counted per table as the table asked for them, cache answers included.",
              ""]
    if retried_rows:
        lines += ["| cell | table | runs | accepted after a retry |", "|---|---|---|---|", *retried_rows, "",
                  f"{retried_total} of {runs_total} runs were accepted after a retry. No other table had one.", ""]
    else:
        lines += [f"None of the {runs_total} runs needed a retry.", ""]

    # HOLDOUT
    lines += ["### Worst holdout error per arc class and side state", "",
              "The holdout runs ngspice directly at the fixed holdout points of each table and at two off-grid "
              "points, and compares with the value interpolated from the written table. For delays the holdout "
              "is six kit grid points. For constraints it is three points of the refined grid that are not kit "
              "points and were never candidates, and the off-grid points lie a third of an interval in from a "
              "grid line, outside the candidate pool. Every side state is timed or bisected there, and the worst "
              "side is compared with the written value. The side column names that worst side. The "
              "bound is 5% or 2 ps for delay and slew and 5 ps for constraints. An arc that misses is left out of "
              "the Liberty and stands on `signoff/pending`.", "",
              "| cell | class | side | worst arc | table | where | error (ps) | bound (ps) | verdict |",
              "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        rows = files[cell]["rows"]
        worst = held.worst_by(rows, lambda row: (arc_class(row), row["side"]))
        for (key, side), row in sorted(worst.items()):
            where = f"{row['where']} ({row['index_1']:g}, {row['index_2']:g})"
            lines.append(f"| {cell} | {key} | {side} | {row['arc']} | {row['table']} | {where} | "
                         f"{row['error'] * 1000:.2f} | {row['bound'] * 1000:.2f} | {row['verdict']} |")

    # DELAY BIAS
    bias_rows, indices = [], {}
    for cell in cells:
        bias_rows += files[cell]["rows"]
        for entry in files[cell]["result.json"]["timing"]:
            for table in DELAY_TABLES:
                if table in entry["tables"]:
                    indices[(cell, held.arc_name(entry), table)] = entry["tables"][table]["index_1"]
    lines += [""] + delay_bias(bias_rows, indices)

    # KIT MEDIAN
    extracted = figures.get(f"kit_median_error_{corner}_extracted_pct")
    if extracted is None:
        raise ReportError(f"{signoff_report} has no kit median figure for {corner}")
    constraints = figures.get(f"kit_median_error_{corner}_constraints_pct")
    lines += ["### Kit median error", "",
              f"signoff's reference check puts the median error of our delays and slews against the kit's tables "
              f"at {extracted:.2f}% (bound 10% on extracted netlists)."]
    if constraints is not None:
        lines.append(f"Constraints, which signoff does not judge against the kit, differ by {constraints:.1f}% at "
                     f"the median.")
    return lines + [""]


def step_section(step_studies: list[Path]) -> list[str]:
    """The time step studies, one per corner studied; the steps they choose serve every corner."""
    if not step_studies:
        raise ReportError("no step study to report")
    lines = ["## Time step of constraint and pulse-width decks", "",
             "The maximum time step of constraint and pulse-width decks is the largest at which a bisected value "
             "moves less than 0.5 ps against half that step, at one point per cell kind.", ""]
    for path in step_studies:
        study = _load(path)
        for key in ("generated_by", "corner", "points", "chosen"):
            if key not in study:
                raise ReportError(f"{path} has no {key}")
        lines += [f"### Step study at {study['corner']}", "",
                  f"The study was `{study['generated_by']['command']}` at commit {study['generated_by']['commit']}.",
                  "", "| cell | check | point (ns) | step (ps) | value (ps) | move against half the step (ps) |",
                  "|---|---|---|---|---|---|"]
        for point in study["points"]:
            move = "" if point.get("move_ps") is None else f"{point['move_ps']:.2f}"
            lines.append(f"| {point['cell']} | {point['check']} | {point['point']} | {point['step_ps']:g} | "
                         f"{point['value_ps']:.2f} | {move} |")
        chosen = ", ".join(f"{kind} {step:g} ps" for kind, step in sorted(study["chosen"].items()))
        lines += ["", f"Chosen steps at {study['corner']}: {chosen}.", ""]
    return lines
