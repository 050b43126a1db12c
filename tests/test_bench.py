import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from nodeshift.bench import Bench, BenchError, Drive
from nodeshift.cells import load_cell, side_states
from nodeshift.characterise import Characteriser
from nodeshift.context import kit_power, kit_tables
from nodeshift.extract import extract_cell, spice_number
from nodeshift.kit import read_kit
from nodeshift.ngspice import Service

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dlxtp_1"
TT = "tt_025C_1v80"
VDD = 1.8
NS = 1e-9
EPSILON_0 = 8.8541878128e-12  # F/m


def pdk_root() -> Path:
    return Path(os.environ["PDK_ROOT"])


@pytest.fixture(scope="module")
def kit():
    return read_kit(TT, [CELL])


@pytest.fixture(scope="module")
def cell():
    return load_cell("dlxtp_1", cells_dir=ROOT / "cells")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    return extract_cell("dlxtp_1", out_dir=tmp_path_factory.mktemp("extract"))["c_view"]


@pytest.fixture(scope="module")
def bench(cell, kit, netlist):
    return Bench(cell, kit, netlist)


@pytest.fixture(scope="module")
def service(tmp_path_factory):
    with Service(build=tmp_path_factory.mktemp("service"), workers=2) as running:
        yield running


# DRIVER WAVEFORM

def test_ramp_of_kit_waveform(bench):
    # The kit's driver waveform is a straight ramp whose 20-80% time is the slew, so 0.06 ns spans 0.1 ns
    assert bench.ramp(0.06) == pytest.approx(0.1 * NS, rel=1e-6)
    assert bench.half(0.06) == pytest.approx(0.05 * NS, rel=1e-6)


def test_pwl_rise_centred_on_edge(bench):
    points = bench.pwl(Drive(0).to(2 * NS, 1, 0.06))
    expected = [0.0, 0.0, 1.95 * NS, 0.0, 2.0 * NS, VDD / 2, 2.05 * NS, VDD]
    assert points == pytest.approx(expected, rel=1e-6, abs=1e-18)


def test_pwl_fall_centred_on_edge(bench):
    points = bench.pwl(Drive(1).to(3 * NS, 0, 0.06))
    expected = [0.0, VDD, 2.95 * NS, VDD, 3.0 * NS, VDD / 2, 3.05 * NS, 0.0]
    assert points == pytest.approx(expected, rel=1e-6, abs=1e-18)


def test_pwl_edges_one_ramp_apart_share_a_corner(bench):
    points = bench.pwl(Drive(0).to(2 * NS, 1, 0.06).to(2.1 * NS, 0, 0.06))
    expected = [0.0, 0.0, 1.95 * NS, 0.0, 2.0 * NS, VDD / 2, 2.05 * NS, VDD, 2.1 * NS, VDD / 2, 2.15 * NS, 0.0]
    assert points == pytest.approx(expected, rel=1e-6, abs=1e-18)


def test_pwl_overlapping_edges_fail(bench):
    with pytest.raises(BenchError, match="overlaps"):
        bench.pwl(Drive(0).to(2 * NS, 1, 0.06).to(2.099 * NS, 0, 0.06))


@pytest.mark.parametrize("second", [1 * NS, 2 * NS])
def test_edges_out_of_order_fail(second):
    with pytest.raises(BenchError, match="out of order"):
        Drive(0).to(2 * NS, 1, 0.06).to(second, 0, 0.06)


def test_drive_to_same_level_adds_no_edge():
    drive = Drive(1).to(1 * NS, 1, 0.06)
    assert drive.edges == []
    assert drive.final() == 1


# DECK

def test_missing_netlist_fails(cell, kit, tmp_path):
    with pytest.raises(BenchError, match="absent_dlxtp_1.spice"):
        Bench(cell, kit, tmp_path / "absent_dlxtp_1.spice")


