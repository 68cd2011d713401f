"""bitsill_ctrl in Icarus through resets from unknown and random states, with every output bit checked for x and z."""

import os
import pathlib
import re
import shutil
import subprocess

from benches import whole

SOURCES = ["rtl/bitsill_ctrl.sv", "tests/rtl/tb_reset.sv"]


def figures(log):
    """The test's counts, which it prints only once it has run to its end."""
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", log, re.MULTILINE))
    missing = [name for name in ("checks", "checked_bits", "unknown_bits") if name not in found]
    if missing or "reset test finished" not in log.splitlines():
        raise RuntimeError(f"the reset test did not finish: {', '.join(missing) or 'no end line'}")
    return {name: int(value) for name, value in found.items()}


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not installed")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", whole.ROOT / "build" / "rtl" / "rtl_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(whole.ROOT / source) for source in SOURCES)],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stderr.strip()[-500:]}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "tb_reset.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="")
    if run.returncode != 0:
        raise RuntimeError(f"vvp stopped with status {run.returncode}")
    figures(run.stdout)


if __name__ == "__main__":
    whole.command("rtl_reset", main)
