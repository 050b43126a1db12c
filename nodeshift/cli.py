import json
import time
from pathlib import Path

import click
from tqdm import tqdm

from nodeshift import cells as logic
from nodeshift import coverage
from nodeshift import defects as faults
from nodeshift import dictionary as dictionaries
from nodeshift import extract as extraction
from nodeshift import holdout as held
from nodeshift import kit as kits
from nodeshift import liberty
from nodeshift import listing as arcs
from nodeshift import pending as pending_list
from nodeshift import provenance
from nodeshift import families
from nodeshift import report as reports
from nodeshift import study
from nodeshift.bench import BenchError
from nodeshift.characterise import Characteriser, save_json
from nodeshift.context import CharacteriseError
from nodeshift.constraints import ConstraintError
from nodeshift.ngspice import NgspiceError, Service
from nodeshift.paths import (dictionary_path, fit_dir, full_name, grid_path, liberty_path, load_kit_json,
                             netlist_path, rc_view_path, run_record, short_name, sites_path)
from nodeshift.sampler import SamplerError
from nodeshift.surrogate import SurrogateError
from nodeshift.tables import TableError
from nodeshift.waves import MeasureError

BUILT_CELLS = ("sdfxtp_1", "sedfxtp_1", "dfrtp_4", "dlxtp_1", "dlclkp_1", "sdlclkp_2")
DICTIONARY_CELLS = ("dlxtp_1", "sdfxtp_1", "dlclkp_1", "sdlclkp_2")
DEFAULT_CORNER = "tt_025C_1v80"
PENDING = Path("signoff/pending")
PRODUCT_ERRORS = (logic.CellError, kits.KitError, extraction.ExtractError, NgspiceError, BenchError,
                  CharacteriseError, ConstraintError, SamplerError, SurrogateError, TableError, MeasureError,
                  liberty.LibertyError, held.HoldoutError, reports.ReportError, provenance.ProvenanceError,
                  pending_list.PendingError, faults.DefectError, dictionaries.DictionaryError)


class Failure(click.ClickException):
    pass


def read_pending() -> dict[str, str]:
    try:
        return pending_list.load_pending(PENDING)
    except pending_list.PendingError as error:
        raise Failure(str(error)) from None


def cell_list(cells: tuple[str, ...]) -> list[str]:
    return [short_name(cell) for cell in (cells or BUILT_CELLS)]


def service(workers: int | None, kind=Service):
    bar = tqdm(desc="ngspice runs", unit="run", leave=False, disable=None)
    return kind(workers=workers, progress=bar.update), bar


class Errors(click.Group):
    """Turns every error that nodeshift raises on bad input or a failed run into one clear line."""

    def invoke(self, ctx):
        try:
            return super().invoke(ctx)
        except PRODUCT_ERRORS as error:
            raise Failure(f"{type(error).__name__}: {error}") from None
        except (FileNotFoundError, json.JSONDecodeError) as error:
            raise Failure(str(error)) from None


@click.group(cls=Errors)
def main():
    """Liberty and defect dictionaries for sequential sky130_fd_sc_hd cells, from ngspice."""


# STEPS

@main.command()
@click.option("--corner", "corners", multiple=True, default=[DEFAULT_CORNER], show_default=True)
@click.argument("cells", nargs=-1)
def kit(corners, cells):
    """Read the kit Liberty header and our cells' index vectors."""
    names = [full_name(cell) for cell in cell_list(cells)]
    for corner in corners:
        try:
            path = kits.write_kit(corner, names)
        except kits.KitError as error:
            raise Failure(str(error)) from None
        click.echo(f"kit {corner}: {path}")


@main.command()
@click.argument("cells", nargs=-1)
def extract(cells):
    """Extract the C view, RC view and defect sites of each cell."""
    for cell in cell_list(cells):
        try:
            found = extraction.extract_cell(cell)
        except extraction.ExtractError as error:
            raise Failure(str(error)) from None
        click.echo(f"extract {cell}: {found['transistors']} transistors, {found['bridges']} bridge and "
                   f"{found['opens']} open sites")


