import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import run_logic  # noqa: E402

# PARSING
def test_parse_figure_known_answer():
    text = "tone in the first ms after ready: gain 99.2\n1999 checks\nfailures = 3\n"
    assert run_logic.parse_figure(text, "failures") == 3


def test_parse_figure_takes_the_named_figure_only():
    text = "unknown_outputs = 7\nfailures = 0\n"
    assert run_logic.parse_figure(text, "unknown_outputs") == 7
    assert run_logic.parse_figure(text, "failures") == 0


@pytest.mark.parametrize("text", [
    "",
    "1999 checks\n",
    "failures =\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_parse_figure_rejects_missing_or_garbled(text):
    with pytest.raises(run_logic.RunError):
        run_logic.parse_figure(text, "failures")


def test_report_lines_are_limited():
    text = "\n".join(f"FAIL at {index} us: rst is 1" for index in range(30))
    lines = run_logic.report_lines(text, "FAIL", limit=5)
    assert len(lines) == 6
    assert lines[0] == "FAIL at 0 us: rst is 1"
    assert lines[-1].endswith("and 25 more")


# SIMULATION
def test_simulate_returns_the_output(tmp_path):
    source = tmp_path / "count.sv"
    source.write_text("module count; initial begin $display(\"failures = %0d\", 4); "
                      "$finish; end endmodule\n")
    text = run_logic.simulate("count", "count", [source], tmp_path)
    assert run_logic.parse_figure(text, "failures") == 4


def test_simulate_fails_on_a_fatal_run(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text("module stop; initial begin #5 $fatal(1, \"stopped\"); end endmodule\n")
    with pytest.raises(run_logic.RunError, match="vvp failed"):
        run_logic.simulate("stop", "stop", [source], tmp_path)


def test_simulate_fails_on_a_build_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin undeclared = 1; end endmodule\n")
    with pytest.raises(run_logic.RunError, match="iverilog failed"):
        run_logic.simulate("broken", "broken", [source], tmp_path)


def test_simulate_fails_on_a_missing_source(tmp_path):
    with pytest.raises(run_logic.RunError, match="missing source"):
        run_logic.simulate("none", "none", [tmp_path / "none.sv"], tmp_path)


def test_main_prints_no_figure_without_the_model(tmp_path, capsys):
    status = run_logic.main(["--model", str(tmp_path / "absent.sv"), "--out", str(tmp_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert "failures =" not in captured.out
    assert "unknown_outputs =" not in captured.out
