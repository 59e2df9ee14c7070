import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402

LOOPS = ROOT / "benches" / "loops.sp"


# LOGS

def settled(phase, sum_dc, tail):
    return f"loops: phase {phase} settled sum_dc_v {sum_dc} tail_margin_v {tail} tail_vds_v 0.21 vntol 1e-2"


def loop(phase, name, margin, fu=1e5):
    return f"loops: phase {phase} loop {name} fu_hz {fu} margin_deg {margin}"


def log_lines(main=(100.5, 99.0), sum_dc=(0.0283, -0.0301), tail=(0.0693, 0.0709),
              vcmb=(87.3, 77.4), vpr=76.0):
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", "fu                  =  1.069369e+04"]
    for phase in (0, 1):
        lines.append(settled(phase, sum_dc[phase], tail[phase]))
        lines.append(loop(phase, "main", main[phase]))
        lines.append(loop(phase, "out_cmfb", 106.3 - phase))
        lines.append(loop(phase, "fc_cmfb", 132.5 + phase))
        if phase == 0:
            lines.append(loop(phase, "vcmb_record", vcmb[0]))
            lines.append(f"loops: phase {phase} reset settled offset_v 0.0004")
            lines.append(loop(phase, "vcmb_reset", vcmb[1]))
            lines.append(loop(phase, "vpr", vpr))
    return lines


def run(tmp_path, monkeypatch, capsys, lines):
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["loops"])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def figures_of(tmp_path, monkeypatch, capsys, lines):
    code, figures, err = run(tmp_path, monkeypatch, capsys, lines)
    assert code == 0, err
    return figures


def failure_of(tmp_path, monkeypatch, capsys, lines):
    code, figures, err = run(tmp_path, monkeypatch, capsys, lines)
    assert code != 0
    assert figures == {}
    return err


# FIGURES

def test_known_log(tmp_path, monkeypatch, capsys):
    figures = figures_of(tmp_path, monkeypatch, capsys, log_lines())
    assert figures == pytest.approx({
        "main_pm_deg": 99.0,
        "out_cmfb_pm_deg": 105.3,
        "fc_cmfb_pm_deg": 132.5,
        "vcmb_pm_deg": 77.4,
        "vcmb_record_pm_deg": 87.3,
        "vcmb_reset_pm_deg": 77.4,
        "vpr_pm_deg": 76.0,
        "sum_dc_mv": -30.1,
        "tail_margin_mv": 69.3,
    })


def test_worst_in_either_order(tmp_path, monkeypatch, capsys):
    figures = figures_of(tmp_path, monkeypatch, capsys, log_lines(
        main=(98.0, 100.5), sum_dc=(-0.0301, 0.0283), tail=(0.0709, 0.0693), vcmb=(70.1, 77.4)))
    assert figures["main_pm_deg"] == pytest.approx(98.0)
    assert figures["sum_dc_mv"] == pytest.approx(-30.1)
    assert figures["tail_margin_mv"] == pytest.approx(69.3)
    assert figures["vcmb_pm_deg"] == pytest.approx(70.1)

    # the summing nodes' figure keeps its sign
    figures = figures_of(tmp_path, monkeypatch, capsys, log_lines(sum_dc=(0.0283, 0.0301)))
    assert figures["sum_dc_mv"] == pytest.approx(30.1)


def test_a_rejected_tolerance_before_a_settled_one(tmp_path, monkeypatch, capsys):
    lines = log_lines()
    lines.insert(2, "loops: phase 0 rejected sum_dc_v 1 tail_margin_v NAN vntol 1e-2")
    assert figures_of(tmp_path, monkeypatch, capsys, lines)["main_pm_deg"] == pytest.approx(99.0)


# FAILURES

