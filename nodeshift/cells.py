import itertools
import re
import tomllib
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path


class CellError(Exception):
    pass


class WhenError(CellError):
    pass


# BOOLEAN EXPRESSIONS

@dataclass(frozen=True)
class Var:
    name: str
    grouped: bool = field(default=False, compare=False, repr=False)  # written in parentheses


@dataclass(frozen=True)
class Const:
    value: int
    grouped: bool = field(default=False, compare=False, repr=False)


@dataclass(frozen=True)
class Not:
    operand: "Expr"
    grouped: bool = field(default=False, compare=False, repr=False)


@dataclass(frozen=True)
class And:
    left: "Expr"
    right: "Expr"
    grouped: bool = field(default=False, compare=False, repr=False)


@dataclass(frozen=True)
class Or:
    left: "Expr"
    right: "Expr"
    grouped: bool = field(default=False, compare=False, repr=False)


@dataclass(frozen=True)
class Xor:
    left: "Expr"
    right: "Expr"
    grouped: bool = field(default=False, compare=False, repr=False)


Expr = Var | Const | Not | And | Or | Xor

_TOKEN = re.compile(r"(\s*)(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|([!'&*|+^()]))")


@dataclass
class _Token:
    kind: str  # name, number or the operator itself
    text: str
    column: int
    spaced: bool


def _tokenize(text: str) -> list[_Token]:
    tokens = []
    position = 0
    while text[position:].strip():
        match = _TOKEN.match(text, position)
        if match is None:
            column = len(text) - len(text[position:].lstrip()) + 1
            raise CellError(f"expression {text!r}: unexpected character {text[column - 1]!r} at column {column}")
        spaced = bool(match.group(1))
        column = match.start() + len(match.group(1)) + 1
        if match.group(2):
            tokens.append(_Token("name", match.group(2), column, spaced))
        elif match.group(3):
            tokens.append(_Token("number", match.group(3), column, spaced))
        else:
            tokens.append(_Token(match.group(4), match.group(4), column, spaced))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text: str, tokens: list[_Token]):
        self.text = text
        self.tokens = tokens
        self.index = 0

    def fail(self, reason: str):
        raise CellError(f"expression {self.text!r}: {reason}")

    def peek(self) -> _Token | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self) -> _Token:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def parse_or(self) -> Expr:
        node = self.parse_and()
        while (token := self.peek()) is not None and token.kind in ("|", "+"):
            self.take()
            node = Or(node, self.parse_and())
        return node

    def parse_and(self) -> Expr:
        node = self.parse_xor()
        while (token := self.peek()) is not None:
            if token.kind in ("&", "*"):
                self.take()
            elif token.kind in ("name", "number", "(", "!"):
                # A space between operands is an AND in Liberty. Operands that touch are refused as garbled.
                if not token.spaced:
                    self.fail(f"missing operator before {token.text!r} at column {token.column}")
            else:
                break
            node = And(node, self.parse_xor())
        return node

    def parse_xor(self) -> Expr:
        node = self.parse_unary()
        while (token := self.peek()) is not None and token.kind == "^":
            self.take()
            node = Xor(node, self.parse_unary())
        return node

    def parse_unary(self) -> Expr:
        token = self.peek()
        if token is not None and token.kind == "!":
            self.take()
            return Not(self.parse_unary())
        node = self.parse_primary()
        while (token := self.peek()) is not None and token.kind == "'":
            self.take()
            node = Not(node)
        return node

    def parse_primary(self) -> Expr:
        token = self.peek()
        if token is None:
            self.fail("ends where an operand is expected")
        self.take()
        if token.kind == "name":
            return Var(token.text)
        if token.kind == "number":
            if token.text not in ("0", "1"):
                self.fail(f"constant {token.text!r} at column {token.column} is neither 0 nor 1")
            return Const(int(token.text))
        if token.kind == "(":
            inner = self.parse_or()
            closing = self.peek()
            if closing is None or closing.kind != ")":
                self.fail(f"unbalanced parenthesis at column {token.column}")
            self.take()
            return replace(inner, grouped=True)
        self.fail(f"operator {token.text!r} at column {token.column} has no operand")


