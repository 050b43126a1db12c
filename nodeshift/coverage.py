import bisect
import math
import os
from pathlib import Path

import matplotlib
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from nodeshift import provenance
from nodeshift.dictionary import DictionaryError
from nodeshift.paths import short_name

BIN_EDGES = (-2, 2, 5, 10, 20, 50, 100, 200, 500)  # ps, bins [low, high) with an open bin below and above
TOP_LABEL = f"≥{BIN_EDGES[-1]:g} ps, slow, over limit"
KINDS = ("delay", "setup")
KIND_LEGENDS = {"delay": "delay (CLK-to-Q, GATE-to-Q, D-to-Q, CLK-to-GCLK)", "setup": "setup of D, GATE and SCE"}
VERDICTS = ("voltage", "current", "undetected", "unsimulated")
RECORD_FIELDS = {"value": ("ps", "defect_ps"), "slow": ("bound_ps",), "over_limit": ("limit_ps",),
                 "error": ("reason",)}
BEYOND = ("slow", "over_limit")  # records that go to the open top bin


# BINS

def bin_labels() -> list[str]:
    inner = [f"{low:g} to {high:g}" for low, high in zip(BIN_EDGES, BIN_EDGES[1:])]
    return [f"< {BIN_EDGES[0]:g}", *inner, TOP_LABEL]


def binned(records: list[dict]) -> tuple[list[int], int]:
    """Rows per bin, from each row's worst record, and the rows that are errors and so not binned."""
    counts = [0] * (len(BIN_EDGES) + 1)
    errors = 0
    for record in records:
        if record["kind"] == "value":
            counts[bisect.bisect_right(BIN_EDGES, record["ps"])] += 1
        elif record["kind"] in BEYOND:
            counts[-1] += 1
        elif record["kind"] == "error":
            errors += 1
        else:
            raise DictionaryError(f"a shift record of kind {record['kind']!r} can't be binned")
    return counts, errors


def worst_shift(records: dict[str, dict], names: list[str]) -> dict:
    """The record of the largest slowdown among the named quantities. A slow or over-limit record
    outranks every value, and an error stands for the row wherever no such record does, because
    the largest value is then unknown."""
    if not names:
        raise DictionaryError("no quantity to take the largest shift of")
    missing = [name for name in names if name not in records]
    if missing:
        raise DictionaryError(f"no shift of {' '.join(missing)}")
    chosen = [records[name] for name in names]
    for kinds in (BEYOND, ("error",)):
        found = [record for record in chosen if record["kind"] in kinds]
        if found:
            return found[0]
    return max(chosen, key=lambda record: record["ps"])


# CHECKS

def finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_record(where: str, record) -> None:
    kind = record.get("kind") if isinstance(record, dict) else None
    if kind not in RECORD_FIELDS:
        raise DictionaryError(f"{where}: shift record of kind {kind!r}, not one of {', '.join(RECORD_FIELDS)}")
    fields = RECORD_FIELDS[kind]
    # a value timed at the furthest relaxed distance, where no pair agreed, carries a note saying so
    optional = {"note"} if kind == "value" else set()
    if set(record) - optional != {"kind", *fields}:
        raise DictionaryError(f"{where}: a {kind} record holds {' '.join(sorted(record))}, "
                              f"not kind {' '.join(fields)}")
    if kind == "error":
        if not isinstance(record["reason"], str) or not record["reason"].strip():
            raise DictionaryError(f"{where}: an error record gives no reason")
        return
    for field in fields:
        if not finite(record[field]):
            raise DictionaryError(f"{where}: {field} {record[field]!r} is not a finite number")


