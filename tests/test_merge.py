import collections
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"
SCRIPT = ROOT / "layout" / "merge_fingers.py"
EXTRACTED = ROOT / "build" / "extracted" / "buffer_fine.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def merge(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True,
                          timeout=60)


def number(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def transistors(path):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_hv_"):
            parameters = dict(word.split("=", 1) for word in words[6:])
            devices[words[0]] = {"nets": tuple(words[1:5]), "model": words[5], **parameters}
    return devices


def junctions(devices):
    # area and perimeter on every net, dummies left out
    totals = collections.defaultdict(lambda: [0.0, 0.0])
    for device in devices.values():
        drain, gate, source, bulk = device["nets"]
        if set(device["nets"]) <= {"VDDA", "VSS"} or len(set(device["nets"])) == 1:
            continue
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals[net][0] += number(device[area])
            totals[net][1] += number(device[perimeter])
    return totals


@pytest.fixture
def merged(tmp_path):
    run = merge(CASES / "fingers.spice", tmp_path / "merged.spice")
    assert run.returncode == 0, run.stderr
    return transistors(tmp_path / "merged.spice")


def test_swapped_finger_gives_its_junctions_to_its_own_net(merged):
    device = merged["X1"]
    assert device["nets"] == ("tail", "g1", "fold1", "tail")
    assert (device["ng"], number(device["w"])) == ("3", pytest.approx(30e-6))
    assert number(device["ad"]) == pytest.approx(6.6e-12)
    assert number(device["pd"]) == pytest.approx(39.18e-6)
    assert number(device["as"]) == pytest.approx(3.3e-12)
    assert number(device["ps"]) == pytest.approx(19.18e-6)


def test_swapped_finger_first_sets_the_drain(tmp_path):
    lines = (CASES / "fingers.spice").read_text().splitlines()
    first, second = (index for index, line in enumerate(lines) if line.split()[0] in ("X1", "X2"))
    lines[first], lines[second] = lines[second], lines[first]
    (tmp_path / "swapped.spice").write_text("\n".join(lines) + "\n")
    run = merge(tmp_path / "swapped.spice", tmp_path / "merged.spice")
    assert run.returncode == 0, run.stderr
    device = transistors(tmp_path / "merged.spice")["X2"]
    assert device["nets"] == ("fold1", "g1", "tail", "tail")
    assert number(device["ad"]) == pytest.approx(3.3e-12)
    assert number(device["as"]) == pytest.approx(6.6e-12)


def test_other_length_stays_apart_and_dummies_go(merged):
    assert sorted(merged) == ["X1", "X4"]
    device = merged["X4"]
    assert (device["l"], device["ng"], number(device["w"])) == ("4u", "1", pytest.approx(5e-6))
    assert (number(device["ad"]), number(device["as"])) == (pytest.approx(5e-12), pytest.approx(6e-12))


def test_capacitors_and_subcircuit_are_kept(tmp_path):
    assert merge(CASES / "fingers.spice", tmp_path / "merged.spice").returncode == 0
    lines = (tmp_path / "merged.spice").read_text().splitlines()
    assert "X8 src8 OUT cap_cmim l=37u w=37u" in lines
    assert "Cw0 CH CHB 1.57986e-14" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("case, message", [("garbled.spice", "line 4: unexpected word 'ps'"),
                                           ("three_nets.spice", "line 5: a transistor needs four nets"),
                                           ("multiplier.spice", "line 5: unexpected word 'm=2'")])
def test_spoiled_line_stops_the_merge(tmp_path, case, message):
    run = merge(CASES / case, tmp_path / "merged.spice")
    assert run.returncode != 0
    assert message in run.stderr and "Traceback" not in run.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_extracted_buffer_keeps_every_junction(tmp_path):
    assert EXTRACTED.exists(), "no extracted buffer_fine: run make layout"
    run = merge(EXTRACTED, tmp_path / "merged.spice")
    assert run.returncode == 0, run.stderr
    before, after = junctions(transistors(EXTRACTED)), junctions(transistors(tmp_path / "merged.spice"))
    assert sorted(before) == sorted(after)
    for net in before:
        assert after[net] == pytest.approx(before[net], rel=1e-5), net
