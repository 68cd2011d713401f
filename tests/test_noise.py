import math

import pytest

from model import noise


def test_kt_c_of_half_a_picofarad_at_room_temperature():
    # 4 kT / C at 300 K and 0.5 pF is (182 uV)^2
    assert noise.sampled_kt_c(0.5e-12, 300) == pytest.approx(181.99e-6, rel=1e-3)


def test_kt_c_falls_with_capacitance_and_cold():
    assert noise.sampled_kt_c(2e-12, 300) == pytest.approx(noise.sampled_kt_c(0.5e-12, 300) / 2)
    assert noise.sampled_kt_c(1e-12, 253.15) < noise.sampled_kt_c(1e-12, 358.15)


def test_transferred_kt_c_scales_by_the_ratio():
    direct = noise.sampled_kt_c(0.63e-12, 300)
    assert noise.transferred_kt_c(0.63e-12, 1e-12, 300) == pytest.approx(direct * 0.63)


def test_per_sample_rms_of_a_white_density():
    # 20 nV/rtHz over 62.5 kHz is 5 uV
    assert noise.per_sample(20e-9, 125e3) == pytest.approx(5e-6)


def test_band_density_round_trips():
    density = noise.band_density(1e-6, 0.25, 122.25)
    assert density * math.sqrt(122.0) == pytest.approx(1e-6)


def test_combined_adds_powers():
    assert noise.combined(3e-6, 4e-6) == pytest.approx(5e-6)


def test_capacitance_from_current():
    # 1 pF at 1 MHz draws 6.283 uA a volt
    assert noise.capacitance(6.2832e-6, 1e6) == pytest.approx(1e-12, rel=1e-4)
    assert noise.capacitance(-6.2832e-6, 1e6) == pytest.approx(1e-12, rel=1e-4)


@pytest.mark.parametrize("call", [
    lambda: noise.sampled_kt_c(0, 300),
    lambda: noise.sampled_kt_c(1e-12, -5),
    lambda: noise.sampled_kt_c(float("nan"), 300),
    lambda: noise.per_sample(-1e-9, 125e3),
    lambda: noise.band_density(1e-6, 122, 0.25),
    lambda: noise.combined(1e-6, float("nan")),
    lambda: noise.capacitance(0.0, 1e6),
    lambda: noise.capacitance(1e-6, 0),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
