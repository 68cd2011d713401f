from benches import warmup_table

FIGURES = """word_0 = {w0}
word_1 = {w1}
words_differ = {d}
int1_cm_frame_start_mv = 0.28
int2_cm_frame_start_mv = 0.30
cm_last_above_1mv_us = 112
warmup_cycles = 16
run_iterations = 2434928
"""


def write_run(folder, corner, vin, text):
    run = folder / f"{corner}{vin}" / "spec" / "warmup" / f"{corner}_vin_{vin}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_table_passes_only_where_every_run_gives_one_word(tmp_path, capsys):
    write_run(tmp_path, "tt", "0.75", FIGURES.format(w0=24577, w1=24577, d=0))
    write_run(tmp_path, "slow", "0.75", FIGURES.format(w0=24577, w1=24577, d=0))
    assert warmup_table.main([str(tmp_path), "tt", "slow", "--", "0.75"]) == 0
    assert "| tt | 0.75 | 16 | 24577 | 24577 |" in capsys.readouterr().out

    write_run(tmp_path, "fast", "0.75", FIGURES.format(w0=24577, w1=24585, d=8))
    assert warmup_table.main([str(tmp_path), "tt", "fast", "--", "0.75"]) == 1


def test_table_fails_on_a_missing_or_cut_run(tmp_path, capsys):
    write_run(tmp_path, "tt", "0.75", FIGURES.format(w0=24577, w1=24577, d=0))
    assert warmup_table.main([str(tmp_path), "tt", "cold_high", "--", "0.75"]) == 1
    assert "no run output" in capsys.readouterr().out

    write_run(tmp_path, "slow", "0.75", "warmup: 640 of 2208 us (cycle 80 of 276)\n")
    assert warmup_table.main([str(tmp_path), "slow", "--", "0.75"]) == 1
    assert "run printed no word_0" in capsys.readouterr().out
