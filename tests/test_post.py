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


def two_tone_file(path, gain_low, gain_high, low=1e3, high=5e3, amplitude=25e-6, t_stop=3e-3):
    t, chop, ripple = recording(t_stop)
    tone_low = amplitude * np.sin(2 * np.pi * low * t + 0.3)
    tone_high = amplitude * np.sin(2 * np.pi * high * t - 1.1)
    vin = 1e-3 + tone_low + tone_high
    vout = 0.02 + gain_low * tone_low + gain_high * tone_high + 2.0 * t + ripple
    return write_table(path, t, chop=chop, vin=vin, vout=vout)


def test_passband(tmp_path, monkeypatch, capsys):
    two_tone_file(tmp_path / "pass.txt", 100.0, 10 ** (38.8 / 20))
    figures = run(tmp_path, monkeypatch, capsys, "passband", "--file", "pass.txt",
                  "--from", 0.5e-3, "--to", 2.5e-3)
    assert figures["gain1k_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain5k_db"] == pytest.approx(38.8, abs=0.01)
    assert figures["droop_db"] == pytest.approx(1.2, abs=0.01)

    # a rising response gives a negative droop
    two_tone_file(tmp_path / "rising.txt", 10 ** (38.8 / 20), 100.0)
    figures = run(tmp_path, monkeypatch, capsys, "passband", "--file", "rising.txt",
                  "--from", 0.5e-3, "--to", 2.5e-3)
    assert figures["droop_db"] == pytest.approx(-1.2, abs=0.01)

    # a single tone at 1 kHz leaves no 5 kHz tone to measure
    tone_file(tmp_path / "single.txt", 100.0)
    err = fails(tmp_path, monkeypatch, capsys, "passband", "--file", "single.txt",
                "--from", 0.5e-3, "--to", 2.5e-3)
    assert "tone" in err
    err = fails(tmp_path, monkeypatch, capsys, "passband", "--file", "missing.txt",
                "--from", 0.5e-3, "--to", 2.5e-3)
    assert "no such file" in err


def cmrr_file(path, gain_dm, gain_cm, dm_freq=2e3, cm_freq=1e3, t_stop=3e-3):
    t, chop, ripple = recording(t_stop)
    vin = 50e-6 * np.sin(2 * np.pi * dm_freq * t + 0.3)
    vcmin = 0.4 + 5e-3 * np.sin(2 * np.pi * cm_freq * t - 0.7)
    vout = 0.02 + gain_dm * vin + gain_cm * (vcmin - 0.4) + 2.0 * t + ripple
    return write_table(path, t, chop=chop, vin=vin, vcmin=vcmin, vout=vout)


