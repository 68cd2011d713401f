import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import timing

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bitsill_ctrl.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_frame.sv"


def figures(log):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", log, re.MULTILINE)}


def run_bench(source, folder):
    assert shutil.which("iverilog"), "iverilog is not installed"
    assert shutil.which("vvp"), "vvp is not installed"
    image = folder / "tb_frame.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Ptb_frame.WARMUP={timing.warmup_cycles()}", "-o", str(image), str(source),
                    str(BENCH)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)


def test_make_rtl_test():
    assert shutil.which("make"), "make is not installed"
    run = subprocess.run(["make", "-C", str(ROOT), "rtl-test"], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    result = figures(run.stdout)
    assert "PASS" in run.stdout.splitlines()
    assert result["failures"] == 0
    assert result["words"] >= 56
    assert result["directed_512"] >= 4 and result["directed_128"] >= 4
    assert result["overranges"] > 0 and result["saturations"] > 0


# each patch is a deliberate test bug applied to a copy of the controller
@pytest.mark.parametrize("bug", ["late_bit", "running_mode", "chop_phase", "short_warmup", "saturation_high",
                                 "saturation_low"])
def test_bench_rejects_planted_bug(tmp_path, bug):
    assert shutil.which("patch"), "patch is not installed"
    copy = tmp_path / "rtl" / "bitsill_ctrl.sv"
    copy.parent.mkdir()
    copy.write_text(RTL.read_text())
    patch = ROOT / "tests" / "cases" / "rtl" / f"{bug}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert copy.read_text() != RTL.read_text()
    run = run_bench(copy, tmp_path)

    # caught only by a bench that ran to its end and counted the failures, never by a crash
    result = figures(run.stdout)
    assert "cycles" in result and "failures" in result, run.stdout[-2000:] + run.stderr[-2000:]
    assert result["failures"] > 0
    assert "tb_frame failed" in run.stderr + run.stdout
    assert run.returncode != 0


# the synthesized netlist runs the same directed test
def test_make_rtl_gate_test():
    for tool in ("make", "yosys", "iverilog"):
        assert shutil.which(tool), f"{tool} is not installed"
    run = subprocess.run(["make", "-C", str(ROOT), "rtl-gate-test"], capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout)["failures"] == 0
    assert "PASS" in run.stdout.splitlines()
