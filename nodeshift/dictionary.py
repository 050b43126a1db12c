import csv
import json
import math
import os
import tomllib
from pathlib import Path

from nodeshift import cells as logic
from nodeshift import sequences as patterns
from nodeshift.bench import MODEL_LIBRARY, Bench, Drive, decks
from nodeshift.defects import Defect, DefectError, RcView, defects
import multiprocessing
from concurrent.futures import ProcessPoolExecutor

from nodeshift.ngspice import Job, Service, _worker_start

SLEW_INDEX = 2  # the reference point of the kit grid: third slew, fourth load
LOAD_INDEX = 3
SETTLE = 2e-9  # s from an edge to the end of a step that is not strobed
TICK = 100e-9  # s between forced time points while the cell resolves after an edge
RESOLVE = 2e-6  # s after each edge with forced time points
LEAD = (100e-9, 20e-9)  # s ahead of each edge, forced time points
MAX_STEP = 10e-6  # s, the largest step of a static hold
HOLD = 100e-6  # s of static hold before a strobe
WINDOW = 20e-6  # s over which IDDQ is averaged, ending at the strobe
WINDOW_STEP = 1e-6  # s, the largest step inside the IDDQ window
GUARD = 2 * MAX_STEP  # s from a strobe to the next edge's start
# IDDQ is the current once floating internal nodes have settled, which takes microseconds, so each
# strobe ends a hold taken in steps of up to 10 us. A tick source forces time points 100 ns and 20 ns
# ahead of every edge and every 100 ns for the first 2 us after it, so that no long step of a hold
# runs into an edge or through the cell's settling.
RELTOL = 1e-4
# At ngspice's default gmin (1e-12 S) and abstol (1e-12 A) the simulator's own junction conductances
# drew about three quarters of the defect-free dlxtp_1 IDDQ (22.0 pA against 6.9 pA at 1e-15), so
# the current threshold stood on the simulator and not on the cell.
GMIN = 1e-15  # S
ABSTOL = 1e-15  # A
# ngspice's default charge tolerance (1e-14 C) lets a 1 fF floating fragment take 10 mV of step error,
# and dlxtp_1 O_R122_L drew 9% more at its first strobe in a batch than alone; at 1e-16 C they agree.
CHGTOL = 1e-16  # C
# A batch's operating point that fell back to source stepping started the defect-free copy in another
# state than alone, so every copy starts from the defect-free operating point by nodesets, and a run
# whose gmin stepping fails is refused.
OP_ITERATIONS = 1000
STEPPING = (r"stepping failed", r"source stepping")
# An open between the output stage and the pin leaves the output with no DC path at gmin 1e-15, and
# the operating point of dlxtp_1 O_R2_L failed there, so each load has a leak that draws under 2 fA.
LOAD_LEAK = 1e15  # ohm
START_STOP = 1e-9  # s, the run that reads the defect-free operating point
# A bridge that closes a loop can oscillate, and a batch that holds one then crawls, so every run
# stops at ten times the defect-free run's time points and its defects are run alone.
POINT_FACTOR = 10
BATCH = 8  # copies per deck, the defect-free copy included
HIGH = 0.7  # of VDD, a strobe above reads 1
LOW = 0.3  # of VDD, a strobe below reads 0
RAIL_BAND = 0.02  # of VDD, the defect-free outputs at every strobe
HORIZON = 1e-3  # s, an output whose slope crosses a threshold within it is moving
IDDQ_DRIFT = 0.02  # of the first fifth's IDDQ, against the last fifth's
CURRENT_FACTOR = 10.0  # over the defect-free worst state, a current detection
CONTROL_IDDQ = 0.01  # control copy against the standalone defect-free run
PLAYBACK_IDDQ = 0.02  # a played-back defect against its entry
SLOPE_AGREEMENT = 1e-9  # of the value, a fresh defect-free run's output slopes against the stored ones
SLOPE_FLOOR = 1e-3  # V/s, a microvolt over the 1 ms horizon, below which two slopes agree
DEFECT_FREE = "defect_free"
COLUMNS = ("defect", "site", "kind", "ohms", "start", "node_a", "node_b", "verdict", "stuck_at_verdict",
           "detecting", "possible", "iddq_max", "levels", "moving")


class DictionaryError(Exception):
    pass


class FreshWorkers(Service):
    """A service whose every job runs in a new worker.

    Each deck that one ngspice instance loads takes longer than the one before (7.5, 24, 42 and 62 s
    for four lone dlxtp_1 decks in one worker), and a dictionary loads a deck of its own for every
    batch and every playback, so a worker runs one job and is replaced."""

    def _executor(self):
        if self._pool is None:
            self._pool = ProcessPoolExecutor(max_workers=self.workers, mp_context=multiprocessing.get_context("spawn"),
                                             initializer=_worker_start,
                                             initargs=(str((self.build / "runs").resolve()),), max_tasks_per_child=1)
        return self._pool


# STIMULUS

def reference_point(kit: dict, cell: logic.Cell) -> tuple[float, float]:
    """Slew (ns) and load (pF) of the kit grid's reference point, from the output's first delay table."""
    output = cell.outputs[0]
    for entry in kit["cells"][cell.name]["pins"][output]["timing"]:
        for name in ("cell_rise", "cell_fall"):
            if name in entry["tables"]:
                table = entry["tables"][name]
                return float(table["index_1"][SLEW_INDEX]), float(table["index_2"][LOAD_INDEX])
    raise DictionaryError(f"kit has no delay table of {cell.short_name} {output} to take the reference point from")


