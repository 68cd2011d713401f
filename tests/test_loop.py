import pathlib

import numpy as np
import pytest

from model import decimator
from model.loop import Capacitors, Integrator, Leg, Modulator, Noise, Offsets, Settling, chopper_state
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


def mean_shift_mv(modulator, osr=512):
    """Mean change of the reading over a spread of DC inputs, against the ideal loop."""
    ideal = Modulator()
    inputs = [0.0123 * step - 0.31 for step in range(40)]
    shifts = [modulator.convert(volts, osr)[2] - ideal.convert(volts, osr)[2] for volts in inputs]
    return sum(shifts) / len(shifts) * 1e3


@pytest.mark.parametrize("offsets, expected_mv", [
    (Offsets(positive=Leg(fine=1e-3)), 1.0),
    (Offsets(positive=Leg(fine=-1e-3)), -1.0),
    (Offsets(negative=Leg(fine=2e-3)), -2.0),
    (Offsets(int1=1e-3), -1.0),
    (Offsets(int1=-1e-3), 1.0),
    (Offsets(positive=Leg(coarse=10e-3), coarse_share=0.1), 1.0),
    (Offsets(negative=Leg(coarse=10e-3), coarse_share=0.1), -1.0),
])
def test_an_input_referred_offset_moves_the_word_by_itself(offsets, expected_mv):
    assert mean_shift_mv(Modulator(offsets=offsets)) == pytest.approx(expected_mv, abs=0.1)


def test_a_chopped_offset_leaves_a_small_share_in_the_word():
    # the ramp weighting of the frame leaves about 4/(M-1) of the chopped part
    shift = mean_shift_mv(Modulator(offsets=Offsets(positive=Leg(fine_chopped=10e-3))))
    assert abs(shift) < 0.2


@pytest.mark.parametrize("offset", [10e-3, -10e-3])
def test_an_offset_at_int2_reads_through_the_frame(offset):
    # M e2 lands in v2, and the estimate reads it as 2 e2 / (b1 c1 (M - 1)) with e2 = -(c1 + a2) o2
    caps = Capacitors()
    expected = 2 * -(caps.c1_coefficient + caps.a2) * offset / (caps.b1 * caps.c1_coefficient * 511) * 1e3
    assert mean_shift_mv(Modulator(offsets=Offsets(int2=offset))) == pytest.approx(expected, abs=0.05)


def test_a_comparator_offset_stays_in_the_last_state():
    assert abs(mean_shift_mv(Modulator(offsets=Offsets(comparator=30e-3)))) < 0.05


@pytest.mark.parametrize("trip, first_bit", [(1e-3, 0), (-1e-3, 1)])
def test_the_comparator_offset_is_a_trip_point(trip, first_bit):
    # v2 starts at zero, below a positive trip point and above a negative one
    bits, _, _ = Modulator(offsets=Offsets(comparator=trip)).run([0.0] * 8)
    assert bits[0] == first_bit


def test_settling_residue_follows_the_step_sign():
    assert Settling(rise=-1e-4, fall=-2e-4).residue(0.5) == pytest.approx(-0.5e-4)
    assert Settling(rise=-1e-4, fall=-2e-4).residue(-0.5) == pytest.approx(1e-4)


@pytest.mark.parametrize("rise, fall, expected_mv", [(-0.02, 0.0, 1.25), (0.0, -0.02, -1.25)])
def test_unequal_settling_moves_the_word(rise, fall, expected_mv):
    # averaged over the decisions, the residue reads as (fall - rise) u (1 - u) / 4 for 0 < u < 1;
    # equal shares cancel between the legs
    ideal = Modulator()
    settled = Modulator(settling=Settling(rise=rise, fall=fall))
    inputs = [0.48 + 0.002 * step for step in range(20)]
    shifts = [settled.convert(volts, 512)[2] - ideal.convert(volts, 512)[2] for volts in inputs]
    assert sum(shifts) / len(shifts) * 1e3 == pytest.approx(expected_mv, abs=0.25)


def test_noise_is_seeded_and_scales_with_its_rms():
    def spread(rms, seed):
        modulator = Modulator(noise=Noise(input_rms=rms, seed=seed))
        words = np.array([modulator.convert(0.2, 512)[2] for _ in range(200)])
        return words.std()

    assert spread(2e-3, 5) == spread(2e-3, 5)
    quiet, loud = spread(1e-3, 5), spread(4e-3, 5)
    # white noise a cycle reads through the ramp weighting as rms sqrt(4 / (3 M))
    assert loud == pytest.approx(4e-3 * (4 / (3 * 512)) ** 0.5, rel=0.2)
    assert loud / quiet == pytest.approx(4, rel=0.35)


def test_a_modulator_draws_new_noise_for_each_conversion():
    modulator = Modulator(noise=Noise(input_rms=5e-3, seed=3))
    words = {modulator.convert(0.1, 512)[0] for _ in range(5)}
    assert len(words) > 1


@pytest.mark.parametrize("cycle, state", [(0, -1), (3, -1), (4, 1), (7, 1), (8, -1)])
def test_chopper_state_by_cycle(cycle, state):
    assert chopper_state(cycle) == state
