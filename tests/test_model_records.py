import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_records  # noqa: E402
from model_bench import BenchError, PARAMETER_NAMES, write_parameters  # noqa: E402

PARAMETERS = {name: float(index + 1) for index, name in enumerate(PARAMETER_NAMES)}


# PARAMETERS OF A BENCH RUN

def test_parameters_read_back(tmp_path):
    path = tmp_path / "model_params.sv"
    write_parameters(str(path), PARAMETERS)
    assert model_records.read_parameters(str(path)) == pytest.approx(PARAMETERS)


def test_parameters_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        model_records.read_parameters(str(tmp_path / "model_params.sv"))


def test_parameters_missing_one(tmp_path):
    path = tmp_path / "model_params.sv"
    write_parameters(str(path), {name: 1.0 for name in PARAMETER_NAMES if name != "RPR"})
    with pytest.raises(BenchError, match="no RPR"):
        model_records.read_parameters(str(path))


def test_parameters_garbled(tmp_path):
    path = tmp_path / "model_params.sv"
    write_parameters(str(path), PARAMETERS)
    path.write_text(path.read_text().replace("defparam tone_tb.dut.CF = 2.000000000e+00",
                                             "defparam tone_tb.dut.CF = two"))
    with pytest.raises(BenchError, match="not a number"):
        model_records.read_parameters(str(path))


def test_parameters_empty(tmp_path):
    path = tmp_path / "model_params.sv"
    path.write_text("")
    with pytest.raises(BenchError, match="no defparam"):
        model_records.read_parameters(str(path))


# FITS

def test_harmonics_of_a_known_signal():
    t = np.arange(0, 2e-3, 1e-6)
    v = 0.3 + 2.0 * np.cos(2 * math.pi * 1e3 * t - math.radians(30)) \
        + 0.02 * np.cos(2 * math.pi * 3e3 * t)
    amplitudes, phases = model_records.fit_harmonics(t, v, 1e3, 3)
    assert amplitudes == pytest.approx([2.0, 0.0, 0.02], abs=1e-9)
    assert phases[0] == pytest.approx(-30.0, abs=1e-6)


def test_harmonics_of_exactly_one_period():
    t = np.arange(0, 0.5e-3, 1e-6)
    amplitudes, _ = model_records.fit_harmonics(t, np.sin(2 * math.pi * 2e3 * t), 2e3, 1)
    assert amplitudes[0] == pytest.approx(1.0, abs=1e-9)


def test_harmonics_need_a_whole_period():
    t = np.arange(0, 0.5e-3, 1e-6)
    with pytest.raises(BenchError, match="whole period"):
        model_records.fit_harmonics(t, np.sin(2 * math.pi * 1e3 * t), 1e3, 1)


def record(freq, gain, lag_deg, harmonic=0.0, stop=3e-3, triangle=0.0):
    """A tone through a known gain and lag, with a chop wave rising at 10 us and every 20 us
    after, and a triangle on the output that turns at its edges."""
    t = np.arange(0, stop, 0.1e-6)
    since = np.mod(t - 10e-6, 20e-6)
    chop = np.where((t >= 10e-6) & (since < 10e-6), 1.0, 0.0)
    ramp = np.where(since < 10e-6, since / 10e-6, 2 - since / 10e-6)
    vin = 1e-3 * np.sin(2 * math.pi * freq * t)
    phase = 2 * math.pi * freq * t - math.radians(lag_deg)
    vout = gain * 1e-3 * (np.sin(phase) + harmonic * np.sin(2 * phase)) + triangle * (ramp - 0.5)
    return {"time": t, "chop": chop, "vin": vin, "vout": vout}


def test_response_of_a_known_gain_and_lag():
    gain, phase = model_records.response(record(1e3, 100.0, 20.0), 1e3, 0.5e-3)
    assert gain == pytest.approx(40.0, abs=1e-4)
    assert phase == pytest.approx(-20.0, abs=1e-3)