def characterise_cell(cell_name: str, corner: str, runner: Service, regrid: bool) -> None:
    cell = logic.load_cell(cell_name)
    kit_data = load_kit_json(corner)
    grids = None
    path = grid_path(corner, cell_name)
    if path.is_file() and not regrid:
        grids = json.loads(path.read_text())["tables"]
    netlist = netlist_path(cell_name)
    characteriser = Characteriser(cell, kit_data, netlist, runner, grids=grids, log=tqdm.write)
    started = time.time()
    run = provenance.stamp()
    out = fit_dir(corner, cell_name)
    for name in ("result.json", "report.json", "holdout.csv", "holdout_sides.json"):
        (out / name).unlink(missing_ok=True)
    result = characteriser.characterise()
    report = characteriser.context.report
    report["seconds"] = round(time.time() - started, 1)
    if grids is None:
        tables = {name: {"index_1": grid["index_1"], "index_2": grid["index_2"],
                         "inserted": grid.get("inserted", [])}
                  for name, grid in characteriser.context.grids.items()}
        save_json(path, {"generated_by": f"{provenance.describe(run)}; do not edit", "run": run,
                         "cell": cell.name, "corner": corner, "tables": tables})
    result["run"] = report["run"] = run
    result["grids_sha256"] = provenance.digest(path)
    save_json(out / "report.json", report)
    save_json(out / "result.json", result)


@main.command()
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--workers", type=int, default=None, help="ngspice workers (default: cores in the affinity mask)")
@click.option("--regrid", is_flag=True, help="decide the densified index vectors anew and write grids/")
@click.argument("cells", nargs=-1)
def characterise(corner, workers, regrid, cells):
    """Sample, fit and bisect every arc of each cell."""
    runner, bar = service(workers)
    with runner:
        for cell in cell_list(cells):
            characterise_cell(cell, corner, runner, regrid)
    bar.close()
    click.echo(f"ngspice: {runner.runs} runs, {runner.hits} from the cache")


def read_fits(corner: str, cell_name: str) -> tuple[dict, str]:
    """The cell's result.json and its digest, taken of the bytes that were read."""
    path = fit_dir(corner, cell_name) / "result.json"
    if not path.is_file():
        raise Failure(f"{path} not found; run nodeshift characterise first")
    data = path.read_bytes()
    result = json.loads(data)
    provenance.check_stamp(result.get("run"), str(path))
    return result, provenance.sha256(data)


def judged_holdout(corner: str, cell_name: str) -> tuple[dict, list[dict], dict]:
    """Holdout rows that judged the result.json and grid file on disk now and cover every written table."""
    path = fit_dir(corner, cell_name) / "holdout.csv"
    result, result_digest = read_fits(corner, cell_name)
    meta, rows = held.read_holdout(path)
    held.check_current(meta, result_digest, provenance.digest(grid_path(corner, cell_name)), path)
    held.check_complete(rows, result, path)
    return meta, rows, result


def holdout_cell(cell_name: str, corner: str, runner: Service) -> list[dict]:
    cell = logic.load_cell(cell_name)
    out = fit_dir(corner, cell_name)
    for name in ("holdout.csv", "holdout_sides.json"):
        (out / name).unlink(missing_ok=True)
    run = provenance.stamp()
    result, result_digest = read_fits(corner, cell_name)
    if not (out / "report.json").is_file():
        raise Failure(f"{out / 'report.json'} not found; run nodeshift characterise first")
    report = json.loads((out / "report.json").read_text())
    grids_digest = provenance.digest(grid_path(corner, cell_name))
    if result.get("grids_sha256") != grids_digest:
        raise Failure(f"{out / 'result.json'} was fitted on another grid file than {grid_path(corner, cell_name)}; "
                      f"run nodeshift characterise again")
    netlist = netlist_path(cell_name)
    characteriser = Characteriser(cell, load_kit_json(corner), netlist, runner, log=tqdm.write)
    characteriser.context.restore_delays(result)
    rows = held.run_holdout(characteriser, result, report)
    meta = {**run, "result_sha256": result_digest, "grids_sha256": grids_digest}
    held.write_rows(out / "holdout.csv", rows, meta)
    save_json(out / "holdout_sides.json", held.side_values(rows))
    return rows


