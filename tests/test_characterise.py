import json
import math
import shutil
from dataclasses import dataclass, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from drives import crossings, pwl

from nodeshift import constraints as rules
from nodeshift import holdout, sampler, surrogate
from nodeshift.bench import START
from nodeshift.cells import load_cell, side_states
from nodeshift.characterise import Characteriser
from nodeshift.constraint_tables import bracket_half_width, constraint_sides, dominated_by
from nodeshift.context import CharacteriseError, side_label
from nodeshift.delays import slowest_at, worst_table
from nodeshift.extract import extract_cell
from nodeshift.kit import load_kit, read_kit, write_kit
from nodeshift.ngspice import RunFailed, Service

PROJECT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
KIT_CONSTRAINT_GRID = [0.01, 0.5, 1.5]  # ns


# TREE

@pytest.fixture(scope="module")
def tree(tmp_path_factory) -> Path:
    root = tmp_path_factory.mktemp("characterise")
    shutil.copytree(PROJECT / "cells", root / "cells")
    for cell in ("sdfxtp_1", "dlxtp_1"):
        extract_cell(cell, out_dir=root / "build/extract")
    write_kit(TT, [SDFXTP, DLXTP], out_dir=root / "build/kit")
    return root


@pytest.fixture(autouse=True)
def inside(request, monkeypatch):
    if "tree" in request.fixturenames:
        monkeypatch.chdir(request.getfixturevalue("tree"))


def make_characteriser(tree: Path, name: str, service, corner: str = TT) -> Characteriser:
    cell = load_cell(name, tree / "cells")
    kit = load_kit(tree / "build/kit" / f"{corner}.json")
    netlist = tree / "build/extract" / f"{cell.name}.spice"
    return Characteriser(cell, kit, netlist, service, log=lambda *args: None)


class FakeService:
    def __init__(self, answer):
        self.answer = answer
        self.batches: list[list] = []

    def run(self, jobs, retried=None):
        self.batches.append(list(jobs))
        results = self.answer(len(self.batches), list(jobs))
        if retried is not None:
            retried[:] = [False] * len(jobs)
        return results


def edge_result(rise: float, fall: float) -> dict:
    return {"rise": {"delay": rise, "transition": 0.05e-9, "energy": 0.004},
            "fall": {"delay": fall, "transition": 0.04e-9, "energy": 0.003}}


