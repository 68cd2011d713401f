import re

from benches import pulses, whole


def corners(source):
    """Time and level pairs of a PWL source line, levels as written."""
    body = source[source.index("pwl(") + 4:source.rindex(")")].replace("\n+", " ")
    tokens = body.split()
    times = [float(token.rstrip("u")) for token in tokens[0::2]]
    return list(zip(times, tokens[1::2]))


def test_clock_lists_every_edge_of_every_period():
    points = corners(whole.clock(12))
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level == "0" and after != "0"]
    falls = [time for (time, level), (_, after) in zip(points, points[1:]) if level != "0" and after == "0"]
    assert rises == [0, 8, 16]
    assert falls == [4, 12, 20]
    assert all(level in ("0", "{vddd}") for _, level in points)


def test_clock_runs_past_the_stop_time():
    for stop_us in (7.9, 8.0, 1328.0):
        assert corners(whole.clock(stop_us))[-1][0] >= stop_us


def test_clock_has_no_periodic_source():
    assert not re.search(r"pulse|\br\s*=", whole.clock(100), re.IGNORECASE)


def test_cycle_levels_change_at_their_edges():
    points = corners(pulses.cycles("vx", "x", ["1", "1", "0", "2"], 4, 8))
    assert points == [(0.0, "0"), (1.0, "1"), (12.0, "1"), (12.005, "0"), (20.0, "0"), (20.005, "2")]


def test_cycle_levels_in_the_other_order():
    points = corners(pulses.cycles("vx", "x", ["0", "2", "2", "1"], 4, 8))
    assert points == [(0.0, "0"), (1.0, "0"), (4.0, "0"), (4.005, "2"), (20.0, "2"), (20.005, "1")]


def test_generated_sources_match_the_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(pulses, "FOLDER", tmp_path)
    pulses.main()
    for written in tmp_path.glob("*.inc"):
        assert written.read_text() == (pulses.ROOT / "benches" / "pulses" / written.name).read_text()