class Stimulus:
    """The full set run back to back: input drives, strobe times and IDDQ windows."""

    def __init__(self, cell: logic.Cell, bench: Bench, sequences: list, slew: float, hold: float = HOLD):
        if hold + SETTLE < WINDOW + RESOLVE:
            raise DictionaryError(f"a hold of {hold * 1e6:g} us leaves no room for the {WINDOW * 1e6:g} us IDDQ "
                                  f"window after the {RESOLVE * 1e6:g} us of fine steps")
        self.cell = cell
        self.sequences = sequences
        self.hold = hold
        steps = [(number, step) for number, sequence in enumerate(sequences) for step in sequence.steps]
        if not steps:
            raise DictionaryError(f"{cell.short_name}: no sequence to run")
        first = steps[0][1].values
        self.drives = {pin: Drive(first[pin]) for pin in cell.inputs}
        ramp = bench.ramp(slew)
        self.strobes = []
        ticks = []
        edge = 0.0
        for index, (number, step) in enumerate(steps):
            if index:
                for pin in cell.inputs:
                    self.drives[pin].to(edge, step.values[pin], slew)
                ticks += [edge - ramp - lead for lead in LEAD]
            end = edge + ramp + SETTLE + (hold if step.strobe else 0.0)
            ticks += [edge + ramp + TICK * k for k in range(round(RESOLVE / TICK) + 1) if edge + ramp + TICK * k < end]
            if step.strobe:
                # IDDQ and the output slopes are read in the window, so it holds a point every microsecond
                ticks += [end - WINDOW + WINDOW_STEP * k for k in range(round(WINDOW / WINDOW_STEP) + 1)]
                high = [pin.lower() for pin in cell.inputs if step.values[pin]]
                self.strobes.append({"sequence": number, "time": end, "window": [end - WINDOW, end],
                                     "high": high})
            edge = end + GUARD + ramp
        self.stop = edge

        # The sequences run for milliseconds, so PWL times are written to 12 digits. At 6 digits
        # every edge after the first 100 us shrank to a step, and ngspice stepping onto such a clock
        # edge flipped the stored value before the clock moved.
        self.ticks = " ".join(f"{time:.12g} 0" for time in ticks)
        self.points = {pin.lower(): " ".join(f"{value:.12g}" for value in bench.pwl(drive))
                       for pin, drive in self.drives.items()}
        for name, text in [("tick", self.ticks), *self.points.items()]:
            times = [float(word) for word in text.split()[::2]]
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise DictionaryError(f"{cell.short_name}: the {name} source's PWL times do not increase as written")


# DECKS

class Batches:
    """Decks of one cell at one corner on its RC view, each copy with its own sources."""

    def __init__(self, cell: logic.Cell, kit: dict, rc: RcView, sequences: list, hold: float = HOLD):
        self.cell = cell
        self.kit = kit
        self.rc = rc
        self.bench = Bench(cell, kit, rc.path)
        self.slew, self.load = reference_point(kit, cell)
        self.stimulus = Stimulus(cell, self.bench, sequences, self.slew, hold)
        self.vdd = float(kit["vdd"])
        library = os.path.expandvars(MODEL_LIBRARY)
        if "$" in library:
            raise DictionaryError("PDK_ROOT is not set, so the model library can't be found")
        self.library = library

    def internal_nodes(self) -> list[str]:
        return sorted(self.rc.nodes - set(self.rc.ports))

    def copy_records(self, members: list[Defect | None], starts: dict[str, float] | None) -> list[dict]:
        """Each copy's subcircuit, label, open fragment with its start volts, and nodesets."""
        copies = []
        for number, defect in enumerate(members):
            name = f"copy{number}"
            fragment = defect.fragment if defect and defect.kind == "open" else []
            nodesets = [] if starts is None else [(node, f"{starts[node]:.9g}") for node in self.internal_nodes()
                                                  if node not in fragment]
            copies.append({
                "name": name, "label": defect.name if defect else DEFECT_FREE,
                "subckt": self.rc.with_defect(defect, name), "fragment": fragment, "nodesets": nodesets,
                "start_volts": f"{self.vdd * defect.start:g}" if defect and defect.start is not None else "0"})
        return copies

    def render(self, members: list[Defect | None], starts: dict[str, float] | None, saved: list[str]) -> str:
        copies = self.copy_records(members, starts)
        return decks().get_template("defects.sp.j2").render(
            cell=self.cell.name, corner=self.kit["corner"], model_library=self.library,
            section=self.kit["model_section"], temperature=self.kit["temperature"], reltol=f"{RELTOL:g}",
            gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}", chgtol=f"{CHGTOL:g}", op_iterations=OP_ITERATIONS,
            vdd=self.vdd, copies=copies, drives=self.stimulus.points, ticks=self.stimulus.ticks, ports=self.rc.ports,
            outputs=[pin.lower() for pin in self.cell.outputs], load=f"{self.load * 1e-12:g}",
            load_leak=f"{LOAD_LEAK:g}", saved=saved)

    def start_job(self) -> Job:
        """The defect-free cell alone, run just past its operating point with every internal node saved."""
        nodes = self.internal_nodes()
        names = [f"x0.{node}".lower() for node in nodes]
        return Job(deck=self.render([None], None, nodes), alters=[], stop=START_STOP, step=START_STOP, vectors=names,
                   measure="operating_point", settings={"nodes": names}, options=("option method=gear",),
                   table="dictionary", refused=STEPPING)

    def job(self, members: list[Defect | None], starts: dict[str, float], points: int | None = None) -> Job:
        """One run of the full set on the copies, each started from the defect-free operating point."""
        deck = self.render(members, starts, [])
        vectors = []
        for number in range(len(members)):
            vectors += [f"{pin.lower()}_{number}" for pin in self.cell.outputs]
            vectors += [f"v{source}_{number}#branch" for source in ["vpwr", "vpb", *self.stimulus.points]]
        settings = {"copies": len(members), "outputs": [pin.lower() for pin in self.cell.outputs],
                    "strobes": [{key: strobe[key] for key in ("time", "window", "high")}
                                for strobe in self.stimulus.strobes]}
        return Job(deck=deck, alters=[], stop=self.stimulus.stop, step=MAX_STEP, vectors=vectors,
                   measure="strobes", settings=settings, options=("option method=gear",), table="dictionary",
                   points=points, refused=STEPPING)


# DETECTION

def level(volts: float, vdd: float) -> str:
    if volts > HIGH * vdd:
        return "1"
    if volts < LOW * vdd:
        return "0"
    return "X"


def levels(copy: dict, outputs: list[str], vdd: float) -> dict[str, str]:
    return {pin: "".join(level(value, vdd) for value in copy["volts"][pin.lower()]) for pin in outputs}


def crossing_time(volts: float, slope: float, vdd: float) -> float | None:
    """Seconds until the output's slope carries it to the threshold it heads for, or None."""
    if slope > 0:
        ahead = [threshold for threshold in (LOW * vdd, HIGH * vdd) if threshold > volts]
    elif slope < 0:
        ahead = [threshold for threshold in (LOW * vdd, HIGH * vdd) if threshold < volts]
    else:
        ahead = []
    if not ahead:
        return None
    nearest = min(ahead, key=lambda threshold: abs(threshold - volts))
    return abs(nearest - volts) / abs(slope)


def drifting(first: float, last: float) -> bool:
    """IDDQ of the window's last fifth 2% or more from its first fifth's."""
    return last != first and abs(last - first) >= IDDQ_DRIFT * abs(first)


