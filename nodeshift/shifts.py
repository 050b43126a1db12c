import math
import threading
from collections.abc import Callable
from dataclasses import dataclass

from nodeshift import cells as logic
from nodeshift import constraints as rules
from nodeshift import dictionary as dictionaries
from nodeshift.bench import START, Drive, decks
from nodeshift.constraint_tables import confirm_growing, constraint_sides
from nodeshift.context import CONSTRAINT_STEPS, TAIL
from nodeshift.defects import Defect
from nodeshift.ngspice import Job

SLOW_FACTOR = 10  # of the defect-free delay, past which an output is too slow to measure
# The relaxed distance of a copy is doubled until its pair agrees, as far as this limit; a setup that
# needs more is recorded as longer than the limit.
SETUP_LIMIT = 12e-9  # s
MARGIN = 0.1e-9  # s between the end of one ramp and the start of the next
CONTROL_DELAY = 0.5e-12  # s, control copy against the standalone defect-free delay
PLAYBACK_ABSOLUTE = 2e-12  # s
PLAYBACK_SHARE = 0.05  # of the shift
POINT_FACTOR = 10  # of the standalone run's time points, per copy


class ShiftError(Exception):
    pass


class OverLimit(Exception):
    """A trial asked for past the setup limit."""


# QUANTITIES

@dataclass(frozen=True)
class Quantity:
    name: str      # as in the dictionary, CLK_Q_rise
    kind: str      # delay or setup
    event: str     # the timed edge that gives it


def data_edges(cell: logic.Cell) -> dict[str, tuple[str, int]]:
    """The timed data edges by name, each with its pin and new level. A clock gate's first enable
    takes the plain names and a second one its own prefix (sce_rise)."""
    if cell.storage["group"] == "clock_gate":
        pins = [pin for role in ("enable", "test") for pin in cell.inputs if cell.pins[pin].clock_gate == role]
    else:
        pins = [cell.storage.get("data_in", "D")]
    edges = {}
    for number, pin in enumerate(pins):
        prefix = f"{pin.lower()}_" if number else ""
        edges.update({f"{prefix}rise": (pin, 1), f"{prefix}fall": (pin, 0)})
    return edges


def quantities(cell: logic.Cell) -> list[Quantity]:
    group = cell.storage["group"]
    clock, _ = logic.clock_of(cell)
    edges = data_edges(cell)
    found = []
    if group == "latch":
        found += [Quantity(f"{clock}_Q_{edge}", "delay", f"gate_{edge}") for edge in ("rise", "fall")]
        found += [Quantity(f"{edges['rise'][0]}_Q_{edge}", "delay", edge) for edge in ("rise", "fall")]
    elif group == "ff":
        found += [Quantity(f"{clock}_Q_{edge}", "delay", edge) for edge in ("rise", "fall")]
    elif group == "clock_gate":
        output = cell.outputs[0]
        found += [Quantity(f"{clock}_{output}_rise", "delay", "rise"),
                  Quantity(f"{clock}_{output}_fall", "delay", "clock_fall")]
    else:
        raise ShiftError(f"{cell.short_name}: delay shifts of a {group} are not built")
    found += [Quantity(f"{pin}_setup_{'rise' if level else 'fall'}", "setup", edge)
              for edge, (pin, level) in edges.items()]
    return found


def working(row: dict, good: dict[str, str]) -> bool:
    return not row.get("unsimulated") and row["levels"] == good


def no_shift_reason(row: dict, good: dict[str, str], strobes: list[dict], names: list[str]) -> str:
    """Why a row gets no shift: it is unsimulated, or the first strobe that reads another level."""
    if row.get("unsimulated"):
        return f"unsimulated: {row['unsimulated']}"
    for pin, expected in good.items():
        seen = row["levels"].get(pin, "")
        if len(seen) != len(expected):
            return f"{pin} has {len(seen)} strobe levels against {len(expected)}"
    for index in range(len(strobes)):
        for pin, expected in good.items():
            seen = row["levels"][pin][index]
            if seen != expected[index]:
                where = f"strobe {index} ({names[strobes[index]['sequence']]})"
                if seen == "X":
                    return f"{pin} reads X at {where}, where the defect-free cell reads {expected[index]}"
                return f"{pin} reads {seen} at {where}, where the defect-free cell reads {expected[index]}"
    raise ShiftError(f"{row['defect']} reads the defect-free levels at every strobe, so it is working")