@main.command()
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--workers", type=int, default=None)
@click.option("--check", is_flag=True, help="fail when an arc misses its bound and is not on signoff/pending")
@click.argument("cells", nargs=-1)
def holdout(corner, workers, check, cells):
    """Run ngspice at the fixed holdout and off-grid points and compare with the written tables."""
    if check:
        pending = read_pending()
        problems, failures = [], []
        for cell in cell_list(cells):
            try:
                _, rows, result = judged_holdout(corner, cell)
            except (held.HoldoutError, provenance.ProvenanceError) as error:
                raise Failure(str(error)) from None
            for arc, row in held.worst_by_arc(rows).items():
                click.echo(f"{cell} {arc}: worst {row['table']} {row['where']} error "
                           f"{row['error'] * 1000:.2f} ps, bound {row['bound'] * 1000:.2f} ps, {row['verdict']}")
            problems += held.unlisted(rows, corner, pending)
            failures += held.unlisted_failures(result, corner, pending)
        for failure in failures:
            click.echo(f"could not be characterised and not on signoff/pending: {failure}", err=True)
        for problem in problems:
            click.echo(f"missed its bound and not on signoff/pending: {problem}", err=True)
        if problems or failures:
            raise Failure(f"{len(problems)} arcs missed their bound and {len(failures)} arcs failed, "
                          f"none of them on signoff/pending")
        click.echo("holdout check: every arc meets its bound or stands on signoff/pending")
        return
    runner, bar = service(workers)
    with runner:
        for cell in cell_list(cells):
            rows = holdout_cell(cell, corner, runner)
            missed = held.misses(rows)
            click.echo(f"holdout {cell}: {len(rows)} comparisons, {len(missed)} arcs miss")
    bar.close()


def write_library(cell_name: str, corner: str, out_root: Path) -> Path:
    cell = logic.load_cell(cell_name)
    try:
        meta, rows, result = judged_holdout(corner, cell_name)
    except (held.HoldoutError, provenance.ProvenanceError) as error:
        raise Failure(str(error)) from None
    missed = held.misses(rows)
    kept = [entry for entry in result["timing"] if held.arc_name(entry) not in missed]
    for arc in missed:
        click.echo(f"{cell_name} {arc} left out: it missed its holdout bound")
    for failure in result.get("failed", []):
        click.echo(f"{cell_name} {failure['arc']} left out: {failure['reason']}")
    runs = {"liberty": provenance.stamp(), "fits": result["run"],
            "holdout": {key: meta[key] for key in ("command", "commit", "clean")}}
    result = {**result, "timing": kept}
    path = liberty_path(out_root, corner, cell_name)
    try:
        liberty.write_liberty_file(path, load_kit_json(corner), cell, result, runs)
    except liberty.LibertyError as error:
        raise Failure(str(error)) from None
    return path


@main.command(name="liberty")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--committed", is_flag=True, help="write into lib/ instead of build/lib/")
@click.argument("cells", nargs=-1)
def liberty_command(corner, committed, cells):
    """Write one Liberty file per cell from its fits, leaving out arcs that missed their bound."""
    root = Path("lib") if committed else Path("build/lib")
    for cell in cell_list(cells):
        click.echo(f"liberty {cell}: {write_library(cell, corner, root)}")


