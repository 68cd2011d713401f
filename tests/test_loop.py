import pathlib

import pytest

from model import decimator
from model.loop import Capacitors, Integrator, Modulator
from model.netlist import capacitors

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_coefficients_from_unit_counts():
    caps = Capacitors()
    assert caps.a1 == pytest.approx(0.1125)
    assert caps.c1_coefficient == pytest.approx(0.45)
    assert caps.a2 == pytest.approx(0.18)


@pytest.mark.parametrize("osr, bound_mv", [(128, 2.9), (512, 0.18)])
def test_ideal_conversion_error_is_bounded_by_the_last_state(osr, bound_mv):
    modulator = Modulator()
    for step in range(-18, 19):
        volts = step * 0.05
        _, _, read = modulator.convert(volts, osr)
        assert abs(read - volts) * 1e3 < bound_mv, volts


def test_conversion_keeps_the_sign():
    modulator = Modulator()
    assert modulator.convert(0.5, 128)[2] > 0.49
    assert modulator.convert(-0.5, 128)[2] < -0.49


def test_finite_gain_leaks_both_ways():
    ideal = Integrator(9, 80)
    leaky = Integrator(9, 80, gain=1000)
    assert ideal.pole == 1 and ideal.charge_gain == 1
    # g = 1/(1 + 1.1125/1000), p = g (1 + 1/1000)
    assert leaky.charge_gain == pytest.approx(1 / 1.0011125)
    assert leaky.pole == pytest.approx(1.001 / 1.0011125)


def test_low_gain_moves_the_word():
    _, _, ideal = Modulator().convert(0.75, 128)
    _, _, leaky = Modulator(ota_gain=100).convert(0.75, 128)
    assert abs(ideal - leaky) > 1e-3


@pytest.mark.parametrize("osr", [128, 512])
def test_an_electrode_switched_on_the_frame_edge_reads_only_itself(osr):
    # the hub switches on the edge that ends eof, so sample 0 already sees the new electrode
    modulator = Modulator()
    old, new = -0.5, 0.5
    bits, _, _ = modulator.run([new] * osr)
    on_time = decimator.code_to_volts(decimator.word(bits, osr)[0])
    bits, _, _ = modulator.run([old] + [new] * (osr - 1))
    one_late = decimator.code_to_volts(decimator.word(bits, osr)[0])
    levels = 0.050625 * osr * (osr - 1) / 2
    assert abs(on_time - new) < 1.2 / levels
    # sample 0 weighs 2/M of the frame
    assert one_late - on_time == pytest.approx(2 / osr * (old - new), abs=2.4 / levels)


def test_netlist_counts_are_the_planned_ratios():
    caps = capacitors(ROOT / "analog" / "integrator.spice")
    assert (caps.c1, caps.c2, caps.c3, caps.c4, caps.c5) == (9, 80, 45, 18, 100)


# one unit dropped from one side, and one unit of another shape
@pytest.mark.parametrize("old, new", [
    ("xc2n80 ", "* xc2n80 "),
    ("xc2p80 SUMP OUTP cap_cmim w=6.06u", "xc2p80 SUMP OUTP cap_cmim w=6.1u"),
])
def test_netlist_reader_refuses_a_broken_array(tmp_path, old, new):
    text = (ROOT / "analog" / "integrator.spice").read_text()
    broken = tmp_path / "integrator.spice"
    broken.write_text(text.replace(old, new, 1))
    assert broken.read_text() != text
    with pytest.raises(ValueError):
        capacitors(broken)
