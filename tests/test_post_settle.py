import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from test_measure import PERIOD, PHASE  # noqa: E402
from test_post import fails, recording, run, script, write_table  # noqa: E402

# ready just after the rising chop edge at 445 us, the end 2 ms after an enable at 103.3 us
READY_AT = 445.003e-6
END_AT = 2103.3e-6
FINAL, STEP, TAU = -0.020, 0.060, 40e-6
SETTLE = ("settle", "--file", "settle.txt", "--ready", READY_AT, "--end", END_AT)


def settle_file(path, step=STEP, t_stop=2.12e-3, invert=False):
    t, chop, ripple = recording(t_stop, invert=invert, ripple=0.05)
    vout = FINAL + step * np.exp(-np.clip(t - READY_AT, 0, None) / TAU) + ripple
    return write_table(path, t, chop=chop, vout=vout)


def period_average(start, step=STEP):
    """Average of vout over the chop period from start, ripple excluded."""
    decay = math.exp(-(start - READY_AT) / TAU) - math.exp(-(start + PERIOD - READY_AT) / TAU)
    return FINAL + step * TAU / PERIOD * decay


def test_settle(tmp_path, monkeypatch, capsys):
    settle_file(tmp_path / "settle.txt")
    figures = run(tmp_path, monkeypatch, capsys, *SETTLE)

    # first period from the edge at 465 us, the last one ending at 2085 us
    first = PHASE + PERIOD * math.ceil((READY_AT - PHASE) / PERIOD)
    assert first == pytest.approx(465e-6)
    expected = abs(period_average(first) - period_average(2065e-6)) * 1e3
    assert expected > 10
    assert figures == {"settle_mv": pytest.approx(expected, rel=1e-4)}


def test_settle_is_a_magnitude(tmp_path, monkeypatch, capsys):
    # settling down and up by unequal steps give each its own positive figure
    figures = {}
    for step in (STEP, -STEP / 3):
        settle_file(tmp_path / "settle.txt", step=step)
        figures[step] = run(tmp_path, monkeypatch, capsys, *SETTLE)["settle_mv"]
        expected = abs(period_average(465e-6, step) - period_average(2065e-6, step)) * 1e3
        assert figures[step] == pytest.approx(expected, rel=1e-4)
    assert figures[STEP] == pytest.approx(3 * figures[-STEP / 3], rel=1e-4)


def test_settle_follows_chop_polarity(tmp_path, monkeypatch, capsys):
    # inverted chop rises half a period later, at 455 us and 2075 us
    settle_file(tmp_path / "settle.txt", invert=True)
    figures = run(tmp_path, monkeypatch, capsys, *SETTLE)
    expected = abs(period_average(455e-6) - period_average(2075e-6)) * 1e3
    upright = abs(period_average(465e-6) - period_average(2065e-6)) * 1e3
    assert abs(expected - upright) > 1
    assert figures["settle_mv"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("ready, end, message", [
    (READY_AT, 2.2e-3, "does not cover"),
    (-1e-6, END_AT, "does not cover"),
    (END_AT, READY_AT, "is not after"),
    (READY_AT, READY_AT, "is not after"),
])
def test_settle_window_fails(tmp_path, monkeypatch, capsys, ready, end, message):
    settle_file(tmp_path / "settle.txt")
    err = fails(tmp_path, monkeypatch, capsys, "settle", "--file", "settle.txt",
                f"--ready={ready}", f"--end={end}")
    assert message in err


def test_settle_fails_on_bad_input(tmp_path):
    result = script(tmp_path, *SETTLE)
    assert result.returncode != 0 and "no such file" in result.stderr
    assert result.stdout == ""

    t, chop, ripple = recording(2.12e-3)
    write_table(tmp_path / "settle.txt", t, chop=chop, vdiff=ripple)
    result = script(tmp_path, *SETTLE)
    assert result.returncode != 0 and "no column vout" in result.stderr
    assert result.stdout == ""

    path = settle_file(tmp_path / "settle.txt")
    lines = path.read_text().splitlines(keepends=True)
    lines[700] = lines[700][:30] + "\n"
    path.write_text("".join(lines))
    result = script(tmp_path, *SETTLE)
    assert result.returncode != 0 and "line 701" in result.stderr
    assert result.stdout == ""

    result = script(tmp_path, "settle", "--file", "settle.txt", "--ready", READY_AT)
    assert result.returncode != 0 and "--end" in result.stderr
    assert result.stdout == ""