def shift_record(defect: float | None, reference: float, bound: float | None = None) -> dict:
    """A delay or setup against the defect-free one (s in, ps out), positive where the defect is slower."""
    if defect is None:
        return {"kind": "slow", "bound_ps": round(bound * 1e12, 3)}
    return {"kind": "value", "ps": round((defect - reference) * 1e12, 3), "defect_ps": round(defect * 1e12, 3)}


def agrees(stored: dict, alone: dict) -> str:
    """Empty where a played-back shift agrees with its entry (within 2 ps or 5% of the shift, the
    larger), and otherwise what differs."""
    if stored["kind"] != alone["kind"]:
        return f"{alone['kind']} alone against {stored['kind']}"
    if stored["kind"] != "value":
        return ""
    allowed = max(PLAYBACK_ABSOLUTE * 1e12, PLAYBACK_SHARE * abs(stored["ps"]))
    if abs(alone["ps"] - stored["ps"]) > allowed:
        return f"{alone['ps']:.1f} ps alone against {stored['ps']:.1f} ps"
    return ""


# LOCK STEP

class LockStep:
    """Searches that each ask for one trial at a time, with every open request answered in one round.

    Each search runs in a thread of its own and calls ask(request), which waits for the round that
    answers it. A round starts once every search still running is waiting."""

    def __init__(self, answer: Callable[[dict], dict]):
        self.answer = answer
        self.condition = threading.Condition()
        self.requests: dict = {}
        self.replies: dict = {}
        self.live = 0

    def run(self, searches: dict) -> dict:
        outcomes: dict = {}
        self.live = len(searches)

        def body(key, search):
            def ask(request):
                with self.condition:
                    self.requests[key] = request
                    self.condition.notify_all()
                    while key not in self.replies:
                        self.condition.wait()
                    reply = self.replies.pop(key)
                if isinstance(reply, Exception):
                    raise reply
                return reply

            try:
                outcome = search(ask)
            except Exception as error:
                outcome = error
            with self.condition:
                outcomes[key] = outcome
                self.live -= 1
                self.condition.notify_all()

        threads = [threading.Thread(target=body, args=item, daemon=True) for item in searches.items()]
        for thread in threads:
            thread.start()
        while True:
            with self.condition:
                while len(self.requests) < self.live:
                    self.condition.wait()
                if not self.live:
                    break
                asked, self.requests = self.requests, {}
            try:
                replies = self.answer(asked)
            except Exception as error:
                replies = {key: error for key in asked}
            missing = set(asked) - set(replies)
            if missing:
                replies.update({key: ShiftError("the round gave no answer") for key in missing})
            with self.condition:
                self.replies.update(replies)
                self.condition.notify_all()
        for thread in threads:
            thread.join()
        return outcomes


# DECKS

