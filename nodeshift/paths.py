from pathlib import Path

from nodeshift import kit as kits

PREFIX = "sky130_fd_sc_hd__"


def full_name(cell: str) -> str:
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell: str) -> str:
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def fit_dir(corner: str, cell: str) -> Path:
    return Path("build/fit") / corner / short_name(cell)


def run_record(corner: str) -> Path:
    """Wall time, transients and deck loads of the last whole `nodeshift run` at the corner."""
    return Path("build/fit") / corner / "run.json"


def grid_path(corner: str, cell: str) -> Path:
    return Path("grids") / corner / f"{short_name(cell)}.json"


def liberty_path(root, corner: str, cell: str) -> Path:
    return Path(root) / corner / f"{full_name(cell)}.lib"


def netlist_path(cell: str) -> Path:
    return Path("build/extract") / f"{full_name(cell)}.spice"


def rc_view_path(cell: str) -> Path:
    return Path("build/extract") / f"{full_name(cell)}.rc.spice"


def sites_path(cell: str) -> Path:
    return Path("build/extract") / f"{full_name(cell)}.sites.csv"


def dictionary_path(root, corner: str, cell: str, suffix: str) -> Path:
    return Path(root) / corner / f"{short_name(cell)}{suffix}"


def load_kit_json(corner: str) -> dict:
    return kits.load_kit(Path("build/kit") / f"{corner}.json")