def check_row(cell: str, row: dict, good: dict, quantities: dict[str, str]) -> None:
    where = f"{cell} {row.get('defect')}"
    for key in ("defect", "site"):
        if not isinstance(row.get(key), str) or not row[key]:
            raise DictionaryError(f"{where}: the row names no {key}")
    if row.get("kind") not in ("bridge", "open"):
        raise DictionaryError(f"{where}: kind {row.get('kind')!r} is neither bridge nor open")
    for key in ("verdict", "stuck_at_verdict"):
        if row.get(key) not in VERDICTS:
            raise DictionaryError(f"{where}: {key} {row.get(key)!r} is not one of {', '.join(VERDICTS)}")
    if "shifts" not in row:
        raise DictionaryError(f"{where}: the row holds no shifts entry")
    working = row.get("levels") == good
    shifts = row["shifts"]
    reason = row.get("no_shift")
    if shifts is None:
        if working:
            raise DictionaryError(f"{where}: the row works logically and has no shifts")
        if not isinstance(reason, str) or not reason.strip():
            raise DictionaryError(f"{where}: the row has no shifts and gives no reason")
        return
    if reason is not None:
        raise DictionaryError(f"{where}: the row has both shifts and a reason for none")
    if not working:
        raise DictionaryError(f"{where}: the row has shifts but reads other levels than the defect-free cell")
    if not isinstance(shifts, dict):
        raise DictionaryError(f"{where}: shifts are not a table of quantities")
    unknown = sorted(set(shifts) - set(quantities))
    if unknown:
        raise DictionaryError(f"{where}: shifts of {' '.join(unknown)}, which the shift run does not measure")
    missing = [name for name in quantities if name not in shifts]
    if missing:
        raise DictionaryError(f"{where}: no shift of {' '.join(missing)}")
    for name, record in shifts.items():
        check_record(f"{where} {name}", record)


def check_site(cell: str, site: str, group: list[dict]) -> None:
    for key in ("kind", "verdict", "stuck_at_verdict"):
        if len({row[key] for row in group}) > 1:
            raise DictionaryError(f"{cell} site {site}: its rows differ in {key}")
    starts = [row.get("start") for row in group]
    if group[0]["kind"] == "bridge" and starts != [None]:
        raise DictionaryError(f"{cell} bridge {site}: {len(group)} rows with starts {starts}, not one without")
    if group[0]["kind"] == "open" and (len(starts) != 2 or set(starts) != {0, 1}):
        raise DictionaryError(f"{cell} open {site}: rows with starts {starts}, not one started at 0 and one at 1")


def check(cell: str, content: dict) -> None:
    """A dictionary with its delay shifts, each row's shifts or its reason for none, and one verdict per site."""
    shift_run = content.get("shift_run")
    if shift_run is None:
        raise DictionaryError(f"{cell}: the dictionary has no delay shifts; run nodeshift dictionary shifts {cell}")
    if short_name(content["cell"]) != cell:
        raise DictionaryError(f"{cell}: the dictionary given is that of {content['cell']}")
    provenance.check_stamp(content.get("run"), f"{cell} dictionary")
    if not isinstance(shift_run, dict):
        raise DictionaryError(f"{cell}: shift_run is not a table")
    provenance.check_stamp(shift_run.get("run"), f"{cell} shift run")
    if not finite(shift_run.get("seconds")) or shift_run["seconds"] < 0:
        raise DictionaryError(f"{cell}: the shift run's seconds {shift_run.get('seconds')!r} are not a number")
    for key in ("transients", "cached"):
        value = shift_run.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise DictionaryError(f"{cell}: the shift run's {key} {value!r} is not a count")
    quantities = shift_run.get("quantities")
    if not isinstance(quantities, dict) or not set(quantities.values()) <= set(KINDS):
        raise DictionaryError(f"{cell}: the shift run's quantities must each be of kind delay or setup")
    for kind in KINDS:
        if kind not in quantities.values():
            raise DictionaryError(f"{cell}: the shift run measures no {kind} quantity")

    rows = content["rows"][1:]
    if not rows:
        raise DictionaryError(f"{cell}: the dictionary holds no defect")
    good = content["rows"][0]["levels"]
    for row in rows:
        check_row(cell, row, good, quantities)
    for site, group in sites(content).items():
        check_site(cell, site, group)


def check_all(contents: dict[str, dict]) -> str:
    """Every dictionary checked, and the one corner they share."""
    if not contents:
        raise DictionaryError("no dictionary to report on")
    for cell, content in contents.items():
        check(cell, content)
    corners = sorted({content["corner"] for content in contents.values()})
    if len(corners) > 1:
        raise DictionaryError(f"the dictionaries are of {len(corners)} corners: {' '.join(corners)}")
    return corners[0]


# FIGURES

def sites(content: dict) -> dict[str, list[dict]]:
    groups: dict[str, list[dict]] = {}
    for row in content["rows"][1:]:
        groups.setdefault(row["site"], []).append(row)
    return groups


def shares(content: dict) -> dict:
    """Sites detected by each set, counted per site with unsimulated sites as not detected."""
    groups = sites(content)
    verdicts = [group[0]["verdict"] for group in groups.values()]
    stuck = [group[0]["stuck_at_verdict"] for group in groups.values()]
    return {"sites": len(groups), "defects": len(content["rows"]) - 1,
            "stuck_at": stuck.count("voltage"), "voltage": verdicts.count("voltage"),
            "with_current": verdicts.count("voltage") + verdicts.count("current"),
            "unsimulated": [site for site, group in groups.items() if group[0]["verdict"] == "unsimulated"],
            "undetected": {site: [row["defect"] for row in group] for site, group in groups.items()
                           if group[0]["verdict"] == "undetected"}}


