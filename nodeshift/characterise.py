import json
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nodeshift import cells as logic
from nodeshift import constraints as rules
from nodeshift import sampler, tables
from nodeshift.bench import GAP, QUIET, START, Bench, BenchError, Drive
from nodeshift.ngspice import RunFailed, Service
from nodeshift.sampler import SamplerError
from nodeshift.surrogate import SurrogateError
from nodeshift.surrogate import fit as fit_surrogate
from nodeshift.surrogate import fit_best
from nodeshift.surrogate import minimum_points as surrogate_points

CONSTRAINT_LOAD_INDEX = 0  # constraints are timed at the smallest load of the output's delay grid
TAIL = 0.1e-9  # s run past the last measured instant
# Largest maximum step (s) of constraint and pulse decks at which a bisected value moves less
# than 0.5 ps against half the step, by cell kind (doc/step_study.md)
CONSTRAINT_STEPS = {"ff": 20e-12, "latch": 10e-12, "clock_gate": 10e-12}
STEP_AGREEMENT = 0.5e-12  # s
BRACKET_SPREADS = 3  # leave-one-out errors on each side of a prediction
# The worst-side surface has a crease where the worst side changes, which a third halving of the
# intervals around it can leave a fraction of a picosecond past the 2 ps limit
CONSTRAINT_ROUNDS = 4
DOMINATED_MARGIN = 2  # bounds by which a side must stay below the worst to stop sampling
LEAKAGE_HOLD = 10e-6  # s
LEAKAGE_STEP = 20e-9  # s


class CharacteriseError(Exception):
    pass


ARC_ERRORS = (CharacteriseError, rules.ConstraintError, tables.TableError, SamplerError, SurrogateError, RunFailed)


def side_label(side: dict) -> str:
    return " ".join(f"{pin}={value}" for pin, value in sorted(side.items())) or "none"


def bracket_half_width(fit) -> float:
    """Half width (s) of a bracket around a prediction: a few leave-one-out errors, at least 5 ps."""
    residuals = np.asarray(fit.winner_loo.residuals, dtype=float)
    spread = float(np.sqrt(np.mean(residuals[np.isfinite(residuals)] ** 2))) if np.isfinite(residuals).any() else 0.0
    return max(BRACKET_SPREADS * spread * 1e-9, rules.HALF_WIDTH_MINIMUM)


def constant_bound(values: np.ndarray) -> np.ndarray:
    return np.full(len(values), sampler.CONSTRAINT_BOUND)


def surrogate_minimum() -> int:
    return surrogate_points(sampler.space_for("constraint")[0])


def written_values(fit, points: np.ndarray, sampled: np.ndarray, values) -> np.ndarray:
    """The fit at points, with each simulated value standing where it was sampled."""
    predicted = fit.predict(points)[0]
    for point, value in zip(sampled, values):
        match = np.all(np.isclose(points, point, rtol=1e-9, atol=0), axis=1)
        predicted[match] = value
    return predicted


def dominated_by(mine: np.ndarray, others: list[np.ndarray]) -> bool:
    """True where one side stays below the worst of the others by more than twice the bound everywhere (ns)."""
    worst = np.max(others, axis=0)
    return bool(np.all(np.asarray(mine) < worst - DOMINATED_MARGIN * sampler.CONSTRAINT_BOUND))


def load_midpoints(index_1, index_2) -> list[tuple[float, float]]:
    """Every kit slew at the midpoint of every load interval, which delay tables add to their candidates.

    The kit's loads grow about threefold a step, so in the fit's linear load space the last interval
    holds two thirds of the range and a fit from kit points alone strays there while its own error
    estimate stays small. These are the midpoints that the interpolation check inserts."""
    second = tables.midpoints(np.asarray(index_2, float))
    return [(float(a), float(b)) for a in index_1 for b in second]


def slew_midpoints(index_1, index_2) -> list[tuple[float, float]]:
    """The rest of the grid refined once, which a delay table samples when its candidates run out."""
    first = tables.midpoints(np.asarray(index_1, float))
    second = np.union1d(index_2, tables.midpoints(np.asarray(index_2, float)))
    return [(float(a), float(b)) for a in first for b in second]


def dense_points(index_1, index_2) -> np.ndarray:
    """The table refined twice, over which one side is compared with another."""
    first, second = sampler.refined(index_1, index_2)
    first, second = sampler.refined(first, second)
    return np.array([(a, b) for a in first for b in second])


def _edge_name(value: int) -> str:
    return "rise" if value else "fall"


def output_edges(arc: logic.DelayArc) -> tuple[str, ...]:
    """Output edges an arc times: a clear only pulls the output down and a preset only up."""
    return {"clear": ("fall",), "preset": ("rise",)}.get(arc.timing_type, ("rise", "fall"))


TIMING_TARGETS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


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


