"""Capacitor unit counts of the modulator, read from the integrator netlist.

Every cap_cmim instance is counted by the two nets it joins, after the subcircuits are expanded
into the integrator at stage 1 and at stage 2.  An array's units join one fixed pair of nets on
each side, so a unit that joins any other pair is refused, as is a second unit shape in a stage.
"""

import math
import re
from collections import Counter
from dataclasses import dataclass

from .loop import Capacitors

TOP = "integrator"
UNIT_MODEL = "cap_cmim"

ARRAYS = {
    1: {"c1": ("TOP", "BOT"), "c2": ("SUM", "OUT")},
    2: {"c3": ("TOP", "BOT3"), "c4": ("TOP", "BOT4"), "c5": ("SUM", "OUT")},
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
CONDITION = re.compile(r"^\.if\s*\(\s*stage\s*==\s*(\d+)\s*\)$", re.IGNORECASE)


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip("{}"))
    if not match:
        raise ValueError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def statements(text):
    """Logical lines: comments dropped, continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in joined]


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


def subcircuits(text):
    found = {}
    current = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} opens inside {current.name}")
            current = Subcircuit(words[1].lower(), [w.upper() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(words)
    if current is not None:
        raise ValueError(f".subckt {current.name} has no .ends")
    return found


def active(body, stage):
    """The lines of a body that the integrator elaborates at one stage."""
    kept = []
    branches = []
    for words in body:
        keyword = words[0].lower()
        if keyword == ".if":
            match = CONDITION.match(" ".join(words))
            if not match:
                raise ValueError(f"cannot decide {' '.join(words)!r}")
            branches.append(int(match.group(1)) == stage)
        elif keyword == ".else":
            if not branches:
                raise ValueError(".else without .if")
            branches[-1] = not branches[-1]
        elif keyword == ".endif":
            if not branches:
                raise ValueError(".endif without .if")
            branches.pop()
        elif keyword.startswith(".") and keyword not in (".param", ".include", ".lib"):
            raise ValueError(f"cannot read {keyword} inside a subcircuit")
        elif all(branches):
            kept.append(words)
    if branches:
        raise ValueError(".if without .endif")
    return kept


@dataclass(frozen=True)
class Unit:
    name: str
    nets: frozenset
    width: float
    length: float
    multiplier: int


def unit(words, nets):
    names = [w.lower() for w in words]
    position = names.index(UNIT_MODEL)
    if position != 3:
        raise ValueError(f"{words[0]}: a {UNIT_MODEL} has two terminals, not {position - 1}")
    parameters = {}
    for word in words[4:]:
        key, separator, text = word.partition("=")
        if not separator:
            raise ValueError(f"{words[0]}: cannot read {word!r}")
        parameters[key.lower()] = value(text)
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"{words[0]}: a unit needs both w= and l=")
    multiplier = parameters.get("m", 1.0)
    if multiplier != int(multiplier) or multiplier < 1:
        raise ValueError(f"{words[0]}: m={multiplier} is not a count of units")
    return Unit(words[0], frozenset(nets[w.upper()] for w in words[1:3]), parameters["w"], parameters["l"],
                int(multiplier))


def expand(library, name, nets, stage):
    """Every unit below a subcircuit, its ports named as the integrator names them."""
    units = []
    for words in active(library[name].body, stage):
        if not words[0].lower().startswith("x"):
            continue
        terminals = [w.upper() for w in words[1:] if "=" not in w]
        model = terminals.pop().lower() if terminals else ""
        if model == UNIT_MODEL:
            units.append(unit(words, {w: nets.get(w, w) for w in terminals}))
        elif model in library:
            ports = library[model].ports
            if len(ports) != len(terminals):
                raise ValueError(f"{words[0]}: {len(terminals)} nets on {model}, which has {len(ports)} ports")
            inner = {port: nets.get(outer, outer) for port, outer in zip(ports, terminals)}
            units.extend(expand(library, model, inner, stage))
    return units


def classify(stage, nets):
    for array, (first, second) in ARRAYS[stage].items():
        for side in ("p", "n"):
            if nets == {f"{first}{side}".upper(), f"{second}{side}".upper()}:
                return array, side
    return None


def read(text):
    """Unit counts per side; every array of a stage must use one unit shape, and both sides must agree."""
    library = subcircuits(text)
    if TOP not in library:
        raise ValueError(f"the netlist defines no subcircuit {TOP}")
    counts = Counter()
    for stage in ARRAYS:
        ports = {port: port for port in library[TOP].ports}
        shape = None
        for found in expand(library, TOP, ports, stage):
            place = classify(stage, found.nets)
            if place is None:
                raise ValueError(f"{found.name} joins {sorted(found.nets)}, which no array of stage {stage} joins")
            if shape is None:
                shape = (found.width, found.length)
            elif not (math.isclose(found.width, shape[0], rel_tol=1e-9)
                      and math.isclose(found.length, shape[1], rel_tol=1e-9)):
                raise ValueError(f"{found.name} is {found.width:g} by {found.length:g}, "
                                 f"not {shape[0]:g} by {shape[1]:g} like the rest of stage {stage}")
            counts[place] += found.multiplier
    for array in ("c1", "c2", "c3", "c4", "c5"):
        if counts[array, "p"] == 0 or counts[array, "p"] != counts[array, "n"]:
            raise ValueError(f"{array}: {counts[array, 'p']} units on the positive side, {counts[array, 'n']} on the negative")
    return Capacitors(*(counts[array, "p"] for array in ("c1", "c2", "c3", "c4", "c5")))


def capacitors(path):
    return read(open(path).read())