def centre(characteriser: Characteriser, arc) -> tuple[float, float]:
    table = characteriser.context.kit["cells"][characteriser.context.cell.name]["pins"][arc.pin]["timing"]
    entry = next(e for e in table if e["related_pin"] == arc.related_pin and e["timing_type"] == arc.timing_type)
    index_1, index_2 = entry["tables"]["cell_rise"]["index_1"], entry["tables"]["cell_rise"]["index_2"]
    return index_1[len(index_1) // 2], index_2[len(index_2) // 2]


def files(root: Path) -> dict[str, int]:
    return {str(path.relative_to(root)): path.stat().st_mtime_ns for path in root.rglob("*") if path.is_file()}


# NEGATIVE HOLD SURFACE

LOG_SPAN = math.log(KIT_CONSTRAINT_GRID[-1] / KIT_CONSTRAINT_GRID[0])


def synthetic_hold(related: float, constrained: float) -> float:
    """Hold in ns: +0.05 at the fastest data slew, -0.6 at the slowest, bending in log slew."""
    x = math.log(related / KIT_CONSTRAINT_GRID[0]) / LOG_SPAN
    y = math.log(constrained / KIT_CONSTRAINT_GRID[0]) / LOG_SPAN
    bend = (math.exp(2 * y) - 1) / (math.exp(2) - 1)
    return 0.05 - 0.65 * bend - 0.04 * x * (1 - bend)


def sample_synthetic_hold(simulated: list) -> sampler.SampleResult:
    """The synthetic surface sampled as the characteriser samples one side state."""
    grid = KIT_CONSTRAINT_GRID

    def simulate(points):
        simulated.extend(points)
        return [{"value": synthetic_hold(*point)} for point in points]

    return sampler.adaptive_sample(
        sampler.candidates(grid, grid, "constraint"), sampler.start_design(grid, grid, "constraint"), simulate,
        sampler.constraint_bound, sampler.space_for("constraint"),
        excluded=sampler.excluded_points(grid, grid, "constraint"),
        refine=lambda: sampler.pool_refinement(grid, grid), refine_count=sampler.REFINE_COUNT)


def synthetic_errors(sample: sampler.SampleResult, points) -> list[float]:
    fit = surrogate.fit_best(sample.points, sample.values["value"], sampler.space_for("constraint"),
                             lambda values: np.full(len(values), sampler.CONSTRAINT_BOUND))
    errors = []
    for point in points:
        for model in (fit, sample.fits["value"]):
            predicted = float(model.predict([point])[0][0])
            assert math.isfinite(predicted)
            errors.append(abs(predicted - synthetic_hold(*point)))
    return errors


def test_negative_hold_fit(monkeypatch):
    grid = KIT_CONSTRAINT_GRID
    corners = [synthetic_hold(a, b) for a in grid for b in grid]
    assert min(corners) == pytest.approx(-0.6) and max(corners) == pytest.approx(0.05)

    # Every natural log on the way is recorded, so a log of a value <= 0 can't pass unseen
    logged: list[float] = []
    natural_log = np.log

    def recorded_log(value, *args, **kwargs):
        array = np.asarray(value)
        if array.size and array.dtype.kind in "fiu":
            logged.append(float(np.min(array)))
        return natural_log(value, *args, **kwargs)

    monkeypatch.setattr(np, "log", recorded_log)

    simulated: list = []
    sample = sample_synthetic_hold(simulated)
    values = sample.values["value"]
    assert values.min() < -0.3 and values.max() > 0.0

    held = sampler.holdout_coordinates(grid, grid, "constraint")
    offgrid = sampler.offgrid_points(grid, grid, "constraint")
    assert len(held) == 3 and len(offgrid) == 2
    assert not set(held + offgrid) & set(simulated)
    assert max(synthetic_errors(sample, held)) <= sampler.CONSTRAINT_BOUND

    assert logged, "the slew axes were never put on a log scale"
    assert min(logged) > 0.0


def test_negative_hold_fit_offgrid():
    grid = KIT_CONSTRAINT_GRID
    sample = sample_synthetic_hold([])
    assert max(synthetic_errors(sample, sampler.offgrid_points(grid, grid, "constraint"))) <= \
        sampler.CONSTRAINT_BOUND


# RELAXED REFERENCE AT SS

def test_relaxed_reference_ss(tree, tmp_path):
    kit_path = tree / "build/kit" / f"{SS}.json"
    kit_path.write_text(json.dumps(read_kit(SS, [SDFXTP]), sort_keys=True, indent=1) + "\n")
    kit = load_kit(kit_path)
    setup = next(entry for entry in kit["cells"][SDFXTP]["pins"]["D"]["timing"]
                 if entry["timing_type"] == "setup_rising")
    related_slew = max(setup["tables"]["rise_constraint"]["index_1"])
    data_slews = setup["tables"]["rise_constraint"]["index_2"]
    constrained_slew = max(data_slews)
    assert (related_slew, constrained_slew) == (5.0, 5.0)

    with Service(build=tmp_path, workers=2) as service:
        characteriser = make_characteriser(tree, "sdfxtp_1", service, SS)

        # Made-up ss CLK-to-Q table of about 1 ns, standing in for the cell's own delay fit
        characteriser.context.delay_entries = [json.loads((CASES / "ss_clock_to_q.json").read_text())]
        arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
        side = constraint_sides(characteriser.context.cell, arc)[0]
        expected = characteriser.constraints.expected_delay(arc, "setup_rising", related_slew)
        assert 1.0e-9 < expected < 1.2e-9

        distance = rules.relaxed_distance(related_slew * 1e-9, constrained_slew * 1e-9, expected)
        assert distance > 3e-9
        assert distance == pytest.approx(2 * 5e-9 / 0.6 + 3 * expected)

        def measure(offset: float, slew: float) -> float:
            job = characteriser.constraints.constraint_job(arc, "setup_rising", "rise", side, related_slew, slew,
                                                           offset, None, measure="delay")
            return service.run([job])[0]["delay"]

        # The shared run is made at the fastest data slew, as far away as the slowest needs
        relaxed = rules.confirm_relaxed(lambda offset: measure(offset, min(data_slews)), distance)
        assert 0 < relaxed < distance
        span = (min(data_slews), constrained_slew)
        assert characteriser.constraints.relaxed(arc, "setup_rising", "rise", side, related_slew, constrained_slew,
                                                 span) == relaxed

        # Data 2 ns ahead of the clock is still ramping at this slew when the clock rises, and the cell captures
        # it with a CLK-to-Q that differs from the relaxed one (by 2.8 ps when this was written)
        near = measure(2e-9, constrained_slew)
        assert abs(near - relaxed) > rules.RELAXED_AGREEMENT, (near, relaxed)


# SHARED RELAXED REFERENCE

def delay_entry(pin: str, related: str, timing_type: str, fast: float, slow: float) -> dict:
    """Made-up delay tables (ns) from fast at the least slew to slow at the largest, standing in for a fit."""
    values = [[fast + (slow - fast) * k / 2 + 0.4 * load for load in (0.0005, 0.01, 0.05)] for k in range(3)]
    table = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.0005, 0.01, 0.05], "values": values}
    return {"pin": pin, "related_pin": related, "timing_type": timing_type, "timing_sense": "non_unate",
            "when": None, "tables": {name: dict(table) for name in
                                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}


OTHER_SPAN = (0.01, 1.5)  # ns, the kit's constraint slews


def shared_relaxed(characteriser, service, arc, kind, edge, own_slew) -> tuple[float, float]:
    """The shared relaxed value, and a direct run at the largest slew of the other pin."""
    side = constraint_sides(characteriser.context.cell, arc)[0]
    latch = characteriser.constraints.timed_from_constrained(kind)

    def slews(other):
        return (other, own_slew) if latch else (own_slew, other)

    relaxed = characteriser.constraints.relaxed(arc, kind, edge, side, *slews(OTHER_SPAN[0]), OTHER_SPAN)
    assert relaxed is not None and relaxed > 0

    # A second point along the other axis takes the shared value without a run
    asked = service.runs + service.hits
    assert characteriser.constraints.relaxed(arc, kind, edge, side, *slews(OTHER_SPAN[1]), OTHER_SPAN) == relaxed
    assert service.runs + service.hits == asked

    expected = characteriser.constraints.expected_delay(arc, kind, own_slew)
    distance = rules.relaxed_distance(own_slew * 1e-9, OTHER_SPAN[1] * 1e-9, expected)
    job = characteriser.constraints.constraint_job(arc, kind, edge, side, *slews(OTHER_SPAN[1]), distance, None,
                                                   measure="delay")
    return relaxed, service.run([job])[0]["delay"]


def test_shared_relaxed_flop(tree, tmp_path):
    with Service(workers=2, build=tmp_path) as service:
        characteriser = make_characteriser(tree, "sdfxtp_1", service)
        characteriser.context.delay_entries = [delay_entry("Q", "CLK", "rising_edge", 0.30, 0.45)]
        arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
        relaxed, direct = shared_relaxed(characteriser, service, arc, "setup_rising", "rise", 0.5)
    assert abs(direct - relaxed) <= rules.RELAXED_AGREEMENT, (relaxed, direct)


def test_shared_relaxed_latch_along_gate(tree, tmp_path):
    with Service(workers=2, build=tmp_path) as service:
        characteriser = make_characteriser(tree, "dlxtp_1", service)
        characteriser.context.delay_entries = [delay_entry("Q", "D", "combinational", 0.21, 0.59),
                                               delay_entry("Q", "GATE", "rising_edge", 0.25, 0.40)]
        arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
        relaxed, direct = shared_relaxed(characteriser, service, arc, "setup_falling", "fall", 0.5)
        assert abs(direct - relaxed) <= rules.RELAXED_AGREEMENT, (relaxed, direct)

        # D-to-Q moves with the D slew, which is why D is the axis measured (design review C1)
        side = constraint_sides(characteriser.context.cell, arc)[0]
        fast = characteriser.constraints.relaxed(arc, "setup_falling", "fall", side, 0.01, 0.01, OTHER_SPAN)
        slow = characteriser.constraints.relaxed(arc, "setup_falling", "fall", side, 0.01, 1.5, OTHER_SPAN)
    assert slow - fast > 100 * rules.RELAXED_AGREEMENT, (fast, slow)


# SIDE STATES

@dataclass(frozen=True)
class EdgeJob:
    """A delay job reduced to what the made-up figures depend on."""
    slew: float
    load: float
    rise: dict | None
    fall: dict | None
    measure: str = "edges"
    table: str = "CLK->Q rising_edge"


def with_edge_jobs(characteriser: Characteriser) -> Characteriser:
    characteriser.delays.delay_job = lambda arc, slew, load, rise, fall: EdgeJob(slew, load, rise, fall)
    return characteriser


def made_up_figures(order: list[int], rank: int, slew: float, load: float, edge: str) -> dict:
    """Delay, slew and energy (ns, pJ) of one side state, in which the slowest state changes across the table.

    The state at position 0 of order is slowest in delay at fast slews and position 1 at slow slews, while
    slew is slowest at position 2 at light loads and position 3 at heavy ones. Falls are 30 ps above rises,
    so a swapped edge shows."""
    place = order.index(rank)
    x = math.log(slew / 0.01)
    delay = 0.2 + 0.4 * load + 0.01 * x + (0.03 if edge == "fall" else 0.0)
    delay += {0: 0.02, 1: 0.008 * x - 0.01}.get(place, 0.0)
    transition = 0.05 + 0.8 * load + 0.02 * x
    transition += {2: 0.015, 3: 0.3 * load - 0.005}.get(place, 0.0)
    return {"delay": delay, "transition": transition, "energy": 0.001 * (place + 1)}


def answer_from(figures):
    def answer(batch, jobs):
        return [{edge: {key: value * (1e-9 if key != "energy" else 1.0)
                        for key, value in figures(job, edge).items()} for edge in ("rise", "fall")}
                for job in jobs]
    return answer


@pytest.fixture
def flop_clock_arc(tree):
    cell = load_cell("sdfxtp_1", tree / "cells")
    arc = cell.delays[0]
    return arc, side_states(cell, arc, "rise"), side_states(cell, arc, "fall")


def rank_in(job: EdgeJob, edge: str, rises: list, falls: list) -> int:
    """Position of the job's state of one edge among that edge's side states."""
    return rises.index(job.rise) if edge == "rise" else falls.index(job.fall)


def test_pairings_give_every_side_state_of_each_edge(tree):
    cell = load_cell("sdfxtp_1", tree / "cells")
    characteriser = make_characteriser(tree, "sdfxtp_1", FakeService(None))
    arc = cell.delays[0]
    pairings = characteriser.delays.pairings(arc)
    assert [pairing["rise"] for pairing in pairings] == side_states(cell, arc, "rise")
    assert [pairing["fall"] for pairing in pairings] == side_states(cell, arc, "fall")


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [1, 0, 3, 2]])
def test_written_tables_hold_the_slowest_state_at_each_point(tree, flop_clock_arc, order):
    arc, rises, falls = flop_clock_arc

    def figures(job, edge):
        return made_up_figures(order, rank_in(job, edge, rises, falls), job.slew, job.load, edge)

    characteriser = with_edge_jobs(make_characteriser(tree, "sdfxtp_1", FakeService(answer_from(figures))))
    result = characteriser.delays.delay_table(arc)
    tables = result["timing"]["tables"]

    for name, edge, figure in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                               ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition")):
        table = tables[name]
        slowest = np.array([[max(made_up_figures(order, rank, slew, load, edge)[figure] for rank in range(4))
                             for load in table["index_2"]] for slew in table["index_1"]])
        assert np.allclose(table["values"], slowest, rtol=0, atol=5e-4), name

        # The state that is slowest changes inside the table, so no one state would have served
        winners = {max(range(4), key=lambda rank: made_up_figures(order, rank, slew, load, edge)[figure])
                   for slew in table["index_1"] for load in table["index_2"]}
        assert len(winners) == 2, name

    report = characteriser.context.report
    assert report["side_states"]["CLK->Q rising_edge"] == [{"rise": r, "fall": f} for r, f in zip(rises, falls)]
    assert len(report["tables"]["CLK->Q rising_edge"]["sides"]) == 4