def kind_names(content: dict) -> dict[str, list[str]]:
    quantities = content["shift_run"]["quantities"]
    return {kind: [name for name, found in quantities.items() if found == kind] for kind in KINDS}


def working(content: dict, verdicts=VERDICTS) -> list[dict]:
    return [row for row in content["rows"][1:] if row["shifts"] is not None and row["verdict"] in verdicts]


def histogram(content: dict, verdicts=VERDICTS) -> dict[str, tuple[list[int], int]]:
    """Per kind, the working rows per bin at their largest shift of that kind, and the rows not binned."""
    names = kind_names(content)
    rows = working(content, verdicts)
    return {kind: binned([worst_shift(row["shifts"], names[kind]) for row in rows]) for kind in KINDS}


def summed(histograms: list[dict]) -> dict[str, tuple[list[int], int]]:
    total = {}
    for kind in KINDS:
        counts = [sum(found[kind][0][index] for found in histograms) for index in range(len(BIN_EDGES) + 1)]
        total[kind] = (counts, sum(found[kind][1] for found in histograms))
    return total


def errors(content: dict) -> list[tuple[str, str, str]]:
    return [(row["defect"], name, record["reason"]) for row in working(content)
            for name, record in row["shifts"].items() if record["kind"] == "error"]


# REPORT

def listed(words: list[str]) -> str:
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def run_text(run: dict) -> str:
    text = f"`{run['command']}` at {run['commit']}"
    return text if run["clean"] else f"{text} with uncommitted changes"


def share(count: int, total: int) -> str:
    return f"{count} ({100 * count / total:.1f}%)"


def figure(record: dict) -> str:
    if record["kind"] == "value":
        return f"{record['ps']:+.1f}"
    if record["kind"] == "slow":
        return f"slow, {record['bound_ps']:.0f}"
    if record["kind"] == "over_limit":
        return f"over limit, {record['limit_ps']:.0f}"
    return "error"


def largest(shifts: dict[str, dict]) -> tuple[tuple, str]:
    """Sort key and figure of a row's largest shift over all its quantities. Where a quantity failed
    and none is slow or over the limit, the largest measured value is a lower bound, and the row is
    ranked by it."""
    worst = worst_shift(shifts, list(shifts))
    if worst["kind"] in BEYOND:
        return (0, 0.0), figure(worst)
    if worst["kind"] == "value":
        return (1, -worst["ps"]), figure(worst)
    values = [record for record in shifts.values() if record["kind"] == "value"]
    if not values:
        return (2, 0.0), "error"
    best = max(values, key=lambda record: record["ps"])
    return (1, -best["ps"]), f"at least {best['ps']:+.1f}"


def histogram_table(columns: dict[str, dict]) -> list[str]:
    """Bins down, a delay and a setup column for each cell and for all cells."""
    heads = [f"{name} {kind}" for name in columns for kind in KINDS]
    lines = ["| shift (ps) | " + " | ".join(heads) + " |", "|---" * (len(heads) + 1) + "|"]
    for index, label in enumerate(bin_labels()):
        counts = [found[kind][0][index] for found in columns.values() for kind in KINDS]
        lines.append(f"| {label} | " + " | ".join(str(count) for count in counts) + " |")
    apart = [found[kind][1] for found in columns.values() for kind in KINDS]
    lines.append("| not binned, a quantity failed | " + " | ".join(str(count) for count in apart) + " |")
    rows = [sum(found[kind][0]) + found[kind][1] for found in columns.values() for kind in KINDS]
    lines.append("| working rows | " + " | ".join(str(count) for count in rows) + " |")
    return lines


def columns_of(contents: dict[str, dict], verdicts=VERDICTS) -> dict[str, dict]:
    found = {cell: histogram(content, verdicts) for cell, content in contents.items()}
    return {**found, "all": summed(list(found.values()))}


