import os
import pathlib
import shutil
import subprocess

import pytest

from benches import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def power(vcd):
    assert shutil.which("sta"), "OpenSTA is not installed"
    assert (ROOT / "build/rtl/bitsill_ctrl.v").exists(), "build/rtl has no gate netlist: run make all"
    environment = os.environ | {"RTL_LIBERTY": f"{os.environ['PDK_ROOT']}/{LIBERTY}", "RTL_VCD": str(vcd)}
    return subprocess.run(["sta", "-no_init", "-exit", "rtl/power.tcl"], cwd=ROOT, capture_output=True, text=True,
                          timeout=300, env=environment)


def test_frame_activity_gives_a_current():
    run = power(ROOT / "build/rtl/frame.vcd")
    assert run.returncode == 0, run.stderr[-2000:]
    # make rtl-power gave 1.4529 uA on commit 7f78e1c
    assert measure.figures(run.stdout, ["ctrl_ua"])["ctrl_ua"] == pytest.approx(1.45, rel=0.3)


@pytest.mark.parametrize("case", ["garbled.vcd", "wrong_scope.vcd"])
def test_activity_that_annotates_nothing_fails(case):
    run = power(CASES / case)
    assert run.returncode != 0
    assert "ctrl_ua" not in run.stdout
