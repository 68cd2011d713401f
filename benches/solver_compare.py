"""Compares two solver_window runs: every comparator decision must match, and both integrators must end each PH2
within 10 uV. Usage: solver_compare.py REFERENCE CANDIDATE, each a file with what the run printed."""

import re
import sys

from benches import measure

LIMIT_UV = 10.0
BIT = re.compile(r"^bit_(\d+)$")


def compare(reference, candidate):
    """Cycles compared, decisions that differ, and the largest integrator difference in uV."""
    cycles = sorted(int(BIT.match(name).group(1)) for name in reference if BIT.match(name))
    if not cycles:
        raise ValueError("the reference run printed no decisions")
    names = [f"{kind}_{cycle}{suffix}" for cycle in cycles
             for kind, suffix in (("bit", ""), ("int1", "_v"), ("int2", "_v"))]
    missing = [name for name in names if name not in candidate or name not in reference]
    if missing:
        raise ValueError(f"no {', '.join(missing[:4])} in both runs")
    differing = [cycle for cycle in cycles if reference[f"bit_{cycle}"] != candidate[f"bit_{cycle}"]]
    largest = max(abs(reference[name] - candidate[name]) * 1e6 for name in names if name.endswith("_v"))
    return cycles, differing, largest


def main():
    reference, candidate = (measure.figures(open(path).read()) for path in sys.argv[1:3])
    cycles, differing, largest = compare(reference, candidate)
    print(f"cycles {cycles[0]} to {cycles[-1]}: {len(differing)} decisions differ {differing}, "
          f"integrators within {largest:.3f} uV")
    for counter in ("iterations", "accepted", "rejected"):
        name = f"window_{counter}"
        if name in reference and name in candidate:
            print(f"{counter}: {reference[name]:.0f} against {candidate[name]:.0f} "
                  f"({100 * (candidate[name] / reference[name] - 1):+.1f} %)")
    verdict = not differing and largest <= LIMIT_UV
    print("same decisions and integrators within 10 uV" if verdict else "the setting changes the result")
    return 0 if verdict else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as failure:
        print(f"solver_compare: {failure}", file=sys.stderr)
        sys.exit(2)