@main.command()
@click.option("--corner", "corners", multiple=True, default=[DEFAULT_CORNER], show_default=True)
@click.option("--workers", type=int, default=None)
@click.option("--regrid", is_flag=True)
@click.argument("cells", nargs=-1)
def run(corners, workers, regrid, cells):
    """Kit, extraction, characterisation, holdout and Liberty for each cell and corner."""
    names = cell_list(cells)
    ctx = click.get_current_context()
    ctx.invoke(extract, cells=tuple(names))
    for corner in corners:
        ctx.invoke(kit, corners=(corner,), cells=tuple(names))
        record = run_record(corner)
        record.unlink(missing_ok=True)
        stamp = provenance.stamp()
        corner_started = time.time()
        runner, bar = service(workers)
        seconds = {}
        with runner:
            for cell in names:
                started = time.time()
                characterise_cell(cell, corner, runner, regrid)
                rows = holdout_cell(cell, corner, runner)
                seconds[cell] = round(time.time() - started, 1)
                click.echo(f"{cell} {corner}: characterised and held out in {seconds[cell]:.0f} s, "
                           f"{len(held.misses(rows))} arcs miss")
            click.echo(f"ngspice: {runner.runs} runs, {runner.hits} from the cache, {runner.loads} deck loads")
        bar.close()
        # Written only when every cell of the corner is done, so a record is never of part of a run
        save_json(record, {"generated_by": f"{provenance.describe(stamp)}; do not edit", "run": stamp,
                           "corner": corner, "cells": names, "workers": runner.workers,
                           "seconds": round(time.time() - corner_started, 1), "cell_seconds": seconds,
                           "transients": runner.runs, "cached": runner.hits, "deck_loads": runner.loads})
        for cell in names:
            click.echo(f"liberty {cell}: {write_library(cell, corner, Path('build/lib'))}")


@main.command(name="when-check")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--lib-root", default="build/lib", show_default=True)
@click.argument("cells", nargs=-1)
def when_check(corner, lib_root, cells):
    """Apply the sensitisation rule to every constraint `when` of the written Liberty files."""
    failures = []
    for cell_name in cell_list(cells):
        cell = logic.load_cell(cell_name)
        path = liberty_path(lib_root, corner, cell_name)
        try:
            written = liberty.read_written(path)
        except liberty.LibertyError as error:
            raise Failure(str(error)) from None
        for entry in written["timing"]:
            if entry["timing_type"] not in logic.CONSTRAINT_TYPES:
                continue
            described = next((arc for arc in cell.constraints
                              if arc.pin == entry["pin"] and entry["timing_type"] in arc.types), None)
            if described is None:
                failures.append(f"{cell_name} {entry['pin']} {entry['timing_type']}: not in the cell description")
                continue
            arc = logic.ConstraintArc(entry["pin"], entry["related_pin"], [entry["timing_type"]],
                                      entry.get("when"), described.exclusive)
            try:
                logic.check_when(cell, arc)
            except logic.CellError as error:
                failures.append(f"{cell_name} {entry['pin']} {entry['timing_type']}: {error}")
    for failure in failures:
        click.echo(f"when refused: {failure}", err=True)
    if failures:
        raise Failure(f"{len(failures)} constraint conditions fail the sensitisation rule")
    click.echo("every constraint when passes the sensitisation rule")


@main.command(name="report")
@click.option("--corner", "corners", multiple=True, default=list(kits.CORNERS), show_default=True)
@click.option("--lib-root", default="build/lib", show_default=True, help="where the judged Liberty files are")
@click.option("--signoff-report", default="build/signoff/seq_sample/report.json", show_default=True)
@click.option("--signoff-command", default="signoff run signoff/seq_sample.toml", show_default=True)
@click.option("--step-study", "step_studies", multiple=True, default=["doc/step_study.json"], show_default=True,
              help="the figures that nodeshift step-study wrote, one file per corner studied")
@click.option("--out", default="reports/characterisation.md", show_default=True)
@click.argument("cells", nargs=-1)
def report_command(corners, lib_root, signoff_report, signoff_command, step_studies, out, cells):
    """Write the characterisation report from the fits, the holdout and signoff's figures, all of one commit."""
    text = reports.characterisation(list(corners), cell_list(cells), Path("build/fit"), Path(lib_root),
                                    Path(signoff_report), signoff_command, provenance.stamp(),
                                    [Path(path) for path in step_studies])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    click.echo(f"report: {out}")


