"""Decks of the whole channel for command benches: signoff's header and cells, the levels, the test environment."""

import os
import pathlib
import re
import signal
import subprocess
import sys
import time

from benches import measure, pulses, timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

LEVELS = ["analog/input_leg.spice", "analog/integrator.spice", "analog/modulator.spice", "analog/bitsill.spice",
          "benches/controller.spice", "benches/chip.spice"]

CYCLE_US, WARMUP, FRAME_START_US = timing.CYCLE_US, timing.WARMUP, timing.FRAME_START_US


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

# ngspice drops trtol to 1 when XSPICE devices are present; it is raised once the supplies and the bias have
# settled, in the quiet middle of a PH2
SETTLED_US = 30
TRTOL = 3
MAX_STEP = "20n"

# the run pauses every ten cycles to report how far it has got and what it has cost
PROGRESS_US = 10 * CYCLE_US
COUNTERS = {"Transient iterations": "iterations", "Accepted timepoints": "accepted",
            "Rejected timepoints": "rejected"}
PROGRESS = re.compile(r"^progress at (\S+) us$")
COUNTER = re.compile(r"^(" + "|".join(COUNTERS) + r") = (\d+)$")


def clock(stop_us):
    """The 125 kHz clock source, high in the first half of each period, as a PWL with every corner listed.

    A periodic pulse source loses its breakpoint at some edges (248 us is the first), and the run then dies with
    "timestep too small" on that edge, so the corners are written out up to the run's stop time.
    """
    return pulses.source("vclk", "clk_src", "0", "{vddd}", 0, 0.005, CYCLE_US / 2 - 0.005, CYCLE_US, stop_us)


def transient(stop_us):
    """Control lines of a whole-channel transient to stop_us, with trtol raised after start-up and a pause
    every PROGRESS_US that prints the time reached and ngspice's counts so far."""
    marks = [SETTLED_US] + list(range(PROGRESS_US, stop_us, PROGRESS_US)) + [stop_us]
    lines = [f"stop when time > {SETTLED_US}u", f"tran 100n {stop_us}u 0 {MAX_STEP}", f"set xtrtol={TRTOL:g}"]
    for index, mark in enumerate(marks):
        if index:
            lines += ["delete all"]
            if mark < stop_us:
                lines += [f"stop when time > {mark}u"]
            lines += ["resume"]
        lines += [f'echo "progress at {mark} us"', "rusage traniter accept rejected"]
    return "\n".join(lines)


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


class Progress:
    """Follows a run's progress lines and ngspice's counters, and reports each pause on stderr."""

    def __init__(self, name, stop_us):
        self.name, self.stop_us = name, stop_us
        self.started = time.monotonic()
        self.marks = []
        self.reached = None
        self.counts = {}

    def read(self, line):
        match = PROGRESS.match(line)
        if match:
            self.reached = float(match.group(1))
            self.counts = {}
            return
        match = COUNTER.match(line)
        if match and self.reached is not None:
            self.counts[COUNTERS[match.group(1)]] = int(match.group(2))
            if len(self.counts) == len(COUNTERS):
                self.marks.append((self.reached, dict(self.counts)))
                self.report()

    def report(self):
        reached, counts = self.marks[-1]
        minutes = (time.monotonic() - self.started) / 60
        print(f"{self.name}: {reached:g} of {self.stop_us:g} us (cycle {reached / CYCLE_US:.0f} of "
              f"{self.stop_us / CYCLE_US:.0f}), {minutes:.1f} minutes, {counts['iterations']} iterations, "
              f"{counts['accepted']} accepted and {counts['rejected']} rejected points", file=sys.stderr, flush=True)

    def totals(self):
        """ngspice's counts for the whole run, and for an average cycle after start-up."""
        if not self.marks or self.marks[-1][0] != self.stop_us or self.marks[0][0] != SETTLED_US:
            raise RuntimeError(f"{self.name}: the run reported no counts at {SETTLED_US} and {self.stop_us} us")
        (start_us, start), (end_us, end) = self.marks[0], self.marks[-1]
        cycles = (end_us - start_us) / CYCLE_US
        figures = {f"run_{counter}": end[counter] for counter in COUNTERS.values()}
        figures |= {f"cycle_{counter}": (end[counter] - start[counter]) / cycles for counter in COUNTERS.values()}
        return figures


