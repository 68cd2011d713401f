import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bitsill_ctrl.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_frame.sv"


def figures(log):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", log, re.MULTILINE)}


def run_bench(source, folder):
    assert shutil.which("iverilog"), "iverilog is not installed"
    assert shutil.which("vvp"), "vvp is not installed"
    image = folder / "tb_frame.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(BENCH)],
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


# the bench must reject a controller that counts y[-1] .. y[M-2]
def test_bench_rejects_late_bit(tmp_path):
    source = RTL.read_text()
    late = re.sub(r"assign y\s+= bs \?", "logic bs_late;\n    always_ff @(posedge clk) bs_late <= bs;\n    assign y = bs_late ?",
                  source)
    assert late != source
    mutant = tmp_path / "late.sv"
    mutant.write_text(late)
    run = run_bench(mutant, tmp_path)
    assert run.returncode != 0
    assert figures(run.stdout).get("failures", 1) > 0


# and one that reports the running frame's mode with the finished frame's word
def test_bench_rejects_running_mode(tmp_path):
    source = RTL.read_text()
    wrong = source.replace("dtm  <= tm_last;", "dtm  <= tm_run;")
    assert wrong != source
    mutant = tmp_path / "mode.sv"
    mutant.write_text(wrong)
    run = run_bench(mutant, tmp_path)
    assert run.returncode != 0


@pytest.mark.parametrize("mutation", [
    ("chop  <= ~warm & cycle_ahead[2];", "chop  <= ~warm & cycle_next[2];"),
    ("frame_edge  = warm ? (cycle == 9'(WARMUP))", "frame_edge  = warm ? (cycle == 9'(WARMUP - 1))"),
])
def test_bench_rejects_timing(tmp_path, mutation):
    source = RTL.read_text()
    wrong = source.replace(*mutation)
    assert wrong != source
    mutant = tmp_path / "timing.sv"
    mutant.write_text(wrong)
    run = run_bench(mutant, tmp_path)
    assert run.returncode != 0


# the synthesized netlist runs the same directed test
def test_make_rtl_gate_test():
    for tool in ("make", "yosys", "iverilog"):
        assert shutil.which(tool), f"{tool} is not installed"
    run = subprocess.run(["make", "-C", str(ROOT), "rtl-gate-test"], capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout)["failures"] == 0
    assert "PASS" in run.stdout.splitlines()