def moving(copy: dict, vdd: float) -> dict[int, str]:
    """Strobes at which the copy is still moving, each with the reason.

    A strobe is static when no output's slope over the IDDQ window would carry it across the
    threshold it heads for within 1 ms, and IDDQ changes by less than 2% between the window's first
    and last fifth."""
    strobes = len(copy["iddq"])
    figures = [copy["iddq"], copy.get("iddq_first", []), copy.get("iddq_last", []),
               *copy["volts"].values(), *copy.get("slopes", {}).values()]
    if not all(math.isfinite(value) for values in figures for value in values):
        raise DictionaryError("a run record holds a NaN or infinite level, slope or IDDQ")
    for key in ("iddq_first", "iddq_last"):
        if len(copy.get(key, ())) != strobes:
            raise DictionaryError(f"a run record gives {len(copy.get(key, ()))} {key} values for {strobes} strobes")
    for pin, values in copy["volts"].items():
        if len(values) != strobes or len(copy.get("slopes", {}).get(pin, ())) != strobes:
            raise DictionaryError(f"a run record does not give {pin}'s level and slope at each of {strobes} strobes")
    found: dict[int, str] = {}
    for index, (first, last) in enumerate(zip(copy["iddq_first"], copy["iddq_last"])):
        reasons = []
        for pin, values in copy["volts"].items():
            slope = copy["slopes"][pin][index]
            time = crossing_time(values[index], slope, vdd)
            if time is not None and time <= HORIZON:
                reasons.append(f"{pin} at {values[index]:.3f} V moving {slope * 1e-3:.3g} mV/us, "
                               f"across a threshold in {time * 1e6:.0f} us")
        if drifting(first, last):
            reasons.append(f"IDDQ from {first:.4g} A to {last:.4g} A across the window")
        if reasons:
            found[index] = "; ".join(reasons)
    return found


def worst_state(iddq: list[float]) -> tuple[int, float]:
    """Strobe and value of the largest defect-free IDDQ."""
    if not iddq:
        raise DictionaryError("no IDDQ strobe to take the worst state from")
    index = max(range(len(iddq)), key=lambda k: iddq[k])
    return index, iddq[index]


def current_flag(iddq: list[float], worst: float) -> bool:
    return any(value > CURRENT_FACTOR * worst for value in iddq)


def detections(good: dict[str, str], bad: dict[str, str], strobes: list[dict], names: list[str],
               unsettled=()) -> tuple[list, list]:
    """Sequences that detect by voltage, and those with an X or a moving strobe where the defect-free
    value is 0 or 1 and the defective one is not."""
    detecting, possible = set(), set()
    for pin, values in good.items():
        for index, (expected, seen) in enumerate(zip(values, bad[pin])):
            if expected == "X" or seen == expected:
                continue
            if seen == "X" or index in unsettled:
                possible.add(strobes[index]["sequence"])
            else:
                detecting.add(strobes[index]["sequence"])
    possible -= detecting
    return [names[k] for k in sorted(detecting)], [names[k] for k in sorted(possible)]


def verdict(rows: list[dict], worst: float, among: set[str] | None = None,
            strobes: list[dict] | None = None, names: list[str] | None = None) -> str:
    """Voltage when one sequence detects from every start value. Otherwise current when IDDQ at a
    static strobe exceeds ten times the defect-free worst state from some start value and every other
    start value is detected by voltage or current, and otherwise undetected. among limits the
    sequences."""
    if any(row.get("unsimulated") for row in rows):
        return "unsimulated"
    sets = [set(row["detecting"]) for row in rows]
    if among is not None:
        sets = [found & among for found in sets]
    if set.intersection(*sets):
        return "voltage"
    flagged = []
    for row in rows:
        static = [index for index in range(len(row["iddq"])) if index not in row["moving"]]
        if among is not None:
            static = [index for index in static if names[strobes[index]["sequence"]] in among]
        flagged.append(current_flag([row["iddq"][index] for index in static], worst))
    caught = all(found or flag for found, flag in zip(sets, flagged))
    return "current" if caught and any(flagged) else "undetected"


# DICTIONARY

