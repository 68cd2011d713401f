"""Capacitor unit counts of the modulator, read from the integrator netlist."""

import re
from collections import Counter

from .loop import Capacitors

UNIT = re.compile(r"^x(c[1-5])([pn])\d+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)


def capacitors(path):
    """Unit counts per side; every array of a stage must use one unit shape, and both sides must agree."""
    counts = Counter()
    shapes = {}
    for line in open(path):
        match = UNIT.match(line.strip())
        if not match:
            continue
        array, side, width, length = match.groups()
        array = array.lower()
        counts[array, side.lower()] += 1
        stage = 1 if array in ("c1", "c2") else 2
        shape = (width, length)
        if shapes.setdefault(stage, shape) != shape:
            raise ValueError(f"{array} mixes unit shapes {shapes[stage]} and {shape}")
    for array in ("c1", "c2", "c3", "c4", "c5"):
        if counts[array, "p"] == 0 or counts[array, "p"] != counts[array, "n"]:
            raise ValueError(f"{array}: {counts[array, 'p']} units on the positive side, {counts[array, 'n']} on the negative")
    return Capacitors(*(counts[array, "p"] for array in ("c1", "c2", "c3", "c4", "c5")))