ERROR = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def run(name, text, progress=None):
    """Runs a deck in the bench's folder and returns what it printed; a failed run raises.

    A Progress, where given, follows the run's pauses. signoff's bench minutes bound the run, so no time limit is
    set here.
    """
    folder = pathlib.Path(environment()["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    printed = []
    # ngspice buffers a pipe in blocks, so its progress lines would arrive only at the end
    with open(folder / f"{name}.log", "w") as log, \
            subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) as process:
        try:
            for line in process.stdout:
                log.write(line)
                printed.append(line)
                if progress:
                    progress.read(line.strip())
            process.wait()
        except KeyboardInterrupt:
            process.kill()
            reached = f" at {progress.reached:g} us" if progress and progress.reached is not None else ""
            raise RuntimeError(f"{name}: interrupted{reached}") from None
    output = "".join(printed)
    failed = [line for line in output.splitlines() if ERROR.search(line)]
    if process.returncode != 0 or failed:
        raise RuntimeError(f"{name}: ngspice failed ({process.returncode}): {'; '.join(failed[:3])}")
    return output


def channel(vin, osr, tm, stop_us):
    """The whole-channel body for one input, OSR and test mode, clocked up to stop_us."""
    parameters = {"vin": vin, "osr": osr, "tm1": tm >> 1, "tm0": tm & 1}
    body = "\n".join(inline(level) for level in LEVELS) + "\n" + clock(stop_us)
    return parameters, body


BITS = [f"d{position}" for position in range(16)]
WORD_PINS = BITS + ["drdy", "dtm1", "dtm0"]


def word_measures(prefix, at_us):
    """Measure lines for the output word, DRDY and the mode tag at at_us, named prefix + pin + _v."""
    return "\n".join(f"meas tran {prefix}{pin}_v find v({pin}) at={at_us}u" for pin in WORD_PINS)


def read_word(values, prefix):
    """The signed word and its mode tag from what word_measures() read; DRDY must be high."""
    vddd = float(environment()["SIGNOFF_VDDD"])
    if values[f"{prefix}drdy_v"] < 0.8 * vddd:
        raise RuntimeError(f"drdy is low ({values[f'{prefix}drdy_v']:.3f} V) when the word is read")
    code = measure.word([values[f"{prefix}{bit}_v"] for bit in BITS], vddd)
    tag = measure.word([values[f"{prefix}dtm0_v"], values[f"{prefix}dtm1_v"]] + [0.0] * 14, vddd)
    return code, tag


def word_time_us(frame_index, osr=128):
    """When frame frame_index's word is read: 6 us into the cycle after the frame's last, with DRDY high."""
    return FRAME_START_US + (frame_index + 1) * osr * CYCLE_US + CYCLE_US + 6


def frame(name, vin, tm):
    """One OSR-128 frame of the whole channel: its word, the word's mode tag, the supply currents in uA and
    ngspice's counts."""
    frame_end = FRAME_START_US + 128 * CYCLE_US
    stop_us = frame_end + 2 * CYCLE_US
    parameters, body = channel(vin, osr=0, tm=tm, stop_us=stop_us)
    probes = " ".join(f"v({pin})" for pin in WORD_PINS)
    control = f"""save {probes} i(vdda) i(vdddana) i(vdddctl)
{transient(stop_us)}
{word_measures("", word_time_us(0))}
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
    progress = Progress(name, stop_us)
    printed = run(name, deck(f"whole channel, one OSR-128 frame of {vin} V at tm = {tm}", parameters, body, control),
                  progress)
    values = measure.figures(printed, [f"{pin}_v" for pin in WORD_PINS] + ["analog_ua", "shifters_ua", "drivers_ua"])
    code, tag = read_word(values, "")
    currents = {part: values[part] for part in ("analog_ua", "shifters_ua", "drivers_ua")}
    return code, tag, currents, progress.totals()


def stopped(number, frame):
    raise KeyboardInterrupt


def command(name, main):
    """Runs a command bench; a failed, stopped or interrupted run exits non-zero with one line that says why."""
    signal.signal(signal.SIGTERM, stopped)
    try:
        main()
    except KeyboardInterrupt:
        print(f"{name}: stopped", file=sys.stderr)
        sys.exit(1)
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(1)