class Dictionary:
    def __init__(self, cell: logic.Cell, kit: dict, rc_path: Path, sites_path: Path, service: Service,
                 batch: int = BATCH, bridge_ohms: float | None = None, hold: float = HOLD):
        if batch < 2:
            raise DictionaryError(f"a batch holds the defect-free copy and at least one defect, not {batch} copies")
        self.cell = cell
        self.kit = kit
        self.vdd = float(kit["vdd"])
        self.service = service
        self.batch = batch
        self.rc = RcView(rc_path)
        options = {} if bridge_ohms is None else {"bridge_ohms": bridge_ohms}
        self.defects = defects(self.rc, sites_path, **options)
        try:
            self.sequences = patterns.full_set(cell)
            self.stuck_at = patterns.stuck_at_set(cell, self.sequences)
        except (patterns.SequenceError, logic.CellError) as error:
            raise DictionaryError(f"{cell.short_name}: {error}") from None
        self.names = [sequence.name for sequence in self.sequences]
        self.batches = Batches(cell, kit, self.rc, self.sequences, hold)
        self.strobes = self.batches.stimulus.strobes

    # runs

    def operating_point(self, fresh: bool = False) -> dict[str, float]:
        """Volts of every internal node of the defect-free cell at its operating point, by RC view name."""
        result = self.service.run([self.batches.start_job()], fresh=fresh)[0]
        found = result["volts"]
        return {node: found[f"x0.{node}".lower()] for node in self.batches.internal_nodes()}

    def standalone(self, fresh: bool = False) -> dict:
        """The defect-free cell in a deck of its own, checked against the logic model and the rails."""
        self.starts = self.operating_point(fresh)
        result = self.service.run([self.batches.job([None], self.starts)], fresh=fresh)[0]
        good = result["copies"][0]
        self.check_settled(good)
        self.points = POINT_FACTOR * result["points"]
        return good

    def check_settled(self, result: dict) -> None:
        expected = [values for sequence in self.sequences for values in sequence.expected]
        if len(expected) != len(self.strobes):
            raise DictionaryError(f"{self.cell.short_name}: {len(expected)} expected values for "
                                  f"{len(self.strobes)} strobes")
        for pin in self.cell.outputs:
            for index, volts in enumerate(result["volts"][pin.lower()]):
                rail = self.vdd * expected[index][pin]
                if abs(volts - rail) > RAIL_BAND * self.vdd:
                    strobe = self.strobes[index]
                    raise DictionaryError(
                        f"{self.cell.short_name}: defect-free {pin} is {volts:.3f} V at {strobe['time'] * 1e6:.1f} us "
                        f"in {self.names[strobe['sequence']]}, not within {RAIL_BAND:.0%} of {rail:g} V, "
                        f"so the steps are too short for this corner")
        unsettled = moving(result, self.vdd)
        if unsettled:
            index, reason = next(iter(unsettled.items()))
            strobe = self.strobes[index]
            raise DictionaryError(
                f"{self.cell.short_name}: the defect-free cell is still moving at strobe {index} "
                f"({strobe['time'] * 1e6:.1f} us, {self.names[strobe['sequence']]}): {reason}, "
                f"and {len(unsettled)} strobes in all")

    def row(self, defect: Defect, copy: dict, good: dict, limited: str | None = None) -> dict:
        """A defect's row. A moving strobe that reads the opposite value, or draws over the current
        threshold, is a possible detection only. A run stopped at its point limit stands as
        unsimulated, with every strobe it reached marked moving."""
        outputs = self.cell.outputs
        seen = levels(copy, outputs, self.vdd)
        if limited:
            unsettled = {index: "the run reached its point limit" for index in range(len(copy["iddq"]))}
        else:
            unsettled = moving(copy, self.vdd)
        detecting, possible = detections(levels(good, outputs, self.vdd), seen, self.strobes, self.names, unsettled)
        _, worst = worst_state(good["iddq"])
        drawing = {self.names[self.strobes[index]["sequence"]] for index in unsettled
                   if current_flag([copy["iddq"][index]], worst)}
        flagged = set(possible) | drawing
        possible = [name for name in self.names if name in flagged and name not in detecting]
        found = {"defect": defect.name, "site": defect.site, "kind": defect.kind, "ohms": defect.ohms,
                 "start": defect.start, "nodes": list(defect.nodes), "fragment": defect.fragment,
                 "detecting": detecting, "possible": possible, "levels": seen, "iddq": copy["iddq"],
                 "moving": sorted(unsettled),
                 "moving_reasons": {str(index): reason for index, reason in unsettled.items()}}
        if limited:
            found["unsimulated"] = limited
        return found

    def unsimulated(self, defect: Defect, error: str) -> dict:
        return {"defect": defect.name, "site": defect.site, "kind": defect.kind, "ohms": defect.ohms,
                "start": defect.start, "nodes": list(defect.nodes), "fragment": defect.fragment,
                "detecting": [], "possible": [], "levels": {}, "iddq": [], "moving": [], "moving_reasons": {},
                "unsimulated": error}

    def run(self, jobs: list[Job], what: str) -> tuple[list, dict[int, str]]:
        """Results by job, those that reached their point limit with the strobes they reached, and the
        runs whose operating point was refused; any other failure ends the dictionary."""
        failed: dict[int, str] = {}
        results = self.service.run(jobs, failed=failed)
        other = {index: error for index, error in failed.items() if not error.startswith("Refused")}
        if other:
            raise DictionaryError(f"{self.cell.short_name}: a {what} failed, so no dictionary is written "
                                  f"({len(other)} in all): {next(iter(other.values()))}")
        return results, failed

    def build(self, log=print) -> dict:
        good = self.standalone()
        size = self.batch - 1
        groups = [self.defects[k:k + size] for k in range(0, len(self.defects), size)]
        log(f"{self.cell.short_name}: {len(self.defects)} defects in {len(groups)} batches of up to {self.batch} "
            f"copies, each run stopped at {self.points} time points")
        results, refused = self.run([self.batches.job([None, *group], self.starts, self.points) for group in groups],
                                    "batch")

        rows: dict[str, dict] = {}
        batches, lone = [], []
        for number, (group, result) in enumerate(zip(groups, results)):
            names = [defect.name for defect in group]
            if number in refused or "limited" in result:
                batches.append({"defects": names, "control": None,
                                "alone": refused[number] if number in refused else result["limited"]})
                lone += group
                continue
            control, *copies = result["copies"]
            if len(copies) != len(group):
                raise DictionaryError(f"{self.cell.short_name}: a batch returned {len(copies)} copies for {len(group)}")
            batches.append({"defects": names, "control": control})
            rows.update({defect.name: self.row(defect, copy, good) for defect, copy in zip(group, copies)})

        # defects of a batch that reached its point limit or whose operating point was refused, each alone
        if lone:
            log(f"{self.cell.short_name}: {sum('alone' in batch for batch in batches)} batches reached their point "
                f"limit or stepped in their operating point, so their {len(lone)} defects run alone")
            results, refused = self.run([self.batches.job([defect], self.starts, self.points) for defect in lone],
                                        "lone run")
            for number, (defect, result) in enumerate(zip(lone, results)):
                if number in refused:
                    rows[defect.name] = {**self.unsimulated(defect, refused[number]), "alone": True}
                    continue
                row = self.row(defect, result["copies"][0], good, limited=result.get("limited"))
                rows[defect.name] = {**row, "alone": True}

        self.check_controls(good, batches)
        return self.assemble(good, [rows[defect.name] for defect in self.defects], batches)

    # settings

    def timing(self) -> dict:
        return {"slew_ns": self.batches.slew, "load_pf": self.batches.load, "settle_s": SETTLE,
                "hold_s": self.batches.stimulus.hold, "window_s": WINDOW, "max_step_s": MAX_STEP,
                "window_step_s": WINDOW_STEP, "tick_s": TICK, "resolve_s": RESOLVE}

    @staticmethod
    def simulator() -> dict:
        return {"gmin": GMIN, "abstol": ABSTOL, "chgtol": CHGTOL, "reltol": RELTOL, "method": "gear",
                "op_iterations": OP_ITERATIONS,
                "nodesets": "the defect-free operating point", "load_leak_ohms": LOAD_LEAK}

    def sequence_records(self) -> list[dict]:
        return [{"name": sequence.name,
                 "steps": [{"values": step.values, "strobe": step.strobe} for step in sequence.steps],
                 "expected": sequence.expected} for sequence in self.sequences]

    def stale(self, content: dict) -> list[str]:
        """What a stored dictionary was made with that the current decks would not run alike."""
        problems = []
        timing = {key: value for key, value in content["timing"].items() if key not in ("batch", "point_limit")}
        if timing != self.timing():
            problems.append("its timing differs from the current decks'")
        if content["simulator"] != self.simulator():
            problems.append("its simulator options differ from the current decks'")
        if content.get("sequences") != self.sequence_records() or content["strobes"] != self.strobes:
            problems.append("its sequences or strobes differ from the current full set")
        return problems

    def check_controls(self, good: dict, batches: list[dict]) -> None:
        """Every batch's defect-free copy gives the standalone logic values and IDDQ within 1%."""
        reference = levels(good, self.cell.outputs, self.vdd)
        for number, batch in enumerate(batches):
            control = batch["control"]
            if control is None:
                continue
            if levels(control, self.cell.outputs, self.vdd) != reference:
                raise DictionaryError(f"{self.cell.short_name}: the control copy of batch {number} "
                                      f"({batch['defects'][0]} ...) reads other logic values than the defect-free run")
            unsettled = moving(control, self.vdd)
            if unsettled:
                raise DictionaryError(f"{self.cell.short_name}: the control copy of batch {number} "
                                      f"({batch['defects'][0]} ...) is moving at {len(unsettled)} strobes, the first "
                                      f"{next(iter(unsettled))}: {next(iter(unsettled.values()))}")
            for index, (value, expected) in enumerate(zip(control["iddq"], good["iddq"])):
                if abs(value - expected) > CONTROL_IDDQ * abs(expected):
                    raise DictionaryError(
                        f"{self.cell.short_name}: the control copy of batch {number} draws {value:.4g} A at strobe "
                        f"{index}, against {expected:.4g} A alone, more than {CONTROL_IDDQ:.0%} apart")

    def assemble(self, good: dict, rows: list[dict], batches: list[dict]) -> dict:
        _, worst = worst_state(good["iddq"])
        by_site: dict[str, list[dict]] = {}
        for row in rows:
            by_site.setdefault(row["site"], []).append(row)
        stuck = set(self.stuck_at)
        for row in rows:
            group = by_site[row["site"]]
            row["verdict"] = verdict(group, worst)
            row["stuck_at_verdict"] = verdict(group, worst, stuck, self.strobes, self.names)
        free = {"defect": DEFECT_FREE, "site": "", "kind": "none", "ohms": None, "start": None, "nodes": ["", ""],
                "fragment": [], "detecting": [], "possible": [], "levels": levels(good, self.cell.outputs, self.vdd),
                "iddq": good["iddq"], "moving": [], "verdict": "", "stuck_at_verdict": ""}
        return {
            "cell": self.cell.name, "corner": self.kit["corner"], "vdd": self.vdd,
            "thresholds": {"high": HIGH, "low": LOW, "current_factor": CURRENT_FACTOR, "worst_iddq": worst,
                           "rail_band": RAIL_BAND, "control_iddq": CONTROL_IDDQ, "horizon_s": HORIZON,
                           "iddq_drift": IDDQ_DRIFT},
            "timing": {**self.timing(), "batch": self.batch, "point_limit": self.points},
            "simulator": self.simulator(),
            "sequences": self.sequence_records(),
            "stuck_at_set": self.stuck_at,
            "strobes": self.strobes,
            "defect_free": good,
            "batches": batches,
            "rows": [free, *rows],
        }


