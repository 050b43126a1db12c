from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nodeshift import cells as logic
from nodeshift import sampler, tables
from nodeshift.bench import GAP, QUIET, START, Drive
from nodeshift.context import CharacteriseError, TableKind, edge_name, kit_tables, side_label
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


def worst_of(fits):
    """The largest prediction of several fits at each point."""
    return lambda points: np.max([fit.predict(points)[0] for fit in fits], axis=0)


def worst_table(samples, target: str, grid) -> dict:
    """The worst sample at every grid point, each sample's simulated values standing where they were sampled."""
    index_1, index_2 = grid
    points = np.array([(a, b) for a in index_1 for b in index_2])
    columns = [written_values(sample.fits[target], points, sample.points, sample.values[target])
               for sample in samples]
    values = np.max(columns, axis=0).reshape(len(index_1), len(index_2))
    return {"index_1": list(map(float, index_1)), "index_2": list(map(float, index_2)),
            "values": values.tolist()}


def slowest_at(samples, target: str, point) -> int:
    """The sample with the largest simulated target at a point, the first one on a tie."""
    found = []
    for sample in samples:
        row = sample.rows.get(tuple(map(float, point)))
        if row is None:
            raise CharacteriseError(f"a side state was not simulated at {point}")
        found.append(row[target])
    return max(range(len(found)), key=lambda k: (found[k], -k))


def pairing_label(pairing: dict) -> str:
    return ", ".join(f"{edge} {side_label(state)}" for edge, state in pairing.items())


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

    def pairings(self, arc: logic.DelayArc) -> list[dict]:
        """Every side state of each output edge the arc times, a rise and a fall state to one deck."""
        found = {edge: logic.side_states(self.cell, arc, edge) for edge in output_edges(arc)}
        count = max(len(states) for states in found.values())
        return [{edge: states[k % len(states)] for edge, states in found.items()} for k in range(count)]

    def delay_table(self, arc: logic.DelayArc) -> dict:
        name = f"{arc.related_pin}->{arc.pin} {arc.timing_type}"
        kit = kit_tables(self.kit, self.cell, arc.pin, arc.related_pin, arc.timing_type)
        edges = output_edges(arc)
        first = kit[TIMING_TARGETS[edges[0]][0]]
        index_1 = first["index_1"]
        index_2 = first["index_2"]
        pairings = self.pairings(arc)
        timing = tuple(target for edge in edges for target in TIMING_TARGETS[edge])

        def simulate_for(pairing):
            def simulate(points):
                results = self.context.run([self.delay_job(arc, s, c, pairing.get("rise"), pairing.get("fall"))
                                            for s, c in points])
                rows = []
                for result in results:
                    row = {}
                    for edge in edges:
                        delay, transition = TIMING_TARGETS[edge]
                        row.update({delay: result[edge]["delay"] * 1e9,
                                    transition: result[edge]["transition"] * 1e9,
                                    f"{edge}_power": result[edge]["energy"]})
                    rows.append(row)
                return rows
            return simulate

        # Each side state is sampled on its own, because the arc has no when and STA applies its
        # tables in every state, so each written point is the slowest state there
        with ThreadPoolExecutor(len(pairings)) as pool:
            samples = list(pool.map(lambda pairing: self._sample(name, index_1, index_2, simulate_for(pairing),
                                                                 timing, pairing), pairings))
        envelopes = {target: worst_of([sample.fits[target] for sample in samples]) for target in timing}
        grid = self._grid(name, index_1, index_2, "delay", envelopes)
        tables_out = {target: worst_table(samples, target, grid) for target in timing}

        # Internal energy is that of the state slowest at the grid centre
        centre = (float(index_1[sampler.centre(len(index_1))]), float(index_2[sampler.centre(len(index_2))]))
        chosen = {edge: slowest_at(samples, TIMING_TARGETS[edge][0], centre) for edge in edges}
        power = {f"{edge}_power": self._power_table(samples[k], f"{edge}_power", grid) for edge, k in chosen.items()}
        states = {edge: pairings[k][edge] for edge, k in chosen.items()}

        report = self.context.report
        with self.context.lock:
            report["side_states"][name] = pairings
            report["tables"][name] = {
                "kind": "delay", "sides": [sample.summary for sample in samples],
                "simulated": sum(sample.simulated for sample in samples),
                "candidates": samples[0].summary["candidates"],
                "winners": {target: sorted({sample.winners[target] for sample in samples}) for target in timing},
                "stop": sorted({sample.stop_reason for sample in samples}),
                "transients": sum(sample.simulated for sample in samples),
                "written": [len(grid[0]), len(grid[1])]}
        return {"timing": {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                           "timing_sense": arc.timing_sense, "when": None, "tables": tables_out},
                "power": {"pin": arc.pin, "related_pin": arc.related_pin, "when": None, "tables": power},
                "states": states}

    # SAMPLING AND WRITTEN TABLES

    def _sample(self, name, index_1, index_2, simulate, targets, pairing):
        candidates = sampler.candidates(index_1, index_2, "delay") + load_midpoints(index_1, index_2)
        start = sampler.start_design(index_1, index_2, "delay")
        extra = {}

        def recorded(points):
            rows = simulate(points)
            for point, row in zip(points, rows):
                extra[tuple(point)] = row
            return [{target: row[target] for target in targets} for row in rows]

        result = sampler.adaptive_sample(candidates, start, recorded, sampler.delay_bound, sampler.space_for("delay"),
                                         excluded=sampler.excluded_points(index_1, index_2, "delay"),
                                         refine=lambda: slew_midpoints(index_1, index_2))
        result.rows = extra
        result.summary = {"side": pairing, "simulated": result.simulated, "candidates": len(candidates),
                          "winners": result.winners,
                          "stop": result.stop_reason, "rounds": result.rounds, "points": result.points.tolist(),
                          "values": {t: v.tolist() for t, v in result.values.items()}}
        self.context.log(f"  {self.cell.short_name} {name} {pairing_label(pairing)}: {result.simulated} points of "
                         f"{len(candidates)}, {result.stop_reason}")
        return result

    def _grid(self, name, index_1, index_2, kind, predictors):
        saved = self.context.grids.get(name)
        if saved is not None:
            for predict in predictors.values():
                tables.check_grid(saved["index_1"], saved["index_2"], predict, kind)
            return saved["index_1"], saved["index_2"]
        first, second = list(index_1), list(index_2)
        inserted = []
        for predict in predictors.values():
            first, second, report = tables.densify(first, second, predict, kind)
            inserted += [str(item) for item in report]
        with self.context.lock:
            self.context.grids[name] = {"index_1": list(map(float, first)), "index_2": list(map(float, second)),
                                        "inserted": inserted}
        return first, second

    def _power_table(self, sample, target, grid):
        index_1, index_2 = grid
        points = np.array([(a, b) for a in index_1 for b in index_2])
        values = np.array([sample.rows[tuple(p)][target] for p in sample.points.tolist()])
        fit = fit_surrogate(sample.points, values, sampler.space_for("delay"))
        grid_values = written_values(fit, points, sample.points, values).reshape(len(index_1), len(index_2))
        return {"index_1": list(map(float, index_1)), "index_2": list(map(float, index_2)),
                "values": grid_values.tolist()}