def parse_expression(text: str) -> Expr:
    if not isinstance(text, str):
        raise CellError(f"expression {text!r} is not a string")
    return _parse(text)


@lru_cache(maxsize=None)
def _parse(text: str) -> Expr:
    tokens = _tokenize(text)
    if not tokens:
        raise CellError(f"expression {text!r} is empty")
    parser = _Parser(text, tokens)
    node = parser.parse_or()
    token = parser.peek()
    if token is not None:
        if token.kind == ")":
            parser.fail(f"unbalanced parenthesis at column {token.column}")
        parser.fail(f"unexpected {token.text!r} at column {token.column}")
    return node


def evaluate(expr: Expr, values: dict[str, int]) -> int:
    match expr:
        case Var(name):
            if name not in values:
                raise CellError(f"no value for {name} in {_state_text(values)}")
            if values[name] not in (0, 1):
                raise CellError(f"{name}={values[name]!r} is not a logic level")
            return int(values[name])
        case Const(value):
            return value
        case Not(operand):
            return 1 - evaluate(operand, values)
        case And(left, right):
            return evaluate(left, values) & evaluate(right, values)
        case Or(left, right):
            return evaluate(left, values) | evaluate(right, values)
        case Xor(left, right):
            return evaluate(left, values) ^ evaluate(right, values)
    raise CellError(f"{expr!r} is not an expression")


def variables(expr: Expr) -> set[str]:
    match expr:
        case Var(name):
            return {name}
        case Const():
            return set()
        case Not(operand):
            return variables(operand)
        case And(left, right) | Or(left, right) | Xor(left, right):
            return variables(left) | variables(right)
    raise CellError(f"{expr!r} is not an expression")


# SDF CONDITIONS

_SDF_RANK = {Or: 1, And: 2, Xor: 3, Not: 4, Var: 5, Const: 5}
_SDF_OPERATOR = {Or: " || ", And: "&&", Xor: "^"}


def _sdf_text(expr: Expr, least_rank: int) -> str:
    rank = _SDF_RANK[type(expr)]
    match expr:
        case Var(name):
            text = name
        case Const(value):
            text = str(value)
        case Not(operand):
            text = "!" + _sdf_text(operand, rank)
        case _:
            operator = _SDF_OPERATOR[type(expr)]
            text = _sdf_text(expr.left, rank) + operator + _sdf_text(expr.right, rank)
    if expr.grouped or rank < least_rank:
        return f"({text})"
    return text


def sdf_cond(when: str) -> str:
    return _sdf_text(parse_expression(when), 0)


# CELL DESCRIPTION

KINDS = {"flip-flop": "ff", "latch": "latch", "clock-gate": "clock_gate"}
CONSTRAINT_TYPES = (
    "setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising", "removal_rising",
)
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output")
PG_TYPES = (
    "primary_power", "primary_ground", "backup_power", "backup_ground",
    "internal_power", "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell",
)
SIGNAL_TYPES = (
    "test_scan_in", "test_scan_in_inverted", "test_scan_out", "test_scan_out_inverted",
    "test_scan_enable", "test_scan_enable_inverted", "test_scan_clock", "test_scan_clock_a",
    "test_scan_clock_b", "test_clock",
)

_TOP_KEYS = {"name", "kind", "test_cell", "pins", "power", "storage", "delay", "constraint", "pulse_width"}
_PIN_KEYS = {"direction", "role", "function", "signal_type", "clock_gate"}
CLOCK_GATE_PINS = ("clock", "enable", "test", "out")  # clock_gate_<name>_pin in Liberty
CLOCK_GATE_STYLES = ("latch_posedge", "latch_posedge_precontrol")
_STORAGE_KEYS = {
    "ff": ({"group", "variables", "clocked_on", "next_state", "clear", "preset"},
           {"group", "variables", "clocked_on", "next_state"}),
    "latch": ({"group", "variables", "enable", "data_in", "clear", "preset"},
              {"group", "variables", "enable", "data_in"}),
    "clock_gate": ({"group", "variables", "clock_gating_integrated_cell", "enable", "data_in"},
                   {"group", "variables", "clock_gating_integrated_cell", "enable", "data_in"}),
}
_DELAY_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "side"}
_CONSTRAINT_KEYS = {"pin", "related_pin", "types", "when", "exclusive"}
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


