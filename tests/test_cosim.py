import os
import re
import shutil
import subprocess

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
