import math
import os

import numpy as np

MIN_ROWS = 8


def _array(name, values):
    if np.iscomplexobj(values):
        raise ValueError(f"{name} is complex, a real series is needed")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional series")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _series(t, *named):
    time = _array("time", t)
    if len(time) < 2:
        raise ValueError("a series needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    arrays = []
    for name, values in named:
        array = _array(name, values)
        if len(array) != len(time):
            raise ValueError(f"{name} has {len(array)} samples against {len(time)} time points")
        arrays.append(array)
    return (time, *arrays)


def _edges(t, edges, least=2):
    times = _array("edges", edges)
    if len(times) < least:
        raise ValueError(f"need at least {least} chop edges, got {len(times)}")
    if np.any(np.diff(times) <= 0):
        raise ValueError("chop edges must increase strictly")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(
            f"chop edges span {times[0]:.6g} to {times[-1]:.6g} s, outside the record "
            f"{t[0]:.6g} to {t[-1]:.6g} s")
    return times


# DATA FILES

def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under the same name (real, then
    imaginary) and comes back as a complex array.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle]
    rows = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not rows:
        raise ValueError(f"{path}: empty file")

    header_line, names = rows[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: first line holds numbers, not column names")

    # column positions, a repeated neighbour being the imaginary part
    positions = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in positions:
            raise ValueError(f"{path}: column {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            positions[name] = (index, index + 1)
            index += 2
        else:
            positions[name] = (index,)
            index += 1

    for name in columns:
        if name not in positions:
            raise ValueError(f"{path}: no column {name} (columns: {' '.join(positions)})")

    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}, line {number}: {len(fields)} fields where the header names {len(names)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a row of numbers") from None
    if len(data) < MIN_ROWS:
        raise ValueError(f"{path}: {len(data)} rows of data, at least {MIN_ROWS} are needed")
    data = np.array(data)

    bad = ~np.isfinite(data)
    if np.any(bad):
        row, column = np.argwhere(bad)[0]
        raise ValueError(
            f"{path}, line {rows[1 + row][0]}: column {names[column]} is {data[row, column]}")

    scale = data[:, 0]
    steps = np.flatnonzero(np.diff(scale) <= 0)
    if len(steps):
        step = steps[0]
        hint = " (more digits with set numdgt)" if scale[step + 1] == scale[step] else ""
        raise ValueError(
            f"{path}, line {rows[2 + step][0]}: {names[0]} does not increase{hint}")

    table = {}
    for name in columns:
        where = positions[name]
        if len(where) == 2:
            table[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            table[name] = data[:, where[0]].copy()
    return table


# CROSSINGS AND EDGES

def _crossings(t, v, level, rising):
    if rising:
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def chop_edges(t, chop, level):
    t, chop = _series(t, ("chop", chop))
    return _crossings(t, chop, float(level), rising=True)


def crossing_time(t, v, level, rising=True, after=None):
    t, v = _series(t, ("signal", v))
    times = _crossings(t, v, float(level), rising)
    if after is not None:
        times = times[times >= after]
    if len(times) == 0:
        direction = "rising" if rising else "falling"
        since = "" if after is None else f" after {after:.6g} s"
        raise ValueError(f"no {direction} crossing of {level:.6g}{since}")
    return float(times[0])


def edges_in_window(edges, t_start, t_stop, least=2):
    """Chop edges inside [t_start, t_stop], checked for a steady period."""
    if not t_stop > t_start:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(inside) < least:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s holds {len(inside)} chop edges, "
            f"at least {least} are needed")

    # A glitch on chop would split a period and bias every average, so refuse it.
    periods = np.diff(inside)
    typical = np.median(periods)
    if np.any(np.abs(periods - typical) > 0.05 * typical):
        raise ValueError(
            f"chop period varies from {periods.min():.6g} to {periods.max():.6g} s in the window")
    return inside


# AVERAGES

def _integral_at(t, v, x):
    """Trapezoidal integral of v from t[0] to each x, linear between samples."""
    steps = np.diff(t) * (v[:-1] + v[1:]) / 2
    running = np.concatenate(([0.0], np.cumsum(steps)))
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    at_x = np.interp(x, t, v)
    return running[index] + (x - t[index]) * (v[index] + at_x) / 2


def period_averages(t, v, edges):
    t, v = _series(t, ("signal", v))
    edges = _edges(t, edges)
    integral = _integral_at(t, v, edges)
    averages = np.diff(integral) / np.diff(edges)
    centres = (edges[:-1] + edges[1:]) / 2
    return centres, averages


def settled_change(t, v, edges, start, stop):
    """Change between the average over the first whole chop period from start and the one
    over the last whole period ending by stop, as a magnitude."""
    t, v = _series(t, ("signal", v))
    edges = _edges(t, edges)
    first = np.flatnonzero(edges >= start)
    last = np.flatnonzero(edges <= stop)
    if len(first) < 2 or len(last) < 2 or last[-1] - 1 < first[0]:
        raise ValueError(
            f"no whole chop periods both after {start:.6g} s and before {stop:.6g} s")
    _, early = period_averages(t, v, edges[first[0]:first[0] + 2])
    _, late = period_averages(t, v, edges[last[-1] - 1:last[-1] + 1])
    return float(abs(late[0] - early[0]))


def mean_over_periods(t, v, edges):
    t, v = _series(t, ("signal", v))
    edges = _edges(t, edges)
    first, last = _integral_at(t, v, edges[[0, -1]])
    return float((last - first) / (edges[-1] - edges[0]))


def ripple_mvpp(t, vout, edges):
    t, vout = _series(t, ("vout", vout))
    edges = _edges(t, edges)
    at_edges = np.interp(edges, t, vout)
    worst = -math.inf
    first = np.searchsorted(t, edges, side="right")
    last = np.searchsorted(t, edges, side="left")
    for index in range(len(edges) - 1):
        inside = vout[first[index]:last[index + 1]]
        values = np.concatenate((at_edges[index:index + 2], inside))
        worst = max(worst, values.max() - values.min())
    return float(worst * 1e3)


# TONES

# time constants tried for a settling term: from a few chop periods to past a whole record;
# the best of the grid is then narrowed between its neighbours by golden-section steps
SETTLE_TAUS = np.geomspace(20e-6, 5e-3, 61)
SETTLE_STEPS = 40
GOLDEN = (math.sqrt(5) - 1) / 2


def _solve(basis, v, terms, freqs):
    solution, _, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < terms:
        raise ValueError(f"samples cannot resolve tones at {freqs} Hz")
    residual = v - basis @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def _fit_tones(t, v, freqs, drift, settle=False):
    """Least-squares fit of an offset, a sine at each frequency, an optional ramp and an
    optional settling exponential, whose time constant is the best of SETTLE_TAUS.

    Returns each tone's amplitude, the residual, and each tone's cosine and sine
    coefficients with their phase counted from t[0]."""
    t, v = _series(t, ("signal", v))
    freqs = [float(freq) for freq in freqs]
    if not freqs or any(not freq > 0 for freq in freqs):
        raise ValueError(f"tone frequencies {freqs} must be positive")
    if len(set(freqs)) != len(freqs):
        raise ValueError(f"tone frequencies {freqs} repeat")
    count = len(t)
    terms = 1 + 2 * len(freqs) + (1 if drift else 0) + (1 if settle else 0)
    if count <= terms:
        raise ValueError(f"{count} samples cannot fit {len(freqs)} tones with {terms} terms")

    # N samples each stand for one step, so they cover N steps of the record.
    covered = (t[-1] - t[0]) * count / (count - 1)
    if covered * min(freqs) < 1 - 1e-6:
        raise ValueError(
            f"record covers {covered:.6g} s, less than one period of {min(freqs):.6g} Hz")

    columns = [np.ones(count)]
    for freq in freqs:
        phase = 2 * math.pi * freq * (t - t[0])
        columns += [np.cos(phase), np.sin(phase)]
    if drift:
        columns.append((t - t.mean()) / (t[-1] - t[0]))
    if settle:
        def fit(log_tau):
            settling = np.exp(-(t - t[0]) / math.exp(log_tau))
            return _solve(np.column_stack(columns + [settling]), v, terms, freqs)

        logs = np.log(SETTLE_TAUS)
        best = min(range(len(logs)), key=lambda index: fit(logs[index])[1])
        low, high = logs[max(best - 1, 0)], logs[min(best + 1, len(logs) - 1)]
        left, right = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
        at_left, at_right = fit(left)[1], fit(right)[1]
        for _ in range(SETTLE_STEPS):
            # each step keeps one inner point and fits only the new one
            if at_left < at_right:
                high, right, at_right = right, left, at_left
                left = high - GOLDEN * (high - low)
                at_left = fit(left)[1]
            else:
                low, left, at_left = left, right, at_right
                right = low + GOLDEN * (high - low)
                at_right = fit(right)[1]
        solution, residual = fit((low + high) / 2)
    else:
        solution, residual = _solve(np.column_stack(columns), v, terms, freqs)
    pairs = [(solution[1 + 2 * index], solution[2 + 2 * index]) for index in range(len(freqs))]
    return [math.hypot(*pair) for pair in pairs], residual, pairs


def _fit_tone(t, v, freq, drift):
    amplitudes, residual, _ = _fit_tones(t, v, [freq], drift)
    return amplitudes[0], residual


def tone_amplitude(t, v, freq, drift=False):
    amplitude, _ = _fit_tone(t, v, freq, drift)
    return amplitude


def gain_db(t, vin, vout, chop, freq, t_start, t_stop, level, others=(), settle=False):
    """Gain at freq over whole chop periods; tones at others are fitted alongside, and with
    settle an exponential settling of each signal too."""
    t, vin, vout, chop = _series(t, ("vin", vin), ("vout", vout), ("chop", chop))
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s is not inside the record "
            f"{t[0]:.6g} to {t[-1]:.6g} s")
    edges = edges_in_window(chop_edges(t, chop, level), t_start, t_stop)
    chop_period = float(np.median(np.diff(edges)))
    if freq * chop_period >= 0.5:
        raise ValueError(
            f"a tone at {freq:.6g} Hz needs more than two chop periods of {chop_period:.6g} s a cycle")

    # whole tone periods
    cycles = math.floor((edges[-1] - edges[0]) * freq + 1e-3)
    if cycles < 1:
        raise ValueError(
            f"window holds {edges[-1] - edges[0]:.6g} s of whole chop periods, "
            f"less than one period of {freq:.6g} Hz")
    target = edges[0] + cycles / freq
    last = int(np.argmin(np.abs(edges - target)))
    edges = edges[:last + 1]

    centres, averages_in = period_averages(t, vin, edges)
    _, averages_out = period_averages(t, vout, edges)
    tones = [freq, *others]
    amplitudes_in, residual_in, _ = _fit_tones(centres, averages_in, tones, drift=True,
                                               settle=settle)
    amplitudes_out, _, _ = _fit_tones(centres, averages_out, tones, drift=True, settle=settle)
    amplitude_in, amplitude_out = amplitudes_in[0], amplitudes_out[0]
    if not amplitude_in > 0 or residual_in > 0.05 * amplitude_in:
        raise ValueError(
            f"vin carries no clean tone at {freq:.6g} Hz (amplitude {amplitude_in:.6g}, "
            f"residual {residual_in:.6g})")
    if not amplitude_out > 0:
        raise ValueError(f"vout carries no tone at {freq:.6g} Hz")
    return 20 * math.log10(amplitude_out / amplitude_in)


def without_tone(t, v, edges, freq):
    """v less its tone at freq, fitted to the chop-period averages between the first and last
    edge with an offset, a ramp and a settling exponential beside it."""
    t, v = _series(t, ("signal", v))
    edges = _edges(t, edges, least=3)
    centres, averages = period_averages(t, v, edges)
    _, _, pairs = _fit_tones(centres, averages, [freq], drift=True, settle=True)
    cosine, sine = pairs[0]

    # a period average scales a tone by sin(x)/x, x = pi f T
    x = math.pi * freq * float(np.median(np.diff(edges)))
    if not x < 0.5 * math.pi:
        raise ValueError(f"a tone at {freq:.6g} Hz is too fast for chop periods of this length")
    scale = x / math.sin(x)
    phase = 2 * math.pi * freq * (t - centres[0])
    return v - scale * (cosine * np.cos(phase) + sine * np.sin(phase))