@dataclass
class Pin:
    name: str
    direction: str
    role: str | None = None
    function: str | None = None
    signal_type: str | None = None
    clock_gate: str | None = None


@dataclass
class DelayArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    side: str | None = None  # condition on the other inputs while the arc is timed


@dataclass
class ConstraintArc:
    pin: str
    related_pin: str
    types: list[str]
    when: str | None = None
    exclusive: bool = False


@dataclass
class PulseWidth:
    pin: str


@dataclass
class Cell:
    name: str
    short_name: str
    kind: str
    pins: dict[str, Pin]
    inputs: list[str]
    outputs: list[str]
    power: dict[str, str]
    storage: dict
    delays: list[DelayArc]
    constraints: list[ConstraintArc]
    pulse_widths: list[PulseWidth]
    test_cell: bool = False


def _check_keys(table, allowed: set[str], required: set[str], where: str) -> None:
    if not isinstance(table, dict):
        raise CellError(f"{where}: expected a table, found {table!r}")
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise CellError(f"{where}: unknown key {', '.join(unknown)}")
    missing = sorted(required - set(table))
    if missing:
        raise CellError(f"{where}: missing key {', '.join(missing)}")


def _text(table: dict, key: str, where: str, choices=None) -> str | None:
    value = table.get(key)
    if value is None:
        return None
    if not isinstance(value, str):
        raise CellError(f"{where}: {key} must be a string, found {value!r}")
    if choices is not None and value not in choices:
        raise CellError(f"{where}: {key} {value!r} is not one of {', '.join(choices)}")
    return value


def _flag(table: dict, key: str, where: str) -> bool:
    value = table.get(key, False)
    if not isinstance(value, bool):
        raise CellError(f"{where}: {key} must be true or false, found {value!r}")
    return value


def _array(data: dict, key: str, where: str) -> list[dict]:
    value = data.get(key, [])
    if not isinstance(value, list):
        raise CellError(f"{where}: {key} must be an array of tables ([[{key}]])")
    return value


def _expression(text: str, allowed: set[str], where: str) -> Expr:
    try:
        expr = parse_expression(text)
    except CellError as error:
        raise CellError(f"{where}: {error}") from None
    unknown = sorted(variables(expr) - allowed)
    if unknown:
        raise CellError(f"{where}: {text!r} names {', '.join(unknown)}, which the cell does not have")
    return expr


def _description_path(name_or_path, cells_dir) -> tuple[Path, str | None]:
    text = str(name_or_path)
    if isinstance(name_or_path, Path) or "/" in text or text.endswith(".toml"):
        return Path(text), None
    short = text.rpartition("__")[2]
    if not _NAME.match(short):
        raise CellError(f"{text!r} is not a cell name")
    return Path(cells_dir) / f"{short}.toml", short


