"""Decks of the whole channel for command benches: signoff's header and cells, the levels, the test environment."""

import os
import pathlib
import re
import subprocess
import sys

from benches import measure, pulses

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


# KLU, because the Sparse ordering made 23,515 fill-ins at slow against 4,171 at tt
CHANNEL_OPTIONS = ".option method=gear reltol=1e-4 klu"
BLOCK_OPTIONS = ".option method=gear reltol=1e-4"

# ngspice drops trtol to 1 when XSPICE devices are present; it is raised to 3 once the supplies and the bias
# have settled, in the quiet middle of a PH2, which cuts the iterations by about a quarter
SETTLED_US = 30
MAX_STEP = "20n"

# the bench limit in signoff/bitsill.toml is a few minutes longer
RUN_MINUTES = 105


def clock(stop_us):
    """The 125 kHz clock source, high in the first half of each period, as a PWL with every corner listed.

    A periodic pulse source loses its breakpoint at some edges (248 us is the first), and the run then dies with
    "timestep too small" on that edge, so the corners are written out up to the run's stop time.
    """
    return pulses.source("vclk", "clk_src", "0", "{vddd}", 0, 0.005, CYCLE_US / 2 - 0.005, CYCLE_US, stop_us)


def transient(stop_us):
    """Control lines of a whole-channel transient to stop_us, with trtol raised after start-up."""
    return "\n".join([f"stop when time > {SETTLED_US}u", f"tran 100n {stop_us}u 0 {MAX_STEP}",
                      "set xtrtol=3", "delete all", "resume"])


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


def channel(vin, osr, tm, stop_us):
    """The whole-channel body for one input, OSR and test mode, clocked up to stop_us."""
    parameters = {"vin": vin, "osr": osr, "tm1": tm >> 1, "tm0": tm & 1}
    body = "\n".join(inline(level) for level in LEVELS) + "\n" + clock(stop_us)
    return parameters, body


BITS = [f"d{position}" for position in range(16)]


def frame(name, vin, tm):
    """One OSR-128 frame of the whole channel: its word, the word's mode tag, and the supply currents in uA."""
    frame_end = FRAME_START_US + 128 * CYCLE_US
    word_us = frame_end + CYCLE_US + 6
    stop_us = frame_end + 2 * CYCLE_US
    parameters, body = channel(vin, osr=0, tm=tm, stop_us=stop_us)
    probes = " ".join(f"v({bit})" for bit in BITS)
    measures = "\n".join(f"meas tran {bit}_v find v({bit}) at={word_us}u" for bit in BITS)
    control = f"""save {probes} v(drdy) v(dtm1) v(dtm0) i(vdda) i(vdddana) i(vdddctl)
{transient(stop_us)}
meas tran drdy_v find v(drdy) at={word_us}u
meas tran dtm1_v find v(dtm1) at={word_us}u
meas tran dtm0_v find v(dtm0) at={word_us}u
{measures}
meas tran ivdda avg i(vdda) from={FRAME_START_US}u to={frame_end}u
meas tran ishift avg i(vdddana) from={FRAME_START_US}u to={frame_end}u
meas tran idrive avg i(vdddctl) from={FRAME_START_US}u to={frame_end}u
let analog_ua = -ivdda * 1e6
let shifters_ua = -ishift * 1e6
let drivers_ua = -idrive * 1e6
echo "analog_ua = $&analog_ua"
echo "shifters_ua = $&shifters_ua"
echo "drivers_ua = $&drivers_ua"
"""
    printed = run(name, deck(f"whole channel, one OSR-128 frame of {vin} V at tm = {tm}", parameters, body, control),
                  minutes=RUN_MINUTES)
    values = measure.figures(printed, [f"{bit}_v" for bit in BITS] + ["drdy_v", "dtm1_v", "dtm0_v", "analog_ua",
                                                                       "shifters_ua", "drivers_ua"])
    vddd = float(environment()["SIGNOFF_VDDD"])
    if values["drdy_v"] < 0.8 * vddd:
        raise RuntimeError(f"drdy is low ({values['drdy_v']:.3f} V) when the word is read")
    code = measure.word([values[f"{bit}_v"] for bit in BITS], vddd)
    tag = measure.word([values["dtm0_v"], values["dtm1_v"]] + [0.0] * 14, vddd)
    currents = {part: values[part] for part in ("analog_ua", "shifters_ua", "drivers_ua")}
    return code, tag, currents


def command(name, main):
    """Runs a command bench; a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(1)
