"""Merges the parallel fingers of the extracted buffer_fine into one device each, for the whole-channel runs.

Magic extracts every finger and every dummy of the drawn core as its own transistor, 114 in all against 48 in the
schematic, and the whole channel holds two cores, which made a cycle about 40 % dearer. Fingers that share all four
nets and their length are one device with their widths and fingers added and every junction added to the net it
sits on, and dummies with every terminal on one net or on the rails are dropped. Every capacitor is kept. Usage: merge_fingers.py EXTRACTED MERGED
"""

import re
import sys

RAILS = {"VDDA", "VSS"}
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
COPIED = ("l", "ng", "pre_layout")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def transistor(words):
    """Name, nets, model and parameters of a transistor line, or None for any other line."""
    if not words or not words[0].upper().startswith("X"):
        return None
    models = [index for index, word in enumerate(words) if word.startswith("sg13_hv_")]
    if not models:
        return None
    if models != [5] or words[5] not in TRANSISTORS:
        raise ValueError("a transistor needs four nets and one model of " + ", ".join(TRANSISTORS))
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or key not in SUMMED + COPIED:
            raise ValueError(f"unexpected word {word!r}")
        parameters[key] = text
    missing = [key for key in SUMMED + ("l",) if key not in parameters]
    if missing:
        raise ValueError("no " + ", ".join(missing))
    for key in SUMMED + ("l",):
        value(parameters[key])
    if not parameters.setdefault("ng", "1").isdigit() or int(parameters["ng"]) < 1:
        raise ValueError(f"unreadable finger count {parameters['ng']!r}")
    return {"name": words[0], "nets": tuple(words[1:5]), "model": words[5], "parameters": parameters}


def dummy(nets):
    return set(nets) <= RAILS or len(set(nets)) == 1


def merge(lines):
    devices = {}
    kept = []
    for number, line in enumerate(lines, 1):
        try:
            finger = transistor(line.split())
        except ValueError as error:
            raise ValueError(f"line {number}: {error}: {line.strip()}") from None
        if finger is None:
            kept.append(line)
            continue
        drain, gate, source, bulk = finger["nets"]
        parameters = finger["parameters"]
        if dummy(finger["nets"]):
            continue

        key = (finger["model"], gate, bulk, frozenset((drain, source)), parameters["l"], parameters.get("pre_layout"))
        if key not in devices:
            devices[key] = {"name": finger["name"], "nets": finger["nets"], "model": finger["model"],
                            "l": parameters["l"], "pre_layout": parameters.get("pre_layout"), "ng": 0,
                            **{part: 0.0 for part in SUMMED}}
        device = devices[key]
        device["ng"] += int(parameters["ng"])
        device["w"] += value(parameters["w"])

        # Magic names either diffusion of a finger its drain, so the junctions go by net and not by position
        if drain == device["nets"][0]:
            sides = {"ad": "ad", "pd": "pd", "as": "as", "ps": "ps"}
        else:
            sides = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
        for part, target in sides.items():
            device[target] += value(parameters[part])

    merged = []
    for device in devices.values():
        sizes = " ".join(f"{part}={device[part]:.6g}" for part in SUMMED)
        flag = "" if device["pre_layout"] is None else f" pre_layout={device['pre_layout']}"
        merged.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {sizes} l={device['l']} "
                      f"ng={device['ng']}{flag}")
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not any(line.lower().startswith(".subckt") for line in kept) or len(ends) != 1:
        raise ValueError("the netlist must hold exactly one subcircuit")
    if not merged:
        raise ValueError("no transistor to merge")
    return kept[:ends[0]] + merged + kept[ends[0]:]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = arguments
    lines = open(source).read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{source}: continuation lines in the extracted netlist are not handled")
    try:
        result = merge(lines)
    except ValueError as error:
        raise SystemExit(f"{source}: {error}")
    with open(target, "w") as handle:
        handle.write("* written by layout/merge_fingers.py from " + source + "\n" + "\n".join(result) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
