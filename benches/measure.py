"""Reading what the whole-circuit decks print."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, required=()):
    """Every `name = number` line of a run's output; a name printed twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is {value}")
        values[name] = number
    missing = [name for name in required if name not in values]
    if missing:
        raise ValueError(f"run printed no {', '.join(missing)}")
    return values


def word(levels, vddd):
    """Signed word from the output pins' voltages, bit 0 first; a level between the rails is an error."""
    if len(levels) != 16:
        raise ValueError(f"16 output bits expected, got {len(levels)}")
    code = 0
    for position, level in enumerate(levels):
        if level > 0.8 * vddd:
            code |= 1 << position
        elif level >= 0.2 * vddd:
            raise ValueError(f"bit {position} sits at {level:.3f} V, neither 0 nor 1")
    if code & 0x8000:
        code -= 0x10000
    return code


def error_mv(measured_volts, reference_volts):
    return abs(measured_volts - reference_volts) * 1e3