def test_netlist_without_a_pin_fails(cell, kit, netlist, tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(netlist.read_text().replace(" GATE ", " G ", 1))
    with pytest.raises(BenchError, match="has no port GATE"):
        Bench(cell, kit, renamed)


def test_settling_allowance_is_stretched_at_ss(cell, kit, netlist, bench):
    slow = Bench(cell, {**kit, "corner": "ss_100C_1v60", "model_section": "ss", "vdd": 1.6}, netlist)
    assert bench.settle(0.0) == pytest.approx(0.5 * NS)
    assert bench.settle(0.1) == pytest.approx(2.5 * NS)
    assert slow.settle(0.1) == pytest.approx(3 * 2.5 * NS)


@pytest.mark.parametrize("load, allowance_pf", [(0.0005, 0.01), (0.01, 0.01), (0.0101, 0.0101), (0.5, 0.5)])
def test_loading_edge_waits_for_the_output_load(bench, load, allowance_pf):
    # The stored value is loaded through GATE, and the output settles under its own load, never less than 0.01 pF
    _, ready = bench.prepare({"D": 0, "GATE": 0, "IQ": 1}, 0.01, load)
    _, floor = bench.prepare({"D": 0, "GATE": 0, "IQ": 1}, 0.01, 0.0)
    assert ready - floor == pytest.approx(bench.settle(allowance_pf) - bench.settle(0.01), abs=1e-18)


def test_corner_without_a_settling_allowance_fails(cell, kit, netlist):
    with pytest.raises(BenchError, match="no settling allowance for corner nokit"):
        Bench(cell, {**kit, "corner": "nokit"}, netlist)


def test_deck_layout(bench, netlist):
    lines = bench.deck.splitlines()
    assert lines[0].startswith("* ") and CELL in lines[0]
    library = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lines[1] == f'.lib "{library}" tt'
    assert ".temp 25.0" in lines
    assert netlist.read_text().strip() in bench.deck
    assert not [line for line in lines if line.lower().startswith(".include")]
    assert "X1 d gate vgnd vnb vpb vpwr q " + CELL in lines
    assert lines[-1] == ".end"


def test_deck_saves_pins_and_source_currents(bench):
    saves = [line for line in bench.deck.splitlines() if line.lower().startswith(".save")]
    assert len(saves) == 1
    saved = saves[0].split()[1:]
    assert sorted(saved) == sorted(["time", "v(d)", "v(gate)", "v(q)", "i(VVPWR)", "i(VVPB)", "i(VD)", "i(VGATE)"])


def test_job_vectors_are_the_saved_ones(bench):
    drives = {"D": Drive(0).to(1 * NS, 1, 0.06), "GATE": Drive(1)}
    job = bench.job(drives, {"Q": 0.001}, 3 * NS, "delay", {})
    assert sorted(job.vectors) == sorted(["d", "gate", "q", "vvpwr#branch", "vvpb#branch", "vd#branch",
                                          "vgate#branch"])
    assert "alter clq 1e-15" in job.alters
    assert job.alters[0].startswith("alter @vd[pwl] = [ 0 0 ")


def test_job_without_drive_fails(bench):
    with pytest.raises(BenchError, match="no drive for input GATE"):
        bench.job({"D": Drive(0)}, {"Q": 0.001}, 3 * NS, "delay", {})


# CAPACITANCE AGAINST GATE AREA

def model_constant(model: str, name: str) -> float:
    """The single value of a BSIM parameter over every bin of a kit FET model."""
    text = (pdk_root() / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    body = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\s+{model}\s*$", text, re.MULTILINE | re.DOTALL)
    assert body, f"no subcircuit {model} in the kit's FET models"
    values = {float(value) for value in re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", body.group(0), re.IGNORECASE)}
    assert len(values) == 1, f"{model} {name} takes the values {sorted(values)}"
    return values.pop()


def pin_capacitance_by_area(netlist: Path, pin: str) -> float:
    """Gate oxide capacitance W*L*Cox of every transistor gated by the pin, plus its wiring (F)."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0][0] in "Xx" and tokens[2] == pin:
            model = tokens[5]
            sizes = dict(token.split("=") for token in tokens[6:] if "=" in token)
            area = float(sizes["w"]) * float(sizes["l"]) * 1e-12  # um^2 to m^2
            oxide = model_constant(model, "epsrox") * EPSILON_0 / model_constant(model, "toxe")
            total += area * oxide
        elif tokens[0][0] in "Cc" and pin in tokens[1:3]:
            total += spice_number(tokens[3])
    return total


# The estimate holds 1.31 fF of gate oxide and 0.49 fF of wiring. A swing puts at least half of the oxide
# charge on the gates (each taken as empty below a threshold under 0.9 V) and at most all of it, on top of
# the wiring and the overlaps (cgso, cgdo, cgdl). The drain overlaps and the 0.22 fF to the D inverter output
# (a_299_47#) count twice because that node swings the other way. That gives 0.99 to 1.38 times the
# estimate, which is rounded out for the channel lengths of the C-V model (dlc).
AREA_LOW = 0.95
AREA_HIGH = 1.4


def test_capacitance_of_d_against_gate_area_slow(cell, kit, netlist, service):
    # Gates on D: pfet_01v8_hvt 0.64 x 0.15 um (toxe 4.23 nm) and nfet_01v8 0.42 x 0.15 um (toxe 4.148 nm)
    expected = pin_capacitance_by_area(netlist, "D")
    assert expected == pytest.approx(1.80e-15, rel=0.02)

    figures, _ = Characteriser(cell, kit, netlist, service).pins.input_pin("D")
    for edge in ("rise", "fall"):
        simulated = figures[f"{edge}_capacitance"]
        ratio = simulated * 1e-12 / expected
        assert AREA_LOW <= ratio <= AREA_HIGH, f"{edge}: {simulated:.5f} pF against {expected * 1e12:.5f} pF"
    mean = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2
    assert figures["capacitance"] == pytest.approx(mean)


# ENERGY AGAINST A LONGER WINDOW

def test_d_to_q_energy_with_longer_window(cell, kit, netlist, service):
    characteriser = Characteriser(cell, kit, netlist, service)
    arc = next(arc for arc in cell.delays if arc.related_pin == "D")
    grid = kit_tables(kit, cell, "Q", "D", "combinational")["cell_rise"]
    slew, load = grid["index_1"][0], grid["index_2"][0]
    job = characteriser.delays.delay_job(arc, slew, load, side_states(cell, arc, "rise")[0],
                                         side_states(cell, arc, "fall")[0])

    # Each window ends 0.5 ns later, and the rise window still closes before the fall window opens
    extra = 0.5 * NS
    events = job.settings["events"]
    longer = [{**event, "window": [event["window"][0], event["window"][1] + extra]} for event in events]
    assert [event["name"] for event in events] == ["rise", "fall"]
    assert longer[0]["window"][1] < events[1]["window"][0]
    second = replace(job, stop=job.stop + extra, settings={**job.settings, "events": longer})

    short, long = service.run([job, second])
    for name in ("rise", "fall"):
        energy = short[name]["energy"]
        assert energy > 0
        assert abs(long[name]["energy"] - energy) <= max(0.05 * abs(energy), 1e-3), name


OPERATING_POINT = """
import json, sys
from pathlib import Path
from nodeshift.ngspice import Simulator
deck, vdd, run = Path(sys.argv[1]).read_text(), float(sys.argv[2]), Path(sys.argv[3])
simulator = Simulator(run)
simulator.load(deck)
simulator.command(f"alter @vd[pwl] = [ 0 {vdd} 1e-9 {vdd} ]")
simulator.command(f"alter @vgate[pwl] = [ 0 {vdd} 1e-9 {vdd} ]")
simulator.command("op")
names = ("vvpwr#branch", "vvpb#branch", "vd#branch", "vgate#branch")
print(json.dumps([float(simulator.vector(name)[0]) for name in names]))
"""


def test_leakage_against_operating_point(cell, kit, netlist, service, tmp_path):
    # A transparent latch has one stable state, so a plain operating point is a second simulation of it
    characteriser = Characteriser(cell, kit, netlist, service)
    held = service.run([characteriser.pins.leakage_job({"D": 1, "GATE": 1, "IQ": 1})])[0]["power"]

    deck = tmp_path / "deck.sp"
    deck.write_text(characteriser.context.bench.deck)
    done = subprocess.run([sys.executable, "-c", OPERATING_POINT, str(deck), str(kit["vdd"]), str(tmp_path / "op")],
                          capture_output=True, text=True, timeout=300, check=True)
    currents = json.loads(done.stdout.strip().splitlines()[-1])
    operating_point = -kit["vdd"] * sum(currents) * 1e9

    assert operating_point > 0
    assert held == pytest.approx(operating_point, rel=0.10)


# SECOND RUN MEASURED BY NGSPICE

SECOND_RUN = """
import json, sys
from pathlib import Path
from nodeshift.ngspice import Simulator
request = json.loads(Path(sys.argv[1]).read_text())
simulator = Simulator(Path(sys.argv[2]))
simulator.load(request["deck"])
simulator.transient(request["alters"], request["stop"], request["step"], [])
values = {}
for name, (vector, start, end) in request["integrals"].items():
    simulator.command(f"meas tran {name} integ {vector} from={start!r} to={end!r}")
    values[name] = float(simulator.vector(name)[0])
for name, (vector, time) in request["levels"].items():
    simulator.command(f"meas tran {name} find {vector} at={time!r}")
    values[name] = float(simulator.vector(name)[0])
print(json.dumps(values))
"""


def second_run(job, integrals: dict, levels: dict, run: Path) -> dict:
    """ngspice's own INTEG and FIND results on the job's deck and stimulus, run in a process of its own at half
    the job's step. integrals maps a name to (vector, start, end) and levels maps a name to (vector, time)."""
    # ngspice integrates a window past the end of the run to 0 without an error, so windows are checked here
    for name, (_, start, end) in integrals.items():
        if not 0 <= start < end <= job.stop:
            raise ValueError(f"{name}: window {start:.6g} to {end:.6g} s lies outside the run of {job.stop:.6g} s")
    for name, (_, time) in levels.items():
        if not 0 <= time <= job.stop:
            raise ValueError(f"{name}: {time:.6g} s lies outside the run of {job.stop:.6g} s")

    run.mkdir(parents=True, exist_ok=True)
    request = run / "request.json"
    request.write_text(json.dumps({"deck": job.deck, "alters": job.alters, "stop": job.stop, "step": job.step / 2,
                                   "integrals": integrals, "levels": levels}))
    done = subprocess.run([sys.executable, "-c", SECOND_RUN, str(request), str(run / "ngspice")],
                          capture_output=True, text=True, timeout=300, check=True)
    return json.loads(done.stdout.strip().splitlines()[-1])


def short_job(bench):
    return bench.job({"D": Drive(0), "GATE": Drive(1)}, {"Q": 0.001}, 1 * NS, "delay", {})


@pytest.mark.parametrize("start, end", [(-1e-15, 0.5 * NS), (0.5 * NS, 1 * NS + 1e-15), (0.6 * NS, 0.5 * NS)])
def test_second_run_window_outside_the_run_fails(bench, tmp_path, start, end):
    with pytest.raises(ValueError, match="outside the run"):
        second_run(short_job(bench), {"window": ("i(vvpwr)", start, end)}, {}, tmp_path)


def test_second_run_level_after_the_run_fails(bench, tmp_path):
    with pytest.raises(ValueError, match="outside the run"):
        second_run(short_job(bench), {}, {"late": ("v(q)", 1 * NS + 1e-15)}, tmp_path)


def test_second_run_of_an_absent_source_fails(bench, tmp_path):
    with pytest.raises(subprocess.CalledProcessError) as failed:
        second_run(short_job(bench), {"absent": ("i(vabsent)", 0.1 * NS, 0.5 * NS)}, {}, tmp_path)
    assert "absent not found" in failed.value.stderr


# ENERGY PER EDGE AGAINST THE SECOND RUN

# The second run differs from ours in its step and in who integrates, which moved the D to Q energies by
# about 0.01%. The two edges differ by over 20%, so 1% passes neither a swap nor a factor of 2.
ENERGY_TOLERANCE = 0.01


class Sampled(Exception):
    pass


def test_d_to_q_energy_per_edge_against_second_run_slow(cell, kit, netlist, service, tmp_path, monkeypatch):
    characteriser = Characteriser(cell, kit, netlist, service)
    arc = next(arc for arc in cell.delays if arc.related_pin == "D")
    grid = kit_tables(kit, cell, "Q", "D", "combinational")["cell_rise"]
    slew, load = grid["index_1"][len(grid["index_1"]) // 2], grid["index_2"][len(grid["index_2"]) // 2]

    # delay_table is stopped at its sampler once the centre point has become a table row, so its own
    # mapping of rise and fall energy into rise_power and fall_power is read without the whole table
    rows, jobs = [], []

    def centre_only(name, index_1, index_2, simulate, targets, pairing):
        rows.extend(simulate([(slew, load)]))
        raise Sampled

    def recorded(batch):
        jobs.extend(batch)
        return service.run(batch)

    monkeypatch.setattr(characteriser.delays, "_sample", centre_only)
    monkeypatch.setattr(characteriser.context, "run", recorded)
    with pytest.raises(Sampled):
        characteriser.delays.delay_table(arc)
    (row,) = rows
    job = jobs[-1]
    assert f"alter clq {load * 1e-12:.6g}" in job.alters

    # Windows as the job sets them, edges named by where Q ends
    vdd = kit["vdd"]
    windows = [(event["window"], event["quiet"]) for event in job.settings["events"]]
    integrals, levels = {}, {}
    for k, ((start, end), (quiet_start, quiet_end)) in enumerate(windows):
        for supply in ("vvpwr", "vvpb"):
            integrals[f"window{k}_{supply}"] = (f"i({supply})", start, end)
            integrals[f"quiet{k}_{supply}"] = (f"i({supply})", quiet_start, quiet_end)
        levels[f"level{k}"] = ("v(q)", end)
    values = second_run(job, integrals, levels, tmp_path / "second")

    # Supply energy over the window, less the static power of the quiet interval before it, less the
    # load's C*V*V where Q rises
    second = {}
    for k, ((start, end), (quiet_start, quiet_end)) in enumerate(windows):
        window = -vdd * (values[f"window{k}_vvpwr"] + values[f"window{k}_vvpb"])
        quiet = -vdd * (values[f"quiet{k}_vvpwr"] + values[f"quiet{k}_vvpb"])
        energy = window - quiet / (quiet_end - quiet_start) * (end - start)
        level = values[f"level{k}"]
        assert min(level, vdd - level) < 0.05 * vdd, f"Q is at {level:.3f} V at the end of window {k}"
        edge = "rise" if level > vdd / 2 else "fall"
        if edge == "rise":
            energy -= load * 1e-12 * vdd * vdd
        assert edge not in second, f"Q ends two windows with a {edge}"
        second[edge] = energy * 1e12
    assert sorted(second) == ["fall", "rise"]

    ours = {"rise": row["rise_power"], "fall": row["fall_power"]}
    report = ", ".join(f"{edge} {ours[edge]:.6g} pJ against {second[edge]:.6g} pJ" for edge in second)
    for edge in ("rise", "fall"):
        assert second[edge] > 0, report
        assert ours[edge] == pytest.approx(second[edge], rel=ENERGY_TOLERANCE), report
        for factor in (0.5, 2):
            assert factor * ours[edge] != pytest.approx(second[edge], rel=ENERGY_TOLERANCE)
    assert abs(second["rise"] - second["fall"]) > 2 * ENERGY_TOLERANCE * max(second.values()), report


# CAPACITANCE PER EDGE AGAINST THE SECOND RUN

# The source takes back on the fall the charge it gave on the rise, because the pin and every node it
# couples to end the pair of swings where they began. Both runs agreed to about 0.01%.
CHARGE_TOLERANCE = 0.01


def test_capacitance_of_d_per_edge_against_second_run_slow(cell, kit, netlist, service, tmp_path):
    characteriser = Characteriser(cell, kit, netlist, service)
    figures, _ = characteriser.pins.input_pin("D")
    index = kit_power(kit, cell, "D", None)["rise_power"]["index_1"]
    job = characteriser.pins.charge_job("D", index[len(index) // 2])

    # Charge from the source over each window and the swing of D across it
    windows = list(job.settings["windows"].values())
    integrals, levels = {}, {}
    for k, (start, end) in enumerate(windows):
        integrals[f"charge{k}"] = ("i(vd)", start, end)
        levels[f"start{k}"] = ("v(d)", start)
        levels[f"end{k}"] = ("v(d)", end)
    values = second_run(job, integrals, levels, tmp_path / "second")

    vdd = kit["vdd"]
    second = {}
    for k in range(len(windows)):
        swing = values[f"end{k}"] - values[f"start{k}"]
        assert abs(swing) > 0.95 * vdd, f"D swings {swing:.3f} V in window {k}"
        edge = "rise" if swing > 0 else "fall"
        assert edge not in second, "D swings the same way in two windows"
        second[edge] = -values[f"charge{k}"] / swing * 1e12
    assert sorted(second) == ["fall", "rise"]

    ours = {edge: figures[f"{edge}_capacitance"] for edge in ("rise", "fall")}
    report = ", ".join(f"{edge} {ours[edge]:.6g} pF against {second[edge]:.6g} pF" for edge in second)
    for edge in ("rise", "fall"):
        assert second[edge] > 0, report
        assert ours[edge] == pytest.approx(second[edge], rel=CHARGE_TOLERANCE), report
    assert ours["rise"] == pytest.approx(ours["fall"], rel=CHARGE_TOLERANCE), report
