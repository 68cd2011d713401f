"""Decks of the whole channel for command benches: signoff's header and cells, the levels, the test environment."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

LEVELS = ["analog/input_leg.spice", "analog/integrator.spice", "analog/modulator.spice", "analog/bitsill.spice",
          "benches/controller.spice", "benches/chip.spice"]

# frame 0 starts at the 33rd edge after reset (16 us), its word is valid from 1304 us
FRAME_START_US = 272
CYCLE_US = 8


def inline(path):
    """A file's text with every `.include $ROOT/...` replaced by that file, and $ROOT and $PDK_ROOT by their paths."""
    return inline_text((ROOT / path).read_text())


def inline_text(text):
    text = INCLUDE.sub(lambda match: inline(match.group(1)), text)
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# ngspice drops trtol to 1 when XSPICE devices are present, which doubles the time points of a cycle;
# xtrtol 3 cuts the cost of a cycle by a quarter, while xtrtol 7 or reltol 2e-4 stalled at the one-shot edges
CHANNEL_OPTIONS = ".option method=gear reltol=1e-4 xtrtol=3"
BLOCK_OPTIONS = ".option method=gear reltol=1e-4"


def deck(title, parameters, body, control, options=CHANNEL_OPTIONS):
    """Title, signoff's header and cells, parameters, body, control block."""
    env = environment()
    lines = [title,
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             options]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [body, ".control", control, ".endc", ".end", ""]
    return "\n".join(lines)


def run(name, text, minutes):
    """Runs a deck in the bench's folder and returns what it printed; a failed run raises."""
    folder = pathlib.Path(environment()["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=minutes * 60)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|simulation\(s\) aborted|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(failed[:3])}")
    return result.stdout


def channel(vin, osr, tm):
    """The whole-channel body for one input, OSR and test mode."""
    parameters = {"vin": vin, "osr": osr, "tm1": tm >> 1, "tm0": tm & 1}
    body = "\n".join(inline(level) for level in LEVELS)
    return parameters, body
