import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

TYPICAL = {
    "CIN": 300e-12, "CF": 3e-12, "CP": 54e-15, "A0": 17e3, "FC": 9.3e3, "RPR": 14e9,
    "ISAT": 1.9e-12, "CG": 47e-15, "FCHOP": 50e3, "VOS": 0.0, "IIMB": 0.0, "VMAX": 1.1,
}
IDEAL = dict(TYPICAL, A0=1e12, FC=200e3, DT=50e-9)


# TEMPLATES AND RECORDS

def test_fill_replaces_every_placeholder():
    assert model_bench.fill(".include @HEADER@\nv1 a 0 @LEVEL@", {"HEADER": "h.spice",
                                                                 "LEVEL": 0.5}) == \
        ".include h.spice\nv1 a 0 0.5"


def test_fill_refuses_a_placeholder_left():
    with pytest.raises(BenchError, match="@VPR@"):
        model_bench.fill("vgate gate 0 @VPR@", {"HEADER": "h.spice"})


def test_records_of_a_deck_that_ended():
    text = "Circuit: x\nmodel: capacitors cin 3e-10 unit 3e-12\nmodel: parts done\n"
    records = model_bench.spice_records(text, "parts")
    assert model_bench.record_values(records, "capacitors") == {"cin": 3e-10, "unit": 3e-12}


@pytest.mark.parametrize("text", [
    "",
    "model: capacitors cin 3e-10 unit 3e-12\n",
    "Error: no such vector current\nmodel: parts done\n",
    "Note: Transient op started\nmodel: parts done\n",
])
def test_records_of_a_deck_that_failed(text):
    with pytest.raises(BenchError):
        model_bench.spice_records(text, "parts")


@pytest.mark.parametrize("record", [
    ["capacitors", "cin", "3e-10", "unit"],
    ["capacitors", "cin", "nan", "unit", "3e-12"],
    ["capacitors", "cin", "lots", "unit", "3e-12"],
])
def test_garbled_record(record):
    with pytest.raises(BenchError):
        model_bench.record_values([record], "capacitors")


def test_missing_record():
    with pytest.raises(BenchError, match="no record"):
        model_bench.record_values([["core", "closed", "cap", "5e-14"]], "core", "open")


# EXTRACTION

ARRAY = """* two units
.subckt cin_array a b
xc0 b a cap_cmim w=44.7u l=44.7u
xc1 b a cap_cmim w=44.7u l=44.7u
.ends cin_array
"""


def test_unit_capacitor():
    assert model_bench.unit_capacitor(ARRAY) == ("44.7u", "44.7u", 2)


def test_unit_capacitor_with_unlike_units():
    with pytest.raises(BenchError, match="differ"):
        model_bench.unit_capacitor(ARRAY.replace("xc1 b a cap_cmim w=44.7u l=44.7u",
                                                 "xc1 b a cap_cmim w=44.7u l=47.4u"))


def test_unit_capacitor_without_the_array():
    with pytest.raises(BenchError, match="no cin_array"):
        model_bench.unit_capacitor(".subckt other a b\n.ends other\n")


def point(outp, outn, sump=0.57, sumn=0.57):
    return ["op", "outp", str(outp), "outn", str(outn), "sump", str(sump), "sumn", str(sumn),
            "vpr", "0.37", "vcm", "0.54"]


def test_offsets_flip_with_the_phase():
    # +3 mV flips with the phase, -1 mV stays
    records = [["phase", "1"] + point(0.561, 0.559), ["phase", "0"] + point(0.557, 0.561)]
    vos, static = model_bench.output_offsets(model_bench.operating_points(records))
    assert vos == pytest.approx(3e-3)
    assert static == pytest.approx(-1e-3)


def test_offsets_in_the_other_order():
    records = [["phase", "0"] + point(0.561, 0.559), ["phase", "1"] + point(0.557, 0.561)]
    vos, static = model_bench.output_offsets(model_bench.operating_points(records))
    assert vos == pytest.approx(-3e-3)
    assert static == pytest.approx(-1e-3)


def test_operating_point_of_a_loop_that_did_not_settle():
    records = [["phase", "1"] + point(0.56, 0.56, sump=0.2), ["phase", "0"] + point(0.56, 0.56)]
    with pytest.raises(BenchError, match="not settled"):
        model_bench.operating_points(records)


def test_operating_point_of_a_missing_phase():
    with pytest.raises(BenchError, match="no record"):
        model_bench.operating_points([["phase", "1"] + point(0.56, 0.56)])


