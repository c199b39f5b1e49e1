"""Binned BSIM4 model cards of the kit's model library"""

import ast
import dataclasses
import functools
import math
import operator
import pathlib
import re

# Geometry offsets with their BSIM4 defaults
OFFSET_DEFAULTS = {
    "xl": 0.0, "xw": 0.0, "lint": 0.0, "wint": 0.0,
    "ll": 0.0, "lw": 0.0, "lwl": 0.0, "lln": 1.0, "lwn": 1.0,
    "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wln": 1.0, "wwn": 1.0,
}
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")

# Parameters that BSIM4 takes from the model alone, without bin terms
UNBINNED = ("toxe", "toxm", "epsrox", "tnom", "binunit")

# Compare bin edges with a relative margin, because ngspice multiplies the
# drawn size by the scale option and 5 * 1e-6 lands just below 5E-6.
EDGE_MARGIN = 1e-9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)")

OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow,
    ast.USub: operator.neg, ast.UAdd: operator.pos,
}

# Read Monte Carlo draws as their mean. The corner sections multiply every
# draw by a switch that is zero, so ngspice gives the same nominal value.
FUNCTIONS = {
    "agauss": lambda mean, *_: mean,
    "gauss": lambda mean, *_: mean,
    "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log,
    "abs": abs, "min": min, "max": max, "pow": math.pow,
}


class ModelCardError(Exception):
    """A model library, section, device, bin or card value that cannot be read."""


@dataclasses.dataclass(frozen=True)
class Definition:
    text: str
    where: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    where: str
    parameters: dict
    models: dict


@dataclasses.dataclass
class Section:
    library: pathlib.Path
    name: str
    parameters: dict
    subcircuits: dict


@dataclasses.dataclass(frozen=True)
class BinnedCard:
    """The bin that one finger selects, its effective size and its binned values."""

    device: str
    model: str
    where: str
    limits: dict
    length_m: float
    width_m: float
    leff_m: float
    weff_m: float
    values: dict


# Library files

