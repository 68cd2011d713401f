"""bitsill_ctrl in Verilator against the model's words, frame by frame, over bitstreams of the loop model."""

import math
import os
import pathlib
import re
import shutil
import subprocess

from benches import whole
from model import decimator
from model.loop import Modulator

WARMUP = whole.WARMUP
SOURCES = ["rtl/bitsill_ctrl.sv", "tests/rtl/tb_model.sv"]

# accumulators that round to either side of both saturation edges (tests/test_decimator.py)
EDGES = [(128, 104, 7758), (128, 108, 7744), (128, -108, -7744), (128, -112, -7730),
         (512, 434, 129268), (512, 434, 129272), (512, -486, -129088), (512, -486, -129092)]


def enables(tm):
    """SHORT, CALLOW and FALLOW of a frame in test mode tm."""
    return int(tm == 1), int(tm != 3), int(tm != 2)


def sequence(n, osr):
    """RSTI, EOF and CHOP in cycle n of a frame: reset in cycle 0, EOF in the last, CHOP is bit 2 of n + 1."""
    return int(n == 0), int(n == osr - 1), ((n + 1) % osr >> 2) & 1


def warmup(edge):
    """RSTI, EOF and CHOP after warm-up edge 1 .. WARMUP, with EOF in the last warm-up cycle."""
    return 1, int(edge == WARMUP), 0


def plan():
    """Frames as (osr, tm, bits): DC levels, tones within a frame, and the saturation edges."""
    modulator = Modulator()
    levels = [0.97, -0.97, 0.99, -0.99, 1.0, -1.0, 0.0, 0.5, -0.5]
    levels += [round(0.95 * math.sin(1.7 * k + 0.3), 4) for k in range(170)]
    frames = []
    for index, level in enumerate(levels):
        osr = 512 if index % 5 == 2 else 128
        bits, _, _ = modulator.run([level] * osr)
        frames.append((osr, (index * 7 + index // 4) % 4, bits))

    # a tone of a few periods across the frame, since DC frames never reach some acc2 patterns
    for index in range(30):
        osr = 512 if index % 3 == 0 else 128
        cycles = 1 + index % 5
        amplitude = 0.5 + 0.015 * index
        inputs = [amplitude * math.sin(2 * math.pi * cycles * n / osr + index) for n in range(osr)]
        bits, _, _ = modulator.run(inputs)
        frames.append((osr, index % 4, bits))

    for index, (osr, acc1, acc2) in enumerate(EDGES):
        frames.append((osr, (index + 1) % 4, decimator.frame_for(acc1, acc2, osr)))
    return frames


def schedule(frames):
    """Stimulus lines [osr, tm, bs, short, callow, fallow, rsti, eof, chop] for edges 1, 2, .. and the words.

    Line e holds the inputs set at the falling edge ahead of edge e and the outputs expected after it. Frame f
    starts at edge E, samples OSR and TM there, registers y[n] at edge E+n+1 and delivers its word with DRDY at
    edge E+M+1. The next frame's OSR and TM are set on DRDY (line E+2). Every third frame first takes the
    opposite settings there and its own only in the EOF cycle (line E+M), which the controller must ignore.
    """
    if not frames:
        raise ValueError("no frames to schedule")
    settings = [(int(osr == 512), tm) for osr, tm, _ in frames]
    lines = [[*settings[0], 0, *enables(0), *warmup(edge)] for edge in range(1, WARMUP + 1)]
    words = []
    last_bit = 0
    for index, (osr, tm, bits) in enumerate(frames):
        if len(bits) != osr or any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"frame {index} is no frame of {osr} bits")
        start = len(lines) + 1
        target = settings[min(index + 1, len(frames) - 1)]
        decoy = (1 - target[0], 3 - target[1]) if index % 3 == 1 else target
        for n in range(osr):
            inputs = settings[index] if n < 2 else decoy
            lines.append([*inputs, bits[n - 1] if n else last_bit, *enables(tm), *sequence(n, osr)])
        code, overrange = decimator.word(bits, osr)
        words.append((start + osr + 1, code & 0xFFFF, int(overrange), tm, int(osr == 512)))
        last_bit = bits[-1]

    # the last frame's last bit, then two edges for its word
    tail = settings[-1]
    tail_osr = 512 if tail[0] else 128
    for n in range(3):
        lines.append([*tail, 0 if n else last_bit, *enables(tail[1]), *sequence(n, tail_osr)])
    return lines, words


def write(folder, lines, words):
    with open(folder / "stimulus.txt", "w") as stimulus:
        stimulus.write(f"{len(lines)}\n")
        stimulus.writelines(" ".join(str(value) for value in line) + "\n" for line in lines)
    with open(folder / "words.txt", "w") as expected:
        expected.write(f"{len(words)}\n")
        expected.writelines(" ".join(str(value) for value in word) + "\n" for word in words)


def figures(log):
    """The bench's counts, which it prints only once it has run to its end."""
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", log, re.MULTILINE))
    missing = [name for name in ("words", "failures", "edges") if name not in found]
    if missing or "bench finished" not in log.splitlines():
        raise RuntimeError(f"the bench did not finish: {', '.join(missing) or 'no end line'}")
    return {name: int(value) for name, value in found.items()}


def build(folder):
    if not shutil.which("verilator"):
        raise RuntimeError("verilator is not installed")
    sources = [str(whole.ROOT / source) for source in SOURCES]
    result = subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1us/1ns", "-j", "1", "--top-module", "tb_model",
                             "-Mdir", str(folder / "obj"), "-o", "tb_model", *sources],
                            cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"verilator failed: {result.stderr.strip()[-500:]}")
    return folder / "obj" / "tb_model"


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", whole.ROOT / "build" / "rtl" / "rtl_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    frames = plan()
    lines, words = schedule(frames)
    write(folder, lines, words)
    binary = build(folder)
    run = subprocess.run([str(binary), f"+stimulus={folder / 'stimulus.txt'}", f"+words={folder / 'words.txt'}"],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "tb_model.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="")
    if run.returncode != 0:
        raise RuntimeError(f"the bench stopped with status {run.returncode}: {run.stderr.strip()[-300:]}")
    result = figures(run.stdout)
    if result["edges"] != len(lines):
        raise RuntimeError(f"the bench ran {result['edges']} of {len(lines)} edges")
    print(f"frames = {len(frames)}")
    print(f"frames_512 = {sum(osr == 512 for osr, _, _ in frames)}")


if __name__ == "__main__":
    whole.command("rtl_bench", main)
