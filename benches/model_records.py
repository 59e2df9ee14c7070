import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys

import numpy as np

import measure
import model_bench
from model_bench import BenchError

FREQUENCIES_HZ = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3)
SWING_SHARES = (0.01, 0.1, 0.3, 0.5, 0.7, 0.8, 0.9, 0.95, 1.0)
HARMONICS = 5
LONG_STEP_S = 1e-6       # step of the runs over seconds, 20 steps a chop period
SETTLED_AFTER = 10       # pseudo-resistor time constants, RPR CF, after reset
SETTLED_MIN_S = 1.0
SETTLED_MAX_S = 10.0
SETTLED_AVERAGE_S = 10e-3


# PARAMETERS OF A BENCH RUN

def read_parameters(path):
    """The defparam values that the model bench wrote for one corner."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = re.findall(r"^\s*defparam\s+\S+\.(\w+)\s*=\s*(\S+?)\s*;\s*$", text, re.M)
    if not found:
        raise BenchError(f"{path}: no defparam line")
    parameters = {}
    for name, value in found:
        if name in parameters:
            raise BenchError(f"{path}: {name} is given twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}: {name} = {value} is not a number") from None
    missing = set(model_bench.PARAMETER_NAMES) - set(parameters)
    if missing:
        raise BenchError(f"{path}: no {' '.join(sorted(missing))}")
    return parameters


def run_parameters(folder, corner):
    return read_parameters(os.path.join(folder, "spec", "model", corner, "model_params.sv"))


# FITS

def fit_harmonics(t, v, freq, count):
    """Amplitude and phase (degrees) of each harmonic of freq up to count, fitted with an
    offset and a ramp over whole periods of freq."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    # N samples each stand for one step, so they cover N steps of the record
    covered = (t[-1] - t[0]) * len(t) / max(len(t) - 1, 1)
    if len(t) < 4 * count + 3 or covered * freq < 1 - 1e-6:
        raise BenchError(f"the record does not hold a whole period of {freq:.6g} Hz")
    columns = [np.ones(len(t)), (t - t.mean()) / (t[-1] - t[0])]
    for harmonic in range(1, count + 1):
        phase = 2 * math.pi * harmonic * freq * (t - t[0])
        columns += [np.cos(phase), np.sin(phase)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    if rank < len(columns):
        raise BenchError(f"the record cannot resolve {count} harmonics of {freq:.6g} Hz")
    pairs = solution[2:].reshape(count, 2)
    amplitudes = np.hypot(pairs[:, 0], pairs[:, 1])
    phases = np.degrees(np.arctan2(-pairs[:, 1], pairs[:, 0]))
    return amplitudes, phases


def period_averages(data, freq, settle_s):
    """Chop-period averages of vin and vout over whole periods of freq from settle_s, and the
    factor x/sin(x), x = pi f T, by which a period average scales a tone at f.

    The averages take the ripple triangle out. A fit to the raw samples read the model's gain
    at 1 kHz 0.05 dB low at typ_1p20V_27C, and 0.26 dB high 50 ms later, with the triangle of a
    0.8 mV offset in the record."""
    t = data["time"]
    edges = measure.chop_edges(t, data["chop"], 0.5)
    edges = edges[edges >= settle_s]
    if len(edges) < 2:
        raise BenchError(f"the record holds no chop period after {settle_s} s")
    chop_period = float(np.median(np.diff(edges)))
    periods = math.floor((edges[-1] - edges[0]) * freq + 1e-6)
    if periods < 1:
        raise BenchError(f"the record holds no whole period of {freq:.6g} Hz after {settle_s} s")
    last = int(np.argmin(np.abs(edges - (edges[0] + periods / freq))))
    edges = edges[:last + 1]
    centres, vin = measure.period_averages(t, data["vin"], edges)
    _, vout = measure.period_averages(t, data["vout"], edges)
    return centres, vin, vout, chop_period


def sinc_correction(freq, chop_period):
    x = math.pi * freq * chop_period
    if not x < 0.5 * math.pi:
        raise BenchError(f"{freq:.6g} Hz is too fast for chop periods of {chop_period:.6g} s")
    return x / math.sin(x)


def response(data, freq, settle_s):
    centres, vin, vout, _ = period_averages(data, freq, settle_s)
    gain_in, phase_in = fit_harmonics(centres, vin, freq, 1)
    gain_out, phase_out = fit_harmonics(centres, vout, freq, 1)
    if not gain_in[0] > 0:
        raise BenchError(f"no input tone at {freq:.6g} Hz")
    phase = (phase_out[0] - phase_in[0] + 180) % 360 - 180
    return 20 * math.log10(gain_out[0] / gain_in[0]), phase


def distortion(data, freq, settle_s):
    centres, _, vout, chop_period = period_averages(data, freq, settle_s)
    amplitudes, _ = fit_harmonics(centres, vout, freq, HARMONICS)
    amplitudes = amplitudes * np.array([sinc_correction(freq * harmonic, chop_period)
                                        for harmonic in range(1, HARMONICS + 1)])
    if not amplitudes[0] > 0:
        raise BenchError(f"no output tone at {freq:.6g} Hz")
    return amplitudes[0], math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def settled_offset(data, stop_s):
    t = data["time"]
    inside = t >= stop_s - SETTLED_AVERAGE_S
    if np.count_nonzero(inside) < 2:
        raise BenchError("the record ends before its settled window")
    return float(np.mean(data["vout"][inside]))


# RUNS

def long_run(folder, parameters, name, **options):
    return model_bench.run_model(folder, dict(parameters, DT=LONG_STEP_S), name=name, **options)


def frequency(folder, parameters):
    rows = []
    low_tau = parameters["RPR"] * parameters["CF"]
    for freq in FREQUENCIES_HZ:
        # settle over five low-corner time constants, then fit two periods (one below 20 Hz),
        # and at least 1 ms of chop periods
        settle = model_bench.RST_END_S + 5 * low_tau
        stop = settle + max((1 if freq < 20 else 2) / freq, 1e-3) + 40e-6
        data = long_run(folder, parameters, "frequency", freq=freq, stop=stop,
                        record_from=settle - 1e-6)
        gain, phase = response(data, freq, settle)
        rows.append({"frequency_hz": freq, "gain_db": gain, "phase_deg": phase})
    return rows


def linear_gain(parameters):
    return parameters["CIN"] / parameters["CF"]


def harmonic_distortion(folder, parameters):
    rows = []
    largest = parameters["VMAX"] / linear_gain(parameters)
    for share in SWING_SHARES:
        amplitude = share * largest
        settle = 0.3e-3
        data = model_bench.run_model(folder, parameters, name="distortion",
                                     amplitude=amplitude, stop=settle + 2e-3 + 40e-6,
                                     record_from=settle - 1e-6)
        fundamental, thd = distortion(data, model_bench.TONE_HZ, settle)
        rows.append({"input_peak_mv": amplitude * 1e3, "output_peak_v": fundamental,
                     "swing_share": share, "thd_pct": thd * 100,
                     "thd_db": 20 * math.log10(thd) if thd > 0 else -math.inf})
    return rows


def settled(folder, parameters, samples):
    rows = []
    stop = min(max(SETTLED_AFTER * parameters["RPR"] * parameters["CF"], SETTLED_MIN_S),
               SETTLED_MAX_S)
    for sample, current, problem in samples:
        if current is None:
            rows.append({"sample": sample, "iimb_pa": "", "settled_mv": "", "linear_mv": "",
                         "limited_mv": "", "at_swing": "", "run_s": "", "problem": problem})
            continue
        # Every step of the last window is kept: rows taken every few chop periods all fall
        # on one phase of the ripple triangle, and their mean is off by up to half its height.
        sample_parameters = dict(parameters, IIMB=current)
        data = long_run(folder, sample_parameters, "settled", amplitude=0.0, stop=stop,
                        record_from=stop - SETTLED_AVERAGE_S - 1e-6)
        offset = settled_offset(data, stop)
        expected = model_bench.settled_offset(current, parameters["RPR"], parameters["ISAT"])
        rows.append({"sample": sample, "iimb_pa": current * 1e12, "settled_mv": offset * 1e3,
                     "linear_mv": current * parameters["RPR"] * 1e3,
                     "limited_mv": expected * 1e3 if math.isfinite(expected) else "rail",
                     "at_swing": abs(offset) > 0.95 * parameters["VMAX"],
                     "run_s": stop, "problem": problem})
    return rows


# IMBALANCE SAMPLES

def imbalance_samples(folder, corner):
    """Each mismatch sample's imbalance from a run of the imbalance configuration, with what
    is wrong with it: a sample that did not settle keeps its last window's figure, and one
    whose run stopped has none."""
    base = os.path.join(folder, "spec", "imbalance")
    if not os.path.isdir(base):
        raise BenchError(f"{base}: no such folder")
    samples = []
    pattern = re.compile(rf"^{re.escape(corner)}(?:_sample_(\d+))?$")
    for entry in sorted(os.listdir(base)):
        match = pattern.match(entry)
        if not match:
            continue
        sample = int(match.group(1)) if match.group(1) else 0
        log = os.path.join(base, entry, "run.log")
        try:
            samples.append((sample, read_imbalance(log), ""))
        except Unsettled as error:
            samples.append((sample, error.late, str(error)))
        except BenchError as error:
            samples.append((sample, None, str(error)))
    if not samples:
        raise BenchError(f"{base}: no run at {corner}")
    return sorted(samples)


def read_imbalance(path):
    """A sample's imbalance, which must agree with that of the window before it."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = {}
    for name, pattern in (("late", r"^iimb_pa\s*=\s*(\S+)\s*$"),
                          ("early", r"^imbalance: early_pa\s+(\S+)\s*$")):
        values = re.findall(pattern, text, re.M)
        if len(values) != 1:
            raise BenchError(f"{path}: {len(values)} {name} imbalance lines, one is needed")
        try:
            found[name] = float(values[0]) * 1e-12
        except ValueError:
            raise BenchError(f"{path}: {values[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{path}: the {name} imbalance is {found[name]}")
    if re.search(r"^\s*(error|doAnalyses)", text, re.M | re.I):
        raise BenchError(f"{path}: the run stopped")
    record = {"into_p": found["late"], "into_n": 0.0, "early_p": found["early"], "early_n": 0.0}
    try:
        return model_bench.imbalance_current(record)
    except BenchError as error:
        raise Unsettled(f"{path}: {error}", found["late"]) from None


class Unsettled(BenchError):
    def __init__(self, message, late):
        super().__init__(message)
        self.late = late


# RECORDS

def write_table(path, rows, note):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def provenance(corner):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=model_bench.ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    return f"{datetime.date.today().isoformat()}, commit {commit}, {corner}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="records of the channel model outside CI")
    parser.add_argument("record", choices=("frequency", "distortion", "settled"))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the model bench's signoff sim folder")
    parser.add_argument("--samples", help="the imbalance configuration's signoff sim folder; "
                        "without it, the model bench's own imbalance, without mismatch")
    parser.add_argument("--out", required=True, help="the table to write")
    options = parser.parse_args(arguments)
    try:
        parameters = run_parameters(options.run, options.corner)
        folder = os.path.dirname(os.path.abspath(options.out))
        os.makedirs(folder, exist_ok=True)
        if options.record == "frequency":
            rows = frequency(folder, parameters)
        elif options.record == "distortion":
            rows = harmonic_distortion(folder, parameters)
        else:
            if options.samples:
                samples = imbalance_samples(options.samples, options.corner)
            else:
                samples = [(0, parameters["IIMB"], "")]
            rows = settled(folder, parameters, samples)
        write_table(options.out, rows, f"channel model, {options.record}, "
                                       f"{provenance(options.corner)}")
        problems = [row for row in rows if row.get("problem")]
    except (BenchError, ValueError, OSError) as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1
    with open(options.out) as handle:
        print(handle.read(), end="")
    if problems:
        print(f"model_records.py: {len(problems)} of {len(rows)} samples unsettled or stopped",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
