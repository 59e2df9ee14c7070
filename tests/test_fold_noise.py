import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fold_noise  # noqa: E402

FCHOP = 50e3
BAND = 5000.0 - 10.0
KELVIN = 300.15


def log_spectrum(f_start, f_stop, per_decade=50):
    decades = math.log10(f_stop / f_start)
    return np.geomspace(f_start, f_stop, int(round(decades * per_decade)) + 1)


# FOLDING

def test_white_spectrum_folds_to_itself():
    freq = log_spectrum(1.0, 1e6)
    density = np.full_like(freq, 30e-9)
    psd = fold_noise.fold_psd(freq, density ** 2, FCHOP, np.array([10.0, 1e3, 5e3]))
    assert psd == pytest.approx(np.full(3, 900e-18), rel=0.01)
    assert fold_noise.folded_rms(freq, density, FCHOP) == pytest.approx(30e-9 * math.sqrt(BAND), rel=0.01)


def test_missing_harmonics_are_added_at_the_last_density():
    # Harmonics 1, 3 and 5 fit a spectrum ending at 300 kHz and leave 6.7% of the weight.
    freq = log_spectrum(1.0, 3e5)
    density = np.full_like(freq, 30e-9)
    orders = fold_noise.harmonics(freq[-1], FCHOP)
    assert list(orders) == [1, 3, 5]
    tail = 1 - 8 / math.pi ** 2 * (1 + 1 / 9 + 1 / 25)
    assert fold_noise.tail_weight(orders) == pytest.approx(tail, rel=1e-12)
    assert tail > 0.05

    bare = fold_noise.folded_rms(freq, density, FCHOP, tail=False)
    assert bare == pytest.approx(30e-9 * math.sqrt(BAND * (1 - tail)), rel=1e-6)

    # the correction takes the last point, so a rise at the top shows up in full
    density[-1] = 60e-9
    top = fold_noise.fold_psd(freq, density ** 2, FCHOP, np.array([1e3]))[0]
    assert top == pytest.approx(900e-18 * (1 - tail) + 3600e-18 * tail, rel=1e-3)


def flicker_power(white, corner, orders, f_low, f_high, f_top):
    """Band power of white * (1 + corner/f) folded on the given harmonics, in closed form."""
    def sidebands(centre, f):
        return math.log((centre + f) / (centre - f))

    tail = 1 - 8 / math.pi ** 2 * sum(1 / k ** 2 for k in orders)
    power = (1 - tail) * white * (f_high - f_low)
    for k in orders:
        centre = k * FCHOP
        power += white * corner * (2 / (k * math.pi)) ** 2 * (
            sidebands(centre, f_high) - sidebands(centre, f_low))
    power += tail * white * (1 + corner / f_top) * (f_high - f_low)
    return power


def test_flicker_spectrum_folds_to_known_value():
    freq = log_spectrum(1.0, 3e5)
    white, corner = (10e-9) ** 2, 500e3
    density = np.sqrt(white * (1 + corner / freq))
    measured = fold_noise.folded_rms(freq, density, FCHOP)

    expected = math.sqrt(flicker_power(white, corner, (1, 3, 5), 10.0, 5000.0, freq[-1]))
    assert measured == pytest.approx(expected, rel=1e-4)

    # leaving out the third harmonic must show
    without = math.sqrt(flicker_power(white, corner, (1, 5), 10.0, 5000.0, freq[-1]))
    assert abs(without - expected) > 5e-3 * expected


def test_peak_near_third_harmonic_has_its_weight():
    freq = np.array([1.0, 140e3, 143e3, 144e3, 156e3, 157e3, 160e3, 1e6])
    floor, peak = 1e-40, 1e-14
    psd = np.array([floor, floor, floor, peak, peak, floor, floor, floor])
    folded = fold_noise.fold_psd(freq, psd, FCHOP, np.array([1e3, 4e3]))
    assert folded == pytest.approx(np.full(2, 2 * (2 / (3 * math.pi)) ** 2 * peak), rel=1e-6)

    rms = fold_noise.folded_rms(freq, np.sqrt(psd), FCHOP)
    assert rms == pytest.approx(math.sqrt(2 * (2 / (3 * math.pi)) ** 2 * peak * BAND), rel=1e-4)


def test_spectrum_must_reach_the_fifth_harmonic():
    freq = log_spectrum(1.0, 2e5)
    density = np.full_like(freq, 10e-9)
    with pytest.raises(ValueError, match="need it to reach 255000 Hz"):
        fold_noise.folded_rms(freq, density, FCHOP)
    with pytest.raises(ValueError, match="must reach past"):
        fold_noise.folded_rms(freq[freq < 54e3], density[freq < 54e3], FCHOP)
    freq = log_spectrum(1.0, 1e6)
    density = np.full_like(freq, 10e-9)
    with pytest.raises(ValueError, match="folding needs it from 45000 Hz"):
        fold_noise.folded_rms(freq[freq > 50e3], density[freq > 50e3], FCHOP)


