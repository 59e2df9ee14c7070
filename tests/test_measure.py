import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

PERIOD = 20e-6
PHASE = 5e-6
VDD = 1.2


# SIGNALS

def square_points(t_stop, invert=False, edge=20e-9):
    """Breakpoints of a 0/1 chop wave whose rising edges are centred on PHASE + n*PERIOD."""
    times, levels = [0.0], [1.0 if invert else 0.0]
    low, high = (1.0, 0.0) if invert else (0.0, 1.0)
    for centre in np.arange(PHASE, t_stop, PERIOD):
        for middle, before, after in ((centre, low, high), (centre + PERIOD / 2, high, low)):
            times += [middle - edge / 2, middle + edge / 2]
            levels += [before, after]
    times.append(t_stop)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def triangle_points(t_stop, peak):
    """Triangle of +-peak with its turns on the chop edge centres."""
    times = np.arange(PHASE - PERIOD, t_stop + PERIOD, PERIOD / 2)
    levels = peak * np.where(np.arange(len(times)) % 2 == 0, -1.0, 1.0)
    return times, levels


def time_grid(t_stop, step, *breaks, seed=1):
    uniform = np.arange(0, t_stop + step / 2, step)
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, len(uniform)) * step
    jitter[[0, -1]] = 0
    points = [uniform + jitter] + [b[(b >= 0) & (b <= t_stop)] for b in breaks]
    return np.unique(np.round(np.concatenate(points), 13))


# DATA FILES

def write(path, text):
    path.write_text(text)
    return path


def test_reads_ngspice_transient():
    table = measure.read_table(CASES / "wrdata_tran.txt", ("time", "vin", "vout"))
    assert len(table["time"]) == 12
    assert table["vin"] == pytest.approx(np.sin(2 * np.pi * 1e3 * table["time"]), abs=1e-8)
    assert table["vout"][-1] == pytest.approx(2.29836717e-03)


def test_reads_complex_columns():
    table = measure.read_table(CASES / "wrdata_ac.txt", ("frequency", "vout"))
    assert np.iscomplexobj(table["vout"])
    assert table["vout"][0] == pytest.approx(9.09061249e-01 - 5.19254571e-03j)
    assert abs(table["vout"][0]) == pytest.approx(10 / 11, rel=1e-4)


def rows(count, start=0.0):
    return "".join(f" {start + n * 1e-6:.8e}  {0.1 * n:.8e}\n" for n in range(count))


@pytest.mark.parametrize("text, message", [
    (" time v\n" + rows(10), "no column vout"),
    (" time vout\n" + rows(5), "rows of data"),
    (" time vout\n" + rows(5) + " 1.0e-5 abc\n" + rows(5, 1e-5), "not a row of numbers"),
    (" time vout\n" + rows(5) + " 1.0e-5\n" + rows(5, 1e-5), "fields"),
    (" time vout\n" + rows(5) + " 1.0e-5 nan\n" + rows(5, 2e-5), "vout is nan"),
    (" time vout\n" + rows(5) + " 1.0e-5 inf\n" + rows(5, 2e-5), "vout is inf"),
    (" time vout\n" + rows(5) + rows(5), "does not increase"),
    (rows(10), "not column names"),
    ("", "empty"),
])
def test_rejects_bad_tables(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError, match=message):
        measure.read_table(path, ("time", "vout"))


def test_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt", ("time",))


# EDGES AND CROSSINGS

def chop_record(t_stop=200e-6, invert=False):
    times, levels = square_points(t_stop, invert)
    t = time_grid(t_stop, 0.3e-6, times)
    return t, VDD * np.interp(t, times, levels)


def test_chop_edges_on_rising_centres():
    t, chop = chop_record()
    edges = measure.chop_edges(t, chop, VDD / 2)
    assert edges == pytest.approx(PHASE + PERIOD * np.arange(10), abs=1e-12)


def test_chop_edges_follow_polarity():
    t, chop = chop_record(invert=True)
    edges = measure.chop_edges(t, chop, VDD / 2)
    assert edges == pytest.approx(PHASE + PERIOD / 2 + PERIOD * np.arange(10), abs=1e-12)


def test_crossing_time():
    t = np.linspace(0, 10, 11)
    v = np.array([0, 0, 1, 2, 3, 2, 1, 0, 1, 2, 3], dtype=float)
    assert measure.crossing_time(t, v, 1.5) == pytest.approx(2.5)
    assert measure.crossing_time(t, v, 1.5, rising=False) == pytest.approx(5.5)
    assert measure.crossing_time(t, v, 1.5, after=3) == pytest.approx(8.5)
    with pytest.raises(ValueError, match="no rising crossing"):
        measure.crossing_time(t, v, 1.5, after=9)
    with pytest.raises(ValueError, match="no rising crossing"):
        measure.crossing_time(t, v, 5)


