import os
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from nodeshift import cells as logic
from nodeshift.extract import read_subckt_ports
from nodeshift.ngspice import Job

MODEL_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
MAX_STEP = 5e-12  # s
START = 0.3e-9  # s, quiet time before the first edge
SETTLE_BASE = 0.5e-9  # s
SETTLE_PER_PF = 20e-9  # s per pF of load
# The settling allowance was set on tt runs. At ss it left dlxtp_1's Q at 1.41 V of 1.60 V when the
# measured edge came (nodeshift run --corner ss_100C_1v60 --corner ff_n40C_1v95 --regrid --workers 8
# dlxtp_1 at a0ebb3d), so there it is three times as long. A short one fails the run ("not settled"),
# and a long one only costs simulated time.
SETTLE_SCALE = {"tt_025C_1v80": 1.0, "ss_100C_1v60": 3.0, "ff_n40C_1v95": 1.0}
GAP = 1.0e-9  # s between a data edge and the next clock edge in set-up phases
LOADING_FLOOR_PF = 0.01  # pF, the least load whose settling allowance follows a loading edge
QUIET = 0.2e-9  # s of static supply power before each measured window


class BenchError(Exception):
    pass


def decks() -> jinja2.Environment:
    loader = jinja2.FileSystemLoader(str(Path(__file__).parent / "decks"))
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass
class Drive:
    """Piecewise-linear input: a start level and a list of (time of 50% crossing, new level, slew)."""
    level: int
    edges: list = field(default_factory=list)

    def to(self, time: float, level: int, slew: float) -> "Drive":
        current = self.edges[-1][1] if self.edges else self.level
        if level != current:
            if self.edges and time <= self.edges[-1][0]:
                raise BenchError(f"edges out of order at {time:.4g} s")
            self.edges.append((time, level, slew))
        return self

    def final(self) -> int:
        return self.edges[-1][1] if self.edges else self.level


