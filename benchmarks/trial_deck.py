import argparse
import json
import time
from pathlib import Path

from nodeshift.cells import load_cell
from nodeshift.characterise import Characteriser
from nodeshift.constraint_tables import constraint_sides
from nodeshift.ngspice import Service
from nodeshift.paths import fit_dir, load_kit_json, netlist_path
from nodeshift.provenance import commit

REPEATS = 5
SLEWS = (0.01, 0.5, 1.5)  # ns, both pins


def timed(service, jobs) -> float:
    # The first run loads the deck, so it is left out of the time
    service.run(jobs[:1])
    started = time.perf_counter()
    service.run(jobs[1:])
    return (time.perf_counter() - started) / (len(jobs) - 1)


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("cells", nargs="*", default=["sdfxtp_1", "dlxtp_1"])
    options = parser.parse_args()
    kit = load_kit_json(options.corner)
    total = 0.0
    print(f"commit {commit()}, corner {options.corner}, {options.workers} workers")
    print("| cell | step (ps) | trial deck (s) | delay deck (s) | constraint transients | delay transients | "
          "estimate (s) |")
    print("|---|---|---|---|---|---|---|")
    for name in options.cells:
        cell = load_cell(name)
        report = json.loads((fit_dir(options.corner, name) / "report.json").read_text())
        constraint_runs = sum(table["transients"] for table in report["tables"].values()
                              if table["kind"] == "constraint")
        delay_runs = sum(table["transients"] for table in report["tables"].values() if table["kind"] == "delay")
        netlist = netlist_path(name)

        # A private cache folder, so that every timed run is simulated
        build = Path("build/benchmark") / f"{name}-{time.time_ns()}"
        with Service(build=build, workers=1) as service:
            characteriser = Characteriser(cell, kit, netlist, service, log=lambda *args: None)
            arc = cell.constraints[0]
            side = constraint_sides(cell, arc)[0]
            # The deck grows with the slews, so the kit grid's corners and centre are averaged
            checks = characteriser.constraints
            trial = sum(timed(service, [checks.constraint_job(arc, arc.types[0], "rise", side, slew, slew,
                                                              (0.2 + 0.01 * k) * 1e-9, 0.5e-9)
                                        for k in range(REPEATS + 1)]) for slew in SLEWS) / len(SLEWS)
            delay_arc = cell.delays[0]
            states = characteriser.delays.pairings(delay_arc)[0]
            delays = [characteriser.delays.delay_job(delay_arc, 0.5, 0.01 + 0.001 * k, states.get("rise"),
                                                     states.get("fall"))
                      for k in range(REPEATS + 1)]
            delay = timed(service, delays)
        estimate = (constraint_runs * trial + delay_runs * delay) / options.workers
        total += estimate
        print(f"| {name} | {characteriser.context.step * 1e12:g} | {trial:.3f} | {delay:.3f} | {constraint_runs} | "
              f"{delay_runs} | {estimate:.0f} |")
    print(f"constraint and delay transients on {options.workers} workers: {total:.0f} s")


if __name__ == "__main__":
    main()
