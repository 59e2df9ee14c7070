import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODEL_SOURCES = [os.path.join(ROOT, "model", "channel_model.sv"),
                 os.path.join(ROOT, "model", "tone_tb.sv")]

FCHOP_HZ = 50e3          # chop source of the decks and of the model's testbench
TONE_HZ = 1e3
TONE_PEAK_V = 50e-6      # 100 uVpp differential
RST_END_S = 20e-6
WINDOW_S = (0.165e-3, 1.185e-3)
STOP_S = 1.19e-3
SWEEP_SPAN_V = 0.3       # pseudo-resistor sweep, each way from the output level
SLOPE_SPAN_V = 2e-3      # pseudo-resistor slope, each way
FLAT_DB = 0.1            # amplifier gain between the two lowest .ac points
IMBALANCE_NOISE_A = 0.1e-12
PARAMETER_NAMES = ("CIN", "CF", "CP", "A0", "FC", "RPR", "ISAT", "CG", "FCHOP", "VOS", "IIMB",
                   "VMAX")


class BenchError(Exception):
    pass


# TEMPLATES

def fill(text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise BenchError(f"template placeholders left unfilled: {' '.join(left)}")
    return text


def write_deck(name, folder, values):
    with open(os.path.join(BENCHES, f"model_{name}.sp")) as handle:
        deck = fill(handle.read(), values)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


# RUNS

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name, timeout):
    start = child_cpu()
    with open(os.path.join(folder, log_name), "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(command)} ran past {timeout} s") from None
    print(f"cpu: {log_name} {child_cpu() - start:.1f} s", file=sys.stderr)
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    if result.returncode != 0:
        last = [line.strip() for line in text.splitlines() if line.strip()][-3:]
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}, "
                         f"see {log_name}: {' '.join(last)}")
    return text


def ngspice(name, folder, values, timeout=600):
    deck = write_deck(name, folder, values)
    text = run(["ngspice", "-b", deck], folder, f"{name}.log", timeout)
    return spice_records(text, name)


def spice_records(text, name):
    """The deck's 'model:' lines, once it has printed its closing record; any ngspice error or
    a fallback to a transient operating point voids the run."""
    lines = text.splitlines()
    for line in lines:
        if re.match(r"\s*error", line, re.IGNORECASE) or "Transient op" in line:
            raise BenchError(f"{name}: ngspice reported {line.strip()!r}")
    records = [line.split()[1:] for line in lines if line.startswith("model:")]
    if not records or records[-1] != [name, "done"]:
        raise BenchError(f"{name}: the deck did not reach its end")
    return records[:-1]


def record_values(records, *keys):
    """Numbers after each key in the record that starts with keys, as a dict."""
    for fields in records:
        if tuple(fields[:len(keys)]) == keys:
            rest = fields[len(keys):]
            if len(rest) % 2:
                raise BenchError(f"record {' '.join(fields)!r} is not name and value pairs")
            values = {}
            for name, text in zip(rest[::2], rest[1::2]):
                try:
                    value = float(text)
                except ValueError:
                    raise BenchError(f"record {' '.join(fields)!r}: {text!r} is not a number") \
                        from None
                if not math.isfinite(value):
                    raise BenchError(f"record {' '.join(fields)!r}: {name} is {value}")
                values[name] = value
            return values
    raise BenchError(f"no record {' '.join(keys)!r}")


# EXTRACTION

def unit_capacitor(netlist):
    """Size and count of the input array's units, which must all be alike."""
    match = re.search(r"^\.subckt\s+cin_array\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist holds no cin_array")
    sizes = re.findall(r"^x\S*\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s*$", match.group(0),
                       re.M | re.I)
    if not sizes:
        raise BenchError("cin_array holds no cap_cmim unit")
    if len(set(sizes)) != 1:
        raise BenchError(f"cin_array's units differ: {sorted(set(sizes))}")
    width, length = sizes[0]
    return width, length, len(sizes)


def operating_points(records):
    """Closed-loop operating point of each held phase, checked for a loop that settled."""
    phases = {}
    for phase in (1, 0):
        point = record_values(records, "phase", str(phase), "op")
        for side, output in (("sump", "outn"), ("sumn", "outp")):
            # a transient fallback leaves the summing nodes hundreds of mV off their outputs
            if not abs(point[side] - point[output]) < 0.15:
                raise BenchError(
                    f"phase {phase}: {side} sits {point[side] - point[output]:.4g} V from "
                    f"{output}, the loop has not settled")
        phases[phase] = point
    return phases


def output_offsets(phases):
    """The part of the held outputs that flips with the phase (the first stage's offset) and
    the part that does not (the summing nodes' DC imbalance through the pseudo-resistors)."""
    held = {phase: point["outp"] - point["outn"] for phase, point in phases.items()}
    return (held[1] - held[0]) / 2, (held[1] + held[0]) / 2


