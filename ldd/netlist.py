import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasurementError
from .names import GROUND_NAMES, LOW_VOLTAGE_MOS

KIT_PRIMITIVE_PREFIX = "sky130_fd_pr__"
LOW_VOLTAGE_PATTERN = re.compile(LOW_VOLTAGE_MOS)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", re.IGNORECASE)
SUFFIX = re.compile(r"(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
IDENTIFIER = re.compile(r"[a-z_][a-z0-9_]*", re.IGNORECASE)


@dataclass
class Line:
    text: str
    path: Path
    number: int

    def where(self):
        return f"{self.path}:{self.number}"


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    line: Line


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


# numbers and expressions

def parse_number(text):
    """A SPICE number with an optional scale suffix and unit letters (10n, 1meg, 800ps)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    tail = SUFFIX.fullmatch(text[match.end():])
    if tail is None:
        raise ValueError(f"'{text}' is not a number")
    scale = SCALE[tail.group(1).lower()] if tail.group(1) else 1.0
    return float(match.group(0)) * scale


def _expression_tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        character = text[position]
        if character.isspace():
            position += 1
            continue
        number = NUMBER.match(text, position)
        if number and (character.isdigit() or character == "."):
            end = number.end()
            while end < len(text) and text[end].isalpha():
                end += 1
            tokens.append(("number", parse_number(text[position:end])))
            position = end
            continue
        identifier = IDENTIFIER.match(text, position)
        if identifier:
            tokens.append(("name", identifier.group(0).lower()))
            position = identifier.end()
            continue
        if character in "+-*/()":
            tokens.append(("operator", character))
            position += 1
            continue
        raise ValueError(f"can't read '{text}' at '{text[position:]}'")
    return tokens


def evaluate(text, lookup):
    """Evaluate + - * / and parentheses over numbers and names resolved by lookup."""
    tokens = _expression_tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def expression():
        value = term()
        while peek() in (("operator", "+"), ("operator", "-")):
            value = value + term() if take()[1] == "+" else value - term()
        return value

    def term():
        value = unary()
        while peek() in (("operator", "*"), ("operator", "/")):
            if take()[1] == "*":
                value *= unary()
            else:
                divisor = unary()
                if divisor == 0:
                    raise ValueError(f"division by zero in '{text}'")
                value /= divisor
        return value

    def unary():
        if peek() in (("operator", "+"), ("operator", "-")):
            return -unary() if take()[1] == "-" else unary()
        return atom()

    def atom():
        kind, value = take()
        if kind == "number":
            return value
        if kind == "name":
            return lookup(value)
        if (kind, value) == ("operator", "("):
            inner = expression()
            if take() != ("operator", ")"):
                raise ValueError(f"unbalanced parentheses in '{text}'")
            return inner
        raise ValueError(f"can't read '{text}'")

    if not tokens:
        raise ValueError("empty expression")
    result = expression()
    if position != len(tokens):
        raise ValueError(f"can't read '{text}'")
    return result


def _strip_value(text):
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
        return text[1:-1]
    return text


# lines and tokens

def _strip_comment(text):
    if ";" in text:
        text = text[:text.index(";")]
    match = re.search(r"(^|\s)\$", text)
    if match:
        text = text[:match.start()]
    return text.rstrip()


def split_tokens(text):
    """Split at blanks outside braces and quotes, joining 'a = b' into 'a=b'."""
    tokens = []
    current = ""
    depth = 0
    quote = None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character == "{":
            depth += 1
            current += character
        elif character == "}":
            depth -= 1
            current += character
        elif character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if quote or depth:
        raise ValueError("unbalanced braces or quotes")
    if current:
        tokens.append(current)

    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def _logical_lines(path, skip_title):
    try:
        physical = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    lines = []
    for number, text in enumerate(physical, start=1):
        if skip_title and number == 1:
            continue
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = _strip_comment(stripped)
        if body.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}:{number}: continuation with no line to continue")
            lines[-1].text += " " + body[1:].strip()
            continue
        if body:
            lines.append(Line(body, Path(path), number))
    return lines


# deck

class Deck:
    def __init__(self, path, kit_root=None):
        self.path = Path(path)
        if kit_root is None:
            kit_root = os.environ.get("PDK_ROOT")
        self.kit_root = Path(os.path.realpath(kit_root)) if kit_root else None
        self.subcircuits = {}
        self.top = []
        self.globals = set()
        self.parameters = {}
        self._read()

    # reading

    def _is_kit(self, path, line):
        if self.kit_root is None:
            raise MeasurementError(f"{line.where()}: PDK_ROOT is not set, so the kit's "
                                   "libraries can't be told from the project's files")
        resolved = Path(os.path.realpath(path))
        return resolved == self.kit_root or self.kit_root in resolved.parents

    def _resolve(self, token, line):
        target = Path(_strip_value(token))
        if not target.is_absolute():
            target = line.path.parent / target
        return target

    def _expand(self, lines, stack):
        """Drop control blocks and read includes and library sections in place."""
        expanded = []
        in_control = False
        for line in lines:
            lower = line.text.lower()
            keyword = lower.split()[0]
            if in_control:
                if keyword == ".endc":
                    in_control = False
                continue
            if keyword == ".control":
                in_control = True
                continue
            if keyword in (".include", ".inc", ".lib"):
                expanded.extend(self._include(line, keyword, stack))
                continue
            expanded.append(line)
        if in_control:
            raise MeasurementError(f"{lines[-1].path}: .control has no .endc")
        return expanded

    def _include(self, line, keyword, stack):
        tokens = line.text.split()
        if keyword == ".lib":
            if len(tokens) != 3:
                raise MeasurementError(f"{line.where()}: unreadable library call '{line.text}'")
            section = tokens[2].lower()
        elif len(tokens) != 2:
            raise MeasurementError(f"{line.where()}: unreadable include '{line.text}'")
        target = self._resolve(tokens[1], line)
        if self._is_kit(target, line):
            return []
        if not target.is_file():
            raise MeasurementError(f"{line.where()}: included file {target} is missing")
        key = (os.path.realpath(target), section if keyword == ".lib" else None)
        if key in stack:
            raise MeasurementError(f"{line.where()}: {target} includes itself")
        lines = _logical_lines(target, skip_title=False)
        if keyword == ".lib":
            lines = self._section(lines, section, target)
        return self._expand(lines, stack + [key])

    @staticmethod
    def _section(lines, section, path):
        chosen = []
        inside = False
        found = False
        for line in lines:
            tokens = line.text.lower().split()
            if tokens[0] == ".lib" and len(tokens) == 2:
                inside = tokens[1] == section
                found = found or inside
                continue
            if tokens[0] == ".endl":
                inside = False
                continue
            if inside:
                chosen.append(line)
        if not found:
            raise MeasurementError(f"{path} has no library section {section}")
        return chosen

    def _read(self):
        if not self.path.is_file():
            raise MeasurementError(f"netlist {self.path} is missing")
        lines = self._expand(_logical_lines(self.path, skip_title=True),
                             [(os.path.realpath(self.path), None)])
        open_subcircuits = []
        for line in lines:
            tokens = line.text.split()
            keyword = tokens[0].lower()
            if keyword.startswith("."):
                self._command(line, keyword, open_subcircuits)
            elif keyword[0].isalpha():
                element = self._element(line)
                if element is not None:
                    scope = open_subcircuits[-1].elements if open_subcircuits else self.top
                    scope.append(element)
            else:
                raise MeasurementError(f"{line.where()}: unparsable line '{line.text}'")
        if open_subcircuits:
            raise MeasurementError(f"{self.path}: .subckt {open_subcircuits[-1].name} has no .ends")

    def _command(self, line, keyword, open_subcircuits):
        if keyword not in (".subckt", ".ends", ".global", ".param"):
            return
        try:
            tokens = split_tokens(line.text)
        except ValueError as error:
            raise MeasurementError(f"{line.where()}: {error}") from None
        if keyword == ".subckt":
            positional = [token.lower() for token in tokens[1:]
                          if "=" not in token and token.lower() != "params:"]
            if not positional:
                raise MeasurementError(f"{line.where()}: .subckt has no name")
            name = positional[0]
            if name in self.subcircuits:
                raise MeasurementError(f"{line.where()}: subcircuit {name} is defined twice")
            subcircuit = Subcircuit(name, positional[1:])
            self.subcircuits[name] = subcircuit
            open_subcircuits.append(subcircuit)
        elif keyword == ".ends":
            if not open_subcircuits:
                raise MeasurementError(f"{line.where()}: .ends with no open .subckt")
            closed = open_subcircuits.pop()
            if len(tokens) > 1 and tokens[1].lower() != closed.name:
                raise MeasurementError(f"{line.where()}: .ends {tokens[1]} closes {closed.name}")
        elif keyword == ".global":
            self.globals.update(token.lower() for token in tokens[1:])
        elif keyword == ".param" and not open_subcircuits:
            for token in tokens[1:]:
                name, equals, value = token.partition("=")
                if not equals or not IDENTIFIER.fullmatch(name) or not value:
                    raise MeasurementError(f"{line.where()}: unreadable parameter '{token}'")
                self.parameters[name.lower()] = (value, line)

    def _element(self, line):
        kind = line.text[0].lower()
        if kind not in "xm":
            return None
        try:
            tokens = [token for token in split_tokens(line.text) if token.lower() != "params:"]
        except ValueError as error:
            raise MeasurementError(f"{line.where()}: {error}") from None
        positional = []
        for index, token in enumerate(tokens):
            if "=" in token:
                if not all("=" in rest for rest in tokens[index:]):
                    raise MeasurementError(f"{line.where()}: unparsable line '{line.text}'")
                break
            positional.append(token.lower())
        if kind == "x":
            if len(positional) < 2:
                raise MeasurementError(f"{line.where()}: instance with no subcircuit '{line.text}'")
            return Instance(positional[0], positional[1:-1], positional[-1], line)
        if len(positional) < 6:
            raise MeasurementError(f"{line.where()}: MOS line with too few fields '{line.text}'")
        return Instance(positional[0], positional[1:5], positional[5], line)

    # parameters

    def parameter(self, name, _seen=()):
        name = name.lower()
        if name not in self.parameters:
            raise MeasurementError(f"parameter {name} is not defined in {self.path}")
        if name in _seen:
            raise MeasurementError(f"parameter {name} is defined in terms of itself")
        text, line = self.parameters[name]
        try:
            value = evaluate(_strip_value(text), lambda other: self.parameter(other, _seen + (name,)))
        except ValueError as error:
            raise MeasurementError(f"{line.where()}: parameter {name}: {error}") from None
        return value

    def has_parameter(self, name):
        return name.lower() in self.parameters

    # flattening

    def devices(self):
        """Every 1.8 V MOS device, by instance path, with its terminals as hierarchical nets."""
        devices = []
        self._visit(self.top, "", {}, devices, ())
        return devices

    def _net(self, node, prefix, ports):
        if node in GROUND_NAMES:
            return "0"
        if node in self.globals:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def _visit(self, elements, prefix, ports, devices, stack):
        for element in elements:
            nets = [self._net(node, prefix, ports) for node in element.nodes]
            name = prefix + element.name
            if LOW_VOLTAGE_PATTERN.fullmatch(element.cell):
                if len(nets) != 4:
                    raise MeasurementError(f"{element.line.where()}: {element.cell} needs four nodes, "
                                           f"{len(nets)} are given")
                devices.append(Device(name, element.cell, *nets))
                continue
            if element.name[0] == "m":
                continue
            subcircuit = self.subcircuits.get(element.cell)
            if subcircuit is None:
                if element.cell.startswith(KIT_PRIMITIVE_PREFIX):
                    continue
                raise MeasurementError(f"{element.line.where()}: subcircuit {element.cell} is not defined")
            if len(subcircuit.ports) != len(nets):
                raise MeasurementError(f"{element.line.where()}: {element.cell} has "
                                       f"{len(subcircuit.ports)} ports, {len(nets)} nodes are given")
            if subcircuit.name in stack:
                raise MeasurementError(f"{element.line.where()}: {subcircuit.name} instantiates itself")
            self._visit(subcircuit.elements, name + ".", dict(zip(subcircuit.ports, nets)),
                        devices, stack + (subcircuit.name,))


def read_deck(folder_or_path, kit_root=None):
    path = Path(folder_or_path)
    if path.is_dir():
        path = path / "run.sp"
    return Deck(path, kit_root)