@pytest.mark.parametrize("energies, chosen", [((1, 2, 3, 4), 3), ((4, 3, 2, 1), 0), ((2, 4, 4, 1), 1)])
def test_internal_energy_is_the_state_slowest_at_the_centre(tree, flop_clock_arc, energies, chosen):
    arc, rises, falls = flop_clock_arc

    # Delay ranks follow the energies, so the slowest state at the centre, the first on a tie, is chosen
    def figures(job, edge):
        rank = rank_in(job, edge, rises, falls)
        delay = 0.2 + 0.4 * job.load + 0.01 * energies[rank]
        return {"delay": delay, "transition": 0.05 + job.load, "energy": 0.001 * energies[rank] + 0.0001 * rank}

    characteriser = with_edge_jobs(make_characteriser(tree, "sdfxtp_1", FakeService(answer_from(figures))))
    result = characteriser.delays.delay_table(arc)
    for edge in ("rise", "fall"):
        written = np.array(result["power"]["tables"][f"{edge}_power"]["values"])
        assert np.allclose(written, 0.001 * energies[chosen] + 0.0001 * chosen, rtol=0, atol=1e-7), edge
    assert result["states"] == {"rise": rises[chosen], "fall": falls[chosen]}


@pytest.mark.parametrize("slower", [0, 1])
def test_delay_holdout_compares_the_slowest_state(tree, flop_clock_arc, slower):
    arc, rises, falls = flop_clock_arc
    pairings = [{"rise": rise, "fall": fall} for rise, fall in zip(rises, falls)]

    # Every state is 300 ps but one, which is 100 ps slower in its rise
    def figures(job, edge):
        late = edge == "rise" and job.rise == rises[slower]
        return {"delay": 0.3 + (0.1 if late else 0.0), "transition": 0.05, "energy": 0.001}

    characteriser = with_edge_jobs(make_characteriser(tree, "sdfxtp_1", FakeService(answer_from(figures))))
    flat = {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.5]}
    entry = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
             "tables": {name: {**flat, "values": [[value, value], [value, value]]}
                        for name, value in (("cell_rise", 0.3), ("rise_transition", 0.05), ("cell_fall", 0.3),
                                            ("fall_transition", 0.05))}}
    rows = holdout.delay_rows(characteriser, entry, pairings)
    rise_rows = [row for row in rows if row["table"] == "cell_rise"]
    assert rise_rows and all(row["verdict"] == "miss" for row in rise_rows)
    assert all(row["simulated"] == pytest.approx(0.4) for row in rise_rows)
    assert all(row["side"] == side_label(rises[slower]) for row in rise_rows)
    assert all(row["verdict"] == "pass" for row in rows if row["table"] != "cell_rise")


