import os
import shutil
import subprocess
import sys

import pytest

from benches import rtl_reset

ROOT = rtl_reset.whole.ROOT


def test_figures_need_the_end_of_the_test():
    log = "checks = 5\nchecked_bits = 27\nunknown_bits = 1\nreset test finished\n"
    assert rtl_reset.figures(log) == {"checks": 5, "checked_bits": 27, "unknown_bits": 1}
    with pytest.raises(RuntimeError):
        rtl_reset.figures("checks = 5\nchecked_bits = 27\nunknown_bits = 0\n")
    with pytest.raises(RuntimeError):
        rtl_reset.figures("checks = 5\nunknown_bits = 0\nreset test finished\n")


def reset_test(root, folder):
    return subprocess.run([sys.executable, "-m", "benches.rtl_reset"], cwd=root, capture_output=True, text=True,
                          timeout=300, env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder)})


def test_reset_test_passes_and_catches_an_unreset_flag(tmp_path):
    run = reset_test(ROOT, tmp_path / "clean")
    assert run.returncode == 0, run.stderr[-2000:]
    result = rtl_reset.figures(run.stdout)
    assert result["unknown_bits"] == 0 and result["checked_bits"] == 27

    # a copy with a deliberate test bug
    copy = tmp_path / "copy"
    for part in ("benches", "model", "rtl", "tests/rtl", "tests/cases/rtl"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-i", "tests/cases/rtl/ovr_no_reset.patch"], cwd=copy, check=True)
    run = reset_test(copy, tmp_path / "patched")
    assert run.returncode == 0, run.stderr[-2000:]
    assert rtl_reset.figures(run.stdout)["unknown_bits"] == 1