class ShiftDecks:
    """Shift decks of one cell on its RC view at the dictionary's reference point, one copy per member.

    Each copy has its own data sources, so that each holds its own data-edge offsets for every timed
    edge. An offset is the time from the data edge to the reference edge (CLK rising, GATE falling),
    positive where data comes first."""

    def __init__(self, batches, slot: float | None = None, bounds: dict[str, float] | None = None):
        self.batches = batches
        self.cell = batches.cell
        self.bench = batches.bench
        self.slew, self.load = batches.slew, batches.load
        self.ramp = self.bench.ramp(self.slew)
        self.group = self.cell.storage["group"]
        self.clock, active = logic.clock_of(self.cell)
        # A posedge clock gate's latch is open while CLK is low, so its clock_of level is 0
        if active != (0 if self.group == "clock_gate" else 1):
            raise ShiftError(f"{self.cell.short_name}: shifts are timed on an active-high clock or enable, "
                             f"and on a clock gate whose latch closes as CLK rises")
        self.edges = data_edges(self.cell)
        self.pins = list(dict.fromkeys(pin for pin, _ in self.edges.values()))
        self.output = self.cell.outputs[0]
        self.side = self.side_state()
        self.quantities = quantities(self.cell)
        # A disabling trial has no output edge, so its edges have no relaxed delay
        self.untimed = [edge for edge, (_, level) in self.edges.items() if self.group == "clock_gate" and not level]
        self.extra = {"latch": ["gate_rise", "gate_fall"], "clock_gate": ["clock_fall"]}.get(self.group, [])
        self.slot = slot if slot is not None else self.bench.settle(self.load) + self.ramp
        self.bounds = bounds or {}
        self.points: int | None = None
        # The shift decks are constraint decks, so they take the step of the convergence study
        self.step = CONSTRAINT_STEPS[self.group]

    def side_state(self) -> dict[str, int]:
        """The first side state of each data pin's setup arc that sensitises it, with the stored value
        left to the run. A clock gate's enables are timed one at a time, each with the others low."""
        sides = {}
        for pin in self.pins:
            for arc in self.cell.constraints:
                if arc.pin == pin and any(kind.startswith("setup") for kind in arc.types):
                    side = constraint_sides(self.cell, arc)[0]
                    sides[pin] = {name: value for name, value in side.items() if name != "IQ"}
                    break
            else:
                raise ShiftError(f"{self.cell.short_name} has no setup arc of {pin}")
        if self.group != "clock_gate":
            return sides[self.pins[0]]
        for pin, side in sides.items():
            raised = [name for name, value in side.items() if name in self.pins and value]
            if raised:
                raise ShiftError(f"{self.cell.short_name}: the setup of {pin} is sensitised with {' '.join(raised)} "
                                 f"high, and the shift deck holds every other enable low")
        return {}

    def events(self) -> list[str]:
        if self.group == "latch":
            return ["gate_rise", "gate_fall", *self.edges]
        if self.group == "clock_gate":
            named = list(self.edges)
            return [named[0], "clock_fall", *named[1:]]
        return list(self.edges)

    def timed_events(self) -> list[str]:
        """Events whose output edge is timed in the reference run."""
        return [event for event in self.events() if event not in self.untimed]

    def extra_of(self, edge: str) -> list[str]:
        """Events read from the run at an edge's first distance: a latch's GATE edges come ahead of
        either data edge, and a clock gate's GCLK fall follows the first enabling edge."""
        if self.group == "clock_gate":
            return self.extra if edge == "rise" else []
        return self.extra

    def bound(self, event: str) -> float:
        return self.bounds.get(event, self.slot)

    # timeline

    def timeline(self, offsets: list[dict[str, float]]):
        """Drives per copy, the timed edges and the stop time, for each copy's offsets."""
        ramp, slot, step = self.ramp, self.slot, self.ramp + MARGIN
        lead = {edge: max(0.0, *(offset[edge] for offset in offsets)) for edge in self.edges}
        for offset in offsets:
            for edge in self.edges:
                if offset[edge] < -slot / 2:
                    raise ShiftError(f"a data edge {offset[edge] * 1e12:.0f} ps after the reference edge lies past "
                                     f"half the slot of {slot * 1e12:.0f} ps")
        shared = {pin: Drive(self.side.get(pin, 0)) for pin in self.cell.inputs}
        data = {pin: [Drive(0) for _ in offsets] for pin in self.pins}
        clock = shared[self.clock]
        clock.level = 0
        events = []

        def event(name, source, edge, output_edge, time, end, after=None):
            events.append({"name": name, "input": source, "input_edge": edge, "output": self.output.lower(),
                           "output_edge": output_edge, "after": after or [time - ramp] * len(offsets),
                           "end": end, "bound": self.bound(name), "trials": [None] * len(offsets)})

        time = START + step
        if self.group == "ff":
            # load 0, D rise trial, reload 1, D fall trial
            clock.to(time, 1, self.slew).to(time + slot, 0, self.slew)
            for edge, (pin, level) in self.edges.items():
                reference = time + slot + 2 * step + lead[edge]
                for drive, offset in zip(data[pin], offsets):
                    drive.to(reference - offset[edge], level, self.slew)
                clock.to(reference, 1, self.slew).to(reference + slot, 0, self.slew)
                event(edge, self.clock.lower(), "rise", edge, reference, reference + slot)
                time = reference + 2 * slot
                if level:
                    clock.to(time, 1, self.slew).to(time + slot, 0, self.slew)
            stop = reference + slot + ramp + TAIL
        elif self.group == "clock_gate":
            # A pulse with every enable low, then per enable: the enabling trial at a CLK rise with the
            # GCLK fall after it, and the disabling trial at a later CLK rise. No enable moves earlier
            # than a slot after the CLK fall before its own CLK rise, so that GCLK has fallen.
            # A trial's GCLK delay depended on whether GCLK had pulsed in the cycle before it (sdlclkp_2
            # CLK to GCLK at an SCE enabling edge 2.1 ps slower after a failed GATE disabling trial), so
            # every trial after the first follows a pulse of its own with the enables as the last edge
            # left them, and no trial's outcome reaches the next one.
            clock.to(time, 1, self.slew).to(time + slot, 0, self.slew)
            fall = time + slot
            for number, (edge, (pin, level)) in enumerate(self.edges.items()):
                if number:
                    clock.to(fall + slot, 1, self.slew).to(fall + 2 * slot, 0, self.slew)
                    fall += 2 * slot
                reference = fall + slot + 2 * step + lead[edge]
                for drive, offset in zip(data[pin], offsets):
                    drive.to(reference - offset[edge], level, self.slew)
                clock.to(reference, 1, self.slew).to(reference + slot, 0, self.slew)
                event(edge, self.clock.lower(), "rise", "rise", reference, reference + slot)
                fall = reference + slot
                if "clock_fall" in self.extra_of(edge):
                    event("clock_fall", self.clock.lower(), "fall", "fall", fall, fall + slot)
            stop = fall + ramp + TAIL
        else:
            # load 0, GATE to Q rise and fall, then D rise and D fall trials against GATE falling. D
            # moves a whole slot ahead of each timed GATE rise, so that a defect that slows the D path
            # does not reach into GATE to Q.
            pin = self.pins[0]
            clock.to(time, 1, self.slew).to(time + slot, 0, self.slew)
            for name, level in (("gate_rise", 1), ("gate_fall", 0)):
                change = time + slot + step
                for drive in data[pin]:
                    drive.to(change, level, self.slew)
                time = change + slot
                clock.to(time, 1, self.slew)
                event(name, self.clock.lower(), "rise", name.removeprefix("gate_"), time, time + slot)
                if name == "gate_rise":
                    clock.to(time + slot, 0, self.slew)
            opened = time
            for edge, (_, level) in self.edges.items():
                reference = opened + slot + 2 * step + lead[edge]
                times = [reference - offset[edge] for offset in offsets]
                for drive, moment in zip(data[pin], times):
                    drive.to(moment, level, self.slew)
                clock.to(reference, 0, self.slew)
                after = [min(moment, reference) - ramp for moment in times]
                event(edge, pin.lower(), edge, edge, reference, reference + slot, after=after)
                opened = reference + 2 * slot
                if level:
                    clock.to(opened, 1, self.slew)
            stop = reference + slot + ramp + TAIL
        drives = []
        for copy in range(len(offsets)):
            points = {pin.lower(): self.pwl(shared[pin]) for pin in self.cell.inputs if pin not in self.pins}
            drives.append({**points, **{pin.lower(): self.pwl(data[pin][copy]) for pin in self.pins}})
        return drives, events, stop

    def pwl(self, drive: Drive) -> str:
        return " ".join(f"{value:.12g}" for value in self.bench.pwl(drive))

    # jobs

    def render(self, members: list[Defect | None], starts: dict[str, float] | None, drives: list[dict],
               saved: list[str] = ()) -> str:
        copies = self.batches.copy_records(members, starts)
        ports = set(self.batches.rc.ports)
        for copy, drive in zip(copies, drives):
            copy["drives"] = drive
            # An open whose net stays whole through another path, or whose far side holds a port, leaves
            # no node floating, and an .ic against the port's source stalled the first time step of
            # dlxtp_1 O_R16_H, which starts the whole VGND net at VDD, so such a copy starts from its
            # operating point alone.
            if ports & set(copy["fragment"]):
                copy["fragment"] = []
        return decks().get_template("shifts.sp.j2").render(
            cell=self.cell.name, corner=self.batches.kit["corner"], model_library=self.batches.library,
            section=self.batches.kit["model_section"], temperature=self.batches.kit["temperature"],
            reltol=f"{dictionaries.RELTOL:g}", gmin=f"{dictionaries.GMIN:g}", abstol=f"{dictionaries.ABSTOL:g}",
            chgtol=f"{dictionaries.CHGTOL:g}", op_iterations=dictionaries.OP_ITERATIONS, vdd=self.batches.vdd,
            copies=copies, ports=self.batches.rc.ports, outputs=[pin.lower() for pin in self.cell.outputs],
            load=f"{self.load * 1e-12:g}", load_leak=f"{dictionaries.LOAD_LEAK:g}", saved=list(saved))

    def start_job(self) -> Job:
        """The defect-free cell alone at the shift deck's first input levels, just past its operating point."""
        nodes = self.batches.internal_nodes()
        names = [f"x0.{node}".lower() for node in nodes]
        drives, _, _ = self.timeline([dict.fromkeys(self.edges, 0.0)])
        return Job(deck=self.render([None], None, drives, nodes), alters=[], stop=dictionaries.START_STOP,
                   step=dictionaries.START_STOP, vectors=names, measure="operating_point", settings={"nodes": names},
                   options=("option method=gear",), table="shifts", refused=dictionaries.STEPPING)

    def job(self, members: list[Defect | None], starts: dict[str, float], offsets: list[dict[str, float]],
            trials: list[dict[str, dict | None]]) -> Job:
        """One run of the copies: each copy's data edges at its own offsets, with a pass rule where
        the copy's edge is a setup trial ({"relaxed": delay}) and none where it is timed alone (None)."""
        drives, events, stop = self.timeline(offsets)
        for event in events:
            if event["name"] in self.edges:
                event["trials"] = [self.trial(copy[event["name"]], event["name"]) for copy in trials]
            else:
                event["trials"] = [None] * len(members)
        vectors = []
        for number in range(len(members)):
            vectors += [f"{pin.lower()}_{number}" for pin in self.cell.inputs + self.cell.outputs]
        settings = {"copies": len(members), "vdd": self.batches.vdd, "threshold": self.bench.threshold(),
                    "events": events}
        points = None if self.points is None else self.points * len(members)
        return Job(deck=self.render(members, starts, drives), alters=[], stop=stop, step=self.step, vectors=vectors,
                   measure="shift_edges", settings=settings, options=("option method=gear",), table="shifts",
                   points=points, refused=dictionaries.STEPPING)

    def trial(self, asked: dict | None, edge: str) -> dict | None:
        if asked is None:
            return None
        relaxed, (_, new) = asked["relaxed"], self.edges[edge]
        if self.group == "ff":
            return {"rule": "flop_setup", "new": new, "relaxed": relaxed}
        if self.group == "clock_gate":
            if new:
                return {"rule": "clock_gate_enabling", "relaxed": relaxed}
            return {"rule": "clock_gate_disabling"}
        return {"rule": "latch_setup", "new": new, "relaxed": relaxed, "reference": self.clock.lower()}

    def settings(self) -> dict:
        return {"slew_ns": self.slew, "load_pf": self.load, "slot_s": self.slot, "side": self.side,
                "bounds_s": self.bounds, "max_step_s": self.step, "slow_factor": SLOW_FACTOR,
                "setup_limit_s": SETUP_LIMIT, "margin_s": MARGIN}


