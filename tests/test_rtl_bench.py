import os
import shutil
import subprocess
import sys

import pytest

from benches import rtl_bench, timing
from model import decimator

ROOT = rtl_bench.whole.ROOT


def two_frames():
    first = [1, 0, 1] * 42 + [1, 1]
    second = [0, 1] * 256
    return [(128, 2, first), (512, 1, second)]


def test_schedule_places_bits_settings_and_words():
    frames = two_frames()
    lines, words = rtl_bench.schedule(frames)
    w = rtl_bench.WARMUP
    assert len(lines) == w + 128 + 512 + 3

    # frame 0 starts at edge w + 1, y[n] at edge w + 2 + n, the next settings from edge w + 3 on
    assert [line[:2] for line in lines[:w + 2]] == [[0, 2]] * (w + 2)
    assert lines[w + 2][:2] == [1, 1]
    assert [line[2] for line in lines[w + 1:w + 129]] == frames[0][2]
    assert lines[w - 1][3:6] == [0, 1, 1]
    assert lines[w][3:6] == [0, 1, 0]

    # rsti through the warm-up and in cycle 0, eof in the last cycle of each, chop from cycle 3 of the frame
    assert lines[w - 2][6:] == [1, 0, 0] and lines[w - 1][6:] == [1, 1, 0]
    assert [line[6:] for line in lines[w:w + 5]] == [[1, 0, 0], [0, 0, 0], [0, 0, 0], [0, 0, 1], [0, 0, 1]]
    assert lines[w + 8][6:] == [0, 0, 0]
    assert lines[w + 127][6:] == [0, 1, 0] and lines[w + 128][6:] == [1, 0, 0]

    # frame 1 takes the opposite settings on drdy, and its own again only in the eof cycle
    assert lines[w + 129][:2] == [1, 1] and lines[w + 130][:2] == [0, 2] and lines[w + 639][:2] == [0, 2]
    assert lines[w + 640][:2] == [1, 1]
    assert lines[w + 127][3:6] == [0, 1, 0] and lines[w + 128][3:6] == [1, 1, 1]
    assert [line[2] for line in lines[w + 129:w + 641]] == frames[1][2]

    code, overrange = decimator.word(frames[0][2], 128)
    assert words[0] == (w + 130, code & 0xFFFF, int(overrange), 2, 0)
    code, overrange = decimator.word(frames[1][2], 512)
    assert words[1] == (w + 130 + 512, code & 0xFFFF, int(overrange), 1, 1)


def test_warmup_is_the_controllers():
    assert rtl_bench.WARMUP == timing.warmup_cycles()
    assert rtl_bench.whole.FRAME_START_US == 16 + 8 * rtl_bench.WARMUP


def test_schedule_refuses_bad_frames():
    with pytest.raises(ValueError):
        rtl_bench.schedule([])
    with pytest.raises(ValueError):
        rtl_bench.schedule([(128, 0, [1, 0] * 32)])
    with pytest.raises(ValueError):
        rtl_bench.schedule([(128, 0, [2, 0] * 64)])


def test_plan_covers_both_osrs_every_mode_and_the_edges():
    frames = rtl_bench.plan()
    assert len(frames) >= 200
    assert {osr for osr, _, _ in frames} == {128, 512}
    assert {tm for _, tm, _ in frames} == {0, 1, 2, 3}
    accumulators = {(osr, *decimator.accumulate(bits)) for osr, _, bits in frames}
    assert set(rtl_bench.EDGES) <= accumulators


def test_figures_need_the_end_of_the_bench():
    log = "edges = 10\nwords = 3\nfailures = 2\nbench finished\n"
    assert rtl_bench.figures(log)["failures"] == 2
    assert rtl_bench.figures(log)["words"] == 3
    with pytest.raises(RuntimeError):
        rtl_bench.figures("edges = 10\nwords = 3\nfailures = 0\n")
    with pytest.raises(RuntimeError):
        rtl_bench.figures("edges = 10\nwords = 3\nbench finished\n")
    with pytest.raises(RuntimeError):
        rtl_bench.figures("")


def bench(root, folder):
    return subprocess.run([sys.executable, "-m", "benches.rtl_bench"], cwd=root, capture_output=True, text=True,
                          timeout=600, env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder)})


def test_bench_passes_and_catches_the_saturation_slip(tmp_path):
    assert shutil.which("verilator"), "verilator is not installed"
    run = bench(ROOT, tmp_path / "clean")
    assert run.returncode == 0, run.stderr[-2000:]
    result = rtl_bench.figures(run.stdout)
    assert result["failures"] == 0 and result["words"] >= 200

    # a copy with the deliberate test bug of the logic fault
    copy = tmp_path / "copy"
    for part in ("benches", "model", "rtl", "tests/rtl", "tests/cases/faults"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-i", "tests/cases/faults/saturation_edge.patch"], cwd=copy, check=True)
    run = bench(copy, tmp_path / "patched")
    assert run.returncode == 0, run.stderr[-2000:]
    assert rtl_bench.figures(run.stdout)["failures"] > 0