def test_edges_in_window_refuse_a_glitch():
    edges = PHASE + PERIOD * np.arange(10)
    assert len(measure.edges_in_window(edges, 0, 1)) == 10
    with pytest.raises(ValueError, match="period varies"):
        measure.edges_in_window(np.sort(np.append(edges, 50e-6)), 0, 1)
    with pytest.raises(ValueError, match="holds 1 chop edges"):
        measure.edges_in_window(edges, 0, 10e-6)


# AVERAGES

def test_period_averages_of_ramp_and_sine():
    t = time_grid(1e-3, 0.2e-6, seed=3)
    edges = PHASE + PERIOD * np.arange(40)
    centres, averages = measure.period_averages(t, 2.0 + 300.0 * t, edges)
    assert centres == pytest.approx(edges[:-1] + PERIOD / 2)
    assert averages == pytest.approx(2.0 + 300.0 * centres, rel=1e-12)

    omega = 2 * np.pi * 5e3
    _, averages = measure.period_averages(t, np.sin(omega * t), edges)
    exact = (np.cos(omega * edges[:-1]) - np.cos(omega * edges[1:])) / (omega * PERIOD)
    assert averages == pytest.approx(exact, abs=1e-5)


def test_mean_over_periods_counts_whole_periods():
    # a 1 A triangle pulse of 2 us after each edge, 1 uC per period
    edges = PHASE + PERIOD * np.arange(11)
    pulse_times = np.concatenate([[e, e + 1e-6, e + 2e-6] for e in edges[:-1]])
    pulse_levels = np.tile([0.0, 1.0, 0.0], 10)
    t = time_grid(300e-6, 0.1e-6, pulse_times)
    current = 0.5 + np.interp(t, pulse_times, pulse_levels, left=0, right=0)
    assert measure.mean_over_periods(t, current, edges) == pytest.approx(0.55, rel=1e-12)
    with pytest.raises(ValueError, match="outside the record"):
        measure.mean_over_periods(t, current, [0, 400e-6])


def test_settled_change_takes_the_first_and_last_whole_periods():
    # a ramp of 1 V/ms: the averages over the periods from 105 us and to 965 us are centred
    # at 115 and 955 us
    t = time_grid(1e-3, 0.2e-6, seed=5)
    edges = PHASE + PERIOD * np.arange(50)
    ramp = 0.1 + 1e3 * t
    assert measure.settled_change(t, ramp, edges, 101e-6, 970e-6) == pytest.approx(0.84, rel=1e-9)
    assert measure.settled_change(t, -ramp, edges, 101e-6, 970e-6) == pytest.approx(0.84, rel=1e-9)
    # a start just past an edge waits for the next one
    assert measure.settled_change(t, ramp, edges, 105.1e-6, 970e-6) == pytest.approx(0.82, rel=1e-9)
    assert measure.settled_change(t, ramp, edges, 101e-6, 964.9e-6) == pytest.approx(0.82, rel=1e-9)
    with pytest.raises(ValueError, match="no whole chop periods"):
        measure.settled_change(t, ramp, edges, 500e-6, 510e-6)


def test_without_tone_keeps_a_step():
    # a 40 mV settling step, a 5 mV tone at 1 kHz and the chop ripple
    times, levels = triangle_points(2.1e-3, 0.075)
    t = time_grid(2.1e-3, 0.2e-6, times, seed=7)
    step = 0.01 - 0.04 * np.exp(-t / 100e-6)
    tone = 5e-3 * np.sin(2 * np.pi * 1e3 * t + 0.9)
    vout = step + tone + np.interp(t, times, levels)
    edges = PHASE + PERIOD * np.arange(88)
    cleaned = measure.without_tone(t, vout, edges, 1e3)
    within = (t >= edges[0]) & (t <= edges[-1])
    assert cleaned[within] == pytest.approx((step + np.interp(t, times, levels))[within], abs=2e-5)

    # the change of the step alone, and the tone's share that it keeps out
    expected = measure.settled_change(t, step, edges, edges[0], edges[-1])
    assert measure.settled_change(t, cleaned, edges, edges[0], edges[-1]) == pytest.approx(
        expected, abs=2e-5)
    assert abs(measure.settled_change(t, vout, edges, edges[0], edges[-1]) - expected) > 1e-3

    with pytest.raises(ValueError, match="at least 3"):
        measure.without_tone(t, vout, edges[:2], 1e3)
    with pytest.raises(ValueError, match="too fast"):
        measure.without_tone(t, vout, edges, 30e3)


