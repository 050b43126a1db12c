"""How far the kit's shipped tables lie from its own SPICE netlist, simulated with the models we use.

    python benchmarks/kit_offset.py [--cell sky130_fd_sc_hd__inv_1] [--out reports/kit_offset.md]

Signoff's reference check compares our tables with the kit's at each corner. This measures the part
of that error that our method can't remove: one combinational cell of the kit that we don't
characterise, taken from the kit's SPICE netlist (no parasitics), is simulated with the combined
model library at one grid point of the kit's own table, at every corner, and compared with the
kit's value at that point. Kit table values are read here and in signoff only, never by the
characteriser.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from liberty.parser import parse_liberty  # noqa: E402

from nodeshift import kit as kits  # noqa: E402
from nodeshift.bench import MODEL_LIBRARY  # noqa: E402
from nodeshift.provenance import commit  # noqa: E402

SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POINT = (3, 3)  # index of the kit grid point: slew 0.122 ns and load 0.0109 pF in sky130_fd_sc_hd
STEP = 1e-12  # s
MEASURED = re.compile(r"^(drise|dfall|trise|tfall)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class OffsetError(Exception):
    pass


# KIT

def subckt(spice: str, cell: str) -> str:
    """The cell's .subckt to .ends lines of the kit's SPICE netlist."""
    found = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b.*?$", spice, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise OffsetError(f"no .subckt {cell} in the kit's SPICE netlist")
    return found.group(0)


def kit_values(liberty_text: str, cell: str, pin: str, related: str, point: tuple[int, int]) -> dict:
    """The kit's value (ns) of each delay and transition table of the arc at one grid point, with its slew and load."""
    starts = [match for match in kits.CELL_START.finditer(liberty_text) if match.group(1) == cell]
    if len(starts) != 1:
        raise OffsetError(f"cell {cell} appears {len(starts)} times in the kit Liberty")
    try:
        end = kits._group_end(liberty_text, starts[0].end() - 1, Path("kit Liberty"), f"cell {cell}")
    except kits.KitError as error:
        raise OffsetError(str(error)) from None
    try:
        group = parse_liberty(liberty_text[starts[0].start():end])
    except Exception as error:  # the parser raises bare exceptions on garbled text
        raise OffsetError(f"cell {cell} can't be parsed: {error}") from None
    pins = [child for child in group.get_groups("pin") if str(child.args[0]).strip('"') == pin]
    if len(pins) != 1:
        raise OffsetError(f"cell {cell} has {len(pins)} pins named {pin}")
    arcs = [timing for timing in pins[0].get_groups("timing")
            if str(timing["related_pin"]).strip('"') == related]
    if len(arcs) != 1:
        raise OffsetError(f"pin {pin} of {cell} has {len(arcs)} timing groups from {related}")
    values, where = {}, None
    for name in TABLES:
        tables = arcs[0].get_groups(name)
        if len(tables) != 1:
            raise OffsetError(f"{cell} {related}->{pin} has {len(tables)} {name} tables")
        table = tables[0]
        try:
            index_1 = [float(x) for x in table.get_array("index_1")[0]]
            index_2 = [float(x) for x in table.get_array("index_2")[0]]
            rows = table.get_array("values")
            value = float(rows[point[0]][point[1]])
        except (KeyError, IndexError, ValueError, TypeError) as error:
            raise OffsetError(f"{cell} {related}->{pin} {name} is garbled at {point}: {error!r}") from None
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise OffsetError(f"{cell} {related}->{pin} {name}: values do not match the indices")
        here = (index_1[point[0]], index_2[point[1]])
        if where is not None and here != where:
            raise OffsetError(f"{cell} {related}->{pin}: {name} has another index than the other tables")
        where = here
        values[name] = value
    return {"slew": where[0], "load": where[1], "values": values}


# SIMULATION

def deck(cell_text: str, cell: str, section: str, temperature: float, vdd: float, slew_ns: float,
         load_pf: float) -> str:
    """An inverting cell with input A and output Y: one falling and one rising input ramp, slew / 0.6 each."""
    ramp = slew_ns * 1e-9 / 0.6
    fall, rise, stop = 1e-9, 4e-9 + ramp, 8e-9 + 2 * ramp
    library = os.path.expandvars(MODEL_LIBRARY)
    low, high = 0.2 * vdd, 0.8 * vdd
    return "\n".join([
        f"* kit offset {cell} {section}",
        f'.lib "{library}" {section}',
        f".temp {temperature}",
        cell_text,
        f"VPWR vpwr 0 {vdd}",
        "VGND vgnd 0 0",
        f"VA a 0 pwl(0 {vdd} {fall:.6g} {vdd} {fall + ramp:.6g} 0 {rise:.6g} 0 {rise + ramp:.6g} {vdd})",
        f"X1 a vgnd vgnd vpwr vpwr y {cell}",
        f"CL y 0 {load_pf * 1e-12:.6g}",
        f".tran {STEP:.6g} {stop:.6g}",
        f".meas tran drise trig v(a) val={vdd / 2:.6g} fall=1 targ v(y) val={vdd / 2:.6g} rise=1",
        f".meas tran dfall trig v(a) val={vdd / 2:.6g} rise=1 targ v(y) val={vdd / 2:.6g} fall=1",
        f".meas tran trise trig v(y) val={low:.6g} rise=1 targ v(y) val={high:.6g} rise=1",
        f".meas tran tfall trig v(y) val={high:.6g} fall=1 targ v(y) val={low:.6g} fall=1",
        ".end", ""])