def detection_section(contents: dict[str, dict]) -> list[str]:
    lines = ["## Detection", "",
             "| cell | verdicts from | sites | defects | stuck-at set by voltage | full set by voltage | "
             "full set with current |", "|---|---|---|---|---|---|---|"]
    found = {cell: shares(content) for cell, content in contents.items()}
    for cell, counts in found.items():
        total = counts["sites"]
        lines.append(f"| {cell} | {run_text(contents[cell]['run'])} | {total} | {counts['defects']} | "
                     f"{share(counts['stuck_at'], total)} | {share(counts['voltage'], total)} | "
                     f"{share(counts['with_current'], total)} |")
    total = sum(counts["sites"] for counts in found.values())
    summed_counts = {key: sum(counts[key] for counts in found.values())
                     for key in ("defects", "stuck_at", "voltage", "with_current")}
    lines.append(f"| all cells | each cell's run | {total} | {summed_counts['defects']} | "
                 f"{share(summed_counts['stuck_at'], total)} | {share(summed_counts['voltage'], total)} | "
                 f"{share(summed_counts['with_current'], total)} |")
    lines += ["", "Shares are of all sites. The stuck-at set counts by voltage alone, on its own sequences. The full "
              "set with current adds the sites whose IDDQ at a static strobe exceeds ten times the defect-free "
              "worst state from every start value not already detected by voltage. An unsimulated site counts as "
              "not detected in every share."]
    unsimulated = [f"{cell} {site}" for cell, counts in found.items() for site in counts["unsimulated"]]
    if unsimulated:
        lines[-1] += f" The unsimulated {'sites are' if len(unsimulated) > 1 else 'site is'} {listed(unsimulated)}."
    else:
        lines[-1] += " No site stands as unsimulated."
    return lines + [""]


def shift_section(contents: dict[str, dict], png: str) -> list[str]:
    lines = ["## Delay shift", "",
             "A row works logically when its levels equal the defect-free levels at every strobe, and only such a "
             "row has delay shifts. A shift is the defective cell's figure less the defect-free RC view's at the "
             "reference point of the kit grid, positive where the defective cell is slower. The quantities of each "
             "kind are these.", "",
             "| cell | delay | setup | working rows | rows without a shift |", "|---|---|---|---|---|"]
    for cell, content in contents.items():
        names = kind_names(content)
        count = len(working(content))
        lines.append(f"| {cell} | {' '.join(names['delay'])} | {' '.join(names['setup'])} | {count} | "
                     f"{len(content['rows']) - 1 - count} |")
    lines += ["", "Each working row is counted once per kind, at its largest shift over the quantities of that kind. "
              "Bins are half-open, taking their lower edge and not their upper one. The top bin is open and also "
              "holds each row with a quantity of the kind beyond measure, either an output that had not crossed 50% "
              "within ten times the defect-free delay or a setup longer than the relaxed-distance limit. A row "
              "with a quantity that failed to measure is counted apart for that kind, since its largest shift is "
              "unknown, unless another quantity of the kind puts it in the top bin.", ""]
    lines += histogram_table(columns_of(contents))
    runs = [f"{run_text(content['shift_run']['run'])} for {cell}" for cell, content in contents.items()]
    lines += ["", f"The shifts come from {listed(runs)}. The all-cells columns are drawn in `{png}`, without the "
              f"rows counted apart.", "",
              f"![Delay and setup shift of the working defects]({png})", ""]
    failed = [(cell, *found) for cell, content in contents.items() for found in errors(content)]
    if failed:
        lines += ["Quantities that failed to measure:", ""]
        lines += [f"- {cell} {defect} {name}: {reason}" for cell, defect, name, reason in failed]
    else:
        lines.append("Every quantity of every working row was measured.")
    return lines + [""]


def hidden_section(contents: dict[str, dict]) -> list[str]:
    hidden = ("current", "undetected")
    lines = ["## Shifts of defects not detected by voltage", "",
             "No sequence of the full set detects these defects by voltage, so only a timing-aware pattern can "
             "catch them in a logic test. Their working rows fall in these bins, with the verdicts of each "
             "dictionary's run and the shifts of its shift run, both named above.", ""]
    lines += histogram_table(columns_of(contents, hidden))
    lines += ["", "A row of a site detected by voltage reads another level at some strobe and so never works "
              "logically. These bins therefore differ from those above only by the working rows of unsimulated "
              "sites.", "",
              "Each cell's table below gives those rows with every shift in ps, sorted by the largest shift over "
              "all quantities, the slow and over-limit rows first. A row with a quantity that failed is ranked by "
              "its largest measured shift, which is then a lower bound. A slow entry gives the time in ps by which "
              "the output had not crossed 50%, and an over-limit entry gives the relaxed-distance limit in ps that "
              "the setup exceeds.", ""]
    for cell, content in contents.items():
        names = list(content["shift_run"]["quantities"])
        ranked = sorted(working(content, hidden), key=lambda row: (largest(row["shifts"])[0], row["defect"]))
        lines += [f"### {cell}", ""]
        if not ranked:
            lines += ["No working row stands undetected by voltage.", ""]
            continue
        lines += ["| defect | verdict | largest | " + " | ".join(names) + " |", "|---" * (len(names) + 3) + "|"]
        for row in ranked:
            cells = [figure(row["shifts"][name]) for name in names]
            lines.append(f"| {row['defect']} | {row['verdict']} | {largest(row['shifts'])[1]} | "
                         + " | ".join(cells) + " |")
        lines.append("")
    return lines


