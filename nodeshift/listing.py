from dataclasses import dataclass, field
from pathlib import Path

from nodeshift import holdout, liberty
from nodeshift.cells import Cell, CellError, load_cell
from nodeshift.kit import CORNERS
from nodeshift.paths import PREFIX, liberty_path, short_name
from nodeshift.pending import PendingError, load_pending

ARC_ROW = "arc:"


class ListingError(Exception):
    pass


@dataclass
class Listing:
    files: int = 0
    arcs: int = 0
    rows: int = 0
    absent_corners: list[str] = field(default_factory=list)
    unlisted: list[str] = field(default_factory=list)  # described, not written, no row
    undescribed: list[str] = field(default_factory=list)  # written, not described
    missing_files: list[str] = field(default_factory=list)
    stale: list[str] = field(default_factory=list)

    def problems(self) -> int:
        return len(self.unlisted) + len(self.undescribed) + len(self.missing_files) + len(self.stale)


def described_arcs(cell: Cell) -> list[str]:
    """Every arc that a cell description calls for, named as holdout names it."""
    entries = [(arc.pin, arc.related_pin, arc.timing_type) for arc in cell.delays]
    entries += [(arc.pin, arc.related_pin, kind) for arc in cell.constraints for kind in arc.types]
    entries += [(pulse.pin, pulse.pin, "min_pulse_width") for pulse in cell.pulse_widths]
    return [holdout.arc_name({"pin": pin, "related_pin": related, "timing_type": kind})
            for pin, related, kind in entries]


def _description(short: str, cells_dir) -> Cell:
    try:
        return load_cell(short, cells_dir)
    except CellError as error:
        raise ListingError(str(error)) from None


def read_file(path: Path, cells_dir) -> tuple[Cell, list[str]]:
    """The described cell of a committed file and the arcs the file carries."""
    corner = path.parent.name
    cell = _description(short_name(path.name.removesuffix(".lib")), cells_dir)
    try:
        written = liberty.read_written(path)
    except liberty.LibertyError as error:
        raise ListingError(str(error)) from None
    if written["cell"] != cell.name:
        raise ListingError(f"{path} holds cell {written['cell']}, not {cell.name}")
    if written["corner"] != corner:
        raise ListingError(f"{path} is written for {written['corner']}, not the corner {corner} of its folder")
    names = [holdout.arc_name(entry) for entry in written["timing"]]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ListingError(f"{path} carries {', '.join(twice)} more than once")
    return cell, names


def _stale_reason(key: str, written: dict, lib_root: Path, cells_dir) -> str | None:
    """Why an arc row of the pending list names no arc that a committed file lacks, or None."""
    parts = key.removeprefix(ARC_ROW).split("/", 2)
    if len(parts) != 3 or not all(parts):
        return "not arc:CELL/CORNER/PIN<-RELATED:TIMING_TYPE"
    short, corner, arc = parts
    if corner not in CORNERS:
        return f"{corner} is not a corner of the kit"
    try:
        cell = load_cell(short, cells_dir)
    except CellError as error:
        return str(error)
    if cell.short_name != short:
        return f"the cell is named {short}, not {cell.short_name}"
    if arc not in described_arcs(cell):
        return f"cells/{short}.toml calls for no arc {arc}"
    path = liberty_path(lib_root, corner, short)
    if (short, corner) not in written:
        return f"{path} does not exist"
    if arc in written[(short, corner)]:
        return f"{path} carries the arc"
    return None


def check_listing(lib_root, pending_path, cells: tuple[str, ...], cells_dir="cells") -> Listing:
    """Compares every committed Liberty file with its cell description and the arc rows of the pending list."""
    lib_root = Path(lib_root)
    if not lib_root.is_dir():
        raise ListingError(f"{lib_root} is not a directory")
    try:
        pending = load_pending(pending_path)
    except PendingError as error:
        raise ListingError(str(error)) from None
    listing = Listing()

    # corner folders
    folders = sorted(path.name for path in lib_root.iterdir() if path.is_dir())
    unknown = [name for name in folders if name not in CORNERS]
    if unknown:
        raise ListingError(f"{lib_root} holds {', '.join(unknown)}, which is no corner of the kit")
    listing.absent_corners = [corner for corner in CORNERS if corner not in folders]

    # committed files
    written: dict[tuple[str, str], list[str]] = {}
    for path in sorted(lib_root.glob(f"*/{PREFIX}*.lib")):
        cell, names = read_file(path, cells_dir)
        corner = path.parent.name
        written[(cell.short_name, corner)] = names
        listing.files += 1
        listing.arcs += len(names)
        described = described_arcs(cell)
        for name in names:
            if name not in described:
                listing.undescribed.append(f"{cell.short_name} {corner} {name}: in {path}, "
                                           f"not in cells/{cell.short_name}.toml")
        for name in described:
            if name not in names and holdout.pending_key(cell.short_name, corner, name) not in pending:
                listing.unlisted.append(f"{cell.short_name} {corner} {name}: not in {path}")
    for corner in folders:
        for short in cells:
            if (short, corner) not in written:
                listing.missing_files.append(f"{short} {corner}: {liberty_path(lib_root, corner, short)}")

    # arc rows
    for key in pending:
        if not key.startswith(ARC_ROW):
            continue
        listing.rows += 1
        reason = _stale_reason(key, written, lib_root, cells_dir)
        if reason is not None:
            listing.stale.append(f"{key}: {reason}")
    return listing