def test_response_with_a_triangle_ten_times_the_tone():
    gain, _ = model_records.response(record(1e3, 100.0, 20.0, triangle=1.0), 1e3, 0.5e-3)
    assert gain == pytest.approx(40.0, abs=1e-3)


def test_response_of_a_lead():
    _, phase = model_records.response(record(1e3, 50.0, -20.0), 1e3, 0.5e-3)
    assert phase == pytest.approx(20.0, abs=1e-3)


def test_distortion_of_a_known_second_harmonic():
    fundamental, thd = model_records.distortion(record(1e3, 100.0, 0.0, harmonic=0.01), 1e3,
                                                0.5e-3)
    assert fundamental == pytest.approx(0.1, rel=1e-4)
    assert thd == pytest.approx(0.01, rel=1e-3)


def test_response_without_chop_edges():
    data = record(1e3, 100.0, 0.0)
    data["chop"] = np.zeros(len(data["time"]))
    with pytest.raises(BenchError, match="no chop period"):
        model_records.response(data, 1e3, 0.5e-3)


def test_settled_offset_is_the_last_average():
    t = np.arange(0, 1.0, 1e-4)
    data = {"time": t, "vout": np.where(t > 0.5, 0.2, 0.0)}
    assert model_records.settled_offset(data, 1.0) == pytest.approx(0.2)


# IMBALANCE SAMPLES

def write_run(folder, entry, text):
    run = folder / "spec" / "imbalance" / entry
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_samples_in_order(tmp_path):
    write_run(tmp_path, "typ_1p20V_27C_sample_10", "iimb_pa = -0.5\nimbalance: early_pa -0.52\n")
    write_run(tmp_path, "typ_1p20V_27C_sample_2", "iimb_pa = 1.25\nimbalance: early_pa 1.3\n")
    write_run(tmp_path, "slow_1p08V_0C_sample_1", "iimb_pa = 3\n")
    samples = model_records.imbalance_samples(str(tmp_path), "typ_1p20V_27C")
    assert samples == [(2, pytest.approx(1.25e-12), ""), (10, pytest.approx(-0.5e-12), "")]


def test_samples_with_a_run_that_printed_nothing(tmp_path):
    write_run(tmp_path, "typ_1p20V_27C_sample_1", "Error: timestep too small\n")
    [(_, current, problem)] = model_records.imbalance_samples(str(tmp_path), "typ_1p20V_27C")
    assert current is None
    assert "0 late imbalance lines" in problem


def test_samples_with_a_run_that_stopped_after_printing(tmp_path):
    write_run(tmp_path, "typ_1p20V_27C_sample_4",
              "doAnalyses: TRAN:  Timestep too small\niimb_pa = -1681\nimbalance: early_pa -1681\n")
    [(_, current, problem)] = model_records.imbalance_samples(str(tmp_path), "typ_1p20V_27C")
    assert current is None
    assert "stopped" in problem


def test_samples_with_a_garbled_figure(tmp_path):
    write_run(tmp_path, "typ_1p20V_27C_sample_1", "iimb_pa = nan\nimbalance: early_pa 1\n")
    [(_, current, problem)] = model_records.imbalance_samples(str(tmp_path), "typ_1p20V_27C")
    assert current is None
    assert "nan" in problem


def test_samples_that_have_not_settled(tmp_path):
    write_run(tmp_path, "typ_1p20V_27C_sample_1", "iimb_pa = 4.5\nimbalance: early_pa 14.2\n")
    [(_, current, problem)] = model_records.imbalance_samples(str(tmp_path), "typ_1p20V_27C")
    assert current == pytest.approx(4.5e-12)
    assert "not settled" in problem


def test_samples_of_a_corner_not_run(tmp_path):
    write_run(tmp_path, "slow_1p08V_0C_sample_1", "iimb_pa = 3\n")
    with pytest.raises(BenchError, match="no run"):
        model_records.imbalance_samples(str(tmp_path), "typ_1p20V_27C")


def test_samples_missing_folder(tmp_path):
    with pytest.raises(BenchError, match="no such folder"):
        model_records.imbalance_samples(str(tmp_path), "typ_1p20V_27C")
