from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np

from nodeshift import cells as logic
from nodeshift import constraints as rules
from nodeshift import sampler, tables
from nodeshift.bench import GAP, LOADING_FLOOR_PF, START, Drive
from nodeshift.context import (TAIL, CellContext, CharacteriseError, TableKind, delay_tables, edge_name, kit_tables,
                               side_label)
from nodeshift.delays import worst_of, worst_table
from nodeshift.surrogate import fit_best

BRACKET_SPREADS = 3  # leave-one-out errors on each side of a prediction
# The worst-side surface has a crease where the worst side changes, which a third halving of the
# intervals around it can leave a fraction of a picosecond past the 2 ps limit
CONSTRAINT_ROUNDS = 4
DOMINATED_MARGIN = 2  # bounds by which a side must stay below the worst to stop sampling


def bracket_half_width(fit) -> float:
    """Half width (s) of a bracket around a prediction: a few leave-one-out errors, at least 5 ps."""
    residuals = np.asarray(fit.winner_loo.residuals, dtype=float)
    spread = float(np.sqrt(np.mean(residuals[np.isfinite(residuals)] ** 2))) if np.isfinite(residuals).any() else 0.0
    return max(BRACKET_SPREADS * spread * 1e-9, rules.HALF_WIDTH_MINIMUM)


def constant_bound(values: np.ndarray) -> np.ndarray:
    return np.full(len(values), sampler.CONSTRAINT_BOUND)


def dominated_by(mine: np.ndarray, others: list[np.ndarray]) -> bool:
    """True where one side stays below the worst of the others by more than twice the bound everywhere (ns)."""
    worst = np.max(others, axis=0)
    return bool(np.all(np.asarray(mine) < worst - DOMINATED_MARGIN * sampler.CONSTRAINT_BOUND))


def dense_points(index_1, index_2) -> np.ndarray:
    """The table refined twice, over which one side is compared with another."""
    first, second = sampler.refined(index_1, index_2)
    first, second = sampler.refined(first, second)
    return np.array([(a, b) for a in first for b in second])


def captured(cell: logic.Cell, values: dict) -> int:
    """Stored value after the capturing edge, with IQ taken as 0 where the values leave it out."""
    state = {**values, "IQ": values.get("IQ", 0)}
    if cell.storage["group"] == "ff":
        return logic.next_state(cell, state)
    clock, active = logic.clock_of(cell)
    return logic.next_state(cell, {**state, clock: active})


def constraint_sides(cell: logic.Cell, arc: logic.ConstraintArc) -> list[dict]:
    """Assignments of the other inputs, under when, in which the pin reaches the stored state.

    The stored value IQ is part of a side where next_state depends on it there, as for a data enable
    that recirculates Q, and is left to the trial otherwise."""
    clock = arc.related_pin
    others = [pin for pin in cell.inputs if pin not in (arc.pin, clock)]
    when = logic.parse_expression(arc.when) if arc.when else None
    found = []
    for number in range(2 ** len(others)):
        values = {pin: (number >> (len(others) - 1 - k)) & 1 for k, pin in enumerate(others)}
        kept = []
        for stored in (0, 1):
            state = {**values, "IQ": stored}
            low = captured(cell, {**state, arc.pin: 0})
            high = captured(cell, {**state, arc.pin: 1})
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


def trial_plan(cell: logic.Cell, arc, kind: str, edge: str, side: dict) -> dict:
    """Levels, stored value and pass rule of one constraint's trials.

    Setup and recovery move the pin to its new level before the reference edge, hold and removal
    after it, and the value expected after the edge is the one captured with the pin at its level
    at the edge. A flip-flop that already stores that value (a cleared flop at removal, or a data
    or scan enable selecting the stored value) is judged by the keep rule, since Q has no edge."""
    before = 0 if edge == "rise" else 1
    after = 1 - before
    old = captured(cell, {**side, arc.pin: before})
    new = captured(cell, {**side, arc.pin: after})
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


RELAXED_DOUBLINGS = 2  # further doublings of the relaxed distance after the first pair disagrees


def confirm_growing(measure, distance: float, doublings: int = RELAXED_DOUBLINGS) -> tuple[float, int]:
    """Relaxed delay from the first distance, doubled at most doublings times, that agrees with twice itself.

    The first distance is the rule's (both ramps and three output delays, at least 3 ns). Where a slow
    internal node still moves the output delay at that distance (sdfxtp_1 at ff_n40C_1v95), the pair
    one doubling further is tried, and the value is the nearer run of the first pair that agrees. The
    count of transients asked for is returned with it; when no pair agrees, every disagreement is named."""
    if doublings < 0:
        raise ValueError(f"doublings must be zero or more, not {doublings!r}")
    errors = []
    for step in range(doublings + 1):
        try:
            return rules.confirm_relaxed(measure, distance * 2 ** step), 2 * (step + 1)
        except rules.RelaxedError as error:
            errors.append(str(error))
    raise rules.RelaxedError("; ".join(errors))