# FILES

def shift_cell(record: dict) -> str:
    if record["kind"] == "value":
        return f"{record['ps']:.1f}"
    if record["kind"] == "slow":
        return f"slow>{record['bound_ps']:.0f}"
    if record["kind"] == "over_limit":
        return f">{record['limit_ps']:.0f}"
    return "error"


def shift_columns(content: dict) -> list[str]:
    if "shift_run" not in content:
        return []
    return ["shift_note", *(f"{name}_ps" for name in content["shift_run"]["quantities"])]


def csv_row(row: dict, names=()) -> list:
    iddq_max = f"{max(row['iddq']):.4e}" if row["iddq"] else ""
    start = "" if row["start"] is None else "LH"[row["start"]]
    return [row["defect"], row["site"], row["kind"], "" if row["ohms"] is None else f"{row['ohms']:g}", start,
            row["nodes"][0], row["nodes"][1], row["verdict"], row["stuck_at_verdict"], " ".join(row["detecting"]),
            " ".join(row["possible"]), iddq_max, " ".join(f"{pin}={text}" for pin, text in row["levels"].items()),
            " ".join(str(index) for index in row["moving"])] + shift_values(row, names)


def shift_values(row: dict, names) -> list[str]:
    if not names:
        return []
    if row["defect"] == DEFECT_FREE:
        return ["reference", *("0.0" for _ in names)]
    shifts = row.get("shifts")
    if shifts is None:
        return [row.get("no_shift", ""), *("" for _ in names)]
    return ["", *(shift_cell(shifts[name]) for name in names)]


def write(content: dict, csv_path: Path, json_path: Path, header: list[str]) -> None:
    """Both files or neither: each is written aside and moved in place once both are whole."""
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    staged = []
    for path in (csv_path, json_path):
        staged.append(path.with_name(path.name + ".partial"))
    with open(staged[0], "w", newline="") as stream:
        for line in header:
            stream.write(f"# {line}\n")
        writer = csv.writer(stream, lineterminator="\n")
        names = list(content.get("shift_run", {}).get("quantities", ()))
        writer.writerow([*COLUMNS, *shift_columns(content)])
        for row in content["rows"]:
            writer.writerow(csv_row(row, names))
    staged[1].write_text(json.dumps({"generated": header, **content}, indent=1) + "\n")
    for temporary, path in zip(staged, (csv_path, json_path)):
        temporary.replace(path)


def load(json_path: Path) -> dict:
    json_path = Path(json_path)
    if not json_path.is_file():
        raise DictionaryError(f"dictionary {json_path} not found; run nodeshift dictionary first")
    try:
        content = json.loads(json_path.read_text())
    except json.JSONDecodeError as error:
        raise DictionaryError(f"{json_path}: not JSON ({error})") from None
    for key in ("cell", "corner", "rows", "strobes", "defect_free", "batches", "thresholds", "simulator"):
        if key not in content:
            raise DictionaryError(f"{json_path}: no {key}")
    if not content["rows"] or content["rows"][0]["defect"] != DEFECT_FREE:
        raise DictionaryError(f"{json_path}: the first row is not the defect-free cell")
    return content


# DELAY SHIFTS