def cost_section(contents: dict[str, dict]) -> list[str]:
    lines = ["## Cost", "", "| cell | shift run | seconds | transients | cache answers |", "|---|---|---|---|---|"]
    for cell, content in contents.items():
        run = content["shift_run"]
        lines.append(f"| {cell} | {run_text(run['run'])} | {run['seconds']:.0f} | {run['transients']} | "
                     f"{run['cached']} |")
    return lines + ["", "Seconds and transients are those of the shift run named, on top of the run that built "
                        "the dictionary. Seconds are each run's wall time, so runs made at the same time shared the "
                        "machine's cores and their seconds are not added up. A run with cache answers took those runs "
                        "from an earlier run of the same decks, so its seconds and transients leave them out.", ""]


def undetected_section(contents: dict[str, dict]) -> list[str]:
    lines = ["## Undetected defects", "",
             "These sites are detected neither by voltage nor by current, each listed with its defects.", "",
             "| cell | site | kind | defects |", "|---|---|---|---|"]
    for cell, content in contents.items():
        groups = sites(content)
        for site, names in shares(content)["undetected"].items():
            lines.append(f"| {cell} | {site} | {groups[site][0]['kind']} | {' '.join(names)} |")
    return lines + [""]


def report(contents: dict[str, dict], png: str) -> str:
    """reports/coverage.md from the dictionaries with their delay shifts, png being the histogram's
    path from the report."""
    corner = check_all(contents)
    lines = ["# Coverage", "",
             f"Coverage is counted on the defect dictionaries of {listed(list(contents))} at {corner}. A site is a "
             "coupled net pair, which a bridge joins, or a resistor of the RC view, which an open cuts. A bridge "
             "is one defect and an open is two, one for each start value of its floating fragment. A site's verdict "
             "covers all of its defects, so an open counts as detected by voltage only when one sequence detects it "
             "from both start values.", ""]
    lines += detection_section(contents)
    lines += shift_section(contents, png)
    lines += hidden_section(contents)
    lines += cost_section(contents)
    lines += undetected_section(contents)
    return "\n".join(lines).rstrip("\n") + "\n"


# PICTURE

def draw(contents: dict[str, dict], path: Path) -> None:
    """The all-cells histogram, delay and setup side by side in each bin."""
    corner = check_all(contents)
    total = summed([histogram(content) for content in contents.values()])
    labels = bin_labels()
    places = range(len(labels))
    width = 0.4

    # The PNG is written without its Software entry, which names the matplotlib version, so that the
    # committed picture changes only when its bars or text do.
    with matplotlib.rc_context({"svg.hashsalt": "nodeshift"}):
        picture = Figure(figsize=(10, 5.5), layout="constrained")
        FigureCanvasAgg(picture)
        axes = picture.add_subplot()
        for offset, kind in zip((-width / 2, width / 2), KINDS):
            bars = axes.bar([place + offset for place in places], total[kind][0], width, label=KIND_LEGENDS[kind])
            axes.bar_label(bars)
        axes.set_xticks(list(places), labels, rotation=30, ha="right")
        axes.set_xlabel("shift against the defect-free cell (ps)")
        axes.set_ylabel("working defects")
        axes.set_title(f"Delay and setup shift of the working defects of {listed(list(contents))} at {corner}")
        axes.legend()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        picture.savefig(path, format="png", dpi=100, metadata={"Software": None})


def write_report(contents: dict[str, dict], out_md: Path, out_png: Path, stamp: dict) -> None:
    provenance.check_stamp(stamp, "the coverage run")
    out_md, out_png = Path(out_md), Path(out_png)
    png = Path(os.path.relpath(out_png.resolve(), out_md.resolve().parent)).as_posix()
    text = report(contents, png)
    draw(contents, out_png)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text(f"<!-- Generated by {provenance.describe(stamp)}; do not edit. -->\n\n{text}")
