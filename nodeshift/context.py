import threading
from pathlib import Path

from nodeshift import cells as logic
from nodeshift.bench import Bench
from nodeshift.ngspice import Service

CONSTRAINT_LOAD_INDEX = 0  # constraints are timed at the smallest load of the output's delay grid
TAIL = 0.1e-9  # s run past the last measured instant
# Largest maximum step (s) of constraint and pulse decks at which a bisected value moves less
# than 0.5 ps against half the step, by cell kind (doc/step_study.md)
CONSTRAINT_STEPS = {"ff": 20e-12, "latch": 10e-12, "clock_gate": 10e-12}
STEP_AGREEMENT = 0.5e-12  # s


class CharacteriseError(Exception):
    pass


def side_label(side: dict) -> str:
    return " ".join(f"{pin}={value}" for pin, value in sorted(side.items())) or "none"


def edge_name(value: int) -> str:
    return "rise" if value else "fall"


def delay_tables(entry: dict) -> list[str]:
    """The cell_rise and cell_fall tables that a timing entry holds; none for a constraint."""
    return [name for name in ("cell_rise", "cell_fall") if name in entry["tables"]]


def kit_tables(kit: dict, cell: logic.Cell, pin: str, related: str, timing_type: str) -> dict:
    entries = kit["cells"][cell.name]["pins"][pin]["timing"]
    for entry in entries:
        if entry["related_pin"] == related and entry["timing_type"] == timing_type:
            return entry["tables"]
    raise CharacteriseError(f"kit has no {timing_type} table of {cell.short_name} {related} to {pin}")


def kit_power(kit: dict, cell: logic.Cell, pin: str, related: str | None) -> dict:
    for entry in kit["cells"][cell.name]["pins"][pin].get("internal_power", []):
        if entry["related_pin"] == related:
            return entry["tables"]
    raise CharacteriseError(f"kit has no internal_power of {cell.short_name} pin {pin} related to {related}")


class CellContext:
    """One cell at one corner: its bench, the ngspice service, the grids and what the runs report."""

    def __init__(self, cell: logic.Cell, kit: dict, netlist: Path, service: Service, grids: dict | None = None,
                 log=print):
        self.cell = cell
        self.kit = kit
        self.bench = Bench(cell, kit, netlist)
        self.service = service
        self.grids = grids or {}
        self.log = log
        self.step = CONSTRAINT_STEPS[cell.storage["group"]]
        self.lock = threading.Lock()
        self.report: dict = {"tables": {}, "side_states": {}}
        self.delay_entries: list[dict] = []  # the cell's own delay tables, which relaxed references are timed from

    # RUNS

    def run(self, jobs):
        """Results of the jobs, each run counted against its table with whether a retry gave it."""
        unnamed = [job.measure for job in jobs if not job.table]
        if unnamed:
            raise CharacteriseError(f"a {unnamed[0]} run names no table to count its retries against")
        flags: list[bool] = []
        results = self.service.run(jobs, flags)
        with self.lock:
            for job, retried in zip(jobs, flags):
                count = self.report.setdefault("retries", {}).setdefault(job.table, {"runs": 0, "retried": 0})
                count["runs"] += 1
                count["retried"] += int(retried)
        return results

    def run_one(self, job):
        return self.run([job])[0]

    def restore_delays(self, result: dict) -> None:
        self.delay_entries = [entry for entry in result["timing"] if delay_tables(entry)]

    # CELL AND KIT

    def output(self) -> str:
        return self.cell.outputs[0]

    def constraint_load(self) -> float:
        output = self.output()
        for entry in self.kit["cells"][self.cell.name]["pins"][output]["timing"]:
            if delay_tables(entry):
                return entry["tables"][delay_tables(entry)[0]]["index_2"][CONSTRAINT_LOAD_INDEX]
        raise CharacteriseError(f"no delay table gives {self.cell.short_name} a load index")

    def kit_slew(self) -> float:
        return float(self.kit["driver_waveform"]["index_1"][0])

    def asserting(self, pin: str) -> tuple[int, int] | None:
        """Level of a clear or preset pin that asserts it, and the value it forces; None for other pins."""
        cell = self.cell
        levels = [(level, logic.forced(cell, {**{name: 1 for name in cell.inputs}, pin: level}))
                  for level in (0, 1)]
        found = [(level, value) for level, value in levels if value is not None]
        return found[0] if len(found) == 1 else None


class TableKind:
    """One kind of table of the context's cell; the cell, kit and bench never change under it."""

    def __init__(self, context: CellContext):
        self.context = context
        self.cell = context.cell
        self.kit = context.kit
        self.bench = context.bench
