import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import post  # noqa: E402
from test_fold_noise import PARAMS, expected_parts, noise_files  # noqa: E402
from test_measure import PERIOD, PHASE, VDD, square_points, time_grid, triangle_points  # noqa: E402


# DATA FILES

def write_table(path, t, **columns):
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    lines = ["".join(f" {name:<22}" for name in names) + "\n"]
    lines += ["".join(f" {value: .15e}" for value in row) + "\n" for row in data]
    path.write_text("".join(lines))
    return path


def run(tmp_path, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


def fails(tmp_path, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    return captured.err


def script(tmp_path, *arguments, folder=True):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run(
        [sys.executable, "benches/post.py", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


# SIGNALS

def recording(t_stop, invert=False, ripple=0.075, extra=()):
    """Time grid, chop and a chop-synchronous ripple triangle."""
    chop_times, chop_levels = square_points(t_stop, invert)
    ripple_times, ripple_levels = triangle_points(t_stop, ripple)
    t = time_grid(t_stop, 0.2e-6, chop_times, ripple_times, *extra)
    chop = VDD * np.interp(t, chop_times, chop_levels)
    return t, chop, np.interp(t, ripple_times, ripple_levels)


def tone_file(path, gain, freq=1e3, amplitude=50e-6, input_name="vin", t_stop=3e-3, **more):
    t, chop, ripple = recording(t_stop)
    vin = 1e-3 + amplitude * np.sin(2 * np.pi * freq * t + 0.3)
    vout = 0.02 + gain * vin + 2.0 * t + ripple
    columns = {"chop": chop, input_name: vin, "vout": vout}
    columns.update({name: make(t) for name, make in more.items()})
    return write_table(path, t, **columns)


def logic_step(t, at, edge=10e-9):
    return VDD * np.clip((t - at) / edge + 0.5, 0, 1)


# GAIN AND PASSBAND

def test_gain(tmp_path, monkeypatch, capsys):
    tone_file(tmp_path / "gain.txt", 100.0)
    figures = run(tmp_path, monkeypatch, capsys, "gain", "--file", "gain.txt", "--freq", 1000,
                  "--from", 0.5e-3, "--to", 2.5e-3)
    assert figures == {"gain_db": pytest.approx(40.0, abs=0.01)}


def test_passband(tmp_path, monkeypatch, capsys):
    tone_file(tmp_path / "pass1k.txt", 100.0)
    tone_file(tmp_path / "pass5k.txt", 10 ** (38.8 / 20), freq=5e3)
    figures = run(tmp_path, monkeypatch, capsys, "passband", "--low", "pass1k.txt",
                  "--high", "pass5k.txt", "--from", 0.5e-3, "--to", 2.5e-3)
    assert figures["gain1k_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain5k_db"] == pytest.approx(38.8, abs=0.01)
    assert figures["droop_db"] == pytest.approx(1.2, abs=0.01)

    # files the other way round give the wrong tones and fail
    err = fails(tmp_path, monkeypatch, capsys, "passband", "--low", "pass5k.txt",
                "--high", "pass1k.txt", "--from", 0.5e-3, "--to", 2.5e-3)
    assert "no clean tone" in err


def test_cmrr(tmp_path, monkeypatch, capsys):
    tone_file(tmp_path / "dm.txt", 100.0)
    tone_file(tmp_path / "cm.txt", 1e-3, amplitude=10e-3, input_name="vcmin")
    figures = run(tmp_path, monkeypatch, capsys, "cmrr", "--dm", "dm.txt", "--cm", "cm.txt",
                  "--freq", 1000, "--from", 0.5e-3, "--to", 2.5e-3)
    assert figures["gain_dm_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain_cm_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["cmrr_db"] == pytest.approx(100.0, abs=0.02)


def test_function_needs_ready_over_the_window(tmp_path, monkeypatch, capsys):
    tone_file(tmp_path / "function.txt", 100.0, ready=lambda t: logic_step(t, 0.4e-3))
    figures = run(tmp_path, monkeypatch, capsys, "function", "--file", "function.txt",
                  "--freq", 1000, "--from", 0.5e-3, "--to", 2.5e-3)
    assert figures == {"gain_db": pytest.approx(40.0, abs=0.01)}

    tone_file(tmp_path / "late.txt", 100.0, ready=lambda t: logic_step(t, 0.6e-3))
    err = fails(tmp_path, monkeypatch, capsys, "function", "--file", "late.txt",
                "--freq", 1000, "--from", 0.5e-3, "--to", 2.5e-3)
    assert "ready is not high" in err

    dropping = lambda t: logic_step(t, 0.4e-3) - logic_step(t, 2.0e-3)  # noqa: E731
    tone_file(tmp_path / "drop.txt", 100.0, ready=dropping)
    err = fails(tmp_path, monkeypatch, capsys, "function", "--file", "drop.txt",
                "--freq", 1000, "--from", 0.5e-3, "--to", 2.5e-3)
    assert "ready is not high" in err


# RIPPLE

def ripple_file(path, spike_at, invert=False):
    spike = np.array([spike_at - 0.5e-6, spike_at, spike_at + 0.5e-6])
    t, chop, ripple = recording(1e-3, invert=invert, extra=(spike,))
    vout = 0.1 + ripple + np.interp(t, spike, [0.0, 0.1, 0.0], left=0, right=0)
    return write_table(path, t, chop=chop, vout=vout)


@pytest.mark.parametrize("spike_at", [0.295e-3, 0.695e-3])
def test_ripple_worst_period(tmp_path, monkeypatch, capsys, spike_at):
    # a 100 mV spike on one crest of the 150 mVpp triangle
    ripple_file(tmp_path / "ripple.txt", spike_at)
    figures = run(tmp_path, monkeypatch, capsys, "ripple", "--file", "ripple.txt",
                  "--from", 0.2e-3, "--to", 0.8e-3)
    assert figures == {"ripple_mvpp": pytest.approx(250.0, rel=1e-6)}


def test_ripple_follows_chop_polarity(tmp_path, monkeypatch, capsys):
    # The spike sits after the last whole period of the window unless chop is inverted.
    arguments = ("ripple", "--file", "ripple.txt", "--from", 0.2e-3, "--to", 0.8e-3)
    ripple_file(tmp_path / "ripple.txt", 0.790e-3)
    assert run(tmp_path, monkeypatch, capsys, *arguments)["ripple_mvpp"] == pytest.approx(150.0)
    ripple_file(tmp_path / "ripple.txt", 0.790e-3, invert=True)
    assert run(tmp_path, monkeypatch, capsys, *arguments)["ripple_mvpp"] == pytest.approx(175.0)


# START-UP

ENABLE_AT = 103.3e-6
READY_AT = ENABLE_AT + 360e-6
FINAL, STEP, TAU = 0.010, -0.040, 30e-6


def startup_file(path, t_stop=2.15e-3, invert=False, swap=False, ready_at=READY_AT, drop_at=1.0):
    t, chop, ripple = recording(t_stop, invert=invert, ripple=0.05,
                                extra=(np.array([ENABLE_AT, ready_at]),))
    enable = logic_step(t, ENABLE_AT)
    ready = logic_step(t, ready_at) - logic_step(t, drop_at)
    vout = FINAL + STEP * np.exp(-np.clip(t - READY_AT, 0, None) / TAU) + ripple
    if swap:
        enable, ready = ready, enable
    return write_table(path, t, chop=chop, enable=enable, ready=ready, vout=vout)


def exponential_average(start):
    """Average of vout over the chop period from start, ripple excluded."""
    decay = math.exp(-(start - READY_AT) / TAU) - math.exp(-(start + PERIOD - READY_AT) / TAU)
    return FINAL + STEP * TAU / PERIOD * decay


STARTUP = ("startup", "--file", "startup.txt", "--settle-at", 2.0e-3)


def test_startup(tmp_path, monkeypatch, capsys):
    startup_file(tmp_path / "startup.txt")
    figures = run(tmp_path, monkeypatch, capsys, *STARTUP)
    assert figures["ready_us"] == pytest.approx(360.0, abs=1e-3)

    # first period from the edge at 465 us, last one ending at 2085 us
    first = PHASE + PERIOD * math.ceil((READY_AT - PHASE) / PERIOD)
    assert first == pytest.approx(465e-6)
    expected = abs(exponential_average(first) - exponential_average(2065e-6)) * 1e3
    assert expected > 10
    assert figures["settle_mv"] == pytest.approx(expected, rel=1e-4)


def test_startup_follows_chop_polarity(tmp_path, monkeypatch, capsys):
    startup_file(tmp_path / "startup.txt", invert=True)
    figures = run(tmp_path, monkeypatch, capsys, *STARTUP)
    expected = abs(exponential_average(475e-6) - exponential_average(2075e-6)) * 1e3
    assert figures["settle_mv"] == pytest.approx(expected, rel=1e-4)
    upright = abs(exponential_average(465e-6) - exponential_average(2065e-6)) * 1e3
    assert abs(expected - upright) > 1


@pytest.mark.parametrize("options, message", [
    ({"swap": True}, "ready never rises"),
    ({"ready_at": 3e-3}, "ready never rises"),
    ({"t_stop": 2.05e-3}, "record ends"),
    ({"drop_at": 1.5e-3}, "ready falls"),
])
def test_startup_fails(tmp_path, monkeypatch, capsys, options, message):
    startup_file(tmp_path / "startup.txt", **options)
    assert message in fails(tmp_path, monkeypatch, capsys, *STARTUP)


# SUPPLY CURRENT

def current_file(path, base, charge, sign=1.0):
    """base plus a 2 us triangle pulse of the given charge after every chop edge."""
    pulse = np.concatenate([[e, e + 1e-6, e + 2e-6] for e in PHASE + PERIOD * np.arange(30)])
    t, chop, _ = recording(0.6e-3, extra=(pulse,))
    levels = np.tile([0.0, charge / 1e-6, 0.0], 30)
    idd = sign * (base + np.interp(t, pulse, levels, left=0, right=0))
    return write_table(path, t, chop=chop, idd=idd)


def test_power(tmp_path, monkeypatch, capsys):
    current_file(tmp_path / "power.txt", 20e-6, 100e-12)
    figures = run(tmp_path, monkeypatch, capsys, "power", "--file", "power.txt", "--vdd", 1.2,
                  "--from", 0.1e-3, "--to", 0.5e-3)
    assert figures["idd_ua"] == pytest.approx(25.0, rel=1e-6)
    assert figures["power_uw"] == pytest.approx(30.0, rel=1e-6)


def test_powerdown(tmp_path, monkeypatch, capsys):
    current_file(tmp_path / "pd.txt", 50e-9, 0.2e-12)
    figures = run(tmp_path, monkeypatch, capsys, "powerdown", "--file", "pd.txt",
                  "--from", 0.1e-3, "--to", 0.5e-3)
    assert figures == {"idd_na": pytest.approx(60.0, rel=1e-6)}


def test_current_sign(tmp_path, monkeypatch, capsys):
    current_file(tmp_path / "power.txt", 20e-6, 100e-12, sign=-1.0)
    err = fails(tmp_path, monkeypatch, capsys, "power", "--file", "power.txt", "--vdd", 1.2,
                "--from", 0.1e-3, "--to", 0.5e-3)
    assert "positive into the circuit" in err


# NOISE

def test_noise(tmp_path, monkeypatch, capsys):
    noise_files(tmp_path, amp1=20e-9, amp2=30e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    figures = {name: float(value) for name, value in figures.items()}

    amp, switched, leak, pseudo = expected_parts(params=dict(PARAMS, ctot1_f=PARAMS["ctot2_f"]))
    assert figures["amp1_uvrms"] == pytest.approx(amp * 2 / 3 * 303 / 303.3, rel=1e-3)
    assert figures["amp_uvrms"] == pytest.approx(amp, rel=1e-3)
    assert figures["switched_uvrms"] == pytest.approx(switched, rel=1e-5)
    assert figures["leak_uvrms"] == pytest.approx(leak, rel=1e-5)
    assert figures["pseudo_uvrms"] == pytest.approx(pseudo, rel=1e-4)
    assert figures["vin_uvrms"] == pytest.approx(
        math.sqrt(amp ** 2 + switched ** 2 + leak ** 2 + pseudo ** 2), rel=1e-3)
    assert figures["tail_margin_mv"] == pytest.approx(70.0)

    # the report lines carry no figure
    report = [line for line in lines if " = " not in line]
    assert report[0].startswith("Estimate from .noise")
    assert report[3].split()[0] in ("xch.xota.xin1", "xch.xota.xin2")


# FAILURES, RUN AS THE SCRIPT

def test_script_prints_figures(tmp_path):
    tone_file(tmp_path / "gain.txt", 100.0)
    result = script(tmp_path, "gain", "--file", "gain.txt", "--freq", 1000,
                    "--from", 0.5e-3, "--to", 2.5e-3)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "gain_db" and float(value) == pytest.approx(40.0, abs=0.01)


def test_script_fails_without_folder(tmp_path):
    result = script(tmp_path, "noise", folder=False)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_missing_file(tmp_path):
    result = script(tmp_path, "ripple", "--file", "ripple.txt", "--from", 0.2e-3, "--to", 0.8e-3)
    assert result.returncode != 0 and "no such file" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_missing_column(tmp_path):
    t, chop, ripple = recording(1e-3)
    write_table(tmp_path / "ripple.txt", t, chop=chop, vdiff=ripple)
    result = script(tmp_path, "ripple", "--file", "ripple.txt", "--from", 0.2e-3, "--to", 0.8e-3)
    assert result.returncode != 0 and "no column vout" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_garbled_line(tmp_path):
    path = current_file(tmp_path / "pd.txt", 50e-9, 0.2e-12)
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = lines[500][:20] + "\n"
    path.write_text("".join(lines))
    result = script(tmp_path, "powerdown", "--file", "pd.txt", "--from", 0.1e-3, "--to", 0.5e-3)
    assert result.returncode != 0 and "line 501" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_nan(tmp_path):
    noise_files(tmp_path)
    path = tmp_path / "pseudo.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[30] = lines[30].split()[0] + "  nan\n"
    path.write_text("".join(lines))
    result = script(tmp_path, "noise")
    assert result.returncode != 0 and "current is nan" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_missing_parameter(tmp_path):
    noise_files(tmp_path, params={k: v for k, v in PARAMS.items() if k != "iminus_a"})
    result = script(tmp_path, "noise")
    assert result.returncode != 0 and "missing iminus_a" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_truncated_raw_file(tmp_path):
    noise_files(tmp_path)
    path = tmp_path / "amp1.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result = script(tmp_path, "noise")
    assert result.returncode != 0 and "bytes of data" in result.stderr
    assert result.stdout == ""
    (tmp_path / "amp1.raw").unlink()
    result = script(tmp_path, "noise")
    assert result.returncode != 0 and "amp1.raw: no such file" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_bad_window(tmp_path):
    tone_file(tmp_path / "gain.txt", 100.0)
    result = script(tmp_path, "gain", "--file", "gain.txt", "--freq", 1000,
                    "--from", 2.5e-3, "--to", 3.5e-3)
    assert result.returncode != 0 and "not inside the record" in result.stderr
    result = script(tmp_path, "gain", "--file", "gain.txt", "--freq", "nan",
                    "--from", 0.5e-3, "--to", 2.5e-3)
    assert result.returncode != 0