# SEARCHES

def relaxed_search(decks: ShiftDecks, first: float, edge: str, record: dict) -> Callable:
    """A copy's relaxed delay of one data edge: timed at the reference's distance, then from its own
    delay's distance, doubled until the pair agrees, within the setup limit."""

    def search(ask):
        runs: dict[float, dict] = {}

        def timed(distance: float) -> float:
            if distance > 2 * SETUP_LIMIT * (1 + 1e-9):
                raise OverLimit(distance)
            if distance not in runs:
                runs[distance] = ask({"offset": distance, "relaxed": None, "trial": False})
                record.setdefault("first", runs[distance])
            reply = runs[distance][edge]
            if "error" in reply:
                raise ShiftError(reply["error"])
            if reply["delay"] is None:
                raise Slow()
            return reply["delay"]

        record["runs"] = runs
        own = timed(first)
        distance = max(first, rules.relaxed_distance(decks.slew * 1e-9, decks.slew * 1e-9, own))
        if distance > SETUP_LIMIT * (1 + 1e-9):
            raise OverLimit(distance)
        doublings = int(math.floor(math.log2(SETUP_LIMIT / distance) + 1e-9))
        try:
            value, count = confirm_growing(timed, distance, doublings)
        except rules.RelaxedError as error:
            record["unconfirmed"] = str(error)
            raise OverLimit(distance * 2 ** doublings) from None
        record["distance"] = distance * 2 ** (count // 2 - 1)
        return value

    return search


class Slow(Exception):
    """An output that has not crossed 50% within its bound."""


def setup_search(start: float, relaxed: float | None, edge: str, floor: float) -> Callable:
    """A copy's setup of one data edge, by the Liberty's outward search and bisection from start.
    relaxed is None for a rule that times no output edge."""

    def search(ask):
        beyond: dict[str, rules.Trial] = {}

        def trial(offset: float) -> rules.Trial:
            if offset > SETUP_LIMIT:
                # The outward steps double, so one can pass the limit from well below it. A later data
                # edge passes wherever an earlier one does, so past the limit the limit itself is run.
                if "limit" not in beyond:
                    beyond["limit"] = trial(SETUP_LIMIT)
                if not beyond["limit"].passed:
                    raise OverLimit(offset)
                return beyond["limit"]
            if offset < floor:
                raise rules.BracketError(f"the search reached {offset * 1e12:.0f} ps, past the deck's "
                                         f"{floor * 1e12:.0f} ps")
            reply = ask({"offset": offset, "relaxed": relaxed, "trial": True})[edge]
            if "error" in reply:
                raise ShiftError(reply["error"])
            return rules.Trial(reply["passed"], {}, reply["reason"] or "")

        return rules.bisect_outward(trial, start=start, passing_side=1).value

    return search


class BatchFailed(ShiftError):
    """A batch run that failed, whose defects are measured again alone."""


def edge_search(decks: ShiftDecks, first: float, start: float, edge: str) -> Callable:
    """Relaxed delay, then setup, of one copy and one data edge; each figure or the exception that ended it."""

    def search(ask):
        record: dict = {}
        found = {"record": record, "delay": None}
        if edge not in decks.untimed:
            try:
                found["delay"] = relaxed_search(decks, first, edge, record)(ask)
            except Exception as error:
                found["delay"] = found["setup"] = error
                return found
        try:
            found["setup"] = setup_search(start, found["delay"], edge, -decks.slot / 2)(ask)
        except Exception as error:
            found["setup"] = error
        return found

    return search


# SHIFTS OF A DICTIONARY

class Shifts:
    """Delay shifts of a dictionary's working rows against the defect-free RC view, batch by batch in
    lock step, copy 0 of each batch the defect-free cell."""

    def __init__(self, dictionary, log=print):
        self.dictionary = dictionary
        self.cell = dictionary.cell
        self.service = dictionary.service
        self.batch = dictionary.batch
        self.log = log
        self.decks = ShiftDecks(dictionary.batches)
        self.reference: dict | None = None
        self.starts: dict[str, float] | None = None
        self.points = 0
        self.alone: set[str] = set()

    def operating_point(self) -> dict[str, float]:
        result = self.service.run([self.decks.start_job()])[0]
        return {node: result["volts"][f"x0.{node}".lower()] for node in self.dictionary.batches.internal_nodes()}

    # rounds

    def answer(self, groups: list[list[Defect | None]], last: dict, abort: list) -> Callable:
        """A round's answer: one job per batch that has a request, each copy's offsets taken from its
        requests or, for an edge whose search has ended, from the last offset it ran."""

        def respond(asked: dict) -> dict:
            if abort:
                return {key: ShiftError(abort[0]) for key in asked}
            jobs, order = [], []
            for number in sorted({key[0] for key in asked}):
                members = groups[number]
                offsets, trials = [], []
                for copy in range(len(members)):
                    offsets.append({}), trials.append({})
                    for edge in self.decks.edges:
                        request = asked.get((number, copy, edge))
                        if request is None:
                            offsets[-1][edge], trials[-1][edge] = last[(number, copy, edge)], None
                        else:
                            offsets[-1][edge] = request["offset"]
                            trials[-1][edge] = {"relaxed": request["relaxed"]} if request["trial"] else None
                            last[(number, copy, edge)] = request["offset"]
                jobs.append(self.decks.job(members, self.starts, offsets, trials))
                order.append(number)
            failed: dict[int, str] = {}
            results = self.service.run(jobs, failed=failed)
            replies = {}
            for index, number in enumerate(order):
                for key in [key for key in asked if key[0] == number]:
                    if index in failed:
                        replies[key] = BatchFailed(f"the batch run failed: {failed[index]}")
                    else:
                        replies[key] = results[index]["copies"][key[1]]
                        self.points = max(self.points, results[index]["points"])
            return replies

        return respond

    def search(self, groups: list[list[Defect | None]], first: dict[str, float], start: dict[str, float],
               control: Callable | None = None) -> dict:
        """Both edges' searches of every copy of every group, in lock step."""
        last = {(number, copy, edge): first[edge] for number, group in enumerate(groups)
                for copy in range(len(group)) for edge in self.decks.edges}
        abort: list[str] = []
        respond = self.answer(groups, last, abort)

        def checked(asked):
            replies = respond(asked)
            if control is not None:
                problem = control(asked, replies)
                if problem and not abort:
                    abort.append(problem)
            return replies

        searches = {key: edge_search(self.decks, first[key[2]], start[key[2]], key[2]) for key in last}
        outcomes = LockStep(checked).run(searches)
        if abort:
            raise ShiftError(abort[0])
        return outcomes

    # reference

    def measure_reference(self) -> dict:
        """The defect-free cell alone: a probe that sizes the slot and bounds, then its relaxed delays
        and setups, every one of which must be measured, with the setup searched outward from zero."""
        self.starts = self.operating_point()
        self.points = 0
        distance = rules.relaxed_distance(self.decks.slew * 1e-9, self.decks.slew * 1e-9, 0.0)
        edges = self.decks.edges
        probe = self.service.run([self.decks.job([None], self.starts, [dict.fromkeys(edges, distance)],
                                                 [dict.fromkeys(edges)])])[0]["copies"][0]
        delays = {}
        for event in self.decks.timed_events():
            reply = probe[event]
            if "error" in reply or reply["delay"] is None:
                raise ShiftError(f"{self.cell.short_name}: the defect-free {event} edge of the probe has no delay "
                                 f"within {self.decks.slot * 1e12:.0f} ps: {reply.get('error', 'no crossing')}")
            delays[event] = reply["delay"]
        slot = SLOW_FACTOR * max(delays.values()) + self.decks.slot
        self.decks = ShiftDecks(self.dictionary.batches, slot, {event: SLOW_FACTOR * delay
                                                                 for event, delay in delays.items()})

        first = dict.fromkeys(edges, distance)
        outcomes = self.search([[None]], first, dict.fromkeys(edges, 0.0))
        self.reference = self.reference_from(outcomes, 0, first)
        self.decks.points = POINT_FACTOR * self.points
        return self.reference

    def reference_from(self, outcomes: dict, number: int, first: dict[str, float]) -> dict:
        """The defect-free figures of group number's only copy, every one of which must be measured."""
        reference = {"delays": {}, "setups": {}, "distances": {}}
        for (group, _, edge), found in outcomes.items():
            if group != number:
                continue
            figures = ("setup",) if edge in self.decks.untimed else ("delay", "setup")
            for figure in figures:
                if isinstance(found[figure], Exception):
                    raise ShiftError(f"{self.cell.short_name}: the defect-free {edge} {figure} can't be measured: "
                                     f"{type(found[figure]).__name__}: {found[figure]}")
            if edge in self.decks.untimed:
                reference["distances"][edge] = first[edge]
            else:
                reference["delays"][edge] = found["delay"]
                reference["distances"][edge] = found["record"]["distance"]
            reference["setups"][edge] = found["setup"]
            for event in self.decks.extra_of(edge):
                reply = found["record"]["first"][event]
                if "error" in reply or reply["delay"] is None:
                    raise ShiftError(f"{self.cell.short_name}: the defect-free {event} edge has no delay")
                reference["delays"][event] = reply["delay"]
        return reference

    def control_check(self, asked: dict, replies: dict) -> str:
        """The defect-free copy of a batch against the standalone delay at the reference distance."""
        reference = self.reference
        for key, reply in replies.items():
            number, copy, edge = key
            if copy or isinstance(reply, Exception) or asked[key]["trial"]:
                continue
            if asked[key]["offset"] != reference["distances"][edge]:
                continue
            for event in [edge] + self.decks.extra_of(edge):
                found = reply[event]
                if "error" in found or found["delay"] is None:
                    return f"the control copy of batch {number} has no {event} delay: {found.get('error', '')}"
                expected = reference["delays"][event]
                if abs(found["delay"] - expected) > CONTROL_DELAY:
                    return (f"the control copy of batch {number} times its {event} edge at "
                            f"{found['delay'] * 1e12:.2f} ps against {expected * 1e12:.2f} ps alone, more than "
                            f"{CONTROL_DELAY * 1e12:g} ps apart")
        return ""

    # rows

    def row_shifts(self, found: dict[str, dict]) -> dict:
        """The shift records of one copy from its two edges' outcomes."""
        reference = self.reference
        records = {}
        for quantity in self.decks.quantities:
            if quantity.event in self.decks.extra:
                source = found["rise"]["record"].get("first")
                if source is None:
                    records[quantity.name] = {"kind": "error", "reason": self.reason(found["rise"]["delay"])}
                    continue
                reply = source[quantity.event]
                if "error" in reply:
                    records[quantity.name] = {"kind": "error", "reason": reply["error"]}
                else:
                    records[quantity.name] = shift_record(reply["delay"], reference["delays"][quantity.event],
                                                          self.decks.bound(quantity.event))
                continue
            outcome = found[quantity.event]
            figure = outcome[quantity.kind]
            if quantity.kind == "delay":
                base = reference["delays"][quantity.event]
            else:
                base = reference["setups"][quantity.event]
            if isinstance(figure, Slow):
                records[quantity.name] = shift_record(None, base, self.decks.bound(quantity.event))
            elif isinstance(figure, OverLimit) and quantity.kind == "setup":
                records[quantity.name] = {"kind": "over_limit", "limit_ps": round(SETUP_LIMIT * 1e12, 3)}
            elif isinstance(figure, OverLimit):
                # The pair never agreed within the limit, so the delay is the one at the furthest distance
                runs = outcome["record"]["runs"]
                far = runs[max(runs)][quantity.event]
                if "error" in far:
                    records[quantity.name] = {"kind": "error", "reason": far["error"]}
                else:
                    records[quantity.name] = {**shift_record(far["delay"], base, self.decks.bound(quantity.event)),
                                              "note": outcome["record"].get("unconfirmed", "")}
            elif isinstance(figure, Exception):
                records[quantity.name] = {"kind": "error", "reason": self.reason(figure)}
            else:
                records[quantity.name] = shift_record(figure, base)
        return records

    @staticmethod
    def reason(error: Exception) -> str:
        return f"{type(error).__name__}: {error}"

    def measure_alone(self, defects: list[Defect], stored: dict) -> dict[str, dict]:
        """Shift records of each defect in a deck of its own, as playback runs them, and the defect-free
        cell's figures alone in the same rounds. The decks, the first distances and the start of each
        setup search are the stored dictionary's."""
        decks = stored["decks"]
        self.decks = ShiftDecks(self.dictionary.batches, decks["slot_s"], decks["bounds_s"])
        self.decks.points = stored["point_limit"]
        self.starts = self.operating_point()
        self.points = 0
        first = {edge: value * 1e-12 for edge, value in stored["distances_ps"].items()}
        start = reference_setups(stored, self.decks.quantities)
        groups = [[None], *([defect] for defect in defects)]
        outcomes = self.search(groups, first, start)
        self.reference = self.reference_from(outcomes, 0, first)
        return {defect.name: self.row_shifts({edge: outcomes[(number, 0, edge)] for edge in self.decks.edges})
                for number, (defect,) in enumerate(groups[1:], start=1)}

    def measure(self, defects: list[Defect]) -> dict[str, dict]:
        """Shift records of each defect, batched with the defect-free cell, and alone where a batch failed."""
        if self.reference is None:
            self.measure_reference()
        reference = self.reference
        first = reference["distances"]
        start = reference["setups"]
        size = self.batch - 1
        groups = [[None, *defects[k:k + size]] for k in range(0, len(defects), size)]
        self.log(f"{self.cell.short_name}: shifts of {len(defects)} working rows in {len(groups)} batches")
        outcomes = self.search(groups, first, start, self.control_check)
        rows, lone = {}, []
        for number, group in enumerate(groups):
            for copy, defect in enumerate(group[1:], start=1):
                found = {edge: outcomes[(number, copy, edge)] for edge in self.decks.edges}
                failed = any(isinstance(value, BatchFailed) for outcome in found.values()
                             for value in (outcome["delay"], outcome["setup"]))
                if failed:
                    lone.append(defect)
                else:
                    rows[defect.name] = self.row_shifts(found)
        if lone:
            self.log(f"{self.cell.short_name}: {len(lone)} rows of failed batches are measured alone")
            groups = [[defect] for defect in lone]
            outcomes = self.search(groups, first, start)
            for number, (defect,) in enumerate(groups):
                found = {edge: outcomes[(number, 0, edge)] for edge in self.decks.edges}
                rows[defect.name] = self.row_shifts(found)
                self.alone.add(defect.name)
        return rows

    def summary(self) -> dict:
        """What the dictionary keeps of the reference and the decks, in ps."""
        reference = self.reference
        return {"quantities": {quantity.name: quantity.kind for quantity in self.decks.quantities},
                "reference_ps": {quantity.name: round(
                    (reference["setups"] if quantity.kind == "setup" else reference["delays"])[quantity.event] * 1e12, 3)
                    for quantity in self.decks.quantities},
                "distances_ps": {edge: round(value * 1e12, 3) for edge, value in reference["distances"].items()},
                "decks": self.decks.settings(),
                "batch": self.batch, "point_limit": self.decks.points}


def reference_setups(summary: dict, cell_quantities: list[Quantity]) -> dict[str, float]:
    """The stored reference setups (s) by data edge, where a playback starts its search."""
    found = {}
    for quantity in cell_quantities:
        if quantity.kind == "setup":
            found[quantity.event] = summary["reference_ps"][quantity.name] * 1e-12
    return found


def compare(stored: dict[str, dict], alone: dict[str, dict]) -> list[str]:
    """What a lone shift run changes against the entry's shifts."""
    problems = []
    if set(stored) != set(alone):
        return [f"shift quantities {' '.join(sorted(alone))} alone against {' '.join(sorted(stored))}"]
    for name in stored:
        found = agrees(stored[name], alone[name])
        if found:
            problems.append(f"shift {name}: {found}")
    return problems