def load_cell(name_or_path, cells_dir="cells") -> Cell:
    path, short = _description_path(name_or_path, cells_dir)
    label = short or path.stem
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CellError(f"cell {label} has no description ({path} does not exist)") from None
    except OSError as error:
        raise CellError(f"cell {label}: can't read {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"cell {label}: {path} is not valid TOML: {error}") from None

    cell = _build_cell(data, str(path))
    if short is not None and cell.short_name != short:
        raise CellError(f"{path} describes {cell.name}, not {short}")
    return cell


def _build_cell(data: dict, where: str) -> Cell:
    _check_keys(data, _TOP_KEYS, {"name", "kind", "pins", "power", "storage", "delay"}, where)
    name = _text(data, "name", where)
    short = name.rpartition("__")[2]
    if "__" not in name or not _NAME.match(short):
        raise CellError(f"{where}: name {name!r} is not of the form LIBRARY__CELL")
    kind = _text(data, "kind", where, tuple(KINDS))

    # pins
    pins: dict[str, Pin] = {}
    if not isinstance(data["pins"], dict) or not data["pins"]:
        raise CellError(f"{where}: pins must be a table of pin tables")
    for pin_name, table in data["pins"].items():
        pin_where = f"{where}: pin {pin_name}"
        if not _NAME.match(pin_name):
            raise CellError(f"{pin_where}: not a valid pin name")
        _check_keys(table, _PIN_KEYS, {"direction"}, pin_where)
        pins[pin_name] = Pin(
            name=pin_name,
            direction=_text(table, "direction", pin_where, DIRECTIONS),
            role=_text(table, "role", pin_where),
            function=_text(table, "function", pin_where),
            signal_type=_text(table, "signal_type", pin_where, SIGNAL_TYPES),
            clock_gate=_text(table, "clock_gate", pin_where, CLOCK_GATE_PINS),
        )
    inputs = [pin.name for pin in pins.values() if pin.direction == "input"]
    outputs = [pin.name for pin in pins.values() if pin.direction == "output"]
    if not inputs or not outputs:
        raise CellError(f"{where}: a cell needs at least one input and one output pin")

    # power pins
    power = data["power"]
    if not isinstance(power, dict) or not power:
        raise CellError(f"{where}: power must be a table of pg pins")
    for pg_name in power:
        _text(power, pg_name, f"{where}: power pin {pg_name}", PG_TYPES)
        if pg_name in pins:
            raise CellError(f"{where}: {pg_name} is both a signal pin and a power pin")

    storage = _build_storage(data["storage"], kind, inputs, pins, where)
    _check_clock_gate_pins(pins, storage, where)

    cell = Cell(
        name=name,
        short_name=short,
        kind=kind,
        pins=pins,
        inputs=inputs,
        outputs=outputs,
        power=dict(power),
        storage=storage,
        delays=[],
        constraints=[],
        pulse_widths=[],
        test_cell=_flag(data, "test_cell", where),
    )

    # output functions
    state_names = set(storage.get("variables", []))
    for pin in pins.values():
        pin_where = f"{where}: pin {pin.name}"
        if pin.direction == "input" and pin.function is not None:
            raise CellError(f"{pin_where}: an input pin has no function")
        if pin.direction == "output":
            if pin.function is None:
                raise CellError(f"{pin_where}: an output pin needs a function")
            _expression(pin.function, set(inputs) | state_names, pin_where)

    # arcs
    delays = _array(data, "delay", where)
    if not delays:
        raise CellError(f"{where}: no [[delay]] arc")
    for number, table in enumerate(delays, 1):
        arc_where = f"{where}: [[delay]] {number}"
        _check_keys(table, _DELAY_KEYS, {"pin", "related_pin", "timing_type", "timing_sense"}, arc_where)
        arc = DelayArc(
            pin=_text(table, "pin", arc_where),
            related_pin=_text(table, "related_pin", arc_where),
            timing_type=_text(table, "timing_type", arc_where, DELAY_TYPES),
            timing_sense=_text(table, "timing_sense", arc_where, TIMING_SENSES),
            side=_text(table, "side", arc_where),
        )
        _check_delay_arc(cell, arc, arc_where)
        cell.delays.append(arc)

    for number, table in enumerate(_array(data, "constraint", where), 1):
        arc_where = f"{where}: [[constraint]] {number}"
        _check_keys(table, _CONSTRAINT_KEYS, {"pin", "related_pin", "types"}, arc_where)
        types = table["types"]
        if not isinstance(types, list) or not types:
            raise CellError(f"{arc_where}: types must be a list of timing types")
        for timing_type in types:
            if timing_type not in CONSTRAINT_TYPES:
                raise CellError(f"{arc_where}: {timing_type!r} is not one of {', '.join(CONSTRAINT_TYPES)}")
        if len(set(types)) != len(types):
            raise CellError(f"{arc_where}: types repeats a timing type")
        arc = ConstraintArc(
            pin=_text(table, "pin", arc_where),
            related_pin=_text(table, "related_pin", arc_where),
            types=list(types),
            when=_text(table, "when", arc_where),
            exclusive=_flag(table, "exclusive", arc_where),
        )
        _check_constraint_arc(cell, arc, arc_where)
        cell.constraints.append(arc)

    for number, table in enumerate(_array(data, "pulse_width", where), 1):
        arc_where = f"{where}: [[pulse_width]] {number}"
        _check_keys(table, {"pin"}, {"pin"}, arc_where)
        pin_name = _text(table, "pin", arc_where)
        _require_input(cell, pin_name, arc_where)
        cell.pulse_widths.append(PulseWidth(pin_name))
    return cell


def _build_storage(storage, kind: str, inputs: list[str], pins: dict[str, Pin], where: str) -> dict:
    where = f"{where}: storage"
    if not isinstance(storage, dict):
        raise CellError(f"{where}: expected a table")
    group = _text(storage, "group", where, tuple(_STORAGE_KEYS))
    if group is None:
        raise CellError(f"{where}: missing key group")
    if KINDS[kind] != group:
        raise CellError(f"{where}: group {group} does not suit a {kind}")
    allowed, required = _STORAGE_KEYS[group]
    _check_keys(storage, allowed, required, where)
    for key in allowed - {"variables"}:
        _text(storage, key, where)
    if group == "clock_gate":
        _text(storage, "clock_gating_integrated_cell", where, CLOCK_GATE_STYLES)

    state_names: set[str] = set()
    if "variables" in storage:
        names = storage["variables"]
        if (not isinstance(names, list) or len(names) != 2 or len(set(names)) != 2
                or not all(isinstance(n, str) and _NAME.match(n) for n in names)):
            raise CellError(f"{where}: variables must name the stored value and its inverse, as [\"IQ\", \"IQ_N\"]")
        clash = sorted(set(names) & set(pins))
        if clash:
            raise CellError(f"{where}: variable {', '.join(clash)} is also a pin")
        state_names = set(names)

    # clock and data expressions
    clock = None
    clock_key = {"ff": "clocked_on", "latch": "enable", "clock_gate": "enable"}.get(group)
    if clock_key is not None:
        expr = _expression(storage[clock_key], set(inputs), f"{where}: {clock_key}")
        names = variables(expr)
        if len(names) != 1 or evaluate(expr, {n: 0 for n in names}) == evaluate(expr, {n: 1 for n in names}):
            raise CellError(f"{where}: {clock_key} {storage[clock_key]!r} must be one input pin or its inverse")
        clock = names.pop()
    data_key = {"ff": "next_state", "latch": "data_in", "clock_gate": "data_in"}.get(group)
    if data_key is not None:
        allowed_names = set(inputs) - {clock}
        if group == "ff":
            allowed_names |= state_names
        _expression(storage[data_key], allowed_names, f"{where}: {data_key}")
    for key in ("clear", "preset"):
        if key in storage:
            _expression(storage[key], set(inputs) - {clock}, f"{where}: {key}")
    return dict(storage)


def _check_clock_gate_pins(pins: dict[str, Pin], storage: dict, where: str) -> None:
    marked = {pin.clock_gate: pin for pin in pins.values() if pin.clock_gate}
    if storage["group"] != "clock_gate":
        if marked:
            raise CellError(f"{where}: clock_gate pin roles belong to clock-gate cells only")
        return
    named = [pin.clock_gate for pin in pins.values() if pin.clock_gate]
    if len(named) != len(set(named)):
        raise CellError(f"{where}: a clock_gate pin role is given to two pins")
    for role in ("clock", "enable", "out"):
        if role not in marked:
            raise CellError(f"{where}: no pin has clock_gate = \"{role}\"")
    for role, pin in marked.items():
        wanted = "output" if role == "out" else "input"
        if pin.direction != wanted:
            raise CellError(f"{where}: pin {pin.name} with clock_gate = \"{role}\" must be an {wanted}")
    clock = variables(parse_expression(storage["enable"]))
    if clock != {marked["clock"].name}:
        raise CellError(f"{where}: the latch enable {storage['enable']!r} is not the clock pin {marked['clock'].name}")
    # Both styles are posedge gates, whose latch is transparent while the clock is low
    if evaluate(parse_expression(storage["enable"]), {marked["clock"].name: 1}):
        raise CellError(f"{where}: a {storage['clock_gating_integrated_cell']} gate's latch is enabled by "
                        f"!{marked['clock'].name}, not {storage['enable']!r}")
    data = variables(parse_expression(storage["data_in"]))
    gating = {pin.name for role, pin in marked.items() if role in ("enable", "test")}
    if data != gating:
        raise CellError(f"{where}: data_in {storage['data_in']!r} must name the enable and test pins "
                        f"({', '.join(sorted(gating))})")


def _require_input(cell: Cell, name: str, where: str) -> None:
    if name not in cell.pins:
        raise CellError(f"{where}: {cell.short_name} has no pin {name}")
    if cell.pins[name].direction != "input":
        raise CellError(f"{where}: {name} is not an input of {cell.short_name}")


def _require_output(cell: Cell, name: str, where: str) -> None:
    if name not in cell.pins:
        raise CellError(f"{where}: {cell.short_name} has no pin {name}")
    if cell.pins[name].direction != "output":
        raise CellError(f"{where}: {name} is not an output of {cell.short_name}")


def _check_delay_arc(cell: Cell, arc: DelayArc, where: str) -> None:
    _require_output(cell, arc.pin, where)
    _require_input(cell, arc.related_pin, where)
    if arc.timing_type not in DELAY_TYPES:
        raise CellError(f"{where}: timing_type {arc.timing_type!r} is not one of {', '.join(DELAY_TYPES)}")
    if arc.timing_sense not in TIMING_SENSES:
        raise CellError(f"{where}: timing_sense {arc.timing_sense!r} is not one of {', '.join(TIMING_SENSES)}")
    if arc.side is not None:
        _expression(arc.side, set(cell.inputs) - {arc.related_pin}, f"{where}: side")
    if arc.timing_type in ("rising_edge", "falling_edge") and _has_model(cell):
        clock, opening = _clock(cell)
        if arc.related_pin != clock:
            raise CellError(f"{where}: an edge arc must start at the clock pin {clock}")
        if arc.timing_type != f"{opening}_edge":
            raise CellError(f"{where}: {clock} moves the output on its {opening} edge, not on {arc.timing_type}")


def _check_constraint_arc(cell: Cell, arc: ConstraintArc, where: str) -> None:
    _require_input(cell, arc.pin, where)
    _require_input(cell, arc.related_pin, where)
    if arc.pin == arc.related_pin:
        raise CellError(f"{where}: {arc.pin} is constrained against itself")
    for timing_type in arc.types:
        if timing_type not in CONSTRAINT_TYPES:
            raise CellError(f"{where}: {timing_type!r} is not one of {', '.join(CONSTRAINT_TYPES)}")
    if arc.when is not None:
        _expression(arc.when, set(cell.pins), f"{where}: when")
    elif arc.exclusive:
        raise CellError(f"{where}: exclusive needs a when")
    if _has_model(cell):
        clock, _ = _clock(cell)
        capture = captures_on(cell)
        if arc.related_pin != clock:
            raise CellError(f"{where}: constraints are related to the clock pin {clock}, not {arc.related_pin}")
        wrong = [t for t in arc.types if not t.endswith(f"_{capture}")]
        if wrong:
            raise CellError(f"{where}: {', '.join(wrong)} on {clock}, which captures on its {capture} edge")


# LOGIC MODEL

_OTHER_EDGE = {"rising": "falling", "falling": "rising"}


def _has_model(cell: Cell) -> bool:
    return cell.storage["group"] in ("ff", "latch", "clock_gate")


def _transparent(cell: Cell) -> bool:
    # a clock gate's enable latch follows the latch model
    return cell.storage["group"] in ("latch", "clock_gate")


def _require_model(cell: Cell) -> None:
    if not _has_model(cell):
        raise CellError(f"{cell.short_name}: the logic model does not cover group {cell.storage['group']} yet")


def _clock(cell: Cell) -> tuple[str, str]:
    # the clock pin and the edge on which the storage opens
    key = "clocked_on" if cell.storage["group"] == "ff" else "enable"
    expr = parse_expression(cell.storage[key])
    pin = variables(expr).pop()
    return pin, "rising" if evaluate(expr, {pin: 1}) else "falling"


def clock_of(cell: Cell) -> tuple[str, int]:
    """The clock or enable pin and the level at which it captures (ff) or is transparent (latch)."""
    _require_model(cell)
    pin, opening = _clock(cell)
    return pin, 1 if opening == "rising" else 0


def captures_on(cell: Cell) -> str:
    """Edge of the clock pin at which the stored value is decided, as in setup_<edge>."""
    _, opening = _clock(cell)
    return opening if cell.storage["group"] == "ff" else _OTHER_EDGE[opening]


def _state_name(cell: Cell) -> str:
    return cell.storage["variables"][0]


def _with_state(cell: Cell, values: dict[str, int], stored: int | None = None) -> dict[str, int]:
    state, inverse = cell.storage["variables"]
    if stored is None:
        if state not in values:
            raise CellError(f"{cell.short_name}: no value for the stored state {state} in {_state_text(values)}")
        stored = values[state]
    return {**values, state: stored, inverse: 1 - stored}


def _asserted(cell: Cell, key: str, values: dict[str, int]) -> bool:
    return key in cell.storage and evaluate(parse_expression(cell.storage[key]), values) == 1


def forced(cell: Cell, values: dict[str, int]) -> int | None:
    """Value that an asserted clear or preset forces, or None."""
    clear = _asserted(cell, "clear", values)
    preset = _asserted(cell, "preset", values)
    if clear and preset:
        raise CellError(f"{cell.short_name}: clear and preset both asserted in {_state_text(values)}")
    if clear:
        return 0
    if preset:
        return 1
    return None


def _hold(cell: Cell, values: dict[str, int]) -> int:
    # stored value once static inputs have settled, before any clock edge
    values = _with_state(cell, values)
    value = forced(cell, values)
    if value is not None:
        return value
    if _transparent(cell) and evaluate(parse_expression(cell.storage["enable"]), values):
        return evaluate(parse_expression(cell.storage["data_in"]), values)
    return values[_state_name(cell)]


def next_state(cell: Cell, values: dict[str, int]) -> int:
    _require_model(cell)
    if _transparent(cell):
        return _hold(cell, values)
    values = _with_state(cell, values)
    value = forced(cell, values)
    if value is not None:
        return value
    return evaluate(parse_expression(cell.storage["next_state"]), values)


def hold(cell: Cell, values: dict[str, int]) -> int:
    """Stored value once the inputs in values have settled, with no capturing edge."""
    _require_model(cell)
    return _hold(cell, values)


def _captured(cell: Cell, values: dict[str, int]) -> int:
    # value stored at the capturing edge; a latch captures data_in as the enable closes
    if cell.storage["group"] == "ff":
        return next_state(cell, values)
    clock, opening = _clock(cell)
    return next_state(cell, {**values, clock: 1 if opening == "rising" else 0})


def output_values(cell: Cell, values: dict[str, int], stored: int) -> dict[str, int]:
    full = _with_state(cell, values, stored)
    return {name: evaluate(parse_expression(cell.pins[name].function), full) for name in cell.outputs}


def _assignments(names: list[str]):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def _state_text(values: dict[str, int]) -> str:
    return " ".join(f"{name}={value}" for name, value in values.items()) or "no state"


# SENSITISATION RULE

def check_when(cell: Cell, arc: ConstraintArc) -> None:
    _require_model(cell)
    where = f"{cell.short_name} {arc.pin} to {arc.related_pin}"
    _check_constraint_arc(cell, arc, where)
    condition = None
    if arc.when is not None:
        where = f"{where} when {arc.when!r}"
        condition = parse_expression(arc.when)
        named = variables(condition) & {arc.pin, arc.related_pin}
        if named:
            raise WhenError(f"{where}: the condition names {', '.join(sorted(named))}, which moves during the check")

    state = _state_name(cell)
    others = [name for name in cell.inputs if name not in (arc.pin, arc.related_pin)]
    missing, leaking, reaching, holding = [], [], [], 0
    total = 2 ** (len(others) + 1)
    for values in _assignments(others + [state]):
        depends = _captured(cell, {**values, arc.pin: 0}) != _captured(cell, {**values, arc.pin: 1})
        if depends:
            reaching.append(values)
        if condition is None:
            continue
        observed = {**values, **output_values(cell, values, values[state])}
        if evaluate(condition, observed):
            holding += 1
            if not depends:
                missing.append(values)
        elif arc.exclusive and depends:
            leaking.append(values)

    if not reaching:
        raise WhenError(f"{where}: {arc.pin} never reaches the stored state")
    if condition is None:
        return
    if holding == 0:
        raise WhenError(f"{where}: the condition never holds")
    if missing:
        raise WhenError(
            f"{where}: the stored state does not depend on {arc.pin} in {len(missing)} of the {holding} "
            f"states where the condition holds ({_state_text(missing[0])})"
        )
    if leaking:
        raise WhenError(
            f"{where}: the stored state depends on {arc.pin} in {len(leaking)} of the {total - holding} "
            f"states where the exclusive condition is false ({_state_text(leaking[0])})"
        )


def check_cell(cell: Cell) -> None:
    for arc in cell.constraints:
        check_when(cell, arc)


def data_pins_without_checks(cell: Cell) -> list[str]:
    _require_model(cell)
    key = "next_state" if cell.storage["group"] == "ff" else "data_in"
    named = variables(parse_expression(cell.storage[key]))
    unchecked = []
    for pin in (name for name in cell.inputs if name in named):
        types = [t for arc in cell.constraints if arc.pin == pin for t in arc.types]
        if not any(t.startswith("setup_") for t in types) or not any(t.startswith("hold_") for t in types):
            unchecked.append(pin)
    return unchecked


# SIDE AND STATIC STATES

def side_states(cell: Cell, arc: DelayArc, output_edge: str) -> list[dict[str, int]]:
    _require_model(cell)
    where = f"{cell.short_name} {arc.related_pin} to {arc.pin} {arc.timing_type}"
    _check_delay_arc(cell, arc, where)
    if output_edge not in ("rise", "fall"):
        raise CellError(f"{where}: output edge {output_edge!r} is neither rise nor fall")
    new = 1 if output_edge == "rise" else 0

    edge_arc = arc.timing_type in ("rising_edge", "falling_edge")
    if edge_arc:
        before, after = (0, 1) if arc.timing_type == "rising_edge" else (1, 0)
    elif arc.timing_sense == "positive_unate":
        before, after = 1 - new, new
    elif arc.timing_sense == "negative_unate":
        before, after = new, 1 - new
    else:
        raise CellError(f"{where}: a non_unate {arc.timing_type} arc has no single input edge per output edge")

    side = parse_expression(arc.side) if arc.side is not None else None
    state = _state_name(cell)
    others = [name for name in cell.inputs if name != arc.related_pin]
    found = []
    for values in _assignments(others + [state]):
        if side is not None and not evaluate(side, values):
            continue
        start = {**values, arc.related_pin: before}
        if _hold(cell, start) != values[state]:
            continue
        end = {**values, arc.related_pin: after}
        if edge_arc and cell.storage["group"] == "ff":
            stored = next_state(cell, start)
        else:
            stored = _hold(cell, end)
        output_before = output_values(cell, start, values[state])[arc.pin]
        output_after = output_values(cell, end, stored)[arc.pin]
        if output_before == 1 - new and output_after == new:
            found.append(values)
    if not found:
        raise CellError(f"{where}: no state in which {arc.pin} can {output_edge}")
    return found


def leakage_when(cell: Cell, values: dict[str, int]) -> str:
    state = _state_name(cell)
    outputs = output_values(cell, values, values[state])
    levels = [(name, values[name]) for name in cell.inputs] + list(outputs.items())
    return "&".join(name if level else f"!{name}" for name, level in levels)


def static_states(cell: Cell) -> list[tuple[dict[str, int], str]]:
    _require_model(cell)
    state = _state_name(cell)
    result = []
    for values in _assignments(cell.inputs + [state]):
        if _hold(cell, values) == values[state]:
            result.append((values, leakage_when(cell, values)))
    return result