def logical_lines(path):
    """Return (line number, text) of a SPICE file with continuations joined and comments dropped."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelCardError(f"{path}: cannot read the model file: {error}") from error
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelCardError(f"{path}:{number}: continuation line without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def assignments(text, where):
    """Split 'a = 1 b = {x + 2}' into names and value texts, splitting outside brackets only."""
    starts = []
    depth = 0
    position = 0
    while position < len(text):
        character = text[position]
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif depth == 0 and (position == 0 or not (text[position - 1].isalnum() or text[position - 1] in "_.")):
            match = ASSIGNMENT.match(text, position)
            if match:
                starts.append(match)
                position = match.end()
                continue
        position += 1
    if depth != 0:
        raise ModelCardError(f"{where}: unbalanced brackets in '{text.strip()}'")
    head = text[:starts[0].start()] if starts else text
    if head.strip():
        raise ModelCardError(f"{where}: unparsed text '{head.strip()}'")
    values = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise ModelCardError(f"{where}: {match.group(1)} has no value")
        values[match.group(1).lower()] = value
    return values


def section_lines(library, section):
    """Return the lines of one .lib section of a library, each with its file and line number."""
    library = pathlib.Path(library)
    lines = logical_lines(library)
    for index, (_, line) in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".lib" and len(fields) == 2 and fields[1].lower() == section.lower():
            break
    else:
        raise ModelCardError(f"{library}: no section .lib {section}")
    body = []
    for number, line in lines[index + 1:]:
        fields = line.split()
        if fields[0].lower() == ".endl":
            return body
        if fields[0].lower() == ".lib" and len(fields) == 2:
            break
        body.append((library, number, line))
    raise ModelCardError(f"{library}: section .lib {section} has no .endl")


def expanded(entries, seen=()):
    """Yield the lines of a section with every .include and .lib call read in place, as ngspice reads them."""
    for path, number, line in entries:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword in (".include", ".inc") or (keyword == ".lib" and len(fields) == 3):
            if len(fields) < 2:
                raise ModelCardError(f"{path}:{number}: {keyword} names no file")
            target = (path.parent / fields[1].strip("'\"")).resolve()
            if target in seen:
                raise ModelCardError(f"{path}:{number}: {target} includes itself")
            if keyword == ".lib":
                inner = section_lines(target, fields[2])
            else:
                inner = [(target, inner_number, text) for inner_number, text in logical_lines(target)]
            yield from expanded(inner, seen + (target,))
        else:
            yield path, number, line


# Keep each section once per process. A library that changes on disk during
# a run is not read again.
@functools.lru_cache(maxsize=16)
def load_section(library, section):
    """Read the parameters and subcircuits that one section of a library defines.

    Each name maps to the list of its definitions, so that a name defined twice
    fails only where it is used.
    """
    library = pathlib.Path(library)
    if not library.is_file():
        raise ModelCardError(f"no model library at {library}")
    parameters = {}
    subcircuits = {}
    current = None
    for path, number, line in expanded(section_lines(library, section)):
        where = f"{path}:{number}"
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ModelCardError(f"{where}: .subckt inside subcircuit {current.name}")
            if len(fields) < 2:
                raise ModelCardError(f"{where}: .subckt without a name")
            current = Subcircuit(fields[1].lower(), where, {}, {})
            subcircuits.setdefault(current.name, []).append(current)
        elif keyword == ".ends":
            current = None
        elif keyword == ".param":
            scope = parameters if current is None else current.parameters
            for name, value in assignments(line[len(fields[0]):], where).items():
                scope.setdefault(name, []).append(Definition(value, where))
        elif keyword == ".model" and current is not None:
            if len(fields) < 3:
                raise ModelCardError(f"{where}: .model needs a name and a type")
            body = line.split(None, 3)[3] if len(fields) > 3 else ""
            current.models.setdefault(fields[1].lower(), []).append(Definition(body.strip().strip("()"), where))
    return Section(library, section, parameters, subcircuits)


def single(definitions, what):
    """Return the one definition of a name, or fail where several disagree."""
    texts = {definition.text for definition in definitions}
    if len(texts) > 1:
        places = ", ".join(definition.where for definition in definitions)
        raise ModelCardError(f"{what} is defined {len(definitions)} times with different values, at {places}")
    return definitions[-1]


# Expressions

def python_text(text):
    """Turn a SPICE expression into Python syntax: braces, unit suffixes and the caret."""
    text = text.replace("{", "(").replace("}", ")").replace("^", "**")

    def number(match):
        value, suffix = match.groups()
        return f"({value}*{SUFFIXES[suffix.lower()]!r})" if suffix else value

    return NUMBER.sub(number, text)


class Scope:
    """Names visible inside one subcircuit: its instance values, its own parameters, then the section's."""

    def __init__(self, section, local=None, instance=None):
        self.section = section
        self.local = local or {}
        self.values = {name.lower(): float(value) for name, value in (instance or {}).items()}
        self.busy = set()

    def lookup(self, name, where):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        definitions = self.local.get(name) or self.section.parameters.get(name)
        if not definitions:
            raise ModelCardError(f"{where}: parameter {name} is not defined in section {self.section.name} of {self.section.library}")
        definition = single(definitions, f"parameter {name}")
        if name in self.busy:
            raise ModelCardError(f"{definition.where}: parameter {name} depends on itself")
        self.busy.add(name)
        value = self.evaluate(definition.text, f"{definition.where}: parameter {name}")
        self.busy.discard(name)
        self.values[name] = value
        return value

    def evaluate(self, text, where):
        """Return the value of a SPICE expression, failing with where on anything it cannot read."""
        try:
            tree = ast.parse(python_text(text).strip(), mode="eval")
        except SyntaxError as error:
            raise ModelCardError(f"{where}: cannot read the expression '{text}'") from error
        try:
            value = self.node(tree.body, where, text)
            if isinstance(value, complex) or not math.isfinite(value):
                raise ModelCardError(f"{where}: '{text}' is not a finite real number")
        except (ArithmeticError, ValueError, TypeError) as error:
            raise ModelCardError(f"{where}: cannot evaluate '{text}': {error}") from error
        return float(value)

    def node(self, node, where, text):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.Name):
            return self.lookup(node.id, where)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.left, where, text), self.node(node.right, where, text))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.operand, where, text))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS and not node.keywords:
            return FUNCTIONS[node.func.id.lower()](*(self.node(argument, where, text) for argument in node.args))
        raise ModelCardError(f"{where}: cannot read the expression '{text}'")


class Card:
    """One .model card, whose values are evaluated when asked for."""

    def __init__(self, name, definition, scope):
        self.name = name
        self.where = f"{definition.where}: card {name}"
        self.texts = assignments(definition.text, self.where)
        self.scope = scope

    def __contains__(self, key):
        return key in self.texts

    def value(self, key, default=None):
        if key not in self.texts:
            if default is None:
                raise ModelCardError(f"{self.where} gives no {key}")
            return default
        return self.scope.evaluate(self.texts[key], f"{self.where}: {key}")


# Bins

def in_bin(size, low, high):
    """Return whether low <= size < high, with both edges compared within EDGE_MARGIN."""
    return size >= low * (1 - EDGE_MARGIN) and size < high * (1 - EDGE_MARGIN)


