"""Merges the parallel fingers of the extracted buffer_fine into one device each, for the whole-channel runs.

Magic extracts every finger and every dummy of the drawn core as its own transistor, 114 in all against 48 in the
schematic, and the whole channel holds two cores, which made a cycle about 40 % dearer. Fingers that share all four
nets and their length are one device with their widths, fingers and junction areas added, and dummies with every terminal on
one net or on the rails are dropped. Every capacitor is kept. Usage: merge_fingers.py EXTRACTED MERGED
"""

import re
import sys

RAILS = {"VDDA", "VSS"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    devices = {}
    order = []
    kept = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or not words[5].startswith("sg13_hv_"):
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        parameters = dict(word.split("=", 1) for word in words[6:])
        if {drain, gate, source, bulk} <= RAILS or len({drain, gate, source, bulk}) == 1:
            continue
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"])
        if key not in devices:
            devices[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                            "l": parameters["l"], "ng": 0, **{part: 0.0 for part in SUMMED}}
            order.append(key)
        device = devices[key]
        device["ng"] += int(parameters.get("ng", "1"))
        for part in SUMMED:
            device[part] += value(parameters[part])
    merged = []
    for key in order:
        device = devices[key]
        sizes = " ".join(f"{part}={device[part]:.6g}" for part in SUMMED)
        merged.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {sizes} l={device['l']} "
                      f"ng={device['ng']} pre_layout=0")
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + merged + kept[end:]


def main():
    source, target = sys.argv[1:3]
    lines = open(source).read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit("continuation lines in the extracted netlist are not handled")
    result = merge(lines)
    with open(target, "w") as handle:
        handle.write("* written by layout/merge_fingers.py from " + source + "\n" + "\n".join(result) + "\n")


if __name__ == "__main__":
    main()