def test_spectrum_must_be_positive_and_finite():
    freq = log_spectrum(1.0, 1e6)
    density = np.full_like(freq, 10e-9)
    density[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        fold_noise.folded_rms(freq, density, FCHOP)
    density[7] = 0.0
    with pytest.raises(ValueError, match="positive"):
        fold_noise.folded_rms(freq, density, FCHOP)


def test_unfolded_band_of_flicker():
    freq = log_spectrum(1.0, 1e5, per_decade=20)
    density = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(5000 / 10))
    assert fold_noise.unfolded_rms(freq, density) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(ValueError, match="spectrum covers"):
        fold_noise.unfolded_rms(freq[freq > 20], density[freq > 20])


# SWITCHED INPUT CAPACITANCE

def test_switched_capacitance_by_hand():
    cg, cin = 50e-15, 20e-12
    resistance = 1 / (4 * FCHOP * cg)
    current = 4 * 1.380649e-23 * KELVIN / resistance
    power = 4 * current / (2 * math.pi * cin) ** 2 * (1 / 10 - 1 / 5000)

    measured_resistance, rms = fold_noise.switched_rms(cg, cin, FCHOP, 27.0)
    assert measured_resistance == pytest.approx(100e6, rel=1e-12)
    assert rms == pytest.approx(math.sqrt(power), rel=1e-9)
    assert rms == pytest.approx(64.7e-6, rel=2e-3)

    # rms goes as sqrt(Cg)/Cin
    _, larger = fold_noise.switched_rms(4 * cg, 2 * cin, FCHOP, 27.0)
    assert larger == pytest.approx(rms, rel=1e-12)


# PARAMETERS AND TOTAL

PARAMS = {"cg_f": 50e-15, "cin_f": 20e-12, "fchop_hz": 50e3, "temp_c": 27.0, "rsw_meas_ohm": 1.1e8}


def write_params(path, params, extra=""):
    path.write_text("".join(f"{name} = {value:.6E}\n" for name, value in params.items()) + extra)
    return path


def write_spectrum(path, freq, density):
    lines = [" frequency       inoise         \n"]
    lines += [f" {f:.8e}  {d:.8e} \n" for f, d in zip(freq, density)]
    path.write_text("".join(lines))
    return path


def test_reads_params(tmp_path):
    params = fold_noise.read_params(write_params(tmp_path / "params.txt", PARAMS))
    assert params == pytest.approx(PARAMS, rel=1e-6)


@pytest.mark.parametrize("change, extra, message", [
    ({"cin_f": None}, "", "missing cin_f"),
    ({"temp_c": math.nan}, "", "temp_c is nan"),
    ({}, "cg_f = 1e-15\n", "given twice"),
    ({}, "just words\n", "not a line"),
    ({}, "fchop_hz = 50k\n", "not a number"),
])
def test_rejects_bad_params(tmp_path, change, extra, message):
    params = {name: value for name, value in {**PARAMS, **change}.items() if value is not None}
    if "fchop_hz = 50k" in extra:
        params.pop("fchop_hz")
    path = write_params(tmp_path / "params.txt", params, extra)
    with pytest.raises(ValueError, match=message):
        fold_noise.read_params(path)


@pytest.mark.parametrize("amp1, amp2", [(30e-9, 20e-9), (20e-9, 30e-9)])
def test_total_takes_worst_phase(tmp_path, amp1, amp2):
    freq = log_spectrum(1.0, 1e6, per_decade=20)
    write_spectrum(tmp_path / "amp1.txt", freq, np.full_like(freq, amp1))
    write_spectrum(tmp_path / "amp2.txt", freq, np.full_like(freq, amp2))
    write_spectrum(tmp_path / "pseudo.txt", freq, np.full_like(freq, 14e-9))
    write_params(tmp_path / "params.txt", PARAMS)
    figures = fold_noise.noise_figures(*(tmp_path / name for name in (
        "amp1.txt", "amp2.txt", "pseudo.txt", "params.txt")))

    worst = 30e-9 * math.sqrt(BAND) * 1e6
    assert figures["amp1_uvrms"] == pytest.approx(amp1 * math.sqrt(BAND) * 1e6, rel=1e-3)
    assert figures["amp2_uvrms"] == pytest.approx(amp2 * math.sqrt(BAND) * 1e6, rel=1e-3)
    assert figures["amp_uvrms"] == pytest.approx(worst, rel=1e-3)
    assert figures["pseudo_uvrms"] == pytest.approx(14e-3 * math.sqrt(BAND), rel=1e-4)
    _, switched = fold_noise.switched_rms(50e-15, 20e-12, 50e3, 27.0)
    assert figures["switched_uvrms"] == pytest.approx(switched * 1e6, rel=1e-6)
    assert figures["rsw_mohm"] == pytest.approx(100.0, rel=1e-6)
    assert figures["rsw_meas_mohm"] == pytest.approx(110.0, rel=1e-6)
    assert figures["rsw_ratio"] == pytest.approx(1.1, rel=1e-6)
    total = math.sqrt(worst ** 2 + figures["pseudo_uvrms"] ** 2 + (switched * 1e6) ** 2)
    assert figures["vin_uvrms"] == pytest.approx(total, rel=1e-9)
