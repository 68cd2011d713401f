import pytest

from benches import crossings_table, mismatch_table


def write_seed(root, bench, seed, text):
    folder = root / bench / "spec" / bench / f"tt_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_statistics_of_known_values():
    mean, sigma = mismatch_table.statistics([1.0, 3.0, -1.0, 5.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2.581988897)


def test_statistics_needs_two_values():
    with pytest.raises(ValueError):
        mismatch_table.statistics([1.0])


def test_seeds_read_in_order_and_bad_logs_marked(tmp_path):
    write_seed(tmp_path, "ota_offset", 1, "offset_mv = 0.5\n")
    write_seed(tmp_path, "ota_offset", 2, "offset_mv = -2.0\n")
    write_seed(tmp_path, "ota_offset", 3, "offset_mv = nan\n")
    runs = mismatch_table.seed_figures(tmp_path, "ota_offset", 4)
    assert runs[1]["offset_mv"] == 0.5
    assert runs[2]["offset_mv"] == -2.0
    assert runs[3] is None
    assert runs[4] is None


def test_report_lists_failed_seeds(tmp_path):
    write_seed(tmp_path, "ota_offset", 1, "offset_mv = 1.0\n")
    write_seed(tmp_path, "ota_offset", 2, "offset_mv = 3.0\n")
    write_seed(tmp_path, "ota_offset", 3, "error: cmfb balance missed\n")
    text, failed = mismatch_table.report(tmp_path, 3, ["ota_offset"])
    assert failed
    assert "for seeds 3," in text
    assert "2.000" in text and "1.414" in text


def write_table(folder, lines, values="row,where,value,unit,netlist\n"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    (spec / "values.csv").write_text(values)


def test_spec_table_reads_status_and_values(tmp_path):
    write_table(tmp_path, ["| Row | Limit | Worst | Status |", "|---|---|---|---|",
                           "| OTA gain | at least 66 | 61.2 | missed |", "| Start-up | at most 20 | 0.05 | met |"],
                "row,where,value,unit,netlist\nota_gain,hot_low,61.2,dB,schematic\n")
    entries, values = crossings_table.spec_table(tmp_path)
    assert entries["OTA gain"]["Status"] == "missed"
    assert entries["Start-up"]["Worst"] == "0.05"
    assert values[0]["row"] == "ota_gain"


def test_spec_table_refuses_garbled_or_missing_tables(tmp_path):
    write_table(tmp_path / "garbled", ["| Row | Limit | Worst | Status |", "|---|---|---|---|", "| OTA gain | 61.2 |"])
    with pytest.raises(ValueError):
        crossings_table.spec_table(tmp_path / "garbled")
    with pytest.raises(OSError):
        crossings_table.spec_table(tmp_path / "missing")


def write_cells(folder, bench, corner, text):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(text)


def test_extracted_cells_named_from_the_netlist(tmp_path):
    write_cells(tmp_path, "settle", "tt", "* The cells of bench settle\n* buffer_fine, extracted by the project\n"
                ".subckt buffer_fine A B\n.ends\n* switch_tg\n.subckt switch_tg A B\n.ends\n")
    write_cells(tmp_path, "phases", "tt", "* The cells of bench phases\n* switch_tg\n.subckt switch_tg A B\n.ends\n")
    assert crossings_table.extracted_cells(tmp_path, "settle", "tt") == ["buffer_fine"]
    assert crossings_table.extracted_cells(tmp_path, "phases", "tt") == []


def test_extracted_cells_refuse_missing_or_empty_netlists(tmp_path):
    write_cells(tmp_path, "settle", "tt", "* The cells of bench settle\n")
    with pytest.raises(ValueError):
        crossings_table.extracted_cells(tmp_path, "settle", "tt")
    with pytest.raises(OSError):
        crossings_table.extracted_cells(tmp_path, "settle", "slow")


def test_own_rows_of_one_bench(tmp_path, monkeypatch):
    config = tmp_path / "channel.toml"
    config.write_text('[[spec]]\nname = "lag"\nfigure = "phases.lag_ns"\nmin = 5\n'
                      '[[spec]]\nname = "window"\nfigure = "phases.window_us"\nmin = 1.0\nmax = 2.0\n'
                      '[[spec]]\nname = "error"\nfigure = "settle.error_uv"\nmax = 50\n')
    monkeypatch.setattr(crossings_table, "CHANNEL", config)
    assert crossings_table.own_rows_of("phases") == [("lag_ns", 5, None), ("window_us", 1.0, 2.0)]
    assert crossings_table.own_rows_of("ota_gain") == []


def test_within_both_bounds():
    assert crossings_table.within(1.5, 1.0, 2.0)
    assert not crossings_table.within(0.5, 1.0, 2.0)
    assert not crossings_table.within(2.5, 1.0, 2.0)
    assert crossings_table.within(-3.0, None, 0.0)
    assert not crossings_table.within(3.0, None, 0.0)
    assert crossings_table.within(7.0, 5.0, None)


def test_extracted_cells_of_a_bench_with_seeds_only(tmp_path):
    write_cells(tmp_path, "fine_offset", "tt_sample_1", "* buffer_fine, extracted by the project\n.subckt buffer_fine A\n")
    write_cells(tmp_path, "fine_offset", "tt_sample_2", "* buffer_fine, extracted by the project\n.subckt buffer_fine A\n")
    assert crossings_table.extracted_cells(tmp_path, "fine_offset", "tt") == ["buffer_fine"]


def test_words_joins_names():
    assert crossings_table.words(["settle"]) == "settle"
    assert crossings_table.words(["fine_loop", "settle", "fine_offset"]) == "fine_loop, settle and fine_offset"
