import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 17 violations.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

TIMING_LOG = """\
            0.099   slack (MET)
worst slack max 9997.699
worst slack min 0.380
"""


# ROUTING
def test_route_violations_takes_the_last_count():
    assert run_flow.route_violations(ROUTE_LOG) == 3


def test_antenna_violations_adds_nets_and_pins_of_the_last_check():
    assert run_flow.antenna_violations(ROUTE_LOG) == 1


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = many.\n"])
def test_route_violations_rejects_missing_or_garbled(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(text)


def test_antenna_violations_needs_both_lines():
    with pytest.raises(run_flow.FlowError):
        run_flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_metric_known_answer_and_garbled():
    assert run_flow.metric('{"detailedroute__route__drc_errors": 2}',
                           "detailedroute__route__drc_errors") == 2
    for text in ["", "{", "{}", '{"detailedroute__route__drc_errors": "2"}']:
        with pytest.raises(run_flow.FlowError):
            run_flow.metric(text, "detailedroute__route__drc_errors")


# TIMING
def test_worst_slacks_known_answer():
    assert run_flow.worst_slacks(TIMING_LOG) == (9997.699, 0.380)


def test_worst_slacks_keeps_the_sign():
    text = "worst slack max -1.250\nworst slack min -0.031\n"
    assert run_flow.worst_slacks(text) == (-1.25, -0.031)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n",
    "worst slack min 1.0\n",
    "worst slack max 1.0\nworst slack min INF\n",
    "worst slack max 1.0\nworst slack min 1e+30\n",
    "worst slack max 1.0\nworst slack min nan\n",
    "worst slack max 1.0\nworst slack min -\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 1.0\n",
])
def test_worst_slacks_rejects_missing_or_garbled(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(text)


def test_worst_over_corners_in_both_orders():
    assert run_flow.worst_over_corners({"slow": (2.0, 0.5), "fast": (3.0, 0.1)}) == (2.0, 0.1)
    assert run_flow.worst_over_corners({"slow": (3.0, 0.1), "fast": (2.0, 0.5)}) == (2.0, 0.1)
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_over_corners({})


def test_timing_warnings_are_found():
    text = "Warning: There is 1 input port missing set_input_delay.\nworst slack max 1.0\n"
    assert run_flow.timing_warnings(text) == [
        "Warning: There is 1 input port missing set_input_delay."]
    assert run_flow.timing_warnings(TIMING_LOG) == []


# RUN
def test_main_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    assert run_flow.main(["--out", str(tmp_path / "flow")]) == 1
    assert "_ns =" not in capsys.readouterr().out
