import math
import os
import sys


def read_raw(path):
    """Vectors at the last point of an ascii ngspice raw file, real parts only."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    # header
    header, index = {}, 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, text = lines[index].partition(":")
        if colon:
            header[key.strip()] = text.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count before the variables") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")

    # variables
    names = []
    for position, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(position):
            raise ValueError(f"{path}: variable {position} reads {line.strip()!r}")
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise ValueError(f"{path}: {count} variables are not followed by the values")

    # values, each point led by its index
    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} words for {points} points of {count} variables")
    values = []
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} is numbered {row[0]!r}")
        try:
            values = [float(word.split(",")[0]) for word in row[1:]]
        except ValueError:
            raise ValueError(f"{path}: point {point} holds an unreadable value") from None
    return dict(zip(names, values))


def buffer_devices(path):
    # instance, model and nets of every transistor in the buffer, from whichever netlist was simulated
    devices, inside = [], False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = fields[1] == "buffer_fine"
            elif fields[0].lower() == ".ends":
                inside = False
            elif inside and len(fields) > 5 and fields[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
                devices.append((fields[0].lower(), fields[5], fields[1:5]))
    return devices


def thermal_faults(noise, devices):
    # a fully-on hv switch can report negative thermal noise, which reads as nan or a low total,
    # so every closed chopper switch (nmos on CH, pmos on CHB, with CH held high) must show a
    # positive contribution, and no device may show a negative or undefined one
    faults = []
    for name, model, (drain, gate, source, bulk) in devices:
        thermal = noise.get(f"onoise_n.xbuf.{name}.n{model}_idid")
        if thermal is None:
            raise ValueError(f"no noise vector for {name}")
        closed = (model, gate) in (("sg13_hv_nmos", "CH"), ("sg13_hv_pmos", "CHB"))
        if not math.isfinite(thermal) or thermal < 0 or (closed and thermal <= 0):
            faults.append(f"device {name} ({drain} {gate} {source}) has thermal noise {thermal}")
    return faults


def vector(noise, name):
    if name not in noise:
        raise ValueError(f"no vector {name} in the noise results")
    if not math.isfinite(noise[name]) or noise[name] <= 0:
        raise ValueError(f"{name} reads {noise[name]}")
    return noise[name]


def source_share(noise):
    return vector(noise, "onoise_rin") / vector(noise, "onoise_spectrum")


def input_noise(noise):
    # input-referred buffer noise, the source resistor removed
    share = source_share(noise)
    return vector(noise, "inoise_spectrum") * math.sqrt(1 - share * share)


def pair_noise(noise, devices):
    # the input pair's own part, referred to the input by the total gain
    gain = vector(noise, "inoise_spectrum") / vector(noise, "onoise_spectrum")
    pair = [f"onoise_n.xbuf.{name}.n{model}" for name, model, (drain, gate, source, bulk) in devices
            if gate == "g1" and bulk == "tail" and "fold1" in (drain, source)]
    if not pair:
        raise ValueError("no input pair device (gate g1, bulk tail, on fold1) in the buffer")
    return gain * math.sqrt(sum(vector(noise, name) ** 2 for name in pair))


def main(folder):
    try:
        noise = read_raw(os.path.join(folder, "fine_noise.raw"))
        devices = buffer_devices(os.path.join(folder, "cells.spice"))
        if not devices:
            raise ValueError("no transistor of buffer_fine found in cells.spice")
        faults = thermal_faults(noise, devices)
        share = source_share(noise)
        if not share < 1:
            faults.append(f"the source resistor gives {share:.6g} of the output noise")
        if not faults:
            noise_nv, pair_nv = input_noise(noise) * 1e9, pair_noise(noise, devices) * 1e9
    except (OSError, ValueError) as error:
        raise SystemExit(str(error))

    for fault in faults:
        print(fault)
    if faults:
        return 1
    print(f"noise_nv = {noise_nv:.6g}")
    print(f"pair_device_nv = {pair_nv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