def band_pass(freq, gain, low, high):
    s = 1j * freq
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def test_corners_of_a_known_band_pass():
    freq = np.logspace(-1, 6, 141)
    low, high = model_bench.corners(freq, band_pass(freq, 100.0, 3.7, 9.3e3))
    assert low == pytest.approx(3.7, rel=0.01)
    assert high == pytest.approx(9.3e3, rel=0.01)


def test_corners_need_both_sides():
    freq = np.logspace(1, 3, 41)
    with pytest.raises(BenchError, match="both sides"):
        model_bench.corners(freq, band_pass(freq, 100.0, 3.7, 9.3e3))


def test_amplifier_gain_of_a_single_pole():
    freq = np.logspace(-1, 6, 141)
    vsum = 1e-4 * np.ones(len(freq), dtype=complex)
    vout = vsum * 17e3 / (1 + 1j * freq / 60.0)
    assert model_bench.amplifier_gain(freq[::-1], vout[::-1], vsum[::-1]) == \
        pytest.approx(17e3, rel=1e-3)


def test_amplifier_gain_that_is_not_flat():
    freq = np.logspace(-1, 6, 141)
    vsum = np.ones(len(freq), dtype=complex)
    with pytest.raises(BenchError, match="not flat"):
        model_bench.amplifier_gain(freq, vsum * 17e3 / (1 + 1j * freq / 0.1), vsum)


def stack(voltage, out_level=0.5575, resistance=14e9, saturation=1.9e-12):
    """A stack whose current saturates as the output end falls and grows as it rises."""
    operating = 1.3e-12
    x = (voltage - out_level) / (resistance * saturation)
    return np.where(x < 0, operating + saturation * np.tanh(-x),
                    operating - saturation * np.sinh(x))


def test_pseudo_resistor_of_a_known_stack():
    voltage = np.arange(0.2575, 0.8575, 1e-3)
    resistance, saturation = model_bench.pseudo_resistor(voltage, stack(voltage), 0.5575)
    assert resistance == pytest.approx(14e9, rel=0.01)
    assert saturation == pytest.approx(1.9e-12, rel=0.01)


def test_pseudo_resistor_with_the_sweep_reversed():
    voltage = np.arange(0.2575, 0.8575, 1e-3)[::-1]
    resistance, _ = model_bench.pseudo_resistor(voltage, stack(voltage), 0.5575)
    assert resistance == pytest.approx(14e9, rel=0.01)


def test_pseudo_resistor_of_a_swapped_sign():
    voltage = np.arange(0.2575, 0.8575, 1e-3)
    with pytest.raises(BenchError, match="does not fall"):
        model_bench.pseudo_resistor(voltage, -stack(voltage), 0.5575)


def test_pseudo_resistor_that_does_not_saturate():
    voltage = np.arange(0.2575, 0.8575, 1e-3)
    with pytest.raises(BenchError, match="saturate"):
        model_bench.pseudo_resistor(voltage, (0.5575 - voltage) / 14e9, 0.5575)


def test_imbalance_current_in_both_directions():
    record = {"into_p": 2.9e-12, "into_n": 0.8e-12, "early_p": 2.9e-12, "early_n": 0.82e-12}
    assert model_bench.imbalance_current(record) == pytest.approx(2.1e-12)
    swapped = {"into_p": 0.8e-12, "into_n": 2.9e-12, "early_p": 0.82e-12, "early_n": 2.9e-12}
    assert model_bench.imbalance_current(swapped) == pytest.approx(-2.1e-12)


def test_imbalance_current_that_has_not_settled():
    record = {"into_p": 2.9e-12, "into_n": 0.8e-12, "early_p": 1.5e-12, "early_n": 0.8e-12}
    with pytest.raises(BenchError, match="not settled"):
        model_bench.imbalance_current(record)


def test_settled_offset_small_limited_and_railed():
    assert model_bench.settled_offset(0.1e-12, 14e9, 1.9e-12) == pytest.approx(1.4e-3, rel=1e-3)
    assert model_bench.settled_offset(-0.1e-12, 14e9, 1.9e-12) == \
        pytest.approx(-1.4e-3, rel=1e-3)
    # half the range: atanh(0.5) against 0.5
    assert model_bench.settled_offset(1.9e-12, 14e9, 1.9e-12) == \
        pytest.approx(2 * 14e9 * 1.9e-12 * math.atanh(0.5))
    assert model_bench.settled_offset(4e-12, 14e9, 1.9e-12) == math.inf
    assert model_bench.settled_offset(-4e-12, 14e9, 1.9e-12) == -math.inf


def test_swing_takes_the_smaller_side_in_either_order():
    assert model_bench.swing(1.1, -1.0) == 1.0
    assert model_bench.swing(1.0, -1.1) == 1.0
    with pytest.raises(BenchError):
        model_bench.swing(-0.1, -1.0)