class Characteriser:
    def __init__(self, cell: logic.Cell, kit: dict, netlist: Path, service: Service, grids: dict | None = None,
                 log=print):
        self.cell = cell
        self.kit = kit
        self.bench = Bench(cell, kit, netlist)
        self.service = service
        self.grids = grids or {}
        self.log = log
        self.step = CONSTRAINT_STEPS[cell.storage["group"]]
        self.relaxed_values: dict = {}
        self.relaxed_runs: dict = {}
        self.lock = threading.Lock()
        self.report: dict = {"tables": {}, "side_states": {}}
        self.fits: dict = {}
        self.delay_entries: list[dict] = []

    # running jobs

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

    # DELAY AND SLEW

    def delay_job(self, arc: logic.DelayArc, slew: float, load: float, rise_state: dict | None,
                  fall_state: dict | None):
        bench = self.bench
        cell = self.cell
        clock = arc.related_pin
        ramp = bench.ramp(slew)
        settle = bench.settle(load) + ramp
        events = []

        def event(name: str, level: int, time: float, end: float) -> dict:
            # One measured edge of the related pin, its output edge named by name
            start = time - ramp
            return {"name": name, "input": clock.lower(), "input_edge": _edge_name(level),
                    "output": arc.pin.lower(), "output_edge": name, "window": [start, end],
                    "quiet": [start - QUIET, start], "load": load * 1e-12}

        if arc.timing_type in ("clear", "preset"):
            # Store the other value with the pin released, then assert it once
            (name,) = output_edges(arc)
            state = fall_state if name == "fall" else rise_state
            asserting, _ = self.asserting(clock)
            drives, ready = bench.prepare({**state, clock: 1 - asserting}, slew)
            time = ready + 2 * ramp + GAP
            drives[clock].to(time, asserting, slew)
            events.append(event(name, asserting, time, time + ramp / 2 + settle))
            stop = time + ramp + settle
        elif arc.timing_type == "combinational":
            if arc.timing_sense not in ("positive_unate", "negative_unate"):
                raise CharacteriseError(f"{cell.short_name} {clock} to {arc.pin}: a {arc.timing_sense} "
                                        f"combinational arc has no single related edge per output edge")

            # Output rises on the first related edge and falls on the second
            rising = 1 if arc.timing_sense == "positive_unate" else 0  # related level that raises the output
            drives = {pin: Drive(rise_state.get(pin, 0)) for pin in cell.inputs}
            drives[clock] = Drive(1 - rising)
            first = START + 3 * ramp + GAP
            second = first + ramp + settle + GAP

            # Side inputs that differ move to the fall state where the second edge would have been, with
            # the related pin held, and the second edge waits one more slot for them to settle
            moving = [pin for pin in cell.inputs if pin != clock and fall_state[pin] != rise_state[pin]]
            for pin in moving:
                drives[pin].to(second, fall_state[pin], slew)
            if moving:
                second += ramp + settle + GAP

            drives[clock].to(first, rising, slew).to(second, 1 - rising, slew)
            for name, time, level in (("rise", first, rising), ("fall", second, 1 - rising)):
                events.append(event(name, level, time, time + ramp / 2 + settle))
            stop = second + ramp + settle
        else:
            # Load the opposite of the first measured value, then two measured clock edges
            opening = 1 if arc.timing_type == "rising_edge" else 0
            drives, ready = bench.prepare({**fall_state, "IQ": rise_state["IQ"], clock: 1 - opening}, slew)
            for pin in cell.inputs:
                if pin != clock and drives[pin].final() != rise_state[pin]:
                    drives[pin].to(ready, rise_state[pin], slew)

            # Side inputs finish their ramp a gap before the quiet window of the next clock edge, because
            # at the slowest slews a ramp reaching into it would add its own supply current to the energy
            time = ready + 2 * ramp + GAP
            for name, state in (("rise", rise_state), ("fall", fall_state)):
                if name == "fall":
                    for pin in cell.inputs:
                        if pin != clock and drives[pin].final() != state[pin]:
                            drives[pin].to(time, state[pin], slew)
                    time += 2 * ramp + GAP
                drives[clock].to(time, opening, slew)
                close = time + ramp / 2 + settle + ramp / 2
                drives[clock].to(close, 1 - opening, slew)
                events.append(event(name, opening, time, close - ramp / 2))
                time = close + ramp + GAP
            stop = time
        loads = {pin: load for pin in cell.outputs}
        return self.bench.job(drives, loads, stop, "edges", {"events": events},
                              table=f"{arc.related_pin}->{arc.pin} {arc.timing_type}")

    def side_states(self, arc: logic.DelayArc, slew: float, load: float) -> dict:
        """Slowest side state of each output edge the arc times, at one point."""
        edges = output_edges(arc)
        found = {edge: logic.side_states(self.cell, arc, edge) for edge in edges}
        count = max(len(states) for states in found.values())

        def pick(edge, k):
            states = found.get(edge)
            return states[k % len(states)] if states else None

        jobs = [self.delay_job(arc, slew, load, pick("rise", k), pick("fall", k)) for k in range(count)]
        results = self.run(jobs)
        with self.lock:
            self.report.setdefault("side_runs", {})[f"{arc.related_pin}->{arc.pin} {arc.timing_type}"] = count
        slowest = {edge: max(range(count), key=lambda k, edge=edge: (results[k][edge]["delay"], -k))
                   for edge in edges}
        return {edge: pick(edge, k) for edge, k in slowest.items()}

    def delay_table(self, arc: logic.DelayArc) -> dict:
        name = f"{arc.related_pin}->{arc.pin} {arc.timing_type}"
        kit = kit_tables(self.kit, self.cell, arc.pin, arc.related_pin, arc.timing_type)
        edges = output_edges(arc)
        first = kit[TIMING_TARGETS[edges[0]][0]]
        index_1 = first["index_1"]
        index_2 = first["index_2"]
        centre = (index_1[len(index_1) // 2], index_2[len(index_2) // 2])
        states = self.side_states(arc, *centre)
        with self.lock:
            self.report["side_states"][name] = states

        def simulate(points):
            results = self.run([self.delay_job(arc, s, c, states.get("rise"), states.get("fall"))
                                for s, c in points])
            rows = []
            for result in results:
                row = {}
                for edge in edges:
                    delay, transition = TIMING_TARGETS[edge]
                    row.update({delay: result[edge]["delay"] * 1e9, transition: result[edge]["transition"] * 1e9,
                                f"{edge}_power": result[edge]["energy"]})
                rows.append(row)
            return rows

        timing = tuple(target for edge in edges for target in TIMING_TARGETS[edge])
        sample = self._sample(name, index_1, index_2, "delay", simulate, timing)
        grid = self._grid(name, index_1, index_2, "delay", sample, timing)
        tables_out = {target: self._table(sample, target, grid, "delay") for target in timing}
        with self.lock:
            self.report["tables"][name]["transients"] = sample.simulated + self.report["side_runs"][name]
            self.report["tables"][name]["written"] = [len(grid[0]), len(grid[1])]
        power = {f"{edge}_power": self._table(sample, f"{edge}_power", grid, "delay", power=True)
                 for edge in edges}
        return {"timing": {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                           "timing_sense": arc.timing_sense, "when": None, "tables": tables_out},
                "power": {"pin": arc.pin, "related_pin": arc.related_pin, "when": None, "tables": power},
                "states": states}

    # sampling and tables shared by delays and constraints

    def _sample(self, name, index_1, index_2, kind, simulate, targets):
        candidates = sampler.candidates(index_1, index_2, kind) + load_midpoints(index_1, index_2)
        start = sampler.start_design(index_1, index_2, kind)
        bound = sampler.bound_for(kind)

        extra = {}

        def recorded(points):
            rows = simulate(points)
            for point, row in zip(points, rows):
                extra[tuple(point)] = row
            return [{target: row[target] for target in targets} for row in rows]

        result = sampler.adaptive_sample(candidates, start, recorded, bound, sampler.space_for(kind),
                                         excluded=sampler.excluded_points(index_1, index_2, kind),
                                         refine=lambda worst: slew_midpoints(index_1, index_2))
        result.rows = extra
        with self.lock:
            self.report["tables"][name] = {"kind": kind, "simulated": result.simulated,
                                           "candidates": len(candidates), "winners": result.winners,
                                           "stop": result.stop_reason, "rounds": result.rounds,
                                           "points": result.points.tolist(),
                                           "values": {t: v.tolist() for t, v in result.values.items()}}
            self.fits[name] = result
        self.log(f"  {self.cell.short_name} {name}: {result.simulated} points of {len(candidates)}, "
                 f"{result.stop_reason}")
        return result

    def _grid(self, name, index_1, index_2, kind, sample, targets):
        saved = self.grids.get(name)
        if saved is not None:
            for target in targets:
                fit = sample.fits[target]
                tables.check_grid(saved["index_1"], saved["index_2"], lambda p, f=fit: f.predict(p)[0], kind)
            return saved["index_1"], saved["index_2"]
        first, second = list(index_1), list(index_2)
        inserted = []
        for target in targets:
            fit = sample.fits[target]
            first, second, report = tables.densify(first, second, lambda p, f=fit: f.predict(p)[0], kind)
            inserted += [str(item) for item in report]
        with self.lock:
            self.grids[name] = {"index_1": list(map(float, first)), "index_2": list(map(float, second)),
                                "inserted": inserted}
        return first, second

    def _table(self, sample, target, grid, kind, power=False):
        index_1, index_2 = grid
        points = np.array([(a, b) for a in index_1 for b in index_2])
        if power:
            rows = [sample.rows[tuple(p)] for p in sample.points.tolist()]
            values = np.array([row[target] for row in rows])
            fit = fit_surrogate(sample.points, values, sampler.space_for(kind))
        else:
            fit = sample.fits[target]
            values = sample.values[target]
        grid_values = written_values(fit, points, sample.points, values).reshape(len(index_1), len(index_2))
        return {"index_1": list(map(float, index_1)), "index_2": list(map(float, index_2)),
                "values": grid_values.tolist()}

    # CONSTRAINTS

    def constraint_sides(self, arc: logic.ConstraintArc) -> list[dict]:
        """Assignments of the other inputs, under when, in which the pin reaches the stored state.

        The stored value IQ is part of a side where next_state depends on it there, as for a data enable
        that recirculates Q, and is left to the trial otherwise."""
        cell = self.cell
        clock = arc.related_pin
        others = [pin for pin in cell.inputs if pin not in (arc.pin, clock)]
        when = logic.parse_expression(arc.when) if arc.when else None
        found = []
        for number in range(2 ** len(others)):
            values = {pin: (number >> (len(others) - 1 - k)) & 1 for k, pin in enumerate(others)}
            kept = []
            for stored in (0, 1):
                state = {**values, "IQ": stored}
                low = self._captured({**state, arc.pin: 0})
                high = self._captured({**state, arc.pin: 1})
                if low == high:
                    continue
                if when is not None:
                    before = {**values, arc.pin: 0, clock: 0}
                    observed = {**before, **logic.output_values(cell, before, stored)}
                    if not logic.evaluate(when, observed):
                        continue
                kept.append((stored, low, high))
            if len(kept) == 2 and kept[0][1:] == kept[1][1:]:
                found.append(values)
            else:
                found += [{**values, "IQ": stored} for stored, _, _ in kept]
        if not found:
            raise CharacteriseError(f"{cell.short_name} {arc.pin}: no side state sensitises the pin")
        return found

    def _captured(self, values: dict) -> int:
        """Stored value after the capturing edge, with IQ taken as 0 where the values leave it out."""
        cell = self.cell
        state = {**values, "IQ": values.get("IQ", 0)}
        if cell.storage["group"] == "ff":
            return logic.next_state(cell, state)
        clock, active = logic.clock_of(cell)
        return logic.next_state(cell, {**state, clock: active})

    def _output(self):
        return self.cell.outputs[0]

    def _constraint_load(self) -> float:
        output = self._output()
        for entry in self.kit["cells"][self.cell.name]["pins"][output]["timing"]:
            if delay_tables(entry):
                return entry["tables"][delay_tables(entry)[0]]["index_2"][CONSTRAINT_LOAD_INDEX]
        raise CharacteriseError(f"no delay table gives {self.cell.short_name} a load index")

    def trial_plan(self, arc, kind: str, edge: str, side: dict) -> dict:
        """Levels, stored value and pass rule of one constraint's trials.

        Setup and recovery move the pin to its new level before the reference edge, hold and removal
        after it, and the value expected after the edge is the one captured with the pin at its level
        at the edge. A flip-flop that already stores that value (a cleared flop at removal, or a data
        or scan enable selecting the stored value) is judged by the keep rule, since Q has no edge."""
        cell = self.cell
        before = 0 if edge == "rise" else 1
        after = 1 - before
        old = self._captured({**side, arc.pin: before})
        new = self._captured({**side, arc.pin: after})
        early = kind.startswith(("setup", "recovery"))
        expected = new if early else old
        plan = {"before": before, "after": after, "early": early, "expected": expected}
        group = cell.storage["group"]
        if group == "clock_gate":
            rule = "gate_enabling" if expected else "gate_disabling"
            return {**plan, "rule": rule, "relaxed": rule == "gate_enabling"}
        if group == "latch":
            return {**plan, "rule": "latch_setup" if early else "latch_hold", "relaxed": early}

        loaded = side["IQ"] if "IQ" in side else (old if early else new)
        at_edge = logic.forced(cell, {**side, arc.pin: before})
        if at_edge is None:
            at_edge = loaded
        if at_edge == expected:
            return {**plan, "loaded": loaded, "rule": "flop_keep", "relaxed": False}
        return {**plan, "loaded": loaded, "rule": "flop_setup" if early else "flop_hold", "relaxed": True}

    def constraint_job(self, arc, kind: str, edge: str, side: dict, related_slew: float, constrained_slew: float,
                       offset: float, relaxed: float | None, measure: str = "trial"):
        """One trial of a constraint check; offset (s) is measured as in nodeshift.constraints."""
        cell, bench = self.cell, self.bench
        table = f"{arc.pin}->{arc.related_pin} {kind} {edge}_constraint"
        clock = arc.related_pin
        output = self._output()
        load = self._constraint_load()
        r_clock = bench.ramp(related_slew)
        r_data = bench.ramp(constrained_slew)
        settle = bench.settle(load) + r_clock
        plan = self.trial_plan(arc, kind, edge, side)
        before, after, early = plan["before"], plan["after"], plan["early"]
        group = cell.storage["group"]
        vectors = None

        if group == "latch":
            # Transparent from the start, closing edge timed
            drives = {pin: Drive(side.get(pin, 0)) for pin in cell.inputs}
            drives[clock] = Drive(1)
            drives[arc.pin] = Drive(before)
            lead = max(offset if early else -offset, 0.0) + r_data + GAP
            close = START + lead + r_clock
            data_time = close - offset if early else close + offset
            drives[arc.pin].to(data_time, after, constrained_slew)
            drives[clock].to(close, 0, related_slew)
            end = max(close, data_time) + r_data + settle
            if measure == "delay":
                settings = {"input": arc.pin.lower(), "input_edge": edge, "output": output.lower(),
                            "output_edge": _edge_name(plan["expected"]), "window": [data_time - r_data, end]}
                return bench.job(drives, {output: load}, end + TAIL, "delay", settings, step=self.step, table=table)
            if early:
                settings = {"rule": "latch_setup", "new": plan["expected"], "relaxed": relaxed}
            else:
                settings = {"rule": "latch_hold", "old": plan["expected"]}
            settings.update({"data": arc.pin.lower(), "reference": clock.lower(), "output": output.lower(),
                             "threshold": bench.threshold(), "end": end, "after": START})
            return bench.job(drives, {output: load}, end + TAIL, measure, settings, vectors, step=self.step,
                             table=table)

        if group == "clock_gate":
            # The enable latch is transparent from the start with CLK low, and the timed CLK rise closes it
            drives = {pin: Drive(side.get(pin, 0)) for pin in cell.inputs}
            drives[clock] = Drive(0)
            drives[arc.pin] = Drive(before)
            lead = max(offset if early else -offset, 0.0)
            edge_time = START + lead + r_data + r_clock + GAP
            data_time = edge_time - offset if early else edge_time + offset
            drives[arc.pin].to(data_time, after, constrained_slew)

            # CLK stays high until the data edge and GCLK have settled, so the rule sees the whole phase
            close = max(edge_time, data_time) + r_data + settle
            drives[clock].to(edge_time, 1, related_slew).to(close, 0, related_slew)
            end = close + r_clock
            if measure == "delay":
                settings = {"input": clock.lower(), "input_edge": "rise", "output": output.lower(),
                            "output_edge": "rise", "window": [edge_time - r_clock, close - r_clock]}
                return bench.job(drives, {output: load}, end + TAIL, "delay", settings, step=self.step,
                                 table=table)
            settings = {"rule": plan["rule"], "reference": clock.lower(), "output": output.lower(),
                        "threshold": bench.threshold(), "end": end, "after": edge_time - r_clock}
            if plan["relaxed"]:
                settings["relaxed"] = relaxed
            return bench.job(drives, {output: load}, end + TAIL, measure, settings, step=self.step, table=table)

        # Flip-flop: load the value stored at the timed clock edge, then the edge
        first_state = {**side, arc.pin: before if early else after}
        # The state is loaded with the kit's fastest edges, because only the timed edges need the table's
        # slews and a slow loading pulse would double the length of every trial
        fast = self.kit_slew()
        drives, ready = bench.prepare({**first_state, "IQ": plan["loaded"], clock: 0}, fast)
        if not early:
            drives[arc.pin].to(ready + bench.ramp(fast), before, fast)
            ready += 2 * bench.ramp(fast)
        lead = max(offset, 0.0) if early else max(-offset, 0.0)
        edge_time = ready + lead + r_data + r_clock + GAP
        data_time = edge_time - offset if early else edge_time + offset
        drives[arc.pin].to(data_time, after, constrained_slew)
        drives[clock].to(edge_time, 1, related_slew)
        end = max(edge_time, data_time) + r_data + settle
        stop = end + TAIL
        if measure == "delay":
            settings = {"input": clock.lower(), "input_edge": "rise", "output": output.lower(),
                        "output_edge": _edge_name(plan["expected"]), "window": [edge_time - r_clock, end]}
            return bench.job(drives, {output: load}, stop, "delay", settings, step=self.step, table=table)
        if plan["rule"] == "flop_setup":
            settings = {"rule": "flop_setup", "new": plan["expected"], "relaxed": relaxed}
        elif plan["rule"] == "flop_hold":
            settings = {"rule": "flop_hold", "old": plan["expected"], "relaxed": relaxed}
        else:
            settings = {"rule": "flop_keep", "old": plan["expected"]}
        settings.update({"reference": clock.lower(), "output": output.lower(), "threshold": bench.threshold(),
                         "end": end, "after": edge_time - r_clock})
        return bench.job(drives, {output: load}, stop, measure, settings, step=self.step, table=table)

    def timed_from_constrained(self, kind: str) -> bool:
        """The latch setup rule times D-to-Q from the D edge, every other rule from the related pin."""
        return self.cell.storage["group"] == "latch" and kind.startswith("setup")

    def expected_delay(self, arc, kind, slew) -> float:
        """Largest delay of the arc that the check's relaxed run times, from this cell's own tables (s)."""
        cell = self.cell
        related = arc.pin if self.timed_from_constrained(kind) else arc.related_pin
        entry = next((e for e in self.delay_entries if e["related_pin"] == related), None)
        if entry is None:
            raise CharacteriseError(f"{cell.short_name}: no delay table of {related} to time the relaxed reference")
        load = self._constraint_load()
        worst = max(float(tables.bilinear(entry["tables"][name]["index_1"], entry["tables"][name]["index_2"],
                                          entry["tables"][name]["values"], slew, load))
                    for name in delay_tables(entry))
        return worst * 1e-9

    def restore_fits(self, result: dict) -> None:
        self.delay_entries = [entry for entry in result["timing"] if delay_tables(entry)]

    def relaxed(self, arc, kind, edge, side, related_slew, constrained_slew, other_span) -> float | None:
        """Relaxed delay, measured once per side, edge and slew of the pin the rule times from.

        other_span holds the least and the largest slew of the other pin in the table. The run is
        made at the least, with the edges as far apart as the largest needs, so the value serves
        the whole axis."""
        if not self.trial_plan(arc, kind, edge, side)["relaxed"]:
            return None
        own_constrained = self.timed_from_constrained(kind)
        own = constrained_slew if own_constrained else related_slew
        low, high = other_span
        key = (arc.pin, arc.related_pin, kind, edge, tuple(sorted(side.items())), float(own), float(low),
               float(high), self.step)
        with self.lock:
            waiting = self.relaxed_values.get(key)
            owner = waiting is None
            if owner:
                waiting = self.relaxed_values[key] = Future()
        if not owner:
            return waiting.result()

        try:
            if own_constrained:
                distance = rules.relaxed_distance(high * 1e-9, own * 1e-9, self.expected_delay(arc, kind, own))
                slews = (low, own)
            else:
                distance = rules.relaxed_distance(own * 1e-9, high * 1e-9, self.expected_delay(arc, kind, own))
                slews = (own, low)

            def measure(offset):
                return self.run_one(self.constraint_job(arc, kind, edge, side, *slews, offset, None,
                                                        measure="delay"))["delay"]

            value = rules.confirm_relaxed(measure, distance)
        except BaseException as error:
            waiting.set_exception(error)
            raise
        with self.lock:
            self.relaxed_runs[(arc.pin, kind, edge)] = self.relaxed_runs.get((arc.pin, kind, edge), 0) + 2
        waiting.set_result(value)
        return value

    def bisect_point(self, arc, kind, edge, side, related_slew, constrained_slew, other_span,
                     predicted=None, half_width=None) -> dict:
        """Bisected constraint (s) at one point; brackets come from a prediction where there is one."""
        relaxed = self.relaxed(arc, kind, edge, side, related_slew, constrained_slew, other_span)

        def trial(offset):
            result = self.run_one(self.constraint_job(arc, kind, edge, side, related_slew, constrained_slew,
                                                      offset, relaxed))
            return rules.Trial(result["passed"], result["figures"], result["reason"])

        where = (f"{self.cell.short_name} {arc.pin} {kind} {edge} side {side_label(side)} at "
                 f"({related_slew:g}, {constrained_slew:g})")
        try:
            if predicted is None:
                found = rules.bisect_outward(trial)
            else:
                try:
                    found = rules.bisect_from_prediction(trial, predicted, half_width=half_width or rules.HALF_WIDTH)
                except rules.BracketError:
                    # The prediction was too far off, so the search starts again from zero
                    found = rules.bisect_outward(trial)
        except rules.ConstraintError as error:
            raise type(error)(f"{where}: {error}") from None
        return {"value": found.value, "relaxed": relaxed, "transients": found.trials}

    def other_span(self, kind, index_1, index_2) -> tuple[float, float]:
        other = index_1 if self.timed_from_constrained(kind) else index_2
        return float(min(other)), float(max(other))

    def sample_side(self, arc, kind, edge, side, index_1, index_2, table_name, guide=None, leaders=()):
        """Adaptive sampling of one side state; guide brackets the start design, leaders may dominate it."""
        candidates = sampler.candidates(index_1, index_2, "constraint")
        start = sampler.start_design(index_1, index_2, "constraint")
        excluded = sampler.excluded_points(index_1, index_2, "constraint")
        span = self.other_span(kind, index_1, index_2)
        holder = {"fit": None, "points": [], "values": [], "transients": 0}

        # Without a fit, the kit corners and centre are searched from zero first, and the rest of the
        # start design is bracketed from their fit
        first_cells = sampler.start_cells(len(index_1), len(index_2), "delay")
        first_points = {(float(index_1[i]), float(index_2[j])) for i, j in first_cells}

        def run(points):
            fit = holder["fit"] or guide

            def one(point):
                predicted = half = None
                if fit is not None:
                    predicted = float(fit.predict([point])[0][0]) * 1e-9
                    half = bracket_half_width(fit)
                return self.bisect_point(arc, kind, edge, side, point[0], point[1], span, predicted, half)

            with ThreadPoolExecutor(len(points)) as pool:
                rows = list(pool.map(one, points))
            holder["points"] += points
            holder["values"] += [row["value"] * 1e9 for row in rows]
            holder["transients"] += sum(row["transients"] for row in rows)
            return dict(zip(points, rows))

        def simulate(points):
            points = [tuple(map(float, p)) for p in points]
            found = {}
            if holder["fit"] is None and guide is None:
                found.update(run([p for p in points if p in first_points]))
                holder["fit"] = fit_best(np.array(holder["points"]), np.array(holder["values"]),
                                         sampler.space_for("constraint"), constant_bound)
            rest = [p for p in points if p not in found]
            if rest:
                found.update(run(rest))
            return [{"value": found[p]["value"] * 1e9} for p in points]

        dominated = None
        if leaders:
            table = dense_points(index_1, index_2)

            def dominated(fits):
                return dominated_by(fits["value"].predict(table)[0], [leader.predict(table)[0] for leader in leaders])

        result = sampler.adaptive_sample(
            candidates, start, simulate, sampler.constraint_bound, sampler.space_for("constraint"),
            excluded=excluded, refine=lambda worst: sampler.pool_refinement(index_1, index_2, worst),
            dominated=dominated, fitted=lambda fits: holder.update(fit=fits["value"]))
        self.log(f"  {self.cell.short_name} {table_name} side {side_label(side)}: {result.simulated} points "
                 f"of {result.candidates}, {result.stop_reason}")
        predicted = result.fits["value"].predict(excluded)[0]
        summary = {"side": side, "simulated": result.simulated, "candidates": result.candidates,
                   "refined": result.refined, "winners": result.winners, "warps": result.warps,
                   "stop": result.stop_reason,
                   "rounds": result.rounds, "transients": holder["transients"],
                   "points": result.points.tolist(), "values": result.values["value"].tolist(),
                   "loo_ps": float(result.fits["value"].winner_loo.max_abs * 1000),
                   "checks": [[float(x), float(y), float(v)] for (x, y), v in zip(excluded, predicted)]}
        return result, summary

    def constraint_table(self, arc: logic.ConstraintArc, kind: str) -> dict:
        name = f"{arc.pin}->{arc.related_pin} {kind}"
        kit = kit_tables(self.kit, self.cell, arc.pin, arc.related_pin, kind)
        sides = self.constraint_sides(arc)
        out = {}
        for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            # Recovery and removal time only the releasing edge
            if table not in kit:
                continue
            index_1, index_2 = kit[table]["index_1"], kit[table]["index_2"]
            table_name = f"{name} {table}"

            # The first side is bracketed by searching from zero, the others from its fit
            first = self.sample_side(arc, kind, edge, sides[0], index_1, index_2, table_name)
            samples = [first]
            if len(sides) > 1:
                guide = first[0].fits["value"]
                with ThreadPoolExecutor(len(sides) - 1) as pool:
                    samples += list(pool.map(
                        lambda side: self.sample_side(arc, kind, edge, side, index_1, index_2, table_name,
                                                      guide=guide, leaders=(guide,)), sides[1:]))

            fits = [result.fits["value"] for result, _ in samples]

            def worst(points, fits=fits):
                return np.max([fit.predict(points)[0] for fit in fits], axis=0)

            grid = self._constraint_grid(table_name, index_1, index_2, worst)
            out[table] = self._worst_table([result for result, _ in samples], grid)
            with self.lock:
                relaxed_runs = self.relaxed_runs.get((arc.pin, kind, edge), 0)
                self.report["side_states"][table_name] = sides
                self.report["tables"][table_name] = {
                    "kind": "constraint", "sides": [summary for _, summary in samples],
                    "relaxed_transients": relaxed_runs,
                    "transients": sum(summary["transients"] for _, summary in samples) + relaxed_runs,
                    "written": [len(grid[0]), len(grid[1])], "step_ps": self.step * 1e12}
        return {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": kind, "when": arc.when,
                "tables": out}

    def _constraint_grid(self, name, index_1, index_2, predict):
        saved = self.grids.get(name)
        if saved is not None:
            tables.check_grid(saved["index_1"], saved["index_2"], predict, "constraint", CONSTRAINT_ROUNDS + 1)
            return saved["index_1"], saved["index_2"]
        start_1, start_2 = sampler.refined(index_1, index_2)
        first, second, report = tables.densify(start_1, start_2, predict, "constraint", CONSTRAINT_ROUNDS)
        with self.lock:
            self.grids[name] = {"index_1": list(map(float, first)), "index_2": list(map(float, second)),
                                "inserted": [str(item) for item in report]}
        return first, second

    def _worst_table(self, results, grid):
        """Worst side at every grid point, each side's simulated value standing where it was sampled."""
        index_1, index_2 = grid
        points = np.array([(a, b) for a in index_1 for b in index_2])
        columns = [written_values(result.fits["value"], points, result.points, result.values["value"])
                   for result in results]
        values = np.max(columns, axis=0).reshape(len(index_1), len(index_2))
        return {"index_1": list(map(float, index_1)), "index_2": list(map(float, index_2)),
                "values": values.tolist()}

    # PULSE WIDTH

    def asserting(self, pin: str) -> tuple[int, int] | None:
        """Level of a clear or preset pin that asserts it, and the value it forces; None for other pins."""
        cell = self.cell
        levels = [(level, logic.forced(cell, {**{name: 1 for name in cell.inputs}, pin: level}))
                  for level in (0, 1)]
        found = [(level, value) for level, value in levels if value is not None]
        return found[0] if len(found) == 1 else None

    def clear_pulse_job(self, pin: str, slew: float, width: float, relaxed: float | None, measure: str = "trial"):
        """Pulse on a clear or preset pin, judged by the forced value reaching Q in time and staying."""
        cell, bench = self.cell, self.bench
        asserting, value = self.asserting(pin)
        table = f"{pin}->{pin} min_pulse_width {_edge_name(1 - asserting)}_constraint"
        output = self._output()
        load = self._constraint_load()
        ramp = bench.ramp(slew)
        settle = bench.settle(load) + ramp
        clock, active = logic.clock_of(cell)
        state = bench.loading_state(1 - value)
        drives, ready = bench.prepare({**state, clock: 1 - active, "IQ": 1 - value}, slew)
        start = ready + ramp
        drives[pin].to(start, asserting, slew).to(start + width, 1 - asserting, slew)
        end = start + width + ramp + settle
        stop = end + ramp
        if measure == "delay":
            settings = {"input": pin.lower(), "input_edge": _edge_name(asserting), "output": output.lower(),
                        "output_edge": _edge_name(value), "window": [start - ramp, end]}
            return bench.job(drives, {output: load}, stop, "delay", settings, step=self.step, table=table)
        settings = {"rule": "flop_setup", "new": value, "relaxed": relaxed, "reference": pin.lower(),
                    "reference_edge": _edge_name(asserting), "output": output.lower(),
                    "threshold": bench.threshold(), "end": end, "after": start - ramp}
        return bench.job(drives, {output: load}, stop, "trial", settings, step=self.step, table=table)

    def pulse_job(self, pin: str, high: bool, slew: float, width: float, relaxed: float | None,
                  measure: str = "trial", new: int = 1):
        cell, bench = self.cell, self.bench
        table = f"{pin}->{pin} min_pulse_width {'rise' if high else 'fall'}_constraint"
        output = self._output()
        load = self._constraint_load()
        ramp = bench.ramp(slew)
        settle = bench.settle(load) + ramp
        latch = cell.storage["group"] == "latch"
        if high and cell.storage["group"] == "clock_gate":
            raise CharacteriseError("a high pulse on a clock gate's clock closes its latch, so it has no capture "
                                    "to judge")
        data_state = bench.loading_state(new)
        drives, ready = bench.prepare({**bench.loading_state(1 - new), pin: 0, "IQ": 1 - new}, slew)
        if not high:
            if latch:
                raise CharacteriseError("a low pulse on a latch enable has no capture to judge")
            # Close the master first, so the new data waits for the low pulse
            drives[pin].to(ready + ramp, 1, slew)
            ready += 2 * ramp + settle
        for other in cell.inputs:
            if other != pin and drives[other].final() != data_state[other]:
                drives[other].to(ready + ramp, data_state[other], slew)
        ready += 2 * ramp + GAP
        if high:
            rise = ready + ramp
            drives[pin].to(rise, 1, slew).to(rise + width, 0, slew)
            edge_time = rise
        else:
            fall = ready + ramp
            drives[pin].to(fall, 0, slew).to(fall + width, 1, slew)
            edge_time = fall + width
        end = max(edge_time, edge_time + (width if high else 0)) + ramp + settle
        stop = end + ramp
        if cell.storage["group"] == "clock_gate":
            return self._gate_pulse_job(drives, pin, slew, width, edge_time, end, relaxed, measure, new, table)
        if measure == "delay":
            settings = {"input": pin.lower(), "input_edge": "rise", "output": output.lower(),
                        "output_edge": _edge_name(new), "window": [edge_time - ramp, end]}
            return bench.job(drives, {output: load}, stop, "delay", settings, step=self.step, table=table)
        settings = {"rule": "flop_setup", "new": new, "relaxed": relaxed, "reference": pin.lower(),
                    "output": output.lower(), "threshold": bench.threshold(), "end": end,
                    "after": edge_time - ramp}
        return bench.job(drives, {output: load}, stop, "trial", settings, step=self.step, table=table)

    def _gate_pulse_job(self, drives, pin, slew, width, edge_time, close, relaxed, measure, new, table):
        """Low CLK pulse of a clock gate: the latch must take the new enable, which GCLK shows after it."""
        bench = self.bench
        output = self._output()
        load = self._constraint_load()
        ramp = bench.ramp(slew)

        # GCLK is judged over the whole high phase after the pulse, so CLK falls once more
        drives[pin].to(close, 0, slew)
        end = close + ramp
        if measure == "delay":
            settings = {"input": pin.lower(), "input_edge": "rise", "output": output.lower(),
                        "output_edge": "rise", "window": [edge_time - ramp, close - ramp]}
            return bench.job(drives, {output: load}, end + ramp, "delay", settings, step=self.step, table=table)
        settings = {"rule": "gate_pulse", "new": new, "reference": pin.lower(), "output": output.lower(),
                    "threshold": bench.threshold(), "end": end, "after": edge_time - width - 2 * ramp}
        if new:
            settings["relaxed"] = relaxed
        return bench.job(drives, {output: load}, end + ramp, "trial", settings, step=self.step, table=table)

    def pulse_table(self, pulse: logic.PulseWidth) -> dict:
        kit = kit_tables(self.kit, self.cell, pulse.pin, pulse.pin, "min_pulse_width")
        out = {}
        for table, high in (("rise_constraint", True), ("fall_constraint", False)):
            if table not in kit:
                continue
            index = kit[table]["index_1"]
            asserting = self.asserting(pulse.pin)
            if asserting is not None and high != bool(asserting[0]):
                raise CharacteriseError(f"{self.cell.short_name} {pulse.pin}: only the pulse that asserts it "
                                        f"has a capture to judge, not the {table}")
            values = []
            for slew in index:
                ramp = self.bench.ramp(slew)
                wide = max(3e-9, 4 * ramp)
                widths = []

                def job(width, relaxed, measure, new, slew=slew):
                    if asserting is not None:
                        return self.clear_pulse_job(pulse.pin, slew, width, relaxed, measure)
                    return self.pulse_job(pulse.pin, high, slew, width, relaxed, measure, new)

                # Both captured values are timed and the wider pulse is kept; a clear forces one
                for new in (1, 0) if asserting is None else (asserting[1],):
                    # A clock gate that stays disabled has no CLK-to-GCLK to time
                    relaxed = None
                    if new or self.cell.storage["group"] != "clock_gate":
                        relaxed = self.run_one(job(wide, None, "delay", new))["delay"]

                    def trial(width, relaxed=relaxed, new=new):
                        result = self.run_one(job(width, relaxed, "trial", new))
                        return rules.Trial(result["passed"], result["figures"], result["reason"])

                    # A pulse narrower than one ramp never reaches the rail, so the ramp is the floor
                    if trial(ramp).passed:
                        widths.append(ramp)
                    else:
                        widths.append(rules.bisect(trial, wide, ramp).value)
                values.append(max(widths) * 1e9)
            out[table] = {"index_1": list(map(float, index)), "values": values}
        return {"pin": pulse.pin, "related_pin": pulse.pin, "timing_type": "min_pulse_width", "tables": out}

    # CAPACITANCE AND INPUT ENERGY

    def quiet_state(self, pin: str) -> dict:
        """A state, stored value included, in which the pin toggles without moving the output."""
        cell = self.cell
        clock, active = logic.clock_of(cell)
        others = [name for name in cell.inputs if name != pin]
        for number in range(2 ** len(others)):
            values = {name: (number >> (len(others) - 1 - k)) & 1 for k, name in enumerate(others)}
            for stored in (0, 1):
                state = {**values, "IQ": stored}
                if pin != clock and values.get(clock) == active:
                    continue
                levels = [{**state, pin: level} for level in (0, 1)]
                if pin == clock:
                    # The capturing or opening level decides what is stored
                    kept = logic.next_state(cell, levels[active]) == stored
                else:
                    kept = all(logic.hold(cell, level) == stored for level in levels)
                outputs = [logic.output_values(cell, level, stored) for level in levels]
                if kept and outputs[0] == outputs[1]:
                    return state
        raise CharacteriseError(f"{cell.short_name}: no state keeps the output still while {pin} toggles")

    def charge_job(self, pin: str, slew: float):
        cell, bench = self.cell, self.bench
        table = f"{pin} capacitance and input power"
        state = self.quiet_state(pin)
        prepare = {**state, pin: 0}
        drives, ready = bench.prepare(prepare, slew)
        ramp = bench.ramp(slew)
        rise = ready + ramp + GAP
        fall = rise + ramp + GAP + ramp
        drives[pin].to(rise, 1, slew).to(fall, 0, slew)
        windows = {"rise": [rise - ramp, rise + ramp + GAP / 2], "fall": [fall - ramp, fall + ramp + GAP / 2]}
        stop = fall + ramp + GAP
        settings = {"pin": pin.lower(), "windows": windows, "quiet": [rise - ramp - QUIET, rise - ramp],
                    "output": self._output().lower()}
        load = self._constraint_load()
        return bench.job(drives, {name: load for name in cell.outputs}, stop, "charge", settings, table=table)

    def input_pin(self, pin: str) -> tuple[dict, dict]:
        tables_kit = kit_power(self.kit, self.cell, pin, None)
        index = tables_kit["rise_power"]["index_1"]
        results = self.run([self.charge_job(pin, slew) for slew in index])
        middle = results[len(index) // 2]
        rise_c, fall_c = middle["rise"]["capacitance"], middle["fall"]["capacitance"]
        figures = {"capacitance": (rise_c + fall_c) / 2, "rise_capacitance": rise_c, "fall_capacitance": fall_c,
                   "max_transition": float(max(index))}
        power = {"pin": pin, "related_pin": None, "when": None, "tables": {
            "rise_power": {"index_1": list(map(float, index)), "values": [r["rise"]["energy"] for r in results]},
            "fall_power": {"index_1": list(map(float, index)), "values": [r["fall"]["energy"] for r in results]}}}
        return figures, power

    # LEAKAGE

    def leakage_job(self, values: dict):
        cell, bench = self.cell, self.bench
        table = "leakage"
        slew = self.kit_slew()
        drives, ready = bench.prepare(values, slew)

        # Floating internal nodes discharge for microseconds, so the state is held for 10 us with
        # gear integration and long steps, and the power is read over the last microsecond
        stop = ready + LEAKAGE_HOLD
        output = self._output()
        q = logic.output_values(cell, values, logic.hold(cell, values))[output]
        settings = {"window": [stop - 1e-6, stop], "q": q, "output": output.lower(),
                    "high_inputs": [pin.lower() for pin in cell.inputs if values[pin]]}
        load = self._constraint_load()
        return bench.job(drives, {name: load for name in cell.outputs}, stop + TAIL, "leakage", settings,
                         step=LEAKAGE_STEP, options=("option method=gear",), table=table)

    def kit_slew(self) -> float:
        return float(self.kit["driver_waveform"]["index_1"][0])

    def leakage(self) -> list[dict]:
        states = logic.static_states(self.cell)
        results = self.run([self.leakage_job(values) for values, _ in states])
        return [{"when": when, "value": result["power"]} for (_, when), result in zip(states, results)]

    # WHOLE CELL

    def characterise(self) -> dict:
        cell = self.cell
        logic.check_cell(cell)
        result = {"cell": cell.name, "corner": self.kit["corner"], "pins": {}, "leakage": [], "timing": [],
                  "internal_power": [], "failed": []}

        with ThreadPoolExecutor(16) as pool:
            delays = list(pool.map(self.delay_table, cell.delays))
            self.delay_entries = [delay["timing"] for delay in delays]
            constraint_jobs = [(arc, kind) for arc in cell.constraints for kind in arc.types]
            futures = [pool.submit(self.constraint_table, arc, kind) for arc, kind in constraint_jobs]
            pulses = [pool.submit(self.pulse_table, pulse) for pulse in cell.pulse_widths]
            pins = {pin: pool.submit(self.input_pin, pin) for pin in cell.inputs}
            leakage = pool.submit(self.leakage)
            constraint_results = []
            for (arc, kind), future in zip(constraint_jobs, futures):
                try:
                    constraint_results.append(future.result())
                except ARC_ERRORS as error:
                    # The arc is left out of the Liberty and must stand on the pending list, and a
                    # table of it that was finished leaves no trace in the report or the grids
                    prefix = f"{arc.pin}->{arc.related_pin} {kind} "
                    with self.lock:
                        for store in (self.report["tables"], self.report["side_states"], self.grids):
                            for name in [name for name in store if name.startswith(prefix)]:
                                del store[name]
                    result["failed"].append(
                        {"arc": f"{arc.pin}<-{arc.related_pin}:{kind}", "reason": f"{type(error).__name__}: {error}"})
                    self.log(f"  {cell.short_name} {arc.pin} {kind} left out: {error}")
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
