from dataclasses import dataclass, field
from pathlib import Path

from nodeshift.extract import EXT_TOKEN, ExtractError, net_name, parse_sites

BRIDGE_OHMS = 1.0
OPEN_OHMS = 1e15  # a 1 Gohm open charging its fragment would be flagged by its own current
STARTS = (0, 1)


class DefectError(Exception):
    pass


@dataclass
class Defect:
    name: str                # site name, with _L or _H for the start value of an open
    site: str
    kind: str                # bridge or open
    nodes: tuple[str, str]   # RC view nodes the defect sits between
    ohms: float
    element: str             # resistor an open replaces; the capacitor that marked a bridge
    start: int | None = None
    fragment: list[str] = field(default_factory=list)  # nodes an open's .ic starts at its value

    def describe(self) -> dict:
        return {"name": self.name, "site": self.site, "kind": self.kind, "nodes": list(self.nodes),
                "ohms": self.ohms, "element": self.element, "start": self.start, "fragment": self.fragment}


# RC VIEW

class RcView:
    """The cell's RC view: one flat subcircuit, its ports and the terminals of every element."""

    def __init__(self, path: str | Path):
        path = Path(path)
        if not path.is_file():
            raise DefectError(f"RC view {path} not found; run nodeshift extract first")
        self.path = path
        self.lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
        headers = [k for k, line in enumerate(self.lines) if line.lower().startswith(".subckt")]
        ends = [k for k, line in enumerate(self.lines) if line.lower().startswith(".ends")]
        if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
            raise DefectError(f"{path}: expected one flat .subckt")
        self.header, self.end = headers[0], ends[0]
        words = self.lines[self.header].split()
        self.name, self.ports = words[1], words[2:]
        self.resistors: dict[str, tuple[int, str, str]] = {}
        self.driving: set[str] = set(self.ports)  # nodes with a DC path into the net: ports, drains, sources
        self.gates: set[str] = set()
        self.bodies: set[str] = set()
        self.nodes: set[str] = set(self.ports)
        for k in range(self.header + 1, self.end):
            tokens = EXT_TOKEN.findall(self.lines[k])
            if tokens[0].startswith("+"):
                raise DefectError(f"{path}: continuation lines are not read")
            kind = tokens[0][0].upper()
            if kind == "R":
                self.resistors[tokens[0]] = (k, tokens[1], tokens[2])
                self.nodes.update(tokens[1:3])
            elif kind == "C":
                self.nodes.update(tokens[1:3])
            elif kind == "X":
                drain, gate, source, body = tokens[1:5]
                self.driving.update((drain, source))
                self.gates.add(gate)
                self.bodies.add(body)
                self.nodes.update((drain, gate, source, body))
            else:
                raise DefectError(f"{path}: element {tokens[0]} is neither R, C nor a device")

    def fragments(self, resistor: str) -> tuple[set[str], set[str]]:
        """Nodes on each side of a resistor once it is removed; the same set twice if the net stays whole."""
        _, node_a, node_b = self.resistors[resistor]
        net = net_name(node_a)
        links: dict[str, set[str]] = {}
        for name, (_, first, second) in self.resistors.items():
            if name == resistor or net_name(first) != net:
                continue
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)

        def reach(start: str) -> set[str]:
            seen, todo = {start}, [start]
            while todo:
                for other in links.get(todo.pop(), ()):
                    if other not in seen:
                        seen.add(other)
                        todo.append(other)
            return seen

        return reach(node_a), reach(node_b)

    def floating(self, resistor: str) -> list[str]:
        """Fragment that an open at the resistor leaves without a DC path, or the far side where none floats."""
        side_a, side_b = self.fragments(resistor)
        if side_a == side_b:
            return sorted(side_b)
        loose = [side for side in (side_b, side_a) if not side & self.driving]
        return sorted(loose[0] if loose else side_b)

    def with_defect(self, defect: Defect | None, name: str) -> str:
        """The subcircuit renamed, with the defect inserted."""
        lines = list(self.lines[self.header:self.end + 1])
        lines[0] = " ".join([".subckt", name, *self.ports])
        if defect is None:
            return "\n".join(lines)
        if defect.kind == "open":
            index, node_a, node_b = self.resistors[defect.element]
            lines[index - self.header] = f"{defect.element} {node_a} {node_b} {defect.ohms:g}"
        else:
            lines.insert(-1, f"Rdefect {defect.nodes[0]} {defect.nodes[1]} {defect.ohms:g}")
        return "\n".join(lines)


# DEFECTS

def defects(rc: RcView, sites_path: str | Path, bridge_ohms: float = BRIDGE_OHMS) -> list[Defect]:
    """Every bridge once and every open twice, started low and high, in the sites file's order."""
    if bridge_ohms <= 0:
        raise DefectError(f"bridge resistance must be positive, not {bridge_ohms}")
    try:
        sites = parse_sites(sites_path)
    except ExtractError as error:
        raise DefectError(str(error)) from None
    if not sites:
        raise DefectError(f"{sites_path} lists no site")
    found = []
    for site in sites:
        nodes = (site["node_a"], site["node_b"])
        missing = [node for node in nodes if node not in rc.nodes]
        if missing:
            raise DefectError(f"{sites_path}: site {site['name']} names {' '.join(missing)}, "
                              f"which {rc.path} does not hold")
        if site["kind"] == "bridge":
            found.append(Defect(site["name"], site["name"], "bridge", nodes, bridge_ohms, site["element"]))
            continue
        resistor = rc.resistors.get(site["element"])
        if resistor is None or resistor[1:] != nodes:
            raise DefectError(f"{sites_path}: open {site['name']} is not resistor {site['element']} "
                              f"{' '.join(nodes)} of {rc.path}")
        fragment = rc.floating(site["element"])
        for start in STARTS:
            found.append(Defect(f"{site['name']}_{'LH'[start]}", site["name"], "open", nodes, OPEN_OHMS,
                                site["element"], start, fragment))
    return found