def add_shifts(dictionary: Dictionary, content: dict, log=print) -> dict:
    """The content with the delay shift of every working row against the defect-free RC view, and
    the reason of every other row."""
    from nodeshift import shifts

    stale = dictionary.stale(content)
    if stale:
        raise DictionaryError(f"{dictionary.cell.short_name}: the stored dictionary is stale, so no shifts are "
                              f"added to it: {'; '.join(stale)}")
    good = content["rows"][0]["levels"]
    by_name = {defect.name: defect for defect in dictionary.defects}
    rows = content["rows"][1:]
    unknown = [row["defect"] for row in rows if row["defect"] not in by_name]
    if unknown:
        raise DictionaryError(f"{dictionary.cell.short_name}: the RC view has no defect {' '.join(unknown[:5])}")
    chosen = [row for row in rows if shifts.working(row, good)]
    measure = shifts.Shifts(dictionary, log)
    try:
        measure.measure_reference()
        found = measure.measure([by_name[row["defect"]] for row in chosen])
    except shifts.ShiftError as error:
        raise DictionaryError(f"{dictionary.cell.short_name}: {error}") from None
    for row in rows:
        row.pop("no_shift", None)
        if shifts.working(row, good):
            row["shifts"] = found[row["defect"]]
        else:
            row["shifts"] = None
            row["no_shift"] = shifts.no_shift_reason(row, good, content["strobes"], dictionary.names)
    content["shift_run"] = {**measure.summary(), "alone": sorted(measure.alone)}
    return content


# CHECK AND PLAYBACK

def defect_free_differences(fresh: dict, stored: dict) -> list[str]:
    """What a fresh defect-free run changes against the stored row. Levels and IDDQ must be identical.
    Slopes come from a least-squares fit over a window in which a static output moves by femtovolts,
    so their digits follow the CPU's LAPACK kernel: on another machine, with identical levels and
    IDDQ, sdfxtp_1 slopes of about 1e-8 V/s moved by up to 80%. They must agree within 1e-9 of their
    value or within a microvolt over the 1 ms horizon of the moving rule, the larger."""
    problems = []
    if set(fresh) != set(stored):
        return [f"the defect-free row holds {' '.join(sorted(stored))}, a fresh run {' '.join(sorted(fresh))}"]
    for key in ("volts", "slopes"):
        if set(fresh[key]) != set(stored[key]):
            problems.append(f"defect-free {key} of other outputs than a fresh run's")
            continue
        for pin, values in fresh[key].items():
            kept = stored[key][pin]
            if key == "volts":
                changed = [k for k, (a, b) in enumerate(zip(values, kept)) if a != b]
            else:
                changed = [k for k, (a, b) in enumerate(zip(values, kept))
                           if abs(a - b) > max(SLOPE_AGREEMENT * max(abs(a), abs(b)), SLOPE_FLOOR)]
            if changed or len(values) != len(kept):
                problems.append(f"defect-free {pin} {key} differ from a fresh run at {len(changed)} strobes")
    for key, name in (("iddq", "IDDQ"), ("iddq_first", "IDDQ of the window's first fifth"),
                      ("iddq_last", "IDDQ of the window's last fifth")):
        changed = [k for k, (a, b) in enumerate(zip(fresh[key], stored[key])) if a != b]
        if changed or len(fresh[key]) != len(stored[key]):
            problems.append(f"defect-free {name} differs from a fresh run at {len(changed)} strobes")
    return problems


def check(dictionary: Dictionary, content: dict) -> list[str]:
    """Differences of the stored defect-free row from a fresh run, and of each control copy from it."""
    problems = [f"the stored dictionary is stale: {problem}" for problem in dictionary.stale(content)]
    fresh = dictionary.standalone(fresh=True)
    problems += defect_free_differences(fresh, content["defect_free"])
    try:
        dictionary.check_controls(fresh, content["batches"])
    except DictionaryError as error:
        problems.append(str(error))
    return problems


def compare(entry: dict, row: dict) -> list[str]:
    """What a lone run of a defect changes against its entry: the detecting set, the moving strobes,
    and IDDQ past 2% at a strobe that is static in both."""
    problems = []
    if set(row["detecting"]) != set(entry["detecting"]):
        gained = sorted(set(row["detecting"]) - set(entry["detecting"]))
        lost = sorted(set(entry["detecting"]) - set(row["detecting"]))
        problems.append(f"detecting set differs (alone adds {' '.join(gained) or 'none'}, "
                        f"drops {' '.join(lost) or 'none'})")
    if set(row["moving"]) != set(entry["moving"]):
        gained = sorted(set(row["moving"]) - set(entry["moving"]))
        lost = sorted(set(entry["moving"]) - set(row["moving"]))
        problems.append(f"moving strobes differ (alone adds {' '.join(map(str, gained)) or 'none'}, "
                        f"drops {' '.join(map(str, lost)) or 'none'})")
    if len(row["iddq"]) != len(entry["iddq"]):
        problems.append(f"{len(row['iddq'])} IDDQ strobes against {len(entry['iddq'])}")
        return problems
    static = [k for k in range(len(row["iddq"])) if k not in set(row["moving"]) | set(entry["moving"])]
    if not static:
        return problems
    worst = max(static, key=lambda k: abs(row["iddq"][k] - entry["iddq"][k]) / max(abs(entry["iddq"][k]), 1e-30))
    alone, stored = row["iddq"][worst], entry["iddq"][worst]
    if abs(alone - stored) > PLAYBACK_IDDQ * abs(stored):
        problems.append(f"IDDQ at strobe {worst} is {alone:.4g} A alone against {stored:.4g} A")
    return problems


def playback_shifts(dictionary: Dictionary, content: dict, names: list[str]) -> dict[str, list[str]]:
    """The named entries' shifts measured alone against a fresh reference, and what differs from the
    dictionary; the reference itself must agree as a shift of zero would."""
    from nodeshift import shifts

    stored = content.get("shift_run")
    if stored is None:
        raise DictionaryError(f"{dictionary.cell.short_name}: the dictionary has no delay shifts to play back")
    entries = {row["defect"]: row for row in content["rows"]}
    without = [name for name in names if not entries[name].get("shifts")]
    if without:
        raise DictionaryError(f"{dictionary.cell.short_name}: {' '.join(without)} carry no shifts to play back")
    by_name = {defect.name: defect for defect in dictionary.defects}
    measure = shifts.Shifts(dictionary)
    try:
        alone = measure.measure_alone([by_name[name] for name in names], stored)
        fresh = measure.summary()
        problems = []
        for name, value in stored["reference_ps"].items():
            differs = shifts.agrees({"kind": "value", "ps": value}, {"kind": "value", "ps": fresh["reference_ps"][name]})
            if differs:
                problems.append(f"defect-free {name} {differs}")
        if problems:
            raise DictionaryError(f"{dictionary.cell.short_name}: the reference differs from the stored one: "
                                  f"{'; '.join(problems)}")
    except shifts.ShiftError as error:
        raise DictionaryError(f"{dictionary.cell.short_name}: {error}") from None
    return {name: shifts.compare(entries[name]["shifts"], alone[name]) for name in names}


