import math
import os

import numpy as np

from measure import read_table

BAND_HZ = (10.0, 5000.0)
GRID_POINTS = 1000
LEAST_HARMONIC = 5
BOLTZMANN = 1.380649e-23
PARAMETERS = ("cg_f", "cin_f", "fchop_hz", "temp_c", "rsw_meas_ohm")


# SPECTRA

def _spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise ValueError("frequency and density must be series of equal length")
    if len(freq) < 2:
        raise ValueError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("spectrum frequencies must be positive and increase strictly")
    if np.any(density <= 0):
        raise ValueError("spectrum density must be positive for log-log interpolation")
    return freq, density


def log_interp(freq, psd, f):
    """PSD at f, linear in log-log between the simulated points."""
    freq, psd = _spectrum(freq, psd)
    f = np.asarray(f, dtype=float)
    if np.any(f < freq[0] * (1 - 1e-12)) or np.any(f > freq[-1] * (1 + 1e-12)):
        raise ValueError(
            f"spectrum covers {freq[0]:.6g} to {freq[-1]:.6g} Hz, "
            f"asked for {f.min():.6g} to {f.max():.6g} Hz")
    return np.exp(np.interp(np.log(f), np.log(freq), np.log(psd)))


def band_grid():
    return np.geomspace(BAND_HZ[0], BAND_HZ[1], GRID_POINTS)


def band_rms(f, psd):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    power = np.sum(np.diff(f) * (psd[:-1] + psd[1:]) / 2)
    return math.sqrt(power)


# FOLDING

def weight(k):
    return (2 / (k * math.pi)) ** 2


def harmonics(f_top, fchop, band_top=BAND_HZ[1]):
    """Odd harmonics k whose k*fchop + band_top lies inside a spectrum ending at f_top."""
    if f_top <= fchop + band_top:
        raise ValueError(
            f"spectrum ends at {f_top:.6g} Hz, it must reach past fchop + {band_top:.6g} Hz "
            f"= {fchop + band_top:.6g} Hz")
    highest = math.floor((f_top - band_top) / fchop * (1 + 1e-12))
    if highest % 2 == 0:
        highest -= 1
    if highest < LEAST_HARMONIC:
        needed = LEAST_HARMONIC * fchop + band_top
        raise ValueError(
            f"spectrum ends at {f_top:.6g} Hz, which folds harmonics up to {highest}; "
            f"harmonics 1 to {LEAST_HARMONIC} need it to reach {needed:.6g} Hz")
    return np.arange(1, highest + 1, 2)


def tail_weight(orders):
    # The weights of every odd harmonic, both sidebands, sum to exactly one.
    return 1.0 - 2.0 * sum(weight(k) for k in orders)


def fold_psd(freq, psd, fchop, f, tail=True):
    """Baseband PSD at f of noise chopped by a +-1 square wave at fchop."""
    freq, psd = _spectrum(freq, psd)
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or np.any(f >= fchop / 2):
        raise ValueError(f"folded PSD is defined between 0 and fchop/2 = {fchop / 2:.6g} Hz")
    orders = harmonics(freq[-1], fchop, band_top=f.max())
    log_freq, log_psd = np.log(freq), np.log(psd)
    if orders[0] * fchop - f.max() < freq[0]:
        raise ValueError(
            f"spectrum starts at {freq[0]:.6g} Hz, folding needs it from "
            f"{fchop - f.max():.6g} Hz")

    folded = np.zeros_like(f)
    for chunk in np.array_split(orders, max(1, len(orders) // 500)):
        centre = chunk[:, None] * fchop
        weights = (2 / (chunk[:, None] * math.pi)) ** 2
        lower = np.exp(np.interp(np.log(centre - f), log_freq, log_psd))
        upper = np.exp(np.interp(np.log(centre + f), log_freq, log_psd))
        folded += np.sum(weights * (lower + upper), axis=0)

    # harmonics beyond the spectrum, taken at its last density
    if tail:
        folded += tail_weight(orders) * psd[-1]
    return folded


def folded_rms(freq, inoise, fchop, tail=True):
    freq, inoise = _spectrum(freq, inoise)
    f = band_grid()
    return band_rms(f, fold_psd(freq, inoise ** 2, fchop, f, tail=tail))


def unfolded_rms(freq, inoise):
    freq, inoise = _spectrum(freq, inoise)
    f = band_grid()
    return band_rms(f, log_interp(freq, inoise ** 2, f))


# SWITCHED INPUT CAPACITANCE

def switched_resistance(cg, fchop):
    return 1 / (4 * fchop * cg)


def switched_rms(cg, cin, fchop, temp_c):
    """Input-referred rms of the chopper's switched-capacitor resistor.

    Its noise current leaves one summing node and enters the other, so the
    differential PSD is 4 * (4kT/R) / (2 pi f Cin)^2, integrated in closed form.
    """
    kelvin = temp_c + 273.15
    if not (cg > 0 and cin > 0 and fchop > 0 and kelvin > 0):
        raise ValueError("switched noise needs positive cg, cin, fchop and absolute temperature")
    resistance = switched_resistance(cg, fchop)
    scale = 4 * (4 * BOLTZMANN * kelvin / resistance) / (2 * math.pi * cin) ** 2
    power = scale * (1 / BAND_HZ[0] - 1 / BAND_HZ[1])
    return resistance, math.sqrt(power)


# PARAMETERS

def read_params(path, names=PARAMETERS):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name, text = name.strip(), text.strip()
            if not equals or not name or " " in name:
                raise ValueError(f"{path}, line {number}: not a line 'name = value'")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}, line {number}: {name} is not a number ({text!r})") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}, line {number}: {name} is {value}")
            if name in values:
                raise ValueError(f"{path}, line {number}: {name} given twice")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name] for name in names}


# ESTIMATE

def noise_figures(amp1_path, amp2_path, pseudo_path, params_path):
    params = read_params(params_path)
    for name in ("cg_f", "cin_f", "fchop_hz", "rsw_meas_ohm"):
        if not params[name] > 0:
            raise ValueError(f"{params_path}: {name} must be positive, got {params[name]:.6g}")
    fchop = params["fchop_hz"]

    amp = []
    for path in (amp1_path, amp2_path):
        spectrum = read_table(path, ("frequency", "inoise"))
        try:
            amp.append(folded_rms(spectrum["frequency"], spectrum["inoise"], fchop))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    spectrum = read_table(pseudo_path, ("frequency", "inoise"))
    try:
        pseudo = unfolded_rms(spectrum["frequency"], spectrum["inoise"])
    except ValueError as error:
        raise ValueError(f"{pseudo_path}: {error}") from None

    resistance, switched = switched_rms(
        params["cg_f"], params["cin_f"], fchop, params["temp_c"])
    total = math.sqrt(max(amp) ** 2 + pseudo ** 2 + switched ** 2)

    return {
        "amp1_uvrms": amp[0] * 1e6,
        "amp2_uvrms": amp[1] * 1e6,
        "amp_uvrms": max(amp) * 1e6,
        "pseudo_uvrms": pseudo * 1e6,
        "switched_uvrms": switched * 1e6,
        "rsw_mohm": resistance * 1e-6,
        "rsw_meas_mohm": params["rsw_meas_ohm"] * 1e-6,
        "rsw_ratio": params["rsw_meas_ohm"] / resistance,
        "vin_uvrms": total * 1e6,
    }
