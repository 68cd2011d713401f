import math
import os
import sys


def read_raw(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    names, values = [], []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Variables:"):
            index += 1
            while index < len(lines) and not lines[index].startswith("Values:"):
                fields = lines[index].split()
                names.append(fields[1])
                index += 1
            continue
        if line.startswith("Values:"):
            for entry in lines[index + 1:]:
                fields = entry.split()
                if fields:
                    values.append(float(fields[-1].split(",")[0]))
            break
        index += 1
    if len(values) < len(names):
        raise SystemExit(f"{path}: {len(names)} vectors but {len(values)} values")
    return dict(zip(names, values[-len(names):]))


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


folder = os.environ.get("SIGNOFF_DIR", ".")
noise = read_raw(os.path.join(folder, "fine_noise.raw"))
devices = buffer_devices(os.path.join(folder, "cells.spice"))
if not devices:
    raise SystemExit("no transistor of buffer_fine found in cells.spice")

# a fully-on hv switch can report negative thermal noise, which reads as nan or a low total,
# so every closed chopper switch (nmos on CH, pmos on CHB, with CH held high) must show a
# positive contribution, and no device may show a negative or undefined one
sane = True
for name, model, (drain, gate, source, bulk) in devices:
    thermal = noise.get(f"onoise_n.xbuf.{name}.n{model}_idid")
    if thermal is None:
        raise SystemExit(f"no noise vector for {name}")
    closed = (model, gate) in (("sg13_hv_nmos", "CH"), ("sg13_hv_pmos", "CHB"))
    if not math.isfinite(thermal) or thermal < 0 or (closed and thermal <= 0):
        print(f"device {name} ({drain} {gate} {source}) has thermal noise {thermal}")
        sane = False

# input-referred buffer noise, the source resistor removed
share = noise["onoise_rin"] / noise["onoise_spectrum"]
gain = noise["inoise_spectrum"] / noise["onoise_spectrum"]
pair = math.sqrt(sum(noise[f"onoise_n.xbuf.{name}.n{model}"] ** 2
                     for name, model, (drain, gate, source, bulk) in devices
                     if gate == "g1" and bulk == "tail" and "fold1" in (drain, source)))
if not sane or not share < 1:
    sys.exit(1)
print(f"noise_nv = {noise['inoise_spectrum'] * math.sqrt(1 - share * share) * 1e9:.6g}")
print(f"pair_device_nv = {pair * gain * 1e9:.6g}")