@pytest.mark.parametrize("values, chosen", [((0.3, 0.4), 1), ((0.4, 0.3), 0), ((0.4, 0.4), 0)])
def test_slowest_at_a_point(values, chosen):
    samples = [SimpleNamespace(rows={(0.1, 0.02): {"cell_rise": value}}) for value in values]
    assert slowest_at(samples, "cell_rise", (0.1, 0.02)) == chosen


def test_slowest_at_a_point_not_simulated_fails():
    samples = [SimpleNamespace(rows={(0.1, 0.02): {"cell_rise": 0.3}}), SimpleNamespace(rows={})]
    with pytest.raises(CharacteriseError, match="not simulated"):
        slowest_at(samples, "cell_rise", (0.1, 0.02))


def test_delay_holdout_without_side_states_fails(tree):
    characteriser = make_characteriser(tree, "sdfxtp_1", FakeService(None))
    entry = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "tables": {"cell_rise": {}}}
    with pytest.raises(holdout.HoldoutError, match="no side states"):
        holdout.delay_rows(characteriser, entry, [])


# FAILED RUNS

def test_failed_run_is_never_defaulted(tree):
    def answer(batch, jobs):
        raise RunFailed("edges failed twice: transient stopped at 1e-09 s of 4e-09 s")

    characteriser = make_characteriser(tree, "dlxtp_1", FakeService(answer))
    before = files(tree)
    for arc in characteriser.context.cell.delays:
        with pytest.raises(RunFailed, match="failed twice"):
            characteriser.delays.delay_table(arc)
    assert characteriser.context.report["tables"] == {}
    assert characteriser.context.grids == {}
    assert files(tree) == before