@main.command(name="arc-check")
@click.option("--lib-root", default="lib", show_default=True)
def arc_check(lib_root):
    """Fail when a committed Liberty file lacks a described arc that is not on signoff/pending, or a row is stale."""
    try:
        found = arcs.check_listing(lib_root, PENDING, BUILT_CELLS)
    except arcs.ListingError as error:
        raise Failure(str(error)) from None
    if found.absent_corners:
        click.echo(f"no folder under {lib_root} for {', '.join(found.absent_corners)}: those corners stand on "
                   f"their own seq_library:liberty:CORNER/present rows, not here")
    for problem in found.missing_files:
        click.echo(f"no Liberty file for a built cell: {problem}", err=True)
    for problem in found.undescribed:
        click.echo(f"written but not described: {problem}", err=True)
    for problem in found.unlisted:
        click.echo(f"missing and not on signoff/pending: {problem}", err=True)
    for row in found.stale:
        click.echo(f"stale row on signoff/pending: {row}", err=True)
    if found.problems():
        raise Failure(f"{len(found.unlisted)} arcs missing and not on signoff/pending, {len(found.stale)} stale arc "
                      f"rows, {len(found.missing_files)} Liberty files missing, {len(found.undescribed)} arcs "
                      f"not described")
    click.echo(f"arc list: {found.files} Liberty files and {found.arcs} arcs read under {lib_root}, every described "
               f"arc is written or listed, and each of the {found.rows} arc rows of signoff/pending names an arc "
               f"that its file lacks")


# DEFECT DICTIONARY

class DefaultBuild(click.Group):
    """`nodeshift dictionary CELLS` builds; shifts, check, playback, report and coverage are its other commands."""

    def parse_args(self, ctx, args):
        if args[:1] != ["--help"] and (not args or args[0] not in self.commands):
            args = ["build", *args]
        return super().parse_args(ctx, args)


def open_dictionary(cell_name: str, corner: str, runner: Service, batch: int = dictionaries.BATCH):
    cell = logic.load_cell(cell_name)
    return dictionaries.Dictionary(cell, load_kit_json(corner), rc_view_path(cell_name), sites_path(cell_name),
                                   runner, batch=batch)


def dictionary_cells(cells: tuple[str, ...]) -> list[str]:
    return [short_name(cell) for cell in (cells or DICTIONARY_CELLS)]


@main.group(cls=DefaultBuild)
def dictionary():
    """Defect dictionaries on the RC view: build (the default), shifts, check, playback, report and coverage."""


@dictionary.command(name="build")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--workers", type=int, default=None)
@click.option("--batch", type=int, default=dictionaries.BATCH, show_default=True, help="copies per deck")
@click.option("--out", default="dictionary", show_default=True)
@click.argument("cells", nargs=-1)
def dictionary_build(corner, workers, batch, out, cells):
    """Simulate every bridge and open of each cell and write CELL.csv and CELL.json."""
    runner, bar = service(workers, dictionaries.FreshWorkers)
    with runner:
        for cell in dictionary_cells(cells):
            stamp = provenance.stamp()
            started, runs, hits = time.time(), runner.runs, runner.hits
            built = open_dictionary(cell, corner, runner, batch)
            content = built.build(log=tqdm.write)
            content["run"] = stamp
            content["seconds"] = round(time.time() - started, 1)
            content["transients"] = runner.runs - runs
            content["cached"] = runner.hits - hits
            header = [f"Generated by {provenance.describe(stamp)}; do not edit.",
                      f"{full_name(cell)} at {corner}: one row per bridge and per open and start value, "
                      f"the defect-free cell first."]
            csv_path = dictionary_path(out, corner, cell, ".csv")
            dictionaries.write(content, csv_path, dictionary_path(out, corner, cell, ".json"), header)
            verdicts = [row["verdict"] for row in content["rows"][1:]]
            click.echo(f"dictionary {cell}: {len(verdicts)} rows, " + ", ".join(
                f"{verdicts.count(kind)} {kind}" for kind in ("voltage", "current", "undetected"))
                + f", {content['seconds']:.0f} s: {csv_path}")
    bar.close()
    click.echo(f"ngspice: {runner.runs} runs, {runner.hits} from the cache, {runner.loads} deck loads")


