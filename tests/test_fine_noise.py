import pathlib
import shutil

import pytest

from benches import fine_noise

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "fine_noise"


def folder(tmp_path, raw):
    shutil.copy(CASES / raw, tmp_path / "fine_noise.raw")
    shutil.copy(CASES / "cells.spice", tmp_path / "cells.spice")
    return str(tmp_path)


def test_reader_takes_every_vector_of_the_point():
    noise = fine_noise.read_raw(CASES / "noise.raw")
    assert len(noise) == 15
    assert noise["frequency"] == 15625
    assert noise["onoise_n.xbuf.x2.nsg13_hv_pmos"] == pytest.approx(4e-9)
    assert noise["onoise_spectrum"] == pytest.approx(1e-8)


def test_devices_come_from_the_buffer_only():
    devices = fine_noise.buffer_devices(CASES / "cells.spice")
    assert [name for name, model, nets in devices] == ["x1", "x2", "x3", "x4", "x5"]


def test_input_referral_removes_the_source_resistor():
    noise = fine_noise.read_raw(CASES / "noise.raw")
    devices = fine_noise.buffer_devices(CASES / "cells.spice")
    assert fine_noise.input_noise(noise) == pytest.approx(16e-9)
    assert fine_noise.pair_noise(noise, devices) == pytest.approx(10e-9)


def test_figures_are_printed(tmp_path, capsys):
    assert fine_noise.main(folder(tmp_path, "noise.raw")) == 0
    assert capsys.readouterr().out.splitlines() == ["noise_nv = 16", "pair_device_nv = 10"]


@pytest.mark.parametrize("raw, fault", [("negative.raw", "device x1 (tail g1 fold1) has thermal noise -2e-09"),
                                        ("closed_switch.raw", "device x4 (src5 CH fold1) has thermal noise 0.0"),
                                        ("source_share.raw", "the source resistor gives 1.2 of the output noise")])
def test_implausible_noise_fails(tmp_path, capsys, raw, fault):
    assert fine_noise.main(folder(tmp_path, raw)) == 1
    output = capsys.readouterr().out
    assert fault in output.splitlines()
    assert "noise_nv" not in output


@pytest.mark.parametrize("raw, message", [("garbled.raw", "point 0 holds an unreadable value"),
                                          ("truncated.raw", "15 words for 1 points of 15 variables")])
def test_garbled_raw_file_stops(tmp_path, capsys, raw, message):
    with pytest.raises(SystemExit) as stop:
        fine_noise.main(folder(tmp_path, raw))
    assert message in str(stop.value.code)
    assert "noise_nv" not in capsys.readouterr().out


def test_missing_netlist_stops(tmp_path):
    shutil.copy(CASES / "noise.raw", tmp_path / "fine_noise.raw")
    with pytest.raises(SystemExit) as stop:
        fine_noise.main(str(tmp_path))
    assert "cells.spice" in str(stop.value.code)
