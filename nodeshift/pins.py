from nodeshift import cells as logic
from nodeshift.bench import GAP, QUIET
from nodeshift.context import TAIL, CharacteriseError, TableKind, kit_power

LEAKAGE_HOLD = 10e-6  # s
LEAKAGE_STEP = 20e-9  # s


class PinTables(TableKind):
    """Input pin capacitance and energy, and the leakage of every static state."""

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
        load = self.context.constraint_load()
        drives, ready = bench.prepare(prepare, slew, load)
        ramp = bench.ramp(slew)
        rise = ready + ramp + GAP
        fall = rise + ramp + GAP + ramp
        drives[pin].to(rise, 1, slew).to(fall, 0, slew)
        windows = {"rise": [rise - ramp, rise + ramp + GAP / 2], "fall": [fall - ramp, fall + ramp + GAP / 2]}
        stop = fall + ramp + GAP
        settings = {"pin": pin.lower(), "windows": windows, "quiet": [rise - ramp - QUIET, rise - ramp],
                    "output": self.context.output().lower()}
        return bench.job(drives, {name: load for name in cell.outputs}, stop, "charge", settings, table=table)

    def input_pin(self, pin: str) -> tuple[dict, dict]:
        tables_kit = kit_power(self.kit, self.cell, pin, None)
        index = tables_kit["rise_power"]["index_1"]
        results = self.context.run([self.charge_job(pin, slew) for slew in index])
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
        slew = self.context.kit_slew()
        load = self.context.constraint_load()
        drives, ready = bench.prepare(values, slew, load)

        # Floating internal nodes discharge for microseconds, so the state is held for 10 us with
        # gear integration and long steps, and the power is read over the last microsecond. The deck keeps
        # ngspice's default gmin (1e-12 S), whose junction current is part of the reading and several times
        # the devices' own in dlxtp_1.
        stop = ready + LEAKAGE_HOLD
        output = self.context.output()
        q = logic.output_values(cell, values, logic.hold(cell, values))[output]
        settings = {"window": [stop - 1e-6, stop], "q": q, "output": output.lower(),
                    "high_inputs": [pin.lower() for pin in cell.inputs if values[pin]]}
        return bench.job(drives, {name: load for name in cell.outputs}, stop + TAIL, "leakage", settings,
                         step=LEAKAGE_STEP, options=("option method=gear",), table=table)

    def leakage(self) -> list[dict]:
        states = logic.static_states(self.cell)
        results = self.context.run([self.leakage_job(values) for values, _ in states])
        return [{"when": when, "value": result["power"]} for (_, when), result in zip(states, results)]