def amplifier_gain(freq, vout, vsum):
    """DC gain of the amplifier, from the summing nodes to the outputs, at the lowest point."""
    order = np.argsort(freq)
    freq, gain = freq[order], np.abs(vout[order] / vsum[order])
    if len(freq) < 2 or not freq[0] < 1:
        raise BenchError("the .ac record does not reach below 1 Hz")
    if abs(20 * math.log10(gain[1] / gain[0])) > FLAT_DB:
        raise BenchError(f"the amplifier's gain is not flat at {freq[0]:.3g} Hz")
    return float(gain[0])


def corners(freq, gain):
    """Low and high -3 dB points of a band-pass magnitude, referred to its peak, each
    interpolated in log frequency."""
    order = np.argsort(freq)
    freq, level = freq[order], 20 * np.log10(np.abs(gain[order]))
    peak = int(np.argmax(level))
    target = level[peak] - 3
    below = np.flatnonzero(level[:peak] < target)
    above = np.flatnonzero(level[peak:] < target)
    if not len(below) or not len(above):
        raise BenchError("the closed-loop response does not fall by 3 dB on both sides")
    found = []
    for first in (below[-1], peak + above[0] - 1):
        x = np.log10(freq[first:first + 2])
        y = level[first:first + 2]
        found.append(float(10 ** (x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))))
    return found[0], found[1]


def pseudo_resistor(voltage, current, out_level):
    """Resistance seen from the output end at the operating point, and the current range
    from there to saturation as the output end falls."""
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if not voltage[0] < out_level - SWEEP_SPAN_V / 2 < out_level + SLOPE_SPAN_V < voltage[-1]:
        raise BenchError("the pseudo-resistor sweep does not cover the output level")
    at = np.interp([out_level - SLOPE_SPAN_V, out_level, out_level + SLOPE_SPAN_V],
                   voltage, current)
    slope = (at[2] - at[0]) / (2 * SLOPE_SPAN_V)
    if not slope < 0:
        raise BenchError(f"the stack's current does not fall as its output end rises "
                         f"(slope {slope:.3g} A/V)")
    saturated = current[0]
    knee = np.interp(voltage[0] + SWEEP_SPAN_V / 3, voltage, current)
    if abs(knee - saturated) > 0.05 * abs(saturated - at[1]):
        raise BenchError("the stack's current does not saturate within the sweep")
    if not saturated > at[1]:
        raise BenchError("the stack's saturation current is not above its operating current")
    return float(-1 / slope), float(saturated - at[1])


def imbalance_current(record):
    """Chopped DC current into sump less that into sumn, from the late window, which must
    agree with the early one."""
    late = record["into_p"] - record["into_n"]
    early = record["early_p"] - record["early_n"]
    if abs(late - early) > 0.1 * abs(late) + IMBALANCE_NOISE_A:
        raise BenchError(f"the chopped imbalance has not settled: {early:.4g} A, then {late:.4g} A")
    return late


def settled_offset(current, resistance, saturation):
    """Differential output at which the model's pseudo-resistors carry current; none past
    twice the saturation range, where an output runs to its rail."""
    ratio = current / (2 * saturation)
    if not abs(ratio) < 1:
        return math.copysign(math.inf, current)
    return 2 * resistance * saturation * math.atanh(ratio)


def swing(vout_high, vout_low):
    if not vout_high > 0 > vout_low:
        raise BenchError(f"the output swing {vout_low:.4g} to {vout_high:.4g} V does not span zero")
    return min(vout_high, -vout_low)


# MODEL

def sv_number(value):
    return f"{value:.9e}"


def write_parameters(path, parameters, instance="tone_tb.dut"):
    lines = ["module corner_params;"]
    for name, value in parameters.items():
        lines.append(f"  defparam {instance}.{name} = {sv_number(value)};")
    lines.append("endmodule")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, parameters, name="model", freq=TONE_HZ, amplitude=TONE_PEAK_V,
              stop=STOP_S, rst_end=RST_END_S, record_from=0.0, every=1, timeout=1200):
    """Compile and run the model in Icarus with one tone; returns its record."""
    params = os.path.join(folder, f"{name}_params.sv")
    write_parameters(params, parameters)
    binary = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", "-o", binary, *MODEL_SOURCES, params], folder,
        f"{name}_build.log", timeout)
    record = os.path.join(folder, f"{name}.txt")
    if os.path.exists(record):
        os.remove(record)
    text = run(["vvp", "-n", binary, f"+out={record}", f"+freq={freq:.9e}",
                f"+amplitude={amplitude:.9e}", f"+stop={stop:.9e}", f"+rst_end={rst_end:.9e}",
                f"+record_from={record_from:.9e}", f"+every={every}"],
               folder, f"{name}_run.log", timeout)
    if re.search(r"fatal|error", text, re.IGNORECASE):
        raise BenchError(f"the model run reported an error, see {name}_run.log")
    return measure.read_table(record, ("time", "chop", "vin", "vout"))


def record_gain(data, freq=TONE_HZ, window=WINDOW_S):
    return measure.gain_db(data["time"], data["vin"], data["vout"], data["chop"], freq,
                           window[0], window[1], 0.5 * float(np.max(data["chop"])))


# BENCH