def test_cmrr(tmp_path, monkeypatch, capsys):
    cmrr_file(tmp_path / "cmrr.txt", 100.0, 1e-3)
    arguments = ("--freq", 1000, "--dm-freq", 2000, "--from", 0.5e-3, "--to", 2.5e-3)
    figures = run(tmp_path, monkeypatch, capsys, "cmrr", "--file", "cmrr.txt", *arguments)
    assert figures["gain_dm_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain_cm_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["cmrr_db"] == pytest.approx(100.0, abs=0.02)

    # the tones the other way round find no tone at the input
    err = fails(tmp_path, monkeypatch, capsys, "cmrr", "--file", "cmrr.txt", "--freq", 2000,
                "--dm-freq", 1000, "--from", 0.5e-3, "--to", 2.5e-3)
    assert "no clean tone" in err

    err = fails(tmp_path, monkeypatch, capsys, "cmrr", "--file", "cmrr.txt", "--freq", 1000,
                "--dm-freq", 1000, "--from", 0.5e-3, "--to", 2.5e-3)
    assert "must differ" in err
    err = fails(tmp_path, monkeypatch, capsys, "cmrr", "--file", "missing.txt", *arguments)
    assert "no such file" in err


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


# MAIN FUNCTION

ENABLE_AT = 103.3e-6
READY_EDGE = 18
# the 18th rising chop edge after enable is at 445 us; ready follows it by 20 ns
READY_AT = PHASE + PERIOD * (math.ceil((ENABLE_AT - PHASE) / PERIOD) + READY_EDGE - 1) + 20e-9
FINAL, STEP, TAU = 0.010, -0.040, 30e-6
TONE = 5e-3
BASE, CHARGE = 20e-6, 100e-12  # 25 uA on average


def function_file(path, t_stop=2.6e-3, invert=False, swap=False, ready_at=READY_AT,
                  drop_at=1.0, enable_at=ENABLE_AT, early=None, sign=1.0, tone=TONE):
    """Enable, ready on its counted edge, a settling step, a 1 kHz tone amplified by 100,
    the chop ripple, and a supply current of BASE with a pulse of CHARGE after each edge."""
    pulse = np.concatenate([[e, e + 1e-6, e + 2e-6] for e in PHASE + PERIOD * np.arange(130)])
    marks = [m for m in (enable_at, ready_at, early) if m is not None]
    t, chop, ripple = recording(t_stop, invert=invert, ripple=0.05,
                                extra=(np.array(marks), pulse))
    enable = logic_step(t, enable_at)
    ready = logic_step(t, ready_at) - logic_step(t, drop_at)
    if early is not None:
        ready = ready + logic_step(t, early) - logic_step(t, early + 1e-6)
    vin = 1e-3 + tone / 100 * np.sin(2 * np.pi * 1e3 * t + 0.3)
    vout = FINAL + STEP * np.exp(-np.clip(t - READY_AT, 0, None) / TAU) + 100 * (vin - 1e-3)
    idd = sign * (BASE + np.interp(t, pulse, np.tile([0.0, CHARGE / 1e-6, 0.0], 130),
                                   left=0, right=0))
    if swap:
        enable, ready = ready, enable
    return write_table(path, t, chop=chop, enable=enable, vin=vin, vout=vout + ripple,
                       ready=ready, idd=idd)


def exponential_average(start):
    """Average of the settling step over the chop period from start."""
    decay = math.exp(-(start - READY_AT) / TAU) - math.exp(-(start + PERIOD - READY_AT) / TAU)
    return FINAL + STEP * TAU / PERIOD * decay


FUNCTION = ("function", "--file", "function.txt", "--freq", 1000, "--from", 0.7e-3,
            "--to", 2.1e-3, "--ready-edge", READY_EDGE, "--settle-at", 2.0e-3, "--vdd", 1.2,
            "--power-from", 0.46e-3, "--power-to", 0.58e-3)


def with_option(name, value, arguments=FUNCTION):
    arguments = list(arguments)
    arguments[arguments.index(name) + 1] = value
    return arguments


def test_function(tmp_path, monkeypatch, capsys):
    function_file(tmp_path / "function.txt")
    figures = run(tmp_path, monkeypatch, capsys, *FUNCTION)
    assert READY_AT == pytest.approx(445.02e-6)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["ready_us"] == pytest.approx(341.72, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(25.0, rel=1e-6)
    assert figures["power_uw"] == pytest.approx(30.0, rel=1e-6)

    # first period from the edge at 465 us, last one ending at 2085 us, the tone taken out
    first = PHASE + PERIOD * math.ceil((READY_AT - PHASE) / PERIOD)
    assert first == pytest.approx(465e-6)
    expected = abs(exponential_average(first) - exponential_average(2065e-6)) * 1e3
    assert expected > 10
    assert figures["settle_mv"] == pytest.approx(expected, abs=0.02)


def test_function_settling_without_the_tone(tmp_path, monkeypatch, capsys):
    # the tone alone moves the two period averages by about 4 mV, and is taken out
    function_file(tmp_path / "function.txt")
    with_tone = run(tmp_path, monkeypatch, capsys, *FUNCTION)["settle_mv"]
    function_file(tmp_path / "function.txt", tone=TONE / 10)
    quiet = run(tmp_path, monkeypatch, capsys, *FUNCTION)["settle_mv"]
    assert with_tone == pytest.approx(quiet, abs=0.02)
    raw = exponential_average(465e-6) - exponential_average(2065e-6)
    tone_share = TONE * (np.sin(2 * np.pi * 2.075 + 0.3) - np.sin(2 * np.pi * 0.475 + 0.3))
    assert abs(abs(raw + tone_share) - abs(raw)) > 3e-3


def test_function_follows_chop_polarity(tmp_path, monkeypatch, capsys):
    # inverted chop rises half a period later, so ready must come on the 17th edge at 435 us
    ready_at = READY_AT - PERIOD / 2
    function_file(tmp_path / "function.txt", invert=True, ready_at=ready_at)
    figures = run(tmp_path, monkeypatch, capsys,
                  *with_option("--ready-edge", READY_EDGE - 1))
    expected = abs(exponential_average(455e-6) - exponential_average(2075e-6)) * 1e3
    assert figures["settle_mv"] == pytest.approx(expected, abs=0.02)
    upright = abs(exponential_average(465e-6) - exponential_average(2065e-6)) * 1e3
    assert abs(expected - upright) > 1


@pytest.mark.parametrize("options, message", [
    ({"swap": True}, "already high when enable rises"),
    ({"ready_at": 3e-3}, "ready never rises"),
    ({"t_stop": 2.09e-3}, "not inside the record"),
    ({"drop_at": 2.2e-3, "t_stop": 2.102e-3}, "record ends"),
    ({"drop_at": 1.5e-3}, "ready is not high over the whole window"),
    ({"drop_at": 2.102e-3}, "ready is not high over the whole settling time"),
    ({"sign": -1.0}, "positive into the circuit"),
])
def test_function_fails(tmp_path, monkeypatch, capsys, options, message):
    function_file(tmp_path / "function.txt", **options)
    assert message in fails(tmp_path, monkeypatch, capsys, *FUNCTION)


def test_function_windows_after_ready(tmp_path, monkeypatch, capsys):
    # ready on its edge at 445 us, but a window opens before it
    function_file(tmp_path / "function.txt")
    err = fails(tmp_path, monkeypatch, capsys, *with_option("--from", 0.4e-3))
    assert "ready is not high over the whole window" in err
    err = fails(tmp_path, monkeypatch, capsys, *with_option("--power-from", 0.3e-3))
    assert "ready is not high over the whole power window" in err


@pytest.mark.parametrize("name, value, message", [
    ("--settle-at", 0, "--settle-at must be positive"),
    ("--vdd", -1.2, "vdd must be positive"),
])
def test_function_refuses_bad_options(tmp_path, monkeypatch, capsys, name, value, message):
    function_file(tmp_path / "function.txt")
    assert message in fails(tmp_path, monkeypatch, capsys, *with_option(name, value))


@pytest.mark.parametrize("ready_at, after", [
    (READY_AT - PERIOD, 17),          # one edge early
    (READY_AT + PERIOD, 19),          # one edge late
    (READY_AT + 17 * PERIOD, 35),     # twice the count
    (READY_AT - 9 * PERIOD, 9),       # half the count
    (READY_AT + PERIOD / 2, 18),      # on the falling edge after the counted one
    (READY_AT - 40e-9, 17),           # just before the counted edge
])
def test_ready_off_the_counted_edge_fails(tmp_path, monkeypatch, capsys, ready_at, after):
    function_file(tmp_path / "function.txt", ready_at=ready_at)
    err = fails(tmp_path, monkeypatch, capsys, *FUNCTION)
    assert f"after rising chop edge {after} from enable, not on edge 18" in err


def test_ready_counts_from_enable(tmp_path, monkeypatch, capsys):
    # enable one period later leaves ready on the 17th edge
    function_file(tmp_path / "function.txt", enable_at=ENABLE_AT + PERIOD)
    err = fails(tmp_path, monkeypatch, capsys, *FUNCTION)
    assert "after rising chop edge 17 from enable" in err


def test_ready_glitch_fails(tmp_path, monkeypatch, capsys):
    # a 1 us pulse on ready at 200 us is the first rise after enable
    function_file(tmp_path / "function.txt", early=200e-6)
    err = fails(tmp_path, monkeypatch, capsys, *FUNCTION)
    assert "after rising chop edge 5 from enable" in err


def test_ready_high_before_enable_fails(tmp_path, monkeypatch, capsys):
    function_file(tmp_path / "function.txt", ready_at=50e-6)
    err = fails(tmp_path, monkeypatch, capsys, *FUNCTION)
    assert "already high when enable rises" in err


@pytest.mark.parametrize("edge", ["0", "-3", "1.5", "x"])
def test_ready_edge_must_be_a_count(tmp_path, monkeypatch, capsys, edge):
    function_file(tmp_path / "function.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if edge in ("0", "-3"):
        err = fails(tmp_path, monkeypatch, capsys, *with_option("--ready-edge", edge))
        assert "at least 1" in err
    else:
        with pytest.raises(SystemExit):
            post.main([str(a) for a in with_option("--ready-edge", edge)])
        assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["enable", "idd"])
def test_function_without_a_column_fails(tmp_path, missing):
    path = function_file(tmp_path / "function.txt")
    lines = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, name in enumerate(lines[0]) if name != missing]
    path.write_text("".join(" ".join(line[i] for i in keep) + "\n" for line in lines))
    result = script(tmp_path, *FUNCTION)
    assert result.returncode != 0 and f"no column {missing}" in result.stderr
    assert result.stdout == ""


# SUPPLY CURRENT IN POWER-DOWN

def current_file(path, base, charge, sign=1.0, ready_at=1.0):
    """base plus a 2 us triangle pulse of the given charge after every chop edge."""
    pulse = np.concatenate([[e, e + 1e-6, e + 2e-6] for e in PHASE + PERIOD * np.arange(30)])
    t, chop, _ = recording(0.6e-3, extra=(pulse, np.array([ready_at])))
    levels = np.tile([0.0, charge / 1e-6, 0.0], 30)
    idd = sign * (base + np.interp(t, pulse, levels, left=0, right=0))
    return write_table(path, t, chop=chop, ready=logic_step(t, ready_at), idd=idd)


POWERDOWN = ("powerdown", "--file", "pd.txt", "--from", 0.1e-3, "--to", 0.5e-3)


def test_powerdown(tmp_path, monkeypatch, capsys):
    current_file(tmp_path / "pd.txt", 50e-9, 0.2e-12)
    figures = run(tmp_path, monkeypatch, capsys, *POWERDOWN)
    assert figures == {"idd_na": pytest.approx(60.0, rel=1e-6)}


@pytest.mark.parametrize("ready_at", [0.3e-3, 0.0])
def test_powerdown_needs_ready_low(tmp_path, monkeypatch, capsys, ready_at):
    current_file(tmp_path / "pd.txt", 50e-9, 0.2e-12, ready_at=ready_at)
    assert "ready goes high" in fails(tmp_path, monkeypatch, capsys, *POWERDOWN)


def test_powerdown_current_sign(tmp_path, monkeypatch, capsys):
    current_file(tmp_path / "pd.txt", 50e-9, 0.2e-12, sign=-1.0)
    assert "positive into the circuit" in fails(tmp_path, monkeypatch, capsys, *POWERDOWN)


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