@dictionary.command(name="shifts")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--workers", type=int, default=None)
@click.option("--root", default="dictionary", show_default=True)
@click.argument("cells", nargs=-1)
def dictionary_shifts(corner, workers, root, cells):
    """Add the delay shift of every working row to each committed dictionary, in place."""
    runner, bar = service(workers, dictionaries.FreshWorkers)
    with runner:
        for cell in dictionary_cells(cells):
            stamp = provenance.stamp()
            started, runs, hits = time.time(), runner.runs, runner.hits
            json_path = dictionary_path(root, corner, cell, ".json")
            content = dictionaries.load(json_path)
            header = [line for line in content.pop("generated", []) if not line.startswith("Delay shifts by ")]
            built = open_dictionary(cell, corner, runner, content["timing"]["batch"])
            content = dictionaries.add_shifts(built, content, log=tqdm.write)
            content["shift_run"].update({"run": stamp, "seconds": round(time.time() - started, 1),
                                         "transients": runner.runs - runs, "cached": runner.hits - hits})
            header.append(f"Delay shifts by {provenance.describe(stamp)}.")
            dictionaries.write(content, dictionary_path(root, corner, cell, ".csv"), json_path, header)
            measured = sum(row.get("shifts") is not None for row in content["rows"][1:])
            click.echo(f"dictionary shifts {cell}: {measured} working rows, "
                       f"{content['shift_run']['seconds']:.0f} s, {content['shift_run']['transients']} transients: "
                       f"{json_path}")
    bar.close()
    click.echo(f"ngspice: {runner.runs} runs, {runner.hits} from the cache, {runner.loads} deck loads")


@dictionary.command(name="check")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--workers", type=int, default=None)
@click.option("--root", default="dictionary", show_default=True)
@click.argument("cells", nargs=-1)
def dictionary_check(corner, workers, root, cells):
    """The defect-free row against a fresh run, and every batch's control copy against it."""
    runner, bar = service(workers, dictionaries.FreshWorkers)
    problems = []
    with runner:
        for cell in dictionary_cells(cells):
            content = dictionaries.load(dictionary_path(root, corner, cell, ".json"))
            found = dictionaries.check(open_dictionary(cell, corner, runner, content["timing"]["batch"]), content)
            problems += [f"{cell}: {problem}" for problem in found]
            click.echo(f"dictionary check {cell}: {len(content['batches'])} control copies, "
                       f"{'agree' if not found else f'{len(found)} problems'}")
    bar.close()
    for problem in problems:
        click.echo(problem, err=True)
    if problems:
        raise Failure(f"{len(problems)} problems in the dictionary check")


