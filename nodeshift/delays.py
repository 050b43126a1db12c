import numpy as np

from nodeshift import cells as logic
from nodeshift import sampler, tables
from nodeshift.bench import GAP, QUIET, START, Drive
from nodeshift.context import CharacteriseError, TableKind, delay_tables, edge_name, kit_tables
from nodeshift.surrogate import fit as fit_surrogate

TIMING_TARGETS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def output_edges(arc: logic.DelayArc) -> tuple[str, ...]:
    """Output edges an arc times: a clear only pulls the output down and a preset only up."""
    return {"clear": ("fall",), "preset": ("rise",)}.get(arc.timing_type, ("rise", "fall"))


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


def written_values(fit, points: np.ndarray, sampled: np.ndarray, values) -> np.ndarray:
    """The fit at points, with each simulated value standing where it was sampled."""
    predicted = fit.predict(points)[0]
    for point, value in zip(sampled, values):
        match = np.all(np.isclose(points, point, rtol=1e-9, atol=0), axis=1)
        predicted[match] = value
    return predicted


class DelayTables(TableKind):
    """Delay, slew and internal energy of every delay arc, sampled sparsely and written on the kit's grid."""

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
            return {"name": name, "input": clock.lower(), "input_edge": edge_name(level),
                    "output": arc.pin.lower(), "output_edge": name, "window": [start, end],
                    "quiet": [start - QUIET, start], "load": load * 1e-12}

        if arc.timing_type in ("clear", "preset"):
            # Store the other value with the pin released, then assert it once
            (name,) = output_edges(arc)
            state = fall_state if name == "fall" else rise_state
            asserting, _ = self.context.asserting(clock)
            drives, ready = bench.prepare({**state, clock: 1 - asserting}, slew, load)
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
            loading = {**fall_state, "IQ": rise_state["IQ"], clock: 1 - opening}
            drives, ready = bench.prepare(loading, slew, load)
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
        results = self.context.run(jobs)
        with self.context.lock:
            self.context.report.setdefault("side_runs", {})[f"{arc.related_pin}->{arc.pin} {arc.timing_type}"] = count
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
        with self.context.lock:
            self.context.report["side_states"][name] = states

        def simulate(points):
            results = self.context.run([self.delay_job(arc, s, c, states.get("rise"), states.get("fall"))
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
        report = self.context.report
        with self.context.lock:
            report["tables"][name]["transients"] = sample.simulated + report["side_runs"][name]
            report["tables"][name]["written"] = [len(grid[0]), len(grid[1])]
        power = {f"{edge}_power": self._table(sample, f"{edge}_power", grid, "delay", power=True)
                 for edge in edges}
        return {"timing": {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                           "timing_sense": arc.timing_sense, "when": None, "tables": tables_out},
                "power": {"pin": arc.pin, "related_pin": arc.related_pin, "when": None, "tables": power},
                "states": states}

    # SAMPLING AND WRITTEN TABLES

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
        with self.context.lock:
            self.context.report["tables"][name] = {"kind": kind, "simulated": result.simulated,
                                                   "candidates": len(candidates), "winners": result.winners,
                                                   "stop": result.stop_reason, "rounds": result.rounds,
                                                   "points": result.points.tolist(),
                                                   "values": {t: v.tolist() for t, v in result.values.items()}}
        self.context.log(f"  {self.cell.short_name} {name}: {result.simulated} points of {len(candidates)}, "
                         f"{result.stop_reason}")
        return result

    def _grid(self, name, index_1, index_2, kind, sample, targets):
        saved = self.context.grids.get(name)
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
        with self.context.lock:
            self.context.grids[name] = {"index_1": list(map(float, first)), "index_2": list(map(float, second)),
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
