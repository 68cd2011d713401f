import pytest

from benches import measure, whole
from benches.solver_compare import compare


def window(bits, int1, int2):
    return {**{f"bit_{cycle}": bit for cycle, bit in zip(range(4, 4 + len(bits)), bits)},
            **{f"int1_{cycle}_v": value for cycle, value in zip(range(4, 4 + len(int1)), int1)},
            **{f"int2_{cycle}_v": value for cycle, value in zip(range(4, 4 + len(int2)), int2)}}


def test_equal_runs_agree():
    run = window([1, 0, 1], [0.1, 0.2, 0.3], [-0.1, 0.0, 0.1])
    assert compare(run, dict(run)) == ([4, 5, 6], [], 0.0)


def test_a_changed_decision_is_named():
    cycles, differing, _ = compare(window([1, 0, 1], [0] * 3, [0] * 3), window([1, 1, 1], [0] * 3, [0] * 3))
    assert differing == [5]


@pytest.mark.parametrize("first, second", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_largest_integrator_difference_in_microvolts(first, second):
    reference = window([1, 1], [0.5, 0.5], [-0.2, -0.2])
    candidate = window([1, 1], [0.5 + first, 0.5], [-0.2, -0.2 - second])
    assert compare(reference, candidate)[2] == pytest.approx(max(first, second) * 1e6, rel=1e-6)


def test_a_cycle_missing_from_the_candidate_fails():
    reference = window([1, 0], [0.1, 0.2], [0.1, 0.2])
    candidate = dict(reference)
    del candidate["int2_5_v"]
    with pytest.raises(ValueError):
        compare(reference, candidate)


def test_a_run_without_decisions_fails():
    with pytest.raises(ValueError):
        compare({}, window([1], [0.1], [0.1]))


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        measure.figures("bit_4 = 1\nint1_4_v = 0.1.2\n")


def pauses(marks):
    lines = []
    for reached, (iterations, accepted, rejected) in marks:
        lines += [f"progress at {reached} us", f"Transient iterations = {iterations}", "",
                  f"Accepted timepoints = {accepted}", f"Rejected timepoints = {rejected}"]
    return lines


def test_progress_counts_a_cycle_after_start_up(capsys):
    progress = whole.Progress("channel", 46)
    for line in pauses([(30, (1000, 300, 100)), (46, (3000, 700, 300))]):
        progress.read(line)
    totals = progress.totals()
    assert totals["run_iterations"] == 3000
    assert totals["cycle_iterations"] == 1000
    assert totals["cycle_accepted"] == 200
    assert totals["cycle_rejected"] == 100
    assert "46 of 46 us" in capsys.readouterr().err


def test_progress_without_the_last_pause_fails():
    progress = whole.Progress("channel", 110)
    for line in pauses([(30, (1000, 300, 100)), (80, (2000, 500, 200))]):
        progress.read(line)
    with pytest.raises(RuntimeError):
        progress.totals()


def test_transient_pauses_from_start_up_to_the_stop(monkeypatch):
    monkeypatch.setattr(whole, "TRTOL", 5)
    monkeypatch.setattr(whole, "MAX_STEP", "20n")
    monkeypatch.setattr(whole, "SETTLED_US", 30)
    lines = whole.transient(200).splitlines()
    assert lines[:3] == ["stop when time > 30u", "tran 100n 200u 0 20n", "set xtrtol=5"]
    marks = [line for line in lines if line.startswith("echo")]
    assert marks == [f'echo "progress at {mark} us"' for mark in (30, 80, 160, 200)]
    assert lines.count("resume") == 3