def playback(dictionary: Dictionary, content: dict, names: list[str], shift_names: list[str] | None = None) -> list[dict]:
    """Each named entry simulated alone in a deck of its own and compared with the dictionary, and
    the shifts of those of shift_names (every named entry that carries shifts where it is None)."""
    stale = dictionary.stale(content)
    if stale:
        raise DictionaryError(f"{dictionary.cell.short_name}: the stored dictionary is stale, so its entries can't be "
                              f"played back: {'; '.join(stale)}")
    entries = {row["defect"]: row for row in content["rows"]}
    by_name = {defect.name: defect for defect in dictionary.defects}
    unknown = [name for name in names if name not in entries or name not in by_name]
    if unknown:
        raise DictionaryError(f"{dictionary.cell.short_name}: no entry {' '.join(unknown)}")
    good = content["defect_free"]
    points = content["timing"]["point_limit"]
    failed: dict[int, str] = {}
    starts = dictionary.operating_point()
    results = dictionary.service.run([dictionary.batches.job([by_name[name]], starts, points) for name in names],
                                     failed=failed)
    outcomes = []
    for number, (name, result) in enumerate(zip(names, results)):
        entry = entries[name]
        refused = entry.get("unsimulated", "").startswith("Refused")
        if result is None:
            problems = [] if refused and failed[number].startswith("Refused") else [f"failed alone: {failed[number]}"]
        elif refused:
            problems = ["its operating point was refused in the dictionary and not alone"]
        elif bool(result.get("limited")) != bool(entry.get("unsimulated")):
            problems = ["reached the point limit alone, where the entry is simulated" if result.get("limited")
                        else "ran alone to its end within the point limit, where the entry reached it"]
        else:
            row = dictionary.row(by_name[name], result["copies"][0], good, limited=result.get("limited"))
            problems = compare(entry, row)
        outcomes.append({"defect": name, "verdict": entry["verdict"], "problems": problems})

    if shift_names is None:
        shift_names = [name for name in names if entries[name].get("shifts")] if "shift_run" in content else []
    outside = [name for name in shift_names if name not in names]
    if outside:
        raise DictionaryError(f"{dictionary.cell.short_name}: shifts of {' '.join(outside)} are asked for, "
                              f"but the entries are not played back")
    if shift_names:
        found = playback_shifts(dictionary, content, shift_names)
        for outcome in outcomes:
            outcome["problems"] += found.get(outcome["defect"], [])
    return outcomes


