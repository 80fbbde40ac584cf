import importlib.util
import json
import os

import pytest

FLOW = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow", "logic_flow.py")
spec = importlib.util.spec_from_file_location("logic_flow", FLOW)
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_corner_slacks_read_each_corner(tmp_path):
    report = write(tmp_path / "slack.rpt", "slow setup 3.5\nslow hold 0.4\nfast setup 4.25\nfast hold -0.02\n")
    slacks = logic_flow.corner_slacks(report)
    assert slacks["slow", "setup"] == 3.5
    assert slacks["fast", "hold"] == -0.02


def test_corner_slacks_in_either_order(tmp_path):
    report = write(tmp_path / "slack.rpt", "fast hold 0.09\nfast setup 4.2\nslow hold 0.38\nslow setup 3.0\n")
    slacks = logic_flow.corner_slacks(report)
    assert min(slacks["slow", "hold"], slacks["fast", "hold"]) == 0.09
    assert min(slacks["slow", "setup"], slacks["fast", "setup"]) == 3.0


@pytest.mark.parametrize("text", ["slow setup 3.5\nslow hold 0.4\nfast setup 4.2\n",
                                  "slow setup 3.5\nslow hold 0.4\nfast setup 4.2\nfast hold INF?\n",
                                  "slow setup 3.5\nslow hold 0.4\nfast setup 1e+30\nfast hold 0.1\n",
                                  ""])
def test_corner_slacks_fail_on_a_missing_or_garbled_line(tmp_path, text):
    with pytest.raises(SystemExit):
        logic_flow.corner_slacks(write(tmp_path / "slack.rpt", text))


def test_corner_slacks_fail_without_the_report(tmp_path):
    with pytest.raises(SystemExit):
        logic_flow.corner_slacks(str(tmp_path / "absent.rpt"))


def test_metric_reads_a_number(tmp_path):
    path = write(tmp_path / "m.json", json.dumps({"detailedroute__route__drc_errors": 3}))
    assert logic_flow.metric(path, "detailedroute__route__drc_errors") == 3


@pytest.mark.parametrize("content", ['{"other": 0}', '{"finish__timing__setup__ws": "N/A"}', '{"finish__timing__setup__ws": 1e30}',
                                     "{not json"])
def test_metric_fails_on_a_missing_key_or_value(tmp_path, content):
    path = write(tmp_path / "m.json", content)
    with pytest.raises(SystemExit):
        logic_flow.metric(path, "finish__timing__setup__ws")
