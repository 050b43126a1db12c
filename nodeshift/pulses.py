from nodeshift import cells as logic
from nodeshift import constraints as rules
from nodeshift.bench import GAP
from nodeshift.context import CharacteriseError, TableKind, edge_name, kit_tables


def widest_pulse(ramp: float) -> float:
    """Upper end (s) of a pulse-width search, where every capture passes."""
    return max(3e-9, 4 * ramp)


class PulseTables(TableKind):
    """Minimum pulse widths: clock and enable pulses, and the asserting pulse of a clear or preset."""

    def clear_pulse_job(self, pin: str, slew: float, width: float, relaxed: float | None, measure: str = "trial"):
        """Pulse on a clear or preset pin, judged by the forced value reaching Q in time and staying."""
        cell, bench = self.cell, self.bench
        asserting, value = self.context.asserting(pin)
        table = f"{pin}->{pin} min_pulse_width {edge_name(1 - asserting)}_constraint"
        output = self.context.output()
        load = self.context.constraint_load()
        ramp = bench.ramp(slew)
        settle = bench.settle(load) + ramp
        clock, active = logic.clock_of(cell)
        state = bench.loading_state(1 - value)
        drives, ready = bench.prepare({**state, clock: 1 - active, "IQ": 1 - value}, slew, load)
        start = ready + ramp
        drives[pin].to(start, asserting, slew).to(start + width, 1 - asserting, slew)
        end = start + width + ramp + settle
        stop = end + ramp
        if measure == "delay":
            settings = {"input": pin.lower(), "input_edge": edge_name(asserting), "output": output.lower(),
                        "output_edge": edge_name(value), "window": [start - ramp, end]}
            return bench.job(drives, {output: load}, stop, "delay", settings, step=self.context.step, table=table)
        settings = {"rule": "flop_setup", "new": value, "relaxed": relaxed, "reference": pin.lower(),
                    "reference_edge": edge_name(asserting), "output": output.lower(),
                    "threshold": bench.threshold(), "end": end, "after": start - ramp}
        return bench.job(drives, {output: load}, stop, "trial", settings, step=self.context.step, table=table)

    def pulse_job(self, pin: str, high: bool, slew: float, width: float, relaxed: float | None,
                  measure: str = "trial", new: int = 1):
        cell, bench = self.cell, self.bench
        table = f"{pin}->{pin} min_pulse_width {'rise' if high else 'fall'}_constraint"
        output = self.context.output()
        load = self.context.constraint_load()
        ramp = bench.ramp(slew)
        settle = bench.settle(load) + ramp
        latch = cell.storage["group"] == "latch"
        if high and cell.storage["group"] == "clock_gate":
            raise CharacteriseError("a high pulse on a clock gate's clock closes its latch, so it has no capture "
                                    "to judge")
        data_state = bench.loading_state(new)
        drives, ready = bench.prepare({**bench.loading_state(1 - new), pin: 0, "IQ": 1 - new}, slew, load)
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
                        "output_edge": edge_name(new), "window": [edge_time - ramp, end]}
            return bench.job(drives, {output: load}, stop, "delay", settings, step=self.context.step, table=table)
        settings = {"rule": "flop_setup", "new": new, "relaxed": relaxed, "reference": pin.lower(),
                    "output": output.lower(), "threshold": bench.threshold(), "end": end,
                    "after": edge_time - ramp}
        return bench.job(drives, {output: load}, stop, "trial", settings, step=self.context.step, table=table)

    def _gate_pulse_job(self, drives, pin, slew, width, edge_time, close, relaxed, measure, new, table):
        """Low CLK pulse of a clock gate: the latch must take the new enable, which GCLK shows after it."""
        bench = self.bench
        output = self.context.output()
        load = self.context.constraint_load()
        ramp = bench.ramp(slew)

        # GCLK is judged over the whole high phase after the pulse, so CLK falls once more
        drives[pin].to(close, 0, slew)
        end = close + ramp
        if measure == "delay":
            settings = {"input": pin.lower(), "input_edge": "rise", "output": output.lower(),
                        "output_edge": "rise", "window": [edge_time - ramp, close - ramp]}
            return bench.job(drives, {output: load}, end + ramp, "delay", settings, step=self.context.step, table=table)
        settings = {"rule": "gate_pulse", "new": new, "reference": pin.lower(), "output": output.lower(),
                    "threshold": bench.threshold(), "end": end, "after": edge_time - width - 2 * ramp}
        if new:
            settings["relaxed"] = relaxed
        return bench.job(drives, {output: load}, end + ramp, "trial", settings, step=self.context.step, table=table)

    def pulse_table(self, pulse: logic.PulseWidth) -> dict:
        kit = kit_tables(self.kit, self.cell, pulse.pin, pulse.pin, "min_pulse_width")
        out = {}
        for table, high in (("rise_constraint", True), ("fall_constraint", False)):
            if table not in kit:
                continue
            index = kit[table]["index_1"]
            asserting = self.context.asserting(pulse.pin)
            if asserting is not None and high != bool(asserting[0]):
                raise CharacteriseError(f"{self.cell.short_name} {pulse.pin}: only the pulse that asserts it "
                                        f"has a capture to judge, not the {table}")
            values = []
            for slew in index:
                ramp = self.bench.ramp(slew)
                wide = widest_pulse(ramp)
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
                        relaxed = self.context.run_one(job(wide, None, "delay", new))["delay"]

                    def trial(width, relaxed=relaxed, new=new):
                        result = self.context.run_one(job(width, relaxed, "trial", new))
                        return rules.Trial(result["passed"], result["figures"], result["reason"])

                    # A pulse narrower than one ramp never reaches the rail, so the ramp is the floor
                    if trial(ramp).passed:
                        widths.append(ramp)
                    else:
                        widths.append(rules.bisect(trial, wide, ramp).value)
                values.append(max(widths) * 1e9)
            out[table] = {"index_1": list(map(float, index)), "values": values}
        return {"pin": pulse.pin, "related_pin": pulse.pin, "timing_type": "min_pulse_width", "tables": out}