def test_ripple_picks_worst_period_either_order():
    times, levels = triangle_points(400e-6, 0.075)
    for worst in (3, 15):
        peaks = levels.copy()
        peaks[2 * worst + 2] = 0.105  # one period reaches 180 mVpp
        t = time_grid(400e-6, 0.2e-6, times)
        vout = 0.3 + np.interp(t, times, peaks)
        edges = PHASE + PERIOD * np.arange(19)
        assert measure.ripple_mvpp(t, vout, edges) == pytest.approx(180.0, rel=1e-9)
        assert measure.ripple_mvpp(t, vout, edges[:3]) == pytest.approx(150.0, rel=1e-9)


# TONES

def test_tone_amplitude_with_drift():
    t = np.linspace(0, 2e-3, 101)
    v = 0.4 + 0.3 * np.cos(2 * np.pi * 1e3 * t + 1.1) + 50.0 * t
    assert measure.tone_amplitude(t, v, 1e3, drift=True) == pytest.approx(0.3, rel=1e-9)
    assert abs(measure.tone_amplitude(t, v, 1e3) - 0.3) > 1e-3
    with pytest.raises(ValueError, match="less than one period"):
        measure.tone_amplitude(t[:40], v[:40], 1e3)


def test_tone_amplitude_with_settling():
    t = np.linspace(0, 1e-3, 201)
    for tau in (0.3e-3, 60e-6):
        v = 0.2 + 5e-3 * np.sin(2 * np.pi * 2e3 * t) + 0.14 * np.exp(-t / tau) + 1e-4 * np.cos(
            2 * np.pi * 1e3 * t + 0.4)
        amplitudes, _, _ = measure._fit_tones(t, v, [1e3, 2e3], drift=True, settle=True)
        assert amplitudes[0] == pytest.approx(1e-4, rel=0.05)
        assert amplitudes[1] == pytest.approx(5e-3, rel=0.01)
        # a ramp alone leaves the settling in the 1 kHz tone
        ramp_only, _, _ = measure._fit_tones(t, v, [1e3, 2e3], drift=True)
        assert abs(ramp_only[0] - 1e-4) > 1e-4
    with pytest.raises(ValueError, match="cannot fit"):
        measure._fit_tones(t[:6], v[:6], [1e3, 2e3], drift=True, settle=True)


def gain_record(gain, freq=1e3, t_stop=3e-3, invert=False, ripple=0.075):
    chop_times, chop_levels = square_points(t_stop, invert)
    ripple_times, ripple_levels = triangle_points(t_stop, ripple)
    t = time_grid(t_stop, 0.2e-6, chop_times, ripple_times)
    vin = 1e-3 + 50e-6 * np.sin(2 * np.pi * freq * t + 0.3)
    vout = 0.02 + gain * vin + 2.0 * t + np.interp(t, ripple_times, ripple_levels)
    return t, vin, vout, VDD * np.interp(t, chop_times, chop_levels)


def test_gain_of_hundred_with_ripple():
    t, vin, vout, chop = gain_record(100.0)
    assert measure.gain_db(t, vin, vout, chop, 1e3, 0.5e-3, 2.5e-3, VDD / 2) == \
        pytest.approx(40.0, abs=0.01)
    assert measure.gain_db(t, vout, vin, chop, 1e3, 0.5e-3, 2.5e-3, VDD / 2) == \
        pytest.approx(-40.0, abs=0.01)


def test_gain_with_odd_window_and_fast_tone():
    t, vin, vout, chop = gain_record(0.5, freq=5e3)
    assert measure.gain_db(t, vin, vout, chop, 5e3, 0.43e-3, 2.77e-3, VDD / 2) == \
        pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_gain_needs_a_whole_tone_period():
    t, vin, vout, chop = gain_record(100.0)
    with pytest.raises(ValueError, match="less than one period"):
        measure.gain_db(t, vin, vout, chop, 1e3, 0.5e-3, 1.3e-3, VDD / 2)


def test_gain_needs_the_tone_on_vin():
    t, vin, vout, chop = gain_record(100.0)
    with pytest.raises(ValueError, match="no clean tone"):
        measure.gain_db(t, vin, vout, chop, 1.5e3, 0.5e-3, 2.5e-3, VDD / 2)


def test_functions_check_their_series():
    t = np.linspace(0, 1e-3, 200)
    with pytest.raises(ValueError, match="samples against"):
        measure.period_averages(t, t[:-1], [0, 1e-4])
    with pytest.raises(ValueError, match="not finite"):
        measure.tone_amplitude(t, np.where(t > 5e-4, np.nan, 0.0), 1e3)
    with pytest.raises(ValueError, match="increase strictly"):
        measure.chop_edges(t[::-1], t, 0.5)
    with pytest.raises(ValueError, match="at least 2 chop edges"):
        measure.mean_over_periods(t, t, [1e-4])
