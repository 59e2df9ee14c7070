import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clkgen.sp"
FIGURES = ["dead_in_ns", "dead_out_ns", "delay_out_ns", "skew_ns", "pd_na"]
EDGE = 1e-9
VDD = 1.2


def waveform(start_high, edges):
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for time in sorted(edges):
        points.append((time, level))
        level = VDD - level
        points.append((time + EDGE, level))
    return " ".join(f"{t:.12g} {v:g}" for t, v in points)


def stand_in(edges, pd_base=10e-9, pd_pulse=100e-9):
    """An ideal clkgen: each output switches at the given times, which the bench must recover."""
    lines = [".subckt clkgen vdd vss chop bias_en en enb ci1 ci1b ci2 ci2b co1 co1b co2 co2b"]
    starts = {"ci1": False, "ci2": True, "co1": False, "co2": True}
    for name, start_high in starts.items():
        lines.append(f"v{name} {name} vss pwl({waveform(start_high, edges.get(name, []))})")
        complement = [t + shift for t, shift in zip(edges.get(name, []), edges.get(name + "b", []))]
        lines.append(f"v{name}b {name}b vss pwl({waveform(not start_high, complement)})")
    lines.append("ven en vss pwl(0 0 55u 0 55.001u 1.2)")
    lines.append("venb enb vss pwl(0 1.2 55u 1.2 55.001u 0)")
    # Power-down current with a pulse in every chop period, so only whole periods give pd_base
    # plus a tenth of the pulse.
    lines.append(f"ipd vdd vss pulse({pd_base} {pd_base + pd_pulse} 11u 1n 1n 2u 20u)")
    lines.append("rchop chop vss 1meg")
    lines.append("rbias bias_en vss 1meg")
    lines.append(".ends clkgen")
    return "\n".join(lines)


def run_bench(tmp_path, edges, **currents):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to test the clkgen bench"
    bench = BENCH.read_text().splitlines()
    deck = [bench[0], f".param vdd={VDD}", stand_in(edges, **currents), *bench[1:]]
    path = tmp_path / "bench.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    return figures, output


def edges_for(dead_rise, dead_fall, delay_rise, delay_fall, dead_out_rise, dead_out_fall, skews):
    """Edge times around chop rising at 90 us and falling at 100 us, from the wanted figures."""
    ci2_fall = 90.002e-6
    ci1_rise = ci2_fall + dead_rise
    ci1_fall = 100.002e-6
    ci2_rise = ci1_fall + dead_fall
    co1_rise = ci1_rise + delay_rise
    co2_fall = co1_rise - dead_out_rise
    co1_fall = ci1_fall + delay_fall
    co2_rise = co1_fall + dead_out_fall
    return {
        "ci1": [ci1_rise, ci1_fall], "ci2": [ci2_fall, ci2_rise],
        "co1": [co1_rise, co1_fall], "co2": [co2_fall, co2_rise],
        "ci1b": skews[0:2], "ci2b": skews[2:4], "co1b": skews[4:6], "co2b": skews[6:8],
    }


# KNOWN ANSWERS
def test_known_edges(tmp_path):
    skews = [0.4e-9, 0, 0, -0.3e-9, 0, 0.2e-9, 0, 1.5e-9]
    edges = edges_for(60e-9, 90e-9, 168e-9, 190e-9, 80e-9, 50e-9, skews)
    figures, output = run_bench(tmp_path, edges)
    assert set(figures) == set(FIGURES), output
    assert figures["dead_in_ns"] == pytest.approx(60, abs=0.05)
    assert figures["dead_out_ns"] == pytest.approx(50, abs=0.05)
    # co2 rises 190 + 50 - 90 = 150 ns after ci2, and falls 168 - 80 + 60 = 148 ns after it
    assert figures["delay_out_ns"] == pytest.approx(148, abs=0.05)
    assert figures["skew_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["pd_na"] == pytest.approx(20, rel=0.01)


def test_worst_taken_in_other_order(tmp_path):
    skews = [0, -1.2e-9, 0.2e-9, 0, 0, 0, 0.5e-9, 0]
    edges = edges_for(90e-9, 60e-9, 190e-9, 140e-9, 50e-9, 80e-9, skews)
    figures, output = run_bench(tmp_path, edges, pd_base=30e-9, pd_pulse=0)
    assert set(figures) == set(FIGURES), output
    assert figures["dead_in_ns"] == pytest.approx(60, abs=0.05)
    assert figures["dead_out_ns"] == pytest.approx(50, abs=0.05)
    assert figures["delay_out_ns"] == pytest.approx(140, abs=0.05)
    assert figures["skew_ns"] == pytest.approx(1.2, abs=0.05)
    assert figures["pd_na"] == pytest.approx(30, rel=0.01)


# MISSING EDGES
@pytest.mark.parametrize("line", ["ci2", "co1", "co2b"])
def test_missing_edge_prints_no_figure(tmp_path, line):
    edges = edges_for(60e-9, 90e-9, 168e-9, 190e-9, 80e-9, 50e-9, [0] * 8)
    edges[line] = edges[line][:1]
    figures, output = run_bench(tmp_path, edges)
    assert figures == {}
    assert "Error: clkgen bench" in output