def extract(folder, header, netlist_path):
    """Every model parameter from the block runs at this corner, with the check figures."""
    with open(netlist_path) as handle:
        width, length, units = unit_capacitor(handle.read())
    common = {"HEADER": header, "NETLIST": netlist_path, "ROOT": ROOT}

    records = ngspice("loop", folder, common)
    phases = operating_points(records)
    loop = measure.read_table(os.path.join(folder, "loop.txt"),
                              ("frequency", "vin", "vout", "vsum"))
    freq = loop["frequency"].real
    a0 = amplifier_gain(freq, loop["vout"], loop["vsum"])
    closed = loop["vout"] / loop["vin"]
    low_hz, high_hz = corners(freq, closed)
    held_1k = float(20 * np.log10(np.abs(np.interp(TONE_HZ, freq, np.abs(closed)))))
    vos, static = output_offsets(phases)
    iimb = imbalance_current(record_values(records, "imbalance"))

    point = phases[1]
    sum_level = (point["sump"] + point["sumn"]) / 2
    out_level = (point["outp"] + point["outn"]) / 2
    values = dict(common, UNIT_W=width, UNIT_L=length, VPR=f"{point['vpr']:.9g}",
                  SUM_LEVEL=f"{sum_level:.9g}", OUT_LEVEL=f"{out_level:.9g}",
                  PR_FROM=f"{out_level - SWEEP_SPAN_V:.9g}",
                  PR_TO=f"{out_level + SWEEP_SPAN_V:.9g}")
    records = ngspice("parts", folder, values)
    capacitors = record_values(records, "capacitors")
    pseudo = measure.read_table(os.path.join(folder, "pseudo.txt"), ("v-sweep", "current"))
    rpr, isat = pseudo_resistor(pseudo["v-sweep"], pseudo["current"], out_level)

    records = ngspice("core", folder, values)
    closed_c = record_values(records, "core", "closed")
    open_c = record_values(records, "core", "open")
    high = record_values(records, "swing", "drive", "10m")["vout"]
    low = record_values(records, "swing", "drive", "-10m")["vout"]

    cin = capacitors["cin"]
    cf = capacitors["unit"]
    if not abs(cin / cf - units) < 0.01 * units:
        raise BenchError(f"Cin/Cf is {cin / cf:.4g} against {units} units")
    cg = closed_c["cap"] - open_c["cap"]
    if not cg > 0:
        raise BenchError(f"the core's switched gate capacitance is {cg:.4g} F")

    parameters = {
        "CIN": cin,
        "CF": cf,
        "CP": closed_c["cap"],
        "A0": a0,
        "FC": high_hz,
        "RPR": rpr,
        "ISAT": isat,
        "CG": cg,
        "FCHOP": FCHOP_HZ,
        "VOS": vos,
        "IIMB": iimb,
        "VMAX": swing(high, low),
    }
    checks = {
        "held_gain_db": held_1k,
        "low_corner_hz": low_hz,
        "model_low_corner_hz": 1 / (2 * math.pi * rpr * cf),
        "held_offset_mv": static * 1e3,
    }
    return parameters, checks


def transistor_gain(folder, header, netlist_path):
    values = {"HEADER": header, "NETLIST": netlist_path, "ROOT": ROOT,
              "RST_END": f"{RST_END_S:.6g}", "RST_EDGE": f"{RST_END_S + 5e-9:.9g}",
              "STOP": f"{STOP_S:.6g}"}
    ngspice("gain", folder, values, timeout=1500)
    data = measure.read_table(os.path.join(folder, "gain.txt"), ("time", "chop", "vin", "vout"))
    return record_gain(data)


def figures(parameters, checks, model_db, transistor_db):
    return {
        "gain_error_db": abs(model_db - transistor_db),
        "model_gain_db": model_db,
        "transistor_gain_db": transistor_db,
        "cin_pf": parameters["CIN"] * 1e12,
        "cf_pf": parameters["CF"] * 1e12,
        "cp_ff": parameters["CP"] * 1e15,
        "a0_db": 20 * math.log10(parameters["A0"]),
        "fc_khz": parameters["FC"] * 1e-3,
        "rpr_gohm": parameters["RPR"] * 1e-9,
        "isat_pa": parameters["ISAT"] * 1e12,
        "cg_ff": parameters["CG"] * 1e15,
        "vos_mv": parameters["VOS"] * 1e3,
        "iimb_pa": parameters["IIMB"] * 1e12,
        "vmax_v": parameters["VMAX"],
        **checks,
    }


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    folder, header, netlist = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    return folder, header, netlist


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="channel model against the transistors at one corner: block runs, "
                    "the model in Icarus and the transistors' chopped transient")
    parser.parse_args(arguments)
    try:
        folder, header, netlist = environment()
        parameters, checks = extract(folder, header, netlist)
        model_db = record_gain(run_model(folder, parameters))
        transistor_db = transistor_gain(folder, header, netlist)
        results = figures(parameters, checks, model_db, transistor_db)
        for name, value in results.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} came out as {value}")
    except (BenchError, ValueError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
