import re

from benches import whole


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
