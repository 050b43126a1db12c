import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nodeshift import cells as logic
from nodeshift import constraints as rules
from nodeshift import tables
from nodeshift.constraint_tables import ConstraintTables
from nodeshift.context import CellContext, CharacteriseError, delay_tables
from nodeshift.delays import DelayTables
from nodeshift.ngspice import RunFailed, Service
from nodeshift.pins import PinTables
from nodeshift.pulses import PulseTables
from nodeshift.sampler import SamplerError
from nodeshift.surrogate import SurrogateError

ARC_ERRORS = (CharacteriseError, rules.ConstraintError, tables.TableError, SamplerError, SurrogateError, RunFailed)


class Characteriser:
    """Every table of one cell at one corner, each kind by its own part, all on one context."""

    def __init__(self, cell: logic.Cell, kit: dict, netlist: Path, service: Service, grids: dict | None = None,
                 log=print):
        self.context = CellContext(cell, kit, netlist, service, grids, log)
        self.delays = DelayTables(self.context)
        self.constraints = ConstraintTables(self.context)
        self.pulses = PulseTables(self.context)
        self.pins = PinTables(self.context)

    def characterise(self) -> dict:
        context = self.context
        cell = context.cell
        logic.check_cell(cell)
        result = {"cell": cell.name, "corner": context.kit["corner"], "pins": {}, "leakage": [], "timing": [],
                  "internal_power": [], "failed": []}

        with ThreadPoolExecutor(16) as pool:
            delays = list(pool.map(self.delays.delay_table, cell.delays))
            context.delay_entries = [delay["timing"] for delay in delays]
            constraint_jobs = [(arc, kind) for arc in cell.constraints for kind in arc.types]
            futures = [pool.submit(self.constraints.constraint_table, arc, kind) for arc, kind in constraint_jobs]
            pulses = [pool.submit(self.pulses.pulse_table, pulse) for pulse in cell.pulse_widths]
            pins = {pin: pool.submit(self.pins.input_pin, pin) for pin in cell.inputs}
            leakage = pool.submit(self.pins.leakage)
            constraint_results = []
            for (arc, kind), future in zip(constraint_jobs, futures):
                try:
                    constraint_results.append(future.result())
                except ARC_ERRORS as error:
                    # The arc is left out of the Liberty and must stand on the pending list, and a
                    # table of it that was finished leaves no trace in the report or the grids
                    prefix = f"{arc.pin}->{arc.related_pin} {kind} "
                    with context.lock:
                        for store in (context.report["tables"], context.report["side_states"], context.grids):
                            for name in [name for name in store if name.startswith(prefix)]:
                                del store[name]
                    result["failed"].append(
                        {"arc": f"{arc.pin}<-{arc.related_pin}:{kind}", "reason": f"{type(error).__name__}: {error}"})
                    context.log(f"  {cell.short_name} {arc.pin} {kind} left out: {error}")
            pulse_results = [future.result() for future in pulses]
            pin_results = {pin: future.result() for pin, future in pins.items()}
            result["leakage"] = leakage.result()

        for delay in delays:
            result["timing"].append(delay["timing"])
            result["internal_power"].append(delay["power"])
        result["timing"] += constraint_results + pulse_results
        for pin, (figures, power) in pin_results.items():
            result["pins"][pin] = figures
            result["internal_power"].append(power)
        for pin in cell.outputs:
            loads = [entry["tables"][name]["index_2"][-1] for entry in result["timing"]
                     if entry["pin"] == pin for name in delay_tables(entry)]
            slews = [max(entry["tables"][name]["index_1"]) for entry in result["timing"]
                     if entry["pin"] == pin for name in delay_tables(entry)]
            result["pins"][pin] = {"max_capacitance": min(loads), "max_transition": max(slews)}
        return result


def save_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".partial")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True, default=float) + "\n")
    temporary.replace(path)