def test_failed_sampling_run_is_never_defaulted(tree):
    def answer(batch, jobs):
        if batch > 1:
            raise RunFailed("edges failed twice: no convergence")
        return [edge_result(0.3e-9, 0.25e-9) for _ in jobs]

    characteriser = make_characteriser(tree, "dlxtp_1", FakeService(answer))
    before = files(tree)
    with pytest.raises(RunFailed, match="no convergence"):
        characteriser.delays.delay_table(characteriser.context.cell.delays[0])
    assert characteriser.context.report["tables"] == {}
    assert characteriser.context.grids == {}
    assert files(tree) == before


def test_missing_figure_is_never_defaulted(tree):
    def answer(batch, jobs):
        return [edge_result(0.3e-9, math.nan) for _ in jobs]

    characteriser = make_characteriser(tree, "dlxtp_1", FakeService(answer))
    with pytest.raises(sampler.SamplerError, match="cell_fall"):
        characteriser.delays.delay_table(characteriser.context.cell.delays[1])
    assert characteriser.context.report["tables"] == {}


# RETRIES

class RetryingService:
    """Answers every run, and says that the runs at the given positions of each batch came from a retry."""

    def __init__(self, positions):
        self.positions = positions

    def run(self, jobs, retried=None):
        retried[:] = [number in self.positions for number in range(len(jobs))]
        return [{"delay": 1e-10} for _ in jobs]


@pytest.mark.parametrize("positions, counts", [((0,), (1, 0)), ((1,), (0, 1)), ((), (0, 0))])
def test_retries_are_counted_per_table(tree, positions, counts):
    characteriser = make_characteriser(tree, "dlxtp_1", RetryingService(positions))
    arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
    side = constraint_sides(characteriser.context.cell, arc)[0]
    jobs = [characteriser.constraints.constraint_job(arc, "setup_falling", edge, side, 0.5, 0.5, 0.1e-9, None,
                                                     measure="delay")
            for edge in ("rise", "fall")]
    characteriser.context.run(jobs)
    characteriser.context.run_one(jobs[0])
    retries = characteriser.context.report["retries"]
    rise, fall = "D->GATE setup_falling rise_constraint", "D->GATE setup_falling fall_constraint"
    assert retries[rise] == {"runs": 2, "retried": counts[0] + int(0 in positions)}
    assert retries[fall] == {"runs": 1, "retried": counts[1]}


def test_job_without_table_is_refused(tree):
    characteriser = make_characteriser(tree, "dlxtp_1", RetryingService(()))
    arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
    side = constraint_sides(characteriser.context.cell, arc)[0]
    job = characteriser.constraints.constraint_job(arc, "setup_falling", "rise", side, 0.5, 0.5, 0.1e-9, None)
    with pytest.raises(CharacteriseError, match="names no table"):
        characteriser.context.run([replace(job, table="")])


# CONSTRAINT SIDE STATES