def read_list(path: Path) -> dict[str, tuple[list[str], list[str], list[str]]]:
    """The playback list: per cell the names of its defects, those of them known to disagree, and
    those whose delay shifts are played back too."""
    path = Path(path)
    if not path.is_file():
        raise DictionaryError(f"playback list {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DictionaryError(f"{path}: {error}") from None
    listed = {}
    for cell, table in data.items():
        names = table.get("defects") if isinstance(table, dict) else None
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise DictionaryError(f"{path}: [{cell}] needs a non-empty list of defect names")
        if not set(table) <= {"defects", "misses", "shifts"}:
            raise DictionaryError(f"{path}: [{cell}] holds keys other than defects, misses and shifts")
        if len(set(names)) != len(names):
            raise DictionaryError(f"{path}: [{cell}] names a defect twice")
        misses = table.get("misses", [])
        if not isinstance(misses, list) or not set(misses) <= set(names) or len(set(misses)) != len(misses):
            raise DictionaryError(f"{path}: [{cell}] misses must name listed defects, each once")
        shifted = table.get("shifts", [])
        if not isinstance(shifted, list) or not set(shifted) <= set(names) or len(set(shifted)) != len(shifted):
            raise DictionaryError(f"{path}: [{cell}] shifts must name listed defects, each once")
        listed[cell] = (names, misses, shifted)
    if not listed:
        raise DictionaryError(f"{path} lists no cell")
    return listed


def judge(outcomes: list[dict], misses: list[str]) -> tuple[list[dict], list[dict], list[str]]:
    """Outcomes that disagree and are not listed misses, those that are, and listed misses that agree."""
    wrong = [outcome for outcome in outcomes if outcome["problems"]]
    unlisted = [outcome for outcome in wrong if outcome["defect"] not in misses]
    listed = [outcome for outcome in wrong if outcome["defect"] in misses]
    played = {outcome["defect"] for outcome in outcomes}
    stale = [name for name in misses if name in played and name not in {outcome["defect"] for outcome in wrong}]
    return unlisted, listed, stale


# REPORT

def read_playback(path: Path) -> tuple[str, list[dict]]:
    """The stamp line and rows of a playback CSV."""
    path = Path(path)
    if not path.is_file():
        raise DictionaryError(f"playback record {path} not found; run nodeshift dictionary playback first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by "):
        raise DictionaryError(f"{path}: the first line does not name the run that made it")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or set(rows[0]) != {"defect", "verdict", "agrees", "problems"}:
        raise DictionaryError(f"{path}: not a playback record")
    return lines[0].removeprefix("# Generated by ").removesuffix("; do not edit."), rows


def read_causes(path: Path) -> dict[str, dict[str, str]]:
    """Per cell, the cause of each entry that disagrees with its playback or stands as unsimulated."""
    path = Path(path)
    if not path.is_file():
        raise DictionaryError(f"list of causes {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DictionaryError(f"{path}: {error}") from None
    for cell, table in data.items():
        if not isinstance(table, dict) or not all(isinstance(text, str) and text for text in table.values()):
            raise DictionaryError(f"{path}: [{cell}] must give each entry's cause as text")
    return data


def moving_counts(content: dict) -> dict[str, int]:
    """Moving strobes of a dictionary's rows, by what moved."""
    counts = {"rows": 0, "strobes": 0, "output": 0, "iddq": 0, "limit": 0}
    for row in content["rows"][1:]:
        reasons = row["moving_reasons"]
        counts["rows"] += bool(reasons)
        counts["strobes"] += len(reasons)
        for reason in reasons.values():
            if reason.startswith("the run reached"):
                counts["limit"] += 1
                continue
            counts["output"] += " V moving " in reason
            counts["iddq"] += "IDDQ from" in reason
    return counts


def report(contents: dict[str, dict], playbacks: dict[str, tuple[str, list[dict]]],
           causes: dict[str, dict[str, str]]) -> str:
    """reports/dictionary.md from the dictionaries, the playback of every entry and the causes of
    the entries that disagree or stand as unsimulated."""
    lines = ["# Defect dictionary", ""]
    lines += ["Each cell's dictionary holds one row per bridge and one per open and start value, simulated on the "
              "RC view in batches with the defect-free cell as copy 0. The verdicts follow the rules of the "
              "dictionary files' thresholds (a strobe reads 1 above 0.7 VDD and 0 below 0.3 VDD, and current "
              "detection is ten times the defect-free worst state at a static strobe).", ""]
    lines += ["| cell | run | seconds | transients | cache answers | batch | gmin and abstol | sites | rows | "
              "full set by voltage | with current | undetected | unsimulated | stuck-at set by voltage | "
              "defect-free worst IDDQ (pA) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, content in contents.items():
        rows = content["rows"][1:]
        sites = {row["site"]: row for row in rows}
        verdicts = [row["verdict"] for row in sites.values()]
        stuck = [row["stuck_at_verdict"] for row in sites.values()]
        run = content["run"]
        lines.append(
            f"| {cell} | `{run['command']}` at {run['commit']} | {content['seconds']:.0f} | {content['transients']} | "
            f"{content['cached']} | {content['timing']['batch']} | "
            f"{content['simulator']['gmin']:g} S, {content['simulator']['abstol']:g} A | {len(sites)} | {len(rows)} | {verdicts.count('voltage')} | {verdicts.count('current')} | "
            f"{verdicts.count('undetected')} | {verdicts.count('unsimulated')} | {stuck.count('voltage')} | "
            f"{content['thresholds']['worst_iddq'] * 1e12:.2f} |")
    lines += ["", "Seconds and transients are those of the run named. Verdicts are counted per site. An open counts "
              "as detected by voltage only when one sequence detects it from both start values, and by current "
              "when one start value draws over the threshold and the other is detected by voltage or current.", ""]

    lines += ["## Static strobes", "",
              "A strobe is static when no output's slope over the IDDQ window would carry it across the threshold "
              "it heads for within 1 ms, and IDDQ changes by less than 2% between the window's first and last fifth. "
              "Every defect-free strobe is static, or no dictionary is written. A moving strobe's level and current "
              "count only as possible detections, and a row that reached the point limit alone has every strobe it "
              "reached marked moving.", "",
              "| cell | strobes per row | rows with a moving strobe | moving strobes | output moving | IDDQ moving | "
              "at the point limit |", "|---|---|---|---|---|---|---|"]
    for cell, content in contents.items():
        counts = moving_counts(content)
        lines.append(f"| {cell} | {len(content['strobes'])} | {counts['rows']} of {len(content['rows']) - 1} | "
                     f"{counts['strobes']} | {counts['output']} | {counts['iddq']} | {counts['limit']} |")
    lines += ["", "A strobe may be moving by its output and its IDDQ at once, so the last three columns can add up to "
              "more than the moving strobes.", ""]

    unsimulated = [(cell, row) for cell, content in contents.items() for row in content["rows"][1:]
                   if row.get("unsimulated")]
    explained = []
    if unsimulated:
        lines += ["Rows that reached the point limit alone, or whose operating point was refused alone, stand as "
                  "unsimulated:", ""]
        for cell, row in unsimulated:
            cause = causes.get(cell, {}).get(row["defect"])
            if cause is None:
                raise DictionaryError(f"{cell} {row['defect']} stands as unsimulated and the list of causes "
                                      f"gives no cause")
            explained.append((cell, row["defect"]))
            lines.append(f"- {cell} {row['defect']}: {row['unsimulated']}. {cause}")
        lines.append("")

    lines += ["## Comparisons with a hand calculation or a second simulation", "",
              "`tests/test_dictionary_figures.py` checks one figure of each kind on the committed dlxtp_1 "
              "dictionary:", "",
              "- IDDQ of the defect-free worst state: a DC operating point of the same state, with the stored "
              "value forced by a nodeset on the latch node and its inverse, within 2%.",
              "- IDDQ of a defect: B_Q__VGND, wherever the defect-free Q is high, draws VDD over the on-resistance "
              "of the output pfet (from a DC operating point of that transistor alone) plus the RC view's wiring "
              "resistance of Q, VPWR and VGND, within 10%.",
              "- Detecting set: the sequences that detect B_Q__VGND are those in which the logic model drives "
              "Q high, as for Q stuck-at-0.",
              "- Design review R5: every gate-net open that no sequence detects by voltage and that draws under "
              "the threshold from a start value stands as undetected.", "",
              "## Playback of every entry", ""]
    lines += ["Every row was simulated again alone, in a deck of its own, and compared with its entry: the "
              "detecting set and the moving strobes exactly, and IDDQ within 2% at every strobe that is static in "
              "both.", ""]
    lines += ["| cell | run | entries | agree | disagree |", "|---|---|---|---|---|"]
    misses = []
    for cell, (stamp, rows) in playbacks.items():
        entries = len(contents[cell]["rows"]) - 1
        played = {row["defect"] for row in rows}
        if len(played) != entries:
            raise DictionaryError(f"{cell}: the playback record holds {len(played)} entries of {entries}")
        wrong = [row for row in rows if row["agrees"] != "yes"]
        misses += [(cell, row) for row in wrong]
        lines.append(f"| {cell} | `{stamp}` | {entries} | {entries - len(wrong)} | {len(wrong)} |")
    lines.append("")
    if misses:
        lines += ["Entries that disagree with their playback, each with its cause, labelled by reading the entry "
                  "and its playback:", ""]
        for cell, row in misses:
            cause = causes.get(cell, {}).get(row["defect"])
            if cause is None:
                raise DictionaryError(f"{cell} {row['defect']} disagrees with its playback and the list of causes "
                                      f"gives no cause")
            explained.append((cell, row["defect"]))
            lines.append(f"- {cell} {row['defect']} ({row['verdict']}): {row['problems']}. {cause}")
    else:
        lines.append("Every entry agrees with its playback.")
    # causes of cells that this report leaves out are judged by the report that holds them
    stale = [f"{cell} {name}" for cell, table in causes.items() if cell in contents for name in table
             if (cell, name) not in explained]
    if stale:
        raise DictionaryError(f"the list of causes explains entries that agree and are simulated: {' '.join(stale)}")
    return "\n".join(lines) + "\n"
