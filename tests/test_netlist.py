import pathlib

import pytest

from model.netlist import capacitors, read, value

ROOT = pathlib.Path(__file__).resolve().parent.parent
REAL = (ROOT / "analog" / "integrator.spice").read_text()
SMALL = (ROOT / "tests" / "cases" / "netlist" / "small.spice").read_text()


def counts(caps):
    return (caps.c1, caps.c2, caps.c3, caps.c4, caps.c5)


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_real_netlist():
    assert counts(capacitors(ROOT / "analog" / "integrator.spice")) == (9, 80, 45, 18, 100)


def test_small_netlist_with_continuations_multipliers_and_any_order():
    assert counts(read(SMALL)) == (2, 5, 3, 2, 7)


@pytest.mark.parametrize("text, expected", [("6.06u", 6.06e-6), ("2.58U", 2.58e-6), ("10f", 1e-14), ("2", 2.0),
                                            ("1meg", 1e6), ("3m", 3e-3)])
def test_values(text, expected):
    assert value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "w", "u6"])
def test_garbled_values(text):
    with pytest.raises(ValueError):
        value(text)


# each edit on one unit of each side, so both sides still agree
@pytest.mark.parametrize("edit", [
    lambda t: t.replace("xc1p1 TOPP BOTP cap_cmim w=6.06u l=6.06u", "xc1p1 TOPP BOTP cap_cmim l=6.06u w=6.06u")
               .replace("xc1n1 TOPN BOTN cap_cmim w=6.06u l=6.06u", "xc1n1 TOPN BOTN cap_cmim l=6.06u w=6.06u"),
    lambda t: t.replace("xc1p1 TOPP BOTP cap_cmim w=6.06u l=6.06u", "xc1p1 TOPP BOTP cap_cmim\n+ w=6.06u l=6.06u")
               .replace("xc1n1 TOPN BOTN cap_cmim w=6.06u l=6.06u", "xc1n1 TOPN BOTN cap_cmim w=6.06u\n+ l=6.06u"),
    lambda t: t.replace("xc1p1 TOPP", "xsample_a TOPP").replace("xc1n1 TOPN", "xsample_b TOPN"),
], ids=["length_first", "continuation", "renamed"])
def test_real_netlist_edits_that_keep_the_counts(edit):
    text = edit(REAL)
    assert text != REAL
    assert counts(read(text)) == (9, 80, 45, 18, 100)


def test_multiplier_counts_its_units():
    text = edited(REAL, "xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u", "xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u m=2")
    text = edited(text, "xc1n9 TOPN BOTN cap_cmim w=6.06u l=6.06u", "xc1n9 TOPN BOTN cap_cmim m=2 w=6.06u l=6.06u")
    assert counts(read(text))[0] == 10


def test_unit_moved_from_c1_to_c2_counts_where_it_joins():
    text = edited(REAL, "xc1p9 TOPP BOTP", "xc1p9 SUMP OUTP")
    text = edited(text, "xc1n9 TOPN BOTN", "xc1n9 OUTN SUMN")
    assert counts(read(text))[:2] == (8, 81)


def test_unit_moved_on_one_side_only_is_refused():
    with pytest.raises(ValueError, match="c1"):
        read(edited(REAL, "xc1p9 TOPP BOTP", "xc1p9 SUMP OUTP"))


def test_unit_dropped_from_c4():
    text = edited(REAL, "xc4p18 TOPP BOT4P cap_cmim w=2.58u l=2.58u\n", "")
    text = edited(text, "xc4n18 TOPN BOT4N cap_cmim w=2.58u l=2.58u\n", "")
    assert counts(read(text)) == (9, 80, 45, 17, 100)


@pytest.mark.parametrize("old, new", [
    ("xc1p9 TOPP BOTP", "xc1p9 TOPP SUMP"),
    ("xc3p45 TOPP BOT3P", "xc3p45 TOPP BOTP"),
    ("xc4p18 TOPP BOT4P", "xc4p18 TOPN BOT4P"),
    ("xc5n100 SUMN OUTN", "xc5n100 SUMN OUTP"),
])
def test_unit_that_fits_no_array_is_refused(old, new):
    with pytest.raises(ValueError, match="no array"):
        read(edited(REAL, old, new))


@pytest.mark.parametrize("old, new", [
    ("xc2p80 SUMP OUTP cap_cmim w=6.06u l=6.06u", "xc2p80 SUMP OUTP cap_cmim w=6.06u l=6.1u"),
    ("xc1n1 TOPN BOTN cap_cmim w=6.06u l=6.06u", "xc1n1 TOPN BOTN cap_cmim w=6.1u l=6.06u"),
    ("xc4p1 TOPP BOT4P cap_cmim w=2.58u l=2.58u", "xc4p1 TOPP BOT4P cap_cmim w=2.58u l=2.6u"),
])
def test_second_shape_in_a_stage_is_refused(old, new):
    with pytest.raises(ValueError, match="stage"):
        read(edited(REAL, old, new))


@pytest.mark.parametrize("old, new", [
    ("xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u", "xc1p9 TOPP BOTP cap_cmim w=6.06u"),
    ("xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u", "xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u m=1.5"),
    ("xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u", "xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u m=0"),
    ("xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u", "xc1p9 TOPP BOTP cap_cmim w=6.06u l=6.06u junk"),
    ("xc1p9 TOPP BOTP cap_cmim", "xc1p9 TOPP BOTP VSS cap_cmim"),
    (".if (stage == 1)", ".if (mode == 1)"),
    (".endif\n", "\n"),
    (".ends integrator", ""),
    ("xnet VDDA VSS VOCM", "xnet VSS VOCM"),
], ids=["no_length", "half_multiplier", "zero_multiplier", "loose_word", "three_terminals", "unknown_condition",
        "open_if", "open_subckt", "short_instance"])
def test_garbled_netlists_are_refused(old, new):
    with pytest.raises(ValueError):
        read(edited(REAL, old, new))


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt int1_net A B\n.ends int1_net\n"])
def test_netlist_without_the_integrator_is_refused(text):
    with pytest.raises(ValueError, match="integrator"):
        read(text)


def test_missing_file_fails():
    with pytest.raises(OSError):
        capacitors(ROOT / "tests" / "cases" / "netlist" / "absent.spice")