class Bench:
    """Deck of one cell at one corner, and the stimulus arithmetic that every measurement shares."""

    def __init__(self, cell: logic.Cell, kit: dict, netlist: Path):
        self.cell = cell
        self.kit = kit
        self.corner = kit["corner"]
        self.vdd = float(kit["vdd"])
        if self.corner not in SETTLE_SCALE:
            raise BenchError(f"no settling allowance for corner {self.corner}")
        self.settle_scale = SETTLE_SCALE[self.corner]
        self.thresholds = kit["thresholds"]
        netlist = Path(netlist)
        if not netlist.is_file():
            raise BenchError(f"extracted netlist {netlist} not found; run nodeshift extract first")
        self.ports = read_subckt_ports(netlist)
        for pin in list(cell.pins) + list(cell.power):
            if pin not in self.ports:
                raise BenchError(f"{netlist} has no port {pin}")
        self.netlist = netlist.read_text()
        library = os.path.expandvars(MODEL_LIBRARY)
        if "$" in library:
            raise BenchError("PDK_ROOT is not set, so the model library can't be found")
        self.deck = decks().get_template("bench.sp.j2").render(
            cell=cell.name, corner=self.corner, model_library=library, section=kit["model_section"],
            temperature=kit["temperature"], vdd=self.vdd, netlist=self.netlist.strip(),
            inputs=cell.inputs, outputs=cell.outputs, ports=self.ports)
        waveform = kit["driver_waveform"]
        self._slews = np.asarray(waveform["index_1"], float)
        self._levels = np.asarray(waveform["index_2"], float)
        self._times = np.asarray(waveform["values"], float)
        if self._times.shape != (len(self._slews), len(self._levels)):
            raise BenchError("driver waveform table does not match its indices")

    # settings shared by measurements

    def levels(self) -> dict:
        keys = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
        return {"vdd": self.vdd, **{key: float(self.thresholds[key]) for key in keys}}

    def threshold(self) -> float:
        rise = float(self.thresholds["input_threshold_pct_rise"])
        if rise != float(self.thresholds["output_threshold_pct_rise"]):
            raise BenchError("pass rules need one delay threshold for inputs and outputs")
        return rise / 100

    # driver waveform

    def shape(self, slew_ns: float) -> tuple[np.ndarray, np.ndarray]:
        """Times (s, from the start of the edge) at each normalized voltage, for a Liberty slew."""
        times = np.array([np.interp(slew_ns, self._slews, self._times[:, k],
                                    left=np.nan, right=np.nan) for k in range(len(self._levels))])
        if np.isnan(times).any():
            # Outside the kit's waveform index the ramp is extended linearly from its last interval
            times = np.array([np.polyval(np.polyfit(self._slews[-2:], self._times[-2:, k], 1), slew_ns)
                              for k in range(len(self._levels))])
        return times * 1e-9, self._levels

    def ramp(self, slew_ns: float) -> float:
        times, _ = self.shape(slew_ns)
        return float(times[-1] - times[0])

    def half(self, slew_ns: float) -> float:
        times, levels = self.shape(slew_ns)
        return float(np.interp(self.threshold(), levels, times) - times[0])

    def pwl(self, drive: Drive) -> list[float]:
        points = [0.0, drive.level * self.vdd]
        level = drive.level
        for time, new, slew in drive.edges:
            times, shape = self.shape(slew)
            start = time - self.half(slew)
            if start < points[-2] - 1e-15:
                raise BenchError(f"edge at {time:.4g} s overlaps the one before")
            for t, fraction in zip(times - times[0] + start, shape):
                value = level + (new - level) * fraction
                # An edge that starts where the last one ended shares its corner point
                if t <= points[-2] + 1e-15:
                    continue
                points += [float(t), float(value * self.vdd)]
            level = new
        return points

    def settle(self, load_pf: float) -> float:
        return (SETTLE_BASE + SETTLE_PER_PF * load_pf) * self.settle_scale

    def job(self, drives: dict[str, Drive], loads: dict[str, float], stop: float, measure: str,
            settings: dict, vectors: list[str] | None = None, step: float = MAX_STEP,
            options: tuple = (), table: str = "") -> Job:
        alters = []
        for pin in self.cell.inputs:
            drive = drives.get(pin)
            if drive is None:
                raise BenchError(f"no drive for input {pin}")
            points = " ".join(f"{value:.6g}" for value in self.pwl(drive))
            alters.append(f"alter @v{pin.lower()}[pwl] = [ {points} ]")
        for pin in self.cell.outputs:
            alters.append(f"alter cl{pin.lower()} {loads[pin] * 1e-12:.6g}")
        if vectors is None:
            vectors = [pin.lower() for pin in self.cell.inputs + self.cell.outputs]
            vectors += ["vvpwr#branch", "vvpb#branch"] + [f"v{pin.lower()}#branch" for pin in self.cell.inputs]
        return Job(deck=self.deck, alters=alters, stop=stop, step=step, vectors=vectors, measure=measure,
                   settings={**self.levels(), **settings}, options=options, table=table)

    # state set-up

    def prepare(self, values: dict[str, int], slew: float, load: float,
                start: float = START) -> tuple[dict[str, Drive], float]:
        """Drives that leave the cell storing values['IQ'] with inputs at values, and the time they are set.

        The output drives load (pF) throughout the deck, so the loading edge waits for it to settle under
        that load, and never less than under LOADING_FLOOR_PF."""
        cell = self.cell
        stored = values.get("IQ")
        clock, active = logic.clock_of(cell)
        transparent = cell.storage["group"] != "ff"
        drives = {pin: Drive(0) for pin in cell.inputs}
        if stored is None:
            for pin in cell.inputs:
                drives[pin].level = values[pin]
            return drives, start

        # Load the stored value through the clock or enable with the data path set to it
        loading = self.loading_state(stored)
        for pin in cell.inputs:
            drives[pin].level = loading.get(pin, 0)
        drives[clock].level = 1 - active
        ramp = self.ramp(slew)
        opened = start + ramp
        drives[clock].to(opened, active, slew)
        ready = opened + ramp + self.settle(max(load, LOADING_FLOOR_PF))

        # A clock that ends active stays so after loading, so no second edge captures the new inputs
        if values[clock] != active:
            drives[clock].to(ready, 1 - active, slew)
            ready += ramp
        for pin in cell.inputs:
            if pin != clock:
                drives[pin].to(ready + ramp, values[pin], slew)
        if transparent and values[clock] == active and logic.next_state(cell, values) != stored:
            raise BenchError("a transparent latch can't hold a value other than its data")
        return drives, ready + 2 * ramp + GAP

    def loading_state(self, stored: int) -> dict[str, int]:
        """First input assignment, clock aside and no clear or preset asserted, that captures the wanted value."""
        cell = self.cell
        clock, active = logic.clock_of(cell)
        others = [pin for pin in cell.inputs if pin != clock]
        for number in range(2 ** len(others)):
            values = {pin: (number >> (len(others) - 1 - k)) & 1 for k, pin in enumerate(others)}
            values["IQ"] = 1 - stored
            values[clock] = active
            if logic.forced(cell, values) is not None:
                continue
            if logic.next_state(cell, values) == stored:
                return values
        raise BenchError(f"no input state loads {stored} into {cell.short_name}")