@dictionary.command(name="playback")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--workers", type=int, default=None)
@click.option("--root", default="dictionary", show_default=True)
@click.option("--list", "listing", default=None, help="TOML file of defects per cell")
@click.option("--kind", type=click.Choice(["bridge", "open"]), default=None, help="only this kind of defect")
@click.option("--out", default="build/dict", show_default=True)
@click.argument("cells", nargs=-1)
def dictionary_playback(corner, workers, root, listing, kind, out, cells):
    """Simulate dictionary entries one at a time, each alone in a deck of its own, and compare them."""
    if listing and cells:
        raise Failure("give a playback list or cells, not both")
    runner, bar = service(workers, dictionaries.FreshWorkers)
    disagreements, known, stale, played = [], [], [], 0
    with runner:
        if listing:
            chosen = dictionaries.read_list(Path(listing))
        else:
            chosen = {cell: (None, [], None) for cell in dictionary_cells(cells)}
        for cell, (names, misses, shifted) in chosen.items():
            stamp = provenance.stamp()
            content = dictionaries.load(dictionary_path(root, corner, cell, ".json"))
            built = open_dictionary(cell, corner, runner)
            if names is None:
                names = [row["defect"] for row in content["rows"][1:]]
            if kind:
                names = [name for name in names if name.startswith({"bridge": "B_", "open": "O_"}[kind])]
            if kind and shifted:
                shifted = [name for name in shifted if name in names]
            outcomes = dictionaries.playback(built, content, names, shifted)
            path = dictionary_path(out, corner, cell, ".playback.csv")
            path.parent.mkdir(parents=True, exist_ok=True)
            with open(path, "w") as stream:
                stream.write(f"# Generated by {provenance.describe(stamp)}; do not edit.\n")
                stream.write("defect,verdict,agrees,problems\n")
                for outcome in outcomes:
                    problems = "; ".join(outcome["problems"])
                    stream.write(f"{outcome['defect']},{outcome['verdict']},{'no' if problems else 'yes'},"
                                 f"\"{problems}\"\n")
            unlisted, listed, agreeing = dictionaries.judge(outcomes, misses)
            played += len(outcomes)
            disagreements += [f"{cell} {outcome['defect']}: {'; '.join(outcome['problems'])}" for outcome in unlisted]
            known += [f"{cell} {outcome['defect']}: {'; '.join(outcome['problems'])}" for outcome in listed]
            stale += [f"{cell} {name}" for name in agreeing]
            agree = len(outcomes) - len(unlisted) - len(listed)
            click.echo(f"playback {cell}: {len(outcomes)} entries, {agree} agree, {len(listed)} listed misses: {path}")
    bar.close()
    for line in known:
        click.echo(f"listed miss, disagrees as the playback list says: {line}")
    for line in stale:
        click.echo(f"listed as a miss but agrees, so it must leave the misses: {line}", err=True)
    for line in disagreements:
        click.echo(f"disagrees with its entry: {line}", err=True)
    if disagreements or stale:
        raise Failure(f"{len(disagreements)} of {played} played-back entries disagree with the dictionary and "
                      f"are not listed misses, and {len(stale)} listed misses agree")


@dictionary.command(name="report")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--root", default="dictionary", show_default=True)
@click.option("--playback", "playback_root", default="build/dict", show_default=True)
@click.option("--out", default="reports/dictionary.md", show_default=True)
@click.option("--causes", default="dictionary/causes.toml", show_default=True,
              help="causes of the entries that disagree with their playback or stand as unsimulated")
@click.argument("cells", nargs=-1)
def dictionary_report(corner, root, playback_root, out, causes, cells):
    """Coverage of each dictionary and the playback of every entry, as reports/dictionary.md."""
    contents, playbacks = {}, {}
    for cell in dictionary_cells(cells):
        contents[cell] = dictionaries.load(dictionary_path(root, corner, cell, ".json"))
        playbacks[cell] = dictionaries.read_playback(dictionary_path(playback_root, corner, cell, ".playback.csv"))
    text = dictionaries.report(contents, playbacks, dictionaries.read_causes(Path(causes)))
    stamp = provenance.stamp()
    Path(out).write_text(f"<!-- Generated by {provenance.describe(stamp)}; do not edit. -->\n\n{text}")
    click.echo(f"report: {out}")


@dictionary.command(name="coverage")
@click.option("--corner", default=DEFAULT_CORNER, show_default=True)
@click.option("--root", default="dictionary", show_default=True)
@click.option("--out", default="reports/coverage.md", show_default=True)
@click.option("--png", default="reports/delay_shift.png", show_default=True)
@click.argument("cells", nargs=-1)
def dictionary_coverage(corner, root, out, png, cells):
    """Coverage and delay shifts of each dictionary, as reports/coverage.md and reports/delay_shift.png."""
    contents = {cell: dictionaries.load(dictionary_path(root, corner, cell, ".json"))
                for cell in dictionary_cells(cells)}
    coverage.write_report(contents, Path(out), Path(png), provenance.stamp())
    click.echo(f"coverage: {out} and {png}")


main.add_command(study.step_study)
main.add_command(families.families_command)
