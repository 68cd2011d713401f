import bisect
import os
import random
import re
import shutil
import subprocess

import pytest

from benches import measure, standalone, whole
from model import decimator

LIBRARY = whole.ROOT / "build" / "rtl" / "bitsill_ctrl_cosim.so"

# bs high for two cycles in three, edges away from the sampling edges
PATTERN = "pulse(0 {vddd} 3u 5n 5n 15.99u 24u)"


def bit_at(time_us):
    phase = (time_us - 3.0) % 24.0
    return 1 if 0 < phase < 16.0 else 0


def test_cosimulated_controller_gives_the_model_word(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert LIBRARY.exists(), "build/rtl/bitsill_ctrl_cosim.so is missing: run make all"
    standalone.prepare(tmp_path)
    body = whole.inline("benches/controller.spice") + whole.inline("benches/chip.spice")
    body = re.sub(r"^xchip .*$", f"vbs bs 0 {PATTERN}", body, flags=re.MULTILINE)
    body = re.sub(r"^\.ic .*$", "", body, flags=re.MULTILINE)
    word_us = whole.FRAME_START_US + 129 * whole.CYCLE_US + 6
    body += "\n" + whole.clock(word_us + 2)
    probes = "\n".join(f"meas tran {bit}_v find v({bit}) at={word_us}u" for bit in whole.BITS)
    deck = "\n".join(["controller alone in the channel's test environment",
                      f".include {tmp_path / 'header.spice'}", ".param vin=0.75 osr=0 tm1=0 tm0=0", body,
                      ".control", f"tran 100n {word_us + 2}u", f"meas tran drdy_v find v(drdy) at={word_us}u",
                      probes, ".endc", ".end", ""])
    (tmp_path / "controller.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "controller.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=600, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr[-2000:]
    values = measure.figures(run.stdout, ["drdy_v"] + [f"{bit}_v" for bit in whole.BITS])
    assert values["drdy_v"] > 1.0
    code = measure.word([values[f"{bit}_v"] for bit in whole.BITS], 1.2)

    # y[n] is sampled at the frame's edge n+1
    bits = [bit_at(whole.FRAME_START_US + whole.CYCLE_US * (n + 1)) for n in range(128)]
    assert code == decimator.word(bits, 128)[0]


# every pin of the cosimulated wrapper against bitsill_ctrl itself in icarus, with OSR and TM away from zero
PINS_IN = ["clk", "rst_n", "osr", "tm1", "tm0", "bs"]
PINS_OUT = ["rsti", "chop", "short", "callow", "fallow", "eof", "drdy", "ovr", "dtm1", "dtm0", "dosr"] + whole.BITS[::-1]
RELEASE_NS = 14000
RAMP_NS = 10

# counted from the release, frame 0 starts at edge WARMUP + 1 with OSR 512, and frames 1 and 2 follow at OSR 128
FRAME_STARTS = [whole.WARMUP + 1, whole.WARMUP + 1 + 512, whole.WARMUP + 1 + 512 + 128]
EDGES = 2 + FRAME_STARTS[2] + 27


def pin_events():
    """Input states (ns, clk, rst_n, osr, tm, bs) and the sample times, 2 us after every rising edge.

    Frame 0 takes OSR 512 and TM 3, frame 1 OSR 128 and TM 2, and frame 2 TM 1, so both words and every enable
    show a non-zero setting. Frame 1 holds 125 ones, so its word is flagged.
    """
    generator = random.Random(7)
    state = {"clk": 0, "rst_n": 0, "osr": 1, "tm": 3, "bs": 0}
    changes = [(0, dict(state))]
    samples = []

    def change(time_ns, **values):
        state.update(values)
        changes.append((time_ns, dict(state)))

    for edge in range(1, EDGES + 1):
        rise = 4000 + 8000 * (edge - 1)
        after = edge - 2
        osr, tm = (1, 3) if after <= FRAME_STARTS[0] else (0, 2) if after <= FRAME_STARTS[1] else (0, 1)
        bit = generator.randint(0, 1) if not FRAME_STARTS[1] < after <= FRAME_STARTS[2] else int(after % 40 != 0)
        change(rise - 3500, osr=osr, tm=tm, bs=bit)
        change(rise, clk=1)
        samples.append(rise + 2000)
        if rise < RELEASE_NS < rise + 4000:
            change(RELEASE_NS, rst_n=1)
        change(rise + 4000, clk=0)
    return changes, samples


def pin_levels(changes, name):
    value = {"tm1": lambda s: s["tm"] >> 1, "tm0": lambda s: s["tm"] & 1}.get(name, lambda s: s[name])
    points = [(0, value(changes[0][1]))]
    for time_ns, state in changes[1:]:
        if value(state) != points[-1][1]:
            points += [(time_ns, points[-1][1]), (time_ns + RAMP_NS, value(state))]
    return " ".join(f"{time_ns}n {level * 1.2:g}" for time_ns, level in points)


def reference_outputs(changes, samples, folder):
    """Output vectors of bitsill_ctrl in icarus at the sample times, inputs switching halfway up their ramps."""
    events = [(time_ns + RAMP_NS // 2, 0, f"{s['clk']} {s['rst_n']} {s['osr']} {s['tm']} {s['bs']}")
              for time_ns, s in changes]
    events += [(time_ns, 1, "") for time_ns in samples]
    events.sort(key=lambda event: (event[0], event[1]))
    (folder / "events.txt").write_text("".join(f"{t} {kind} {values}\n" for t, kind, values in events))
    image = folder / "tb_pins.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(whole.ROOT / "rtl/bitsill_ctrl.sv"),
                    str(whole.ROOT / "tests/rtl/tb_pins.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+events={folder / 'events.txt'}"], capture_output=True,
                         text=True, timeout=300, check=True)
    found = re.findall(r"^sample (\d+) ([01xz]{27})$", run.stdout, re.MULTILINE)
    assert len(found) == len(samples), run.stdout[-1000:]
    return [bits for _, bits in found]


def cosim_outputs(library, changes, samples, folder):
    """Output vectors of the d_cosim model at the sample times, from its dac_bridge levels."""
    sources = "\n".join(f"v{pin} {pin} 0 pwl({pin_levels(changes, pin)})" for pin in PINS_IN)
    digital = [f"{pin}_d" for pin in PINS_OUT]
    deck = "\n".join([
        "controller pins in d_cosim",
        sources,
        f"ain [{' '.join(PINS_IN)}] [{' '.join(pin + '_d' for pin in PINS_IN)}] pin_in",
        ".model pin_in adc_bridge in_low=0.6 in_high=0.6",
        f"acore [{' '.join(pin + '_d' for pin in PINS_IN)}] [{' '.join(digital)}] core",
        f'.model core d_cosim simulation="{library}"',
        f"aout [{' '.join(digital)}] [{' '.join(PINS_OUT)}] pin_out",
        ".model pin_out dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n",
        *(f"r{pin} {pin} 0 1meg" for pin in PINS_OUT),
        ".control", f"tran 1u {samples[-1] + 1000}n",
        f"wrdata {folder / 'pins.txt'} {' '.join(f'v({pin})' for pin in PINS_OUT)}", ".endc", ".end", ""])
    (folder / "pins.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert run.returncode == 0, run.stdout[-1000:] + run.stderr[-1000:]
    rows = [[float(value) for value in line.split()] for line in (folder / "pins.txt").read_text().splitlines()]
    assert rows and all(len(row) == 2 * len(PINS_OUT) for row in rows)
    times = [row[0] for row in rows]
    vectors = []
    for time_ns in samples:
        row = rows[bisect.bisect_right(times, time_ns * 1e-9) - 1]
        vectors.append("".join("1" if level > 0.6 else "0" for level in row[1::2]))
    return vectors


def build_library(wrapper, folder):
    folder.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "bitsill_ctrl_cosim", str(wrapper),
                          str(whole.ROOT / "rtl/bitsill_ctrl.sv")], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    assert (folder / ".so").exists(), run.stdout[-2000:] + run.stderr[-2000:]
    return folder / ".so"


def pin_mismatches(library, folder):
    changes, samples = pin_events()
    want = reference_outputs(changes, samples, folder)
    got = cosim_outputs(library, changes, samples, folder)
    return want, sum(a != b for a, b in zip(got, want))


def test_every_cosimulated_pin_follows_the_controller(tmp_path):
    for tool in ("ngspice", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    assert LIBRARY.exists(), "build/rtl/bitsill_ctrl_cosim.so is missing: run make rtl-cosim"
    want, mismatches = pin_mismatches(LIBRARY, tmp_path)
    assert mismatches == 0

    # the run must show each pin in both states where a slip of the map could hide
    columns = {pin: {vector[index] for vector in want} for index, pin in enumerate(PINS_OUT)}
    for pin in ("short", "callow", "fallow", "drdy", "dtm1", "dtm0", "dosr", "ovr"):
        assert columns[pin] == {"0", "1"}, pin
    drdy = PINS_OUT.index("drdy")
    tags = {vector[PINS_OUT.index("dtm1"):PINS_OUT.index("dosr") + 1] for vector in want if vector[drdy] == "1"}
    assert tags == {"111", "100"}


# each patch is a deliberate test bug applied to a copy of the wrapper
@pytest.mark.parametrize("bug", ["cosim_enables_swapped", "cosim_tag_reordered", "cosim_mode_in_reordered"])
def test_pin_check_rejects_wrapper_slip(tmp_path, bug):
    copy = tmp_path / "rtl" / "bitsill_ctrl_cosim.sv"
    copy.parent.mkdir()
    copy.write_text((whole.ROOT / "rtl/bitsill_ctrl_cosim.sv").read_text())
    patch = whole.ROOT / "tests" / "cases" / "rtl" / f"{bug}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True, text=True)
    library = build_library(copy, tmp_path / "cosim")
    _, mismatches = pin_mismatches(library, tmp_path)
    assert mismatches > 0