def test_no_phase_settled(tmp_path, monkeypatch, capsys):
    lines = [f"loops: phase {phase} rejected sum_dc_v 1 tail_margin_v -1 vntol {tolerance}"
             for phase in (0, 1) for tolerance in ("1e-2", "3e-3")]
    assert "phase 0" in failure_of(tmp_path, monkeypatch, capsys, lines)


def test_one_phase_settled(tmp_path, monkeypatch, capsys):
    lines = [line for line in log_lines() if not line.startswith("loops: phase 1")]
    lines.append("loops: phase 1 rejected sum_dc_v 1 tail_margin_v -1 vntol 3e-3")
    assert "phase 1" in failure_of(tmp_path, monkeypatch, capsys, lines)


def test_a_loop_analysed_in_a_rejected_phase(tmp_path, monkeypatch, capsys):
    lines = [line for line in log_lines() if "settled" not in line or "phase 1" not in line]
    assert "never settled" in failure_of(tmp_path, monkeypatch, capsys, lines)


def test_reset_load_without_its_operating_point(tmp_path, monkeypatch, capsys):
    lines = [line.replace("reset settled", "reset rejected") for line in log_lines()]
    assert "no reset operating point" in failure_of(tmp_path, monkeypatch, capsys, lines)


def test_missing_loop(tmp_path, monkeypatch, capsys):
    lines = [line for line in log_lines() if "loop vpr" not in line]
    assert "vpr" in failure_of(tmp_path, monkeypatch, capsys, lines)
    lines = [line for line in log_lines() if line != loop(1, "main", 99.0)]
    assert "main" in failure_of(tmp_path, monkeypatch, capsys, lines)


def test_no_crossing(tmp_path, monkeypatch, capsys):
    lines = [loop(0, "vpr", 76.0, fu=-1) if "loop vpr" in line else line for line in log_lines()]
    assert "crossing" in failure_of(tmp_path, monkeypatch, capsys, lines)


@pytest.mark.parametrize("bad", [
    "loops: phase 0 loop main fu_hz 1e4 margin_deg abc",
    "loops: phase 0 loop main fu_hz 1e4",
    "loops: phase 2 loop main fu_hz 1e4 margin_deg 90",
    "loops: phase 0 loop gain fu_hz 1e4 margin_deg 90",
    "loops: phase 0 settled sum_dc_v 0.02",
    "loops: phase 1 settled sum_dc_v nan tail_margin_v 0.07",
    "loops: phase 0 loop main fu_hz 1e4 margin_deg 95",
    "loops: phase 0 measured",
    "loops: phase 0 reset settled offset_v 0.001",
    "loops: phase 1 reset settled",
    "loops:",
])
def test_garbled_or_repeated_record(tmp_path, monkeypatch, capsys, bad):
    failure_of(tmp_path, monkeypatch, capsys, log_lines() + [bad])


def test_empty_or_missing_log(tmp_path, monkeypatch, capsys):
    assert "no loops record" in failure_of(tmp_path, monkeypatch, capsys, ["Circuit: nothing"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert post.main(["loops"]) != 0
    assert capsys.readouterr().out == ""


# THE DECK'S OWN FORMAT

def test_every_record_the_deck_echoes_is_read():
    echoes = re.findall(r'^\s*echo "(loops:[^"]*)"', LOOPS.read_text(), re.M)
    kinds = {" ".join(line.split()[3:5]) if " reset " in line else line.split()[3]
             for line in echoes}
    assert kinds == {"settled", "rejected", "loop", "reset settled", "reset rejected"}
    names = set()
    lines = []
    for echo in echoes:
        line = re.sub(r"\$&\w+", "1.5", echo.replace("$&phase", "0")).replace("$tolerance", "1e-2")
        if " loop " in line:
            names.add(line.split()[4])
        lines.append(line)
    assert names == set(post.CHOPPED_LOOPS + post.BIAS_LOOPS)
    settled_records, margins = post.loop_records(lines)
    assert settled_records == {0: (1.5, 1.5)}
    assert set(margins) == {(0, name) for name in names}