def binned_cards(section, device):
    """Return the subcircuit of a device and every binned card of the one model it uses."""
    found = section.subcircuits.get(device.lower())
    if not found:
        raise ModelCardError(f"section {section.name} of {section.library} defines no subcircuit {device}")
    if len(found) > 1:
        raise ModelCardError(f"subcircuit {device} is defined {len(found)} times, at {', '.join(item.where for item in found)}")
    subcircuit = found[0]
    bins = {}
    for name, definitions in subcircuit.models.items():
        base, _, index = name.rpartition(".")
        if base and index.isdigit():
            bins.setdefault(base, {})[name] = single(definitions, f"card {name}")
    if len(bins) != 1:
        raise ModelCardError(
            f"{subcircuit.where}: subcircuit {device} holds binned cards of {len(bins)} models "
            f"({', '.join(sorted(bins)) or 'none'}), expected one"
        )
    return subcircuit, next(iter(bins.values()))


def select_bin(library, section_name, device, width_um, length_um, fingers_per_instance=1):
    """Return the card that one instance of the given drawn size selects, with its limits.

    ngspice takes the card with lmin <= L < lmax and wmin <= W < wmax, for the
    drawn L and the width of one finger, W / nf.
    """
    section = load_section(pathlib.Path(library), section_name)
    subcircuit, definitions = binned_cards(section, device)
    scope = Scope(section, subcircuit.parameters, {"l": length_um, "w": width_um, "nf": fingers_per_instance})
    length_m = length_um * 1e-6
    width_m = width_um * 1e-6 / fingers_per_instance
    chosen = []
    for name, definition in definitions.items():
        card = Card(name, definition, scope)
        limits = {key: card.value(key) for key in BIN_LIMITS}
        if in_bin(length_m, limits["lmin"], limits["lmax"]) and in_bin(width_m, limits["wmin"], limits["wmax"]):
            chosen.append((card, limits))
    what = f"{device} in section {section_name} of {library}"
    size = f"W = {width_um:g} um, L = {length_um:g} um"
    if not chosen:
        raise ModelCardError(f"{what}: no bin holds {size}")
    if len(chosen) > 1:
        raise ModelCardError(f"{what}: bins {', '.join(card.name for card, _ in chosen)} all hold {size}")
    card, limits = chosen[0]
    return card, limits, length_m, width_m


def effective_size(card, length_m, width_m):
    """Return Leff and Weff in metres from the card's own length and width offsets, as BSIM4 takes them."""
    offsets = {key: card.value(key, default) for key, default in OFFSET_DEFAULTS.items()}
    length_new = length_m + offsets["xl"]
    width_new = width_m + offsets["xw"]
    if length_new <= 0 or width_new <= 0:
        raise ModelCardError(f"{card.where}: L + xl {length_new:.4g} m and W + xw {width_new:.4g} m must be positive")

    # Length offset
    length_power = length_new ** offsets["lln"]
    width_power = width_new ** offsets["lwn"]
    length_offset = (offsets["lint"] + offsets["ll"] / length_power + offsets["lw"] / width_power
                     + offsets["lwl"] / (length_power * width_power))

    # Width offset
    length_power = length_new ** offsets["wln"]
    width_power = width_new ** offsets["wwn"]
    width_offset = (offsets["wint"] + offsets["wl"] / length_power + offsets["ww"] / width_power
                    + offsets["wwl"] / (length_power * width_power))

    leff = length_new - 2 * length_offset
    weff = width_new - 2 * width_offset
    if leff <= 0 or weff <= 0:
        raise ModelCardError(f"{card.where}: Leff {leff:.4g} m and Weff {weff:.4g} m must be positive")
    return leff, weff


def binned_value(card, name, leff, weff, default=None):
    """Return P = P0 + LP/Leff + WP/Weff + PP/(Leff Weff) of one parameter of a card."""
    unit = 1e-6 if card.value("binunit", 1.0) == 1 else 1.0
    terms = [card.value(prefix + name, 0.0) for prefix in ("l", "w", "p")]
    return card.value(name, default) + terms[0] * unit / leff + terms[1] * unit / weff + terms[2] * unit**2 / (leff * weff)


def device_card(library, section_name, device, width_um, length_um, parameters, fingers_per_instance=1):
    """Return the bin that one instance selects and the values of the named parameters.

    parameters maps each name to its default, or to None where the card must give it.
    """
    card, limits, length_m, width_m = select_bin(library, section_name, device, width_um, length_um, fingers_per_instance)
    leff, weff = effective_size(card, length_m, width_m)
    values = {}
    for name, default in parameters.items():
        if name in UNBINNED:
            values[name] = card.value(name, default)
        else:
            values[name] = binned_value(card, name, leff, weff, default)
    return BinnedCard(
        device=device,
        model=card.name,
        where=card.where,
        limits=limits,
        length_m=length_m,
        width_m=width_m,
        leff_m=leff,
        weff_m=weff,
        values=values,
    )