class ConstraintTables(TableKind):
    """Setup, hold, recovery and removal tables: every side state sampled and bisected, the worst written."""

    def __init__(self, context: CellContext):
        super().__init__(context)
        self.relaxed_values: dict = {}
        self.relaxed_runs: dict = {}

    # TRIAL DECKS

    def constraint_job(self, arc, kind: str, edge: str, side: dict, related_slew: float, constrained_slew: float,
                       offset: float, relaxed: float | None, measure: str = "trial"):
        """One trial of a constraint check; offset (s) is measured as in nodeshift.constraints."""
        cell, bench = self.cell, self.bench
        table = f"{arc.pin}->{arc.related_pin} {kind} {edge}_constraint"
        clock = arc.related_pin
        output = self.context.output()
        load = self.context.constraint_load()
        r_clock = bench.ramp(related_slew)
        r_data = bench.ramp(constrained_slew)
        settle = bench.settle(load) + r_clock
        step = self.context.step
        plan = trial_plan(self.cell, arc, kind, edge, side)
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
                            "output_edge": edge_name(plan["expected"]), "window": [data_time - r_data, end]}
                return bench.job(drives, {output: load}, end + TAIL, "delay", settings, step=step, table=table)
            if early:
                settings = {"rule": "latch_setup", "new": plan["expected"], "relaxed": relaxed}
            else:
                settings = {"rule": "latch_hold", "old": plan["expected"]}
            settings.update({"data": arc.pin.lower(), "reference": clock.lower(), "output": output.lower(),
                             "threshold": bench.threshold(), "end": end, "after": START})
            return bench.job(drives, {output: load}, end + TAIL, measure, settings, vectors, step=step,
                             table=table)

        if group == "clock_gate":
            # A CLK pulse with the enables at their levels before the move, as in the cycle before the
            # checked one, because a GCLK pulse leaves a node of sdlclkp_2 that moves its disabling setups
            # by 7 ps. The pulse has the kit's fastest edges, since its slew moved no setup. The enable latch
            # is transparent again with CLK low, and the timed CLK rise closes it.
            drives = {pin: Drive(side.get(pin, 0)) for pin in cell.inputs}
            drives[clock] = Drive(0)
            drives[arc.pin] = Drive(before)
            fast = self.context.kit_slew()
            r_fast = bench.ramp(fast)
            pulse_settle = bench.settle(max(load, LOADING_FLOOR_PF)) + r_fast
            pulse = START + r_fast
            drives[clock].to(pulse, 1, fast).to(pulse + pulse_settle, 0, fast)
            ready = pulse + 2 * pulse_settle
            lead = max(offset if early else -offset, 0.0)
            edge_time = ready + lead + r_data + r_clock + GAP
            data_time = edge_time - offset if early else edge_time + offset
            drives[arc.pin].to(data_time, after, constrained_slew)

            # CLK stays high until the data edge and GCLK have settled, so the rule sees the whole phase
            close = max(edge_time, data_time) + r_data + settle
            drives[clock].to(edge_time, 1, related_slew).to(close, 0, related_slew)
            end = close + r_clock
            if measure == "delay":
                settings = {"input": clock.lower(), "input_edge": "rise", "output": output.lower(),
                            "output_edge": "rise", "window": [edge_time - r_clock, close - r_clock]}
                return bench.job(drives, {output: load}, end + TAIL, "delay", settings, step=step,
                                 table=table)
            settings = {"rule": plan["rule"], "reference": clock.lower(), "output": output.lower(),
                        "threshold": bench.threshold(), "end": end, "after": edge_time - r_clock}
            if plan["relaxed"]:
                settings["relaxed"] = relaxed
            return bench.job(drives, {output: load}, end + TAIL, measure, settings, step=step, table=table)

        # Flip-flop: load the value stored at the timed clock edge, then the edge
        first_state = {**side, arc.pin: before if early else after}
        # The state is loaded with the kit's fastest edges, because only the timed edges need the table's
        # slews and a slow loading pulse would double the length of every trial
        fast = self.context.kit_slew()
        drives, ready = bench.prepare({**first_state, "IQ": plan["loaded"], clock: 0}, fast, load)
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
                        "output_edge": edge_name(plan["expected"]), "window": [edge_time - r_clock, end]}
            return bench.job(drives, {output: load}, stop, "delay", settings, step=step, table=table)
        if plan["rule"] == "flop_setup":
            settings = {"rule": "flop_setup", "new": plan["expected"], "relaxed": relaxed}
        elif plan["rule"] == "flop_hold":
            settings = {"rule": "flop_hold", "old": plan["expected"], "relaxed": relaxed}
        else:
            settings = {"rule": "flop_keep", "old": plan["expected"]}
        settings.update({"reference": clock.lower(), "output": output.lower(), "threshold": bench.threshold(),
                         "end": end, "after": edge_time - r_clock})
        return bench.job(drives, {output: load}, stop, measure, settings, step=step, table=table)

    # RELAXED REFERENCE AND BISECTION

    def timed_from_constrained(self, kind: str) -> bool:
        """The latch setup rule times D-to-Q from the D edge, every other rule from the related pin."""
        return self.cell.storage["group"] == "latch" and kind.startswith("setup")

    def expected_delay(self, arc, kind, slew) -> float:
        """Largest delay of the arc that the check's relaxed run times, from this cell's own tables (s)."""
        cell = self.cell
        related = arc.pin if self.timed_from_constrained(kind) else arc.related_pin
        entry = next((e for e in self.context.delay_entries if e["related_pin"] == related), None)
        if entry is None:
            raise CharacteriseError(f"{cell.short_name}: no delay table of {related} to time the relaxed reference")
        load = self.context.constraint_load()
        worst = max(float(tables.bilinear(entry["tables"][name]["index_1"], entry["tables"][name]["index_2"],
                                          entry["tables"][name]["values"], slew, load))
                    for name in delay_tables(entry))
        return worst * 1e-9

    def relaxed(self, arc, kind, edge, side, related_slew, constrained_slew, other_span) -> float | None:
        """Relaxed delay, measured once per side, edge and slew of the pin the rule times from.

        other_span holds the least and the largest slew of the other pin in the table. The run is
        made at the least, with the edges as far apart as the largest needs, so the value serves
        the whole axis."""
        if not trial_plan(self.cell, arc, kind, edge, side)["relaxed"]:
            return None
        own_constrained = self.timed_from_constrained(kind)
        own = constrained_slew if own_constrained else related_slew
        low, high = other_span
        key = (arc.pin, arc.related_pin, kind, edge, tuple(sorted(side.items())), float(own), float(low),
               float(high), self.context.step)
        with self.context.lock:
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
                return self.context.run_one(self.constraint_job(arc, kind, edge, side, *slews, offset, None,
                                                                measure="delay"))["delay"]

            value, runs = confirm_growing(measure, distance)
        except BaseException as error:
            waiting.set_exception(error)
            raise
        with self.context.lock:
            self.relaxed_runs[(arc.pin, kind, edge)] = self.relaxed_runs.get((arc.pin, kind, edge), 0) + runs
        waiting.set_result(value)
        return value

    def bisect_point(self, arc, kind, edge, side, related_slew, constrained_slew, other_span,
                     predicted=None, half_width=None) -> dict:
        """Bisected constraint (s) at one point; brackets come from a prediction where there is one."""
        relaxed = self.relaxed(arc, kind, edge, side, related_slew, constrained_slew, other_span)

        def trial(offset):
            result = self.context.run_one(self.constraint_job(arc, kind, edge, side, related_slew, constrained_slew,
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

    # SAMPLING AND THE WORST SIDE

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
            excluded=excluded, refine=lambda: sampler.pool_refinement(index_1, index_2),
            refine_count=sampler.REFINE_COUNT,
            dominated=dominated, fitted=lambda fits: holder.update(fit=fits["value"]))
        self.context.log(f"  {self.cell.short_name} {table_name} side {side_label(side)}: {result.simulated} points "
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
        sides = constraint_sides(self.cell, arc)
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

            grid = self._constraint_grid(table_name, index_1, index_2,
                                         worst_of([result.fits["value"] for result, _ in samples]))
            out[table] = worst_table([result for result, _ in samples], "value", grid)
            with self.context.lock:
                relaxed_runs = self.relaxed_runs.get((arc.pin, kind, edge), 0)
                self.context.report["side_states"][table_name] = sides
                self.context.report["tables"][table_name] = {
                    "kind": "constraint", "sides": [summary for _, summary in samples],
                    "relaxed_transients": relaxed_runs,
                    "transients": sum(summary["transients"] for _, summary in samples) + relaxed_runs,
                    "written": [len(grid[0]), len(grid[1])], "step_ps": self.context.step * 1e12}
        return {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": kind, "when": arc.when,
                "tables": out}

    def _constraint_grid(self, name, index_1, index_2, predict):
        saved = self.context.grids.get(name)
        if saved is not None:
            tables.check_grid(saved["index_1"], saved["index_2"], predict, "constraint", CONSTRAINT_ROUNDS + 1)
            return saved["index_1"], saved["index_2"]
        start_1, start_2 = sampler.refined(index_1, index_2)
        first, second, report = tables.densify(start_1, start_2, predict, "constraint", CONSTRAINT_ROUNDS)
        with self.context.lock:
            self.context.grids[name] = {"index_1": list(map(float, first)), "index_2": list(map(float, second)),
                                        "inserted": [str(item) for item in report]}
        return first, second
