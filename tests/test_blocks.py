import math

import pytest

from benches import blocks, model_sndr


def test_renamed_copies_instances_and_local_nodes_only():
    text = "* load\nxbuf VDDA 0 IB IN OUT OUT CH CHB buffer_fine\nxc1 right plate cap_cmim w=6.06u l=6.06u\n"
    copy = blocks.renamed(text, "P", ["IB", "OUT", "plate", "right"])
    assert copy.splitlines() == ["* load", "xbufP VDDA 0 IBP IN OUTP OUTP CH CHB buffer_fine",
                                 "xc1P rightP plateP cap_cmim w=6.06u l=6.06u"]


def test_renamed_leaves_longer_names_and_hierarchical_nodes():
    copy = blocks.renamed("rload OUTX xbuf.OUT OUT 1k", "N", ["OUT"])
    assert copy == "rloadN OUTX xbuf.OUT OUTN 1k"


def test_chopped_mean_and_half_difference():
    assert blocks.chopped(3e-6, -1e-6) == pytest.approx((1e-6, 2e-6))
    assert blocks.chopped(-1e-6, 3e-6) == pytest.approx((1e-6, -2e-6))


def test_split_control_refuses_a_deck_without_one():
    with pytest.raises(ValueError):
        blocks.split_control("title\nr1 a 0 1k\n.end\n")
    circuit, control = blocks.split_control("t\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert control.strip() == "op" and "r1 a 0 1k" in circuit


def test_unit_shapes_of_the_integrator():
    shapes = blocks.unit_shapes()
    assert shapes["c1"] == shapes["c2"] == ("6.06u", "6.06u")
    assert shapes["c3"] == shapes["c4"] == shapes["c5"]


def test_the_tone_is_coherent_and_at_minus_one_dbfs():
    assert model_sndr.TONE_HZ == pytest.approx(99.90, abs=0.01)
    samples = [value for frame in range(4) for value in model_sndr.tone(frame)]
    assert max(samples) == pytest.approx(10 ** (-1 / 20), rel=1e-3)
    # frames follow each other without a phase jump
    expected = model_sndr.AMPLITUDE * math.sin(2 * math.pi * model_sndr.TONE_HZ * 512 / 125e3)
    assert model_sndr.tone(1)[0] == pytest.approx(expected)