# THE MODEL IN ICARUS

def model_run(tmp_path, parameters, **options):
    return model_bench.run_model(str(tmp_path), parameters, **options)


def test_ideal_loop_gives_cin_over_cf(tmp_path):
    data = model_run(tmp_path, IDEAL)
    assert model_bench.record_gain(data) == pytest.approx(40.0, abs=0.01)


def test_gain_is_not_inverted(tmp_path):
    data = model_run(tmp_path, IDEAL)
    inside = data["time"] > 0.2e-3
    assert np.corrcoef(data["vin"][inside], data["vout"][inside])[0, 1] > 0.99


def test_typical_gain_counts_the_loop_gain_and_the_corner(tmp_path):
    # 1/(1 + 1/(A0 beta)) and the single pole at FC, each about -0.05 dB
    beta = TYPICAL["CF"] / (TYPICAL["CIN"] + TYPICAL["CF"] + TYPICAL["CP"])
    expected = 40 - 20 * math.log10(1 + 1 / (TYPICAL["A0"] * beta)) \
        - 10 * math.log10(1 + (1e3 / TYPICAL["FC"]) ** 2)
    data = model_run(tmp_path, TYPICAL)
    assert model_bench.record_gain(data) == pytest.approx(expected, abs=0.01)


def test_low_corner_from_the_pseudo_resistance(tmp_path):
    # RPR Cf at 100 Hz, so that a few of its periods fit a short run
    corner = 100.0
    parameters = dict(IDEAL, RPR=1 / (2 * math.pi * corner * IDEAL["CF"]), ISAT=1e-6)
    mid = model_run(tmp_path, parameters, freq=2e3, stop=3e-3)
    low = model_run(tmp_path, parameters, freq=corner, stop=30e-3, every=20)
    mid_db = model_bench.record_gain(mid, freq=2e3, window=(1e-3, 3e-3 - 10e-6))
    low_db = model_bench.record_gain(low, freq=corner, window=(10e-3, 30e-3 - 10e-6))
    assert mid_db - low_db == pytest.approx(3.01, abs=0.1)


def test_imbalance_settles_to_its_current_times_the_resistance(tmp_path):
    parameters = dict(IDEAL, RPR=100e6, ISAT=1e-6, IIMB=1e-9)
    data = model_run(tmp_path, parameters, amplitude=0.0, stop=4e-3)
    assert data["vout"][-1] == pytest.approx(0.1, rel=0.01)


def test_chopped_offset_is_a_triangle(tmp_path):
    parameters = dict(TYPICAL, VOS=1e-3)
    data = model_run(tmp_path, parameters, amplitude=0.0, stop=0.4e-3)
    last = data["time"] > 0.3e-3
    vout, chop = data["vout"][last], data["chop"][last]
    slopes = np.diff(vout)[:-1]
    # the output rises while chop is high and falls while it is low
    assert np.all(slopes[chop[1:-1] > 0.5] > 0)
    assert np.all(slopes[chop[1:-1] < 0.5] < 0)
    assert 1e-3 < np.ptp(vout) < 1.0


def test_held_at_zero_in_reset_and_asleep(tmp_path):
    data = model_run(tmp_path, TYPICAL, amplitude=1e-3, rst_end=0.3e-3, stop=0.25e-3)
    assert np.all(data["vout"] == 0.0)


def test_output_is_limited_by_the_swing(tmp_path):
    data = model_run(tmp_path, dict(TYPICAL, VMAX=0.5), amplitude=20e-3, stop=1.2e-3)
    assert np.max(data["vout"]) == pytest.approx(0.5, rel=1e-6)
    assert np.min(data["vout"]) == pytest.approx(-0.5, rel=1e-6)


def test_model_refuses_a_step_too_long(tmp_path):
    with pytest.raises(BenchError, match="too long"):
        model_run(tmp_path, dict(TYPICAL, DT=10e-6))


def test_model_refuses_a_negative_capacitor(tmp_path):
    with pytest.raises(BenchError, match="must be positive"):
        model_run(tmp_path, dict(TYPICAL, CF=-3e-12))


# MISSING INPUTS

def test_bench_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "=" not in capsys.readouterr().out


def test_bench_with_a_missing_netlist(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert model_bench.main([]) == 1
    captured = capsys.readouterr()
    assert "cells.spice: no such file" in captured.err
    assert "=" not in captured.out


def test_missing_model_record(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        model_bench.measure.read_table(str(tmp_path / "model.txt"), ("time", "vout"))