def simulate(text: str, folder: Path) -> dict:
    """Run the deck in ngspice batch mode; the four measurements in ns, or an error naming what is missing."""
    path = folder / "deck.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise OffsetError(f"ngspice can't be started: {error}") from None
    found = {name: float(value) * 1e9 for name, value in MEASURED.findall(done.stdout)}
    missing = [name for name in ("drise", "dfall", "trise", "tfall") if name not in found]
    if done.returncode != 0 or missing:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise OffsetError(f"ngspice exit {done.returncode}, missing {', '.join(missing) or 'nothing'}: {tail}")
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise OffsetError(f"ngspice measured {found}")
    return {"cell_rise": found["drise"], "cell_fall": found["dfall"], "rise_transition": found["trise"],
            "fall_transition": found["tfall"]}


def offsets(simulated: dict, kit: dict) -> dict:
    """Relative offset of each simulated value from the kit's, in percent."""
    return {name: (simulated[name] - kit[name]) / kit[name] * 100 for name in TABLES}


# NOTE

def note(rows: list[dict], cell: str, command: str, made_at: str) -> str:
    lines = [f"<!-- Generated by benchmarks/kit_offset.py: {command}, commit {made_at}. Do not edit; rebuild with "
             f"the command. -->", "", "# Kit tables against the kit's own netlist", "",
             f"`{command}` at commit {made_at} simulated {cell} from the kit's SPICE netlist (no parasitics) with "
             f"the combined model library at each corner, with a straight input ramp of slew / 0.6 and the kit's "
             f"thresholds (50% for delay, 20% to 80% for transitions), at one grid point of the kit's own tables, "
             f"and compared with the kit's value there. No interpolation is involved. A positive offset means "
             f"that ngspice is slower than the kit's table.", "",
             "| corner | slew (ns) | load (pF) | table | kit (ps) | ngspice (ps) | offset |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        for name in TABLES:
            lines.append(f"| {row['corner']} | {row['slew']:g} | {row['load']:g} | {name} | "
                         f"{row['kit'][name] * 1000:.1f} | {row['simulated'][name] * 1000:.1f} | "
                         f"{row['offset'][name]:+.1f}% |")
    return "\n".join(lines) + "\n"


def measure(cell: str, corners: list[str], pdk_root: Path) -> list[dict]:
    spice_path = pdk_root / SPICE
    try:
        cell_text = subckt(spice_path.read_text(), cell)
    except OSError as error:
        raise OffsetError(f"can't read the kit's SPICE netlist: {error}") from None
    rows = []
    for corner in corners:
        try:
            section = kits._check_corner(corner)
        except kits.KitError as error:
            raise OffsetError(str(error)) from None
        try:
            liberty_text = kits.kit_liberty_path(corner, str(pdk_root)).read_text()
        except OSError as error:
            raise OffsetError(f"can't read the kit Liberty of {corner}: {error}") from None
        kit = kit_values(liberty_text, cell, "Y", "A", POINT)
        with tempfile.TemporaryDirectory(prefix="kit-offset-") as folder:
            simulated = simulate(deck(cell_text, cell, section["model_section"], section["temperature"],
                                      section["vdd"], kit["slew"], kit["load"]), Path(folder))
        rows.append({"corner": corner, "slew": kit["slew"], "load": kit["load"], "kit": kit["values"],
                     "simulated": simulated, "offset": offsets(simulated, kit["values"])})
    return rows


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="sky130_fd_sc_hd__inv_1")
    parser.add_argument("--out", default="reports/kit_offset.md")
    options = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("kit_offset: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        rows = measure(options.cell, list(kits.CORNERS), Path(pdk_root))
    except (OffsetError, kits.KitError) as error:
        print(f"kit_offset: {error}", file=sys.stderr)
        return 1
    command = "python benchmarks/kit_offset.py " + " ".join(sys.argv[1:])
    Path(options.out).write_text(note(rows, options.cell, command.strip(), commit()))
    for row in rows:
        print(row["corner"], " ".join(f"{name} {value:+.1f}%" for name, value in row["offset"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