def test_constraint_sides_sdfxtp(tree):
    characteriser = make_characteriser(tree, "sdfxtp_1", None)
    arcs = {arc.pin: arc for arc in characteriser.context.cell.constraints}

    def sides(pin):
        return sorted(tuple(sorted(side.items())) for side in constraint_sides(characteriser.context.cell, arcs[pin]))

    assert sides("D") == [(("SCD", 0), ("SCE", 0)), (("SCD", 1), ("SCE", 0))]
    assert sides("SCD") == [(("D", 0), ("SCE", 1)), (("D", 1), ("SCE", 1))]
    assert sides("SCE") == [(("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))]


# WORST SIDE STATE

@pytest.mark.parametrize("values, worst", [
    ([("D=0 SCD=1", 0.120), ("D=1 SCD=0", 0.143)], ("D=1 SCD=0", 0.143)),
    ([("D=1 SCD=0", 0.143), ("D=0 SCD=1", 0.120)], ("D=1 SCD=0", 0.143)),
    ([("D=0 SCD=1", -0.300), ("D=1 SCD=0", -0.290)], ("D=1 SCD=0", -0.290)),
    ([("D=1 SCD=0", -0.290), ("D=0 SCD=1", -0.300)], ("D=1 SCD=0", -0.290)),
    ([("D=0 SCD=1", 0.120), ("D=1 SCD=0", 0.120)], ("D=0 SCD=1", 0.120)),
    ([("none", -0.05)], ("none", -0.05)),
])
def test_holdout_worst_side(values, worst):
    assert holdout.worst_side(values) == worst


def test_holdout_worst_side_empty():
    with pytest.raises(holdout.HoldoutError, match="no side state"):
        holdout.worst_side([])


class PlaneFit:
    """Stands in for a surrogate: value (ns) = offset + slope_1 * index_1 + slope_2 * index_2."""

    def __init__(self, offset: float, slope_1: float, slope_2: float):
        self.offset, self.slope_1, self.slope_2 = offset, slope_1, slope_2

    def predict(self, points):
        points = np.asarray(points, dtype=float)
        values = self.offset + self.slope_1 * points[:, 0] + self.slope_2 * points[:, 1]
        return values, np.zeros(len(points))


def side_sample(fit: PlaneFit, points=(), values=()) -> SimpleNamespace:
    return SimpleNamespace(fits={"value": fit}, points=np.array(points, dtype=float).reshape(-1, 2),
                           values={"value": np.array(values, dtype=float)})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_table_per_point(order):
    # One side is worse at the fast clock, the other at the slow clock. The first side's simulated
    # value at (0.01, 1.5) stands in place of its prediction and wins that point.
    first = side_sample(PlaneFit(0.10, 0.10, 0.0), points=[(0.01, 1.5)], values=[0.13])
    second = side_sample(PlaneFit(0.20, 0.0, -0.05), points=[(1.5, 1.5)], values=[0.0])
    table = worst_table([first, second][::order], "value", ([0.01, 1.5], [0.01, 1.5]))

    assert table["index_1"] == [0.01, 1.5] and table["index_2"] == [0.01, 1.5]
    assert np.allclose(table["values"], [[0.1995, 0.13], [0.25, 0.25]], rtol=0, atol=1e-12)


# SIDE STATE WITHOUT A BRACKET

@dataclass(frozen=True)
class PlannedRun:
    pin: str
    kind: str
    edge: str
    side: tuple
    point: tuple[float, float]
    offset: float
    measure: str

    @property
    def table(self) -> str:
        return f"{self.pin} {self.kind} {self.edge}_constraint"


def plan_runs(characteriser: Characteriser, monkeypatch) -> None:
    """Constraint decks replaced by their arguments, so a fake service can answer trials by offset."""
    def planned(arc, kind, edge, side, related_slew, constrained_slew, offset, relaxed, measure="trial"):
        return PlannedRun(arc.pin, kind, edge, tuple(sorted(side.items())), (related_slew, constrained_slew),
                          offset, measure)

    monkeypatch.setattr(characteriser.constraints, "constraint_job", planned)


def trial_surface(related: float, constrained: float) -> float:
    return (0.12 + 0.05 * related - 0.02 * constrained) * 1e-9


def stuck_answer(stuck):
    """Relaxed runs give 0.4 ns, and a trial passes from trial_surface on, or always when stuck(run)."""
    def answer(batch, jobs):
        results = []
        for run in jobs:
            if run.measure == "delay":
                results.append({"delay": 0.4e-9})
                continue
            passed = stuck(run) or run.offset >= trial_surface(*run.point)
            results.append({"passed": passed, "figures": {}, "reason": "" if passed else "Q misses the new value"})
        return results

    return answer


@pytest.mark.parametrize("stuck_side", [0, 1])
def test_side_without_bracket_is_an_error(tree, monkeypatch, stuck_side):
    characteriser = make_characteriser(tree, "sdfxtp_1", None)
    arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
    sides = constraint_sides(characteriser.context.cell, arc)
    assert len(sides) == 2
    stuck = tuple(sorted(sides[stuck_side].items()))

    # Every trial of one side passes at one kit corner of the rise table
    characteriser.context.service = FakeService(stuck_answer(
        lambda run: run.side == stuck and run.edge == "rise" and run.point == (1.5, 1.5)))
    characteriser.context.delay_entries = [delay_entry("Q", "CLK", "rising_edge", 0.30, 0.45)]
    plan_runs(characteriser, monkeypatch)

    with pytest.raises(rules.ConstraintError) as raised:
        characteriser.constraints.constraint_table(arc, "setup_rising")
    message = str(raised.value)
    assert f"side {side_label(sides[stuck_side])} at (1.5, 1.5)" in message
    assert "passed" in message
    assert not any(name.startswith("D->CLK setup_rising") for name in characteriser.context.report["tables"])
    assert not any(name.startswith("D->CLK setup_rising") for name in characteriser.context.grids)


def test_side_without_bracket_leaves_arc_out(tree, monkeypatch):
    characteriser = make_characteriser(tree, "dlxtp_1", None)
    characteriser.context.service = FakeService(stuck_answer(
        lambda run: run.kind == "hold_falling" and run.edge == "rise" and run.point == (1.5, 1.5)))
    plan_runs(characteriser, monkeypatch)

    # Everything but the constraint tables is answered without a run
    delays = {arc.related_pin: delay_entry(arc.pin, arc.related_pin, arc.timing_type, 0.21, 0.59)
              for arc in characteriser.context.cell.delays}
    monkeypatch.setattr(characteriser.delays, "delay_table", lambda arc: {
        "timing": delays[arc.related_pin], "states": {},
        "power": {"pin": arc.pin, "related_pin": arc.related_pin, "when": None, "tables": {}}})
    monkeypatch.setattr(characteriser.pulses, "pulse_table", lambda pulse: {
        "pin": pulse.pin, "related_pin": pulse.pin, "timing_type": "min_pulse_width", "tables": {}})
    monkeypatch.setattr(characteriser.pins, "input_pin", lambda pin: (
        {"capacitance": 0.0017}, {"pin": pin, "related_pin": None, "when": None, "tables": {}}))
    monkeypatch.setattr(characteriser.pins, "leakage", lambda: [])

    result = characteriser.characterise()

    assert [failure["arc"] for failure in result["failed"]] == ["D<-GATE:hold_falling"]
    reason = result["failed"][0]["reason"]
    assert reason.startswith("BracketError") and "side none at (1.5, 1.5)" in reason
    written = [(entry["pin"], entry["timing_type"]) for entry in result["timing"]]
    assert ("D", "setup_falling") in written
    assert ("D", "hold_falling") not in written

    # The failed arc must stand on the pending list of its own corner
    key = holdout.pending_key("dlxtp_1", TT, "D<-GATE:hold_falling")
    assert holdout.unlisted_failures(result, TT, {}) == [f"dlxtp_1 D<-GATE:hold_falling: {reason}"]
    assert holdout.unlisted_failures(result, TT, {key: "no bracket at the slow corner"}) == []
    assert len(holdout.unlisted_failures(result, "ss_100C_1v60", {key: "no bracket at the slow corner"})) == 1
    assert holdout.unlisted_failures({**result, "failed": []}, TT, {}) == []


# HOLDOUT OF EVERY SIDE STATE

def holdout_setup(characteriser: Characteriser, planes: dict[str, PlaneFit], order: int):
    """A written D setup table, each side's report summary, and bisections that read the side's plane."""
    arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
    sides = constraint_sides(characteriser.context.cell, arc)
    kit = characteriser.context.kit["cells"][SDFXTP]["pins"]["D"]["timing"]
    grid = next(e for e in kit if e["timing_type"] == "setup_rising")["tables"]["rise_constraint"]
    checks = sampler.excluded_points(grid["index_1"], grid["index_2"], "constraint")
    report = {"tables": {}}
    for table in ("rise_constraint", "fall_constraint"):
        summaries = [{"side": side, "loo_ps": 1.5,
                      "checks": [[x, y, float(planes[side_label(side)].predict([(x, y)])[0][0])] for x, y in checks]}
                     for side in sides]
        report["tables"][f"D->CLK setup_rising {table}"] = {"sides": summaries[::order]}
    written = {"index_1": grid["index_1"], "index_2": grid["index_2"], "values": [[0.2] * 3] * 3}
    entry = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "tables": {"rise_constraint": written, "fall_constraint": written}}
    calls = []

    def bisect_point(arc, kind, edge, side, related_slew, constrained_slew, other_span, predicted=None,
                     half_width=None):
        calls.append((edge, side_label(side), (related_slew, constrained_slew), predicted, half_width))
        return {"value": float(planes[side_label(side)].predict([(related_slew, constrained_slew)])[0][0]) * 1e-9}

    characteriser.constraints.bisect_point = bisect_point
    return entry, report, checks, calls


@pytest.mark.parametrize("order", [1, -1])
def test_holdout_bisects_every_side(tree, order):
    characteriser = make_characteriser(tree, "sdfxtp_1", None)
    arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
    labels = [side_label(side) for side in constraint_sides(characteriser.context.cell, arc)]

    # The first side is worse at the slow clock, the second at the fast clock and slow data
    planes = {labels[0]: PlaneFit(0.10, 0.10, 0.0), labels[1]: PlaneFit(0.20, 0.0, -0.05)}
    entry, report, checks, calls = holdout_setup(characteriser, planes, order)

    rows = holdout.constraint_rows(characteriser, entry, report)

    assert len(rows) == 2 * len(checks) and len(calls) == 2 * len(rows)
    for row in rows:
        point = (row["index_1"], row["index_2"])
        values = {label: float(planes[label].predict([point])[0][0]) for label in labels}
        worst = max(labels, key=lambda label: values[label])
        assert row["side"] == worst
        assert row["simulated"] == pytest.approx(values[worst], abs=1e-12)
        assert row["sides"] == pytest.approx(values)
        assert row["written"] == pytest.approx(0.2)
        assert row["error"] == pytest.approx(abs(0.2 - values[worst]))
    assert {row["side"] for row in rows} == set(labels)

    # Each side is bracketed from its own fit, at least 5 ps wide
    for edge, label, point, predicted, half_width in calls:
        assert predicted == pytest.approx(float(planes[label].predict([point])[0][0]) * 1e-9)
        assert half_width == pytest.approx(rules.HALF_WIDTH_MINIMUM)


def test_holdout_side_without_prediction_fails(tree):
    characteriser = make_characteriser(tree, "sdfxtp_1", None)
    arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
    labels = [side_label(side) for side in constraint_sides(characteriser.context.cell, arc)]
    planes = {label: PlaneFit(0.1, 0.0, 0.0) for label in labels}
    entry, report, checks, _ = holdout_setup(characteriser, planes, 1)
    report["tables"]["D->CLK setup_rising rise_constraint"]["sides"][1]["checks"].pop()
    with pytest.raises(holdout.HoldoutError, match=f"side {labels[1]} gave no prediction"):
        holdout.constraint_rows(characteriser, entry, report)


def test_holdout_table_without_sides_fails(tree):
    characteriser = make_characteriser(tree, "sdfxtp_1", None)
    arc = next(a for a in characteriser.context.cell.constraints if a.pin == "D")
    planes = {side_label(side): PlaneFit(0.1, 0.0, 0.0) for side in constraint_sides(characteriser.context.cell, arc)}
    entry, report, _, _ = holdout_setup(characteriser, planes, 1)
    del report["tables"]["D->CLK setup_rising fall_constraint"]
    with pytest.raises(holdout.HoldoutError, match="fall_constraint: the report has no sides"):
        holdout.constraint_rows(characteriser, entry, report)


# LATCH TRIAL TIMELINE

@pytest.mark.parametrize("kind", ["hold_falling", "setup_falling"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [-2e-9, -0.3e-9, 0.0, 0.5e-9])
def test_latch_trial_timeline(tree, kind, edge, offset):
    characteriser = make_characteriser(tree, "dlxtp_1", None)
    arc = characteriser.context.cell.constraints[0]
    side = constraint_sides(characteriser.context.cell, arc)[0]
    vdd = characteriser.context.bench.vdd

    job = characteriser.constraints.constraint_job(arc, kind, edge, side, 0.01, 1.5, offset, None)

    for pin in characteriser.context.cell.inputs:
        times, _ = pwl(job, pin)
        assert times[0] == 0.0
        assert all(later > earlier for earlier, later in zip(times, times[1:])), (pin, times)
    data_times, data_volts = pwl(job, "D")
    gate_times, gate_volts = pwl(job, "GATE")
    assert data_times[1] >= START
    data_edge = crossings(data_times, data_volts, vdd)[0][0]
    gate_fall = crossings(gate_times, gate_volts, vdd)[0][0]
    expected = gate_fall + offset if kind.startswith("hold") else gate_fall - offset
    assert data_edge == pytest.approx(expected, abs=1e-12)
    assert job.settings["after"] == START
    assert job.settings["end"] > max(data_times[-1], gate_times[-1])
    assert job.stop > job.settings["end"]


def test_latch_hold_negative_offset(tree):
    characteriser = make_characteriser(tree, "dlxtp_1", None)
    arc = characteriser.context.cell.constraints[0]
    side = constraint_sides(characteriser.context.cell, arc)[0]
    job = characteriser.constraints.constraint_job(arc, "hold_falling", "rise", side, 0.01, 1.5, -2e-9, None)
    times, _ = pwl(job, "D")
    assert min(times) >= 0.0
    assert times[1] > START


# SIDE DOMINANCE AND BRACKETS

@pytest.mark.parametrize("gap, dominated", [(0.00999, False), (0.01001, True)])
def test_side_dominated_just_past_twice_the_bound(gap, dominated):
    leader = np.array([0.30, 0.10, -0.20])
    other = np.array([0.25, 0.05, -0.40])
    mine = np.array([0.20, leader[1] - gap, -0.50])
    for others in ([leader, other], [other, leader]):
        assert dominated_by(mine, others) is dominated


def test_side_dominated_needs_every_point():
    leader = np.array([0.30, 0.10])
    assert not dominated_by(np.array([0.10, 0.095]), [leader])
    assert dominated_by(np.array([0.10, 0.085]), [leader])


@pytest.mark.parametrize("spread_ps, half_ps", [(5 / 3 - 0.01, 5.0), (5 / 3 + 0.01, 5.03)])
def test_bracket_half_width_floor(spread_ps, half_ps):
    # Residuals of equal size give their own RMS, in ns
    fit = SimpleNamespace(winner_loo=SimpleNamespace(residuals=np.array([spread_ps, -spread_ps]) * 1e-3))
    assert bracket_half_width(fit) == pytest.approx(half_ps * 1e-12, abs=1e-16)


def test_bracket_half_width_ignores_an_unbounded_residual():
    fit = SimpleNamespace(winner_loo=SimpleNamespace(residuals=np.array([0.004, np.inf, -0.004])))
    assert bracket_half_width(fit) == pytest.approx(12e-12)
