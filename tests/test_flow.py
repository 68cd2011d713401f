import json

import pytest

from benches import flow

REPORT = """worst slack max 6393.7969
worst slack min 1.4022
"""


def test_worst_slack_reads_setup_and_hold():
    assert flow.worst_slack(REPORT) == (6393.7969, 1.4022)


def test_worst_slack_keeps_the_sign():
    assert flow.worst_slack("worst slack max -0.5000\nworst slack min 2.0000\n") == (-0.5, 2.0)
    assert flow.worst_slack("worst slack min -0.5000\nworst slack max 2.0000\n") == (2.0, -0.5)


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\n", "worst slack max INF\nworst slack min 1.0\n"])
def test_worst_slack_refuses_a_partial_report(text):
    with pytest.raises(ValueError):
        flow.worst_slack(text)


def metrics(tmp_path, values):
    path = tmp_path / "logs/ihp-sg13g2/bitsill_ctrl/base"
    path.mkdir(parents=True)
    (path / "5_2_route.json").write_text(json.dumps(values))


def test_route_violations_from_the_last_iteration(tmp_path):
    metrics(tmp_path, {"detailedroute__route__drc_errors__iter:2": 1154, "detailedroute__route__drc_errors": 3})
    assert flow.route_violations(tmp_path) == 3


def test_route_violations_need_the_count(tmp_path):
    metrics(tmp_path, {"detailedroute__route__drc_errors__iter:2": 1154})
    with pytest.raises(RuntimeError):
        flow.route_violations(tmp_path)


def test_route_violations_need_the_metrics(tmp_path):
    with pytest.raises(RuntimeError):
        flow.route_violations(tmp_path)
