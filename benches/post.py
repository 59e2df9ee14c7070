import argparse
import math
import os
import sys

import numpy as np

import measure
from fold_noise import noise_figures

PASSBAND_HZ = (1000.0, 5000.0)


def data_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def load(name, columns):
    return measure.read_table(data_path(name), columns)


def logic_level(values, name):
    # logic swings from 0 to vdd
    top = float(np.max(values))
    if not top > 0:
        raise ValueError(f"{name} never goes above 0 V")
    return top / 2


def window_edges(data, t_start, t_stop):
    t = data["time"]
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s is not inside the record "
            f"{t[0]:.6g} to {t[-1]:.6g} s")
    level = logic_level(data["chop"], "chop")
    edges = measure.chop_edges(t, data["chop"], level)
    return measure.edges_in_window(edges, t_start, t_stop)


def tone_gain(data, input_name, freq, t_start, t_stop, others=(), settle=False):
    level = logic_level(data["chop"], "chop")
    return measure.gain_db(data["time"], data[input_name], data["vout"], data["chop"],
                           freq, t_start, t_stop, level, others, settle)


# BENCHES

def gain(options):
    data = load(options.file, ("time", "chop", "vin", "vout"))
    return {"gain_db": tone_gain(data, "vin", options.freq, options.t_start, options.t_stop)}


def passband(options):
    data = load(options.file, ("time", "chop", "vin", "vout"))
    low, high = PASSBAND_HZ
    gain_low = tone_gain(data, "vin", low, options.t_start, options.t_stop, others=(high,))
    gain_high = tone_gain(data, "vin", high, options.t_start, options.t_stop, others=(low,))
    return {"gain1k_db": gain_low, "gain5k_db": gain_high, "droop_db": gain_low - gain_high}


def ripple(options):
    data = load(options.file, ("time", "chop", "vout"))
    edges = window_edges(data, options.t_start, options.t_stop)
    return {"ripple_mvpp": measure.ripple_mvpp(data["time"], data["vout"], edges)}


READY_LAG = 0.25  # of a chop period, from the counted edge to ready


def counted_ready(data, ready_edge):
    """Times of enable and ready, checked against the chop edge that must raise ready."""
    if ready_edge < 1:
        raise ValueError(f"--ready-edge must be at least 1, got {ready_edge}")
    t = data["time"]
    level = logic_level(data["enable"], "enable")
    try:
        enabled = measure.crossing_time(t, data["enable"], level)
    except ValueError:
        raise ValueError("enable never rises") from None
    if np.interp(enabled, t, data["ready"]) >= level:
        raise ValueError(f"ready is already high when enable rises at {enabled:.6g} s")
    try:
        ready = measure.crossing_time(t, data["ready"], level, after=enabled)
    except ValueError:
        raise ValueError(f"ready never rises after enable at {enabled:.6g} s") from None

    # Ready is clocked by a rising chop edge, so it must follow the counted edge closely.
    edges = measure.chop_edges(t, data["chop"], logic_level(data["chop"], "chop"))
    edges = edges[edges > enabled]
    if len(edges) < max(ready_edge, 2):
        raise ValueError(f"only {len(edges)} rising chop edges after enable at {enabled:.6g} s")
    period = float(np.median(np.diff(edges)))
    counted = edges[ready_edge - 1]
    if not counted <= ready <= counted + READY_LAG * period:
        after = int(np.count_nonzero(edges <= ready))
        raise ValueError(
            f"ready rises at {ready:.6g} s, after rising chop edge {after} from enable, "
            f"not on edge {ready_edge} at {counted:.6g} s")
    return enabled, ready


def high_over(data, name, t_start, t_stop, level):
    t, values = data["time"], data[name]
    inside = (t > t_start) & (t < t_stop)
    bounds = np.interp([t_start, t_stop], t, values)
    return not (np.any(values[inside] < level) or np.any(bounds < level))


def ready_over(data, t_start, t_stop, what):
    """Fail unless ready stays high from t_start to t_stop."""
    if not high_over(data, "ready", t_start, t_stop, logic_level(data["chop"], "chop")):
        raise ValueError(
            f"ready is not high over the whole {what} {t_start:.6g} to {t_stop:.6g} s")


def settled(data, ready, settle_end, freq):
    """Change of the chop-period average from ready to settle_end, the tone at freq taken out."""
    t = data["time"]
    if t[-1] < settle_end:
        raise ValueError(f"record ends at {t[-1]:.6g} s, before {settle_end:.6g} s")
    edges = measure.chop_edges(t, data["chop"], logic_level(data["chop"], "chop"))
    edges = edges[(edges >= ready) & (edges <= settle_end)]
    vout = measure.without_tone(t, data["vout"], edges, freq)
    return measure.settled_change(t, vout, edges, ready, settle_end)


def settle(options):
    """Settled change of the channel deck, from the ready time that its sequencer edges give
    to the end of the settling window."""
    data = load(options.file, ("time", "chop", "vout"))
    t = data["time"]
    if not options.end > options.ready:
        raise ValueError(f"--end {options.end:.6g} s is not after --ready {options.ready:.6g} s")
    if options.ready < t[0] or options.end > t[-1]:
        raise ValueError(
            f"record {t[0]:.6g} to {t[-1]:.6g} s does not cover ready at {options.ready:.6g} s "
            f"and the end at {options.end:.6g} s")
    edges = measure.chop_edges(t, data["chop"], logic_level(data["chop"], "chop"))
    change = measure.settled_change(t, data["vout"], edges, options.ready, options.end)
    return {"settle_mv": change * 1e3}


def supply_current(data, t_start, t_stop):
    edges = window_edges(data, t_start, t_stop)
    current = measure.mean_over_periods(data["time"], data["idd"], edges)
    if not current > 0:
        raise ValueError(
            f"mean supply current is {current:.6g} A; idd must be positive into the circuit")
    return current


def function(options):
    if not options.settle_at > 0:
        raise ValueError(f"--settle-at must be positive, got {options.settle_at}")
    if not options.vdd > 0:
        raise ValueError(f"vdd must be positive, got {options.vdd}")
    data = load(options.file, ("time", "chop", "enable", "vin", "vout", "ready", "idd"))
    t = data["time"]
    if options.t_start < t[0] or options.t_stop > t[-1]:
        raise ValueError(
            f"window {options.t_start:.6g} to {options.t_stop:.6g} s is not inside the record "
            f"{t[0]:.6g} to {t[-1]:.6g} s")
    enabled, ready = counted_ready(data, options.ready_edge)
    settle_end = enabled + options.settle_at
    ready_over(data, options.t_start, options.t_stop, "window")
    ready_over(data, options.power_from, options.power_to, "power window")
    ready_over(data, ready + 1e-9, settle_end, "settling time")

    current = supply_current(data, options.power_from, options.power_to)
    return {
        "gain_db": tone_gain(data, "vin", options.freq, options.t_start, options.t_stop),
        "ready_us": (ready - enabled) * 1e6,
        "settle_mv": settled(data, ready, settle_end, options.freq) * 1e3,
        "power_uw": options.vdd * current * 1e6,
        "idd_ua": current * 1e6,
    }


def powerdown(options):
    data = load(options.file, ("time", "chop", "ready", "idd"))
    current = supply_current(data, options.t_start, options.t_stop)
    level = logic_level(data["chop"], "chop")
    t, ready = data["time"], data["ready"]
    if np.any(ready[(t >= options.t_start) & (t <= options.t_stop)] >= level):
        raise ValueError("ready goes high while enable is low")
    return {"idd_na": current * 1e9}


def cmrr(options):
    # The common-mode tone sits at --freq and the differential one at --dm-freq, in one record,
    # so each gain is fitted with the other tone alongside. With the earlier reset
    # (doc/failures/reset_captured_offset.rst), the output offset of mismatch samples settled
    # by up to 0.14 V with a time constant near 0.3 ms in the window, which a ramp alone leaves
    # in the 1 kHz fit, so a settling exponential is fitted too. With the present reset the
    # output moved by at most 8.5 mV across the window in 10 samples (reltol 2e-3, trtol 5);
    # the exponential stays in the fit.
    data = load(options.file, ("time", "chop", "vin", "vcmin", "vout"))
    if options.dm_freq == options.freq:
        raise ValueError(f"the two tones must differ, both are at {options.freq:.6g} Hz")
    gain_dm = tone_gain(data, "vin", options.dm_freq, options.t_start, options.t_stop,
                        others=(options.freq,), settle=True)
    gain_cm = tone_gain(data, "vcmin", options.freq, options.t_start, options.t_stop,
                        others=(options.dm_freq,), settle=True)
    return {"gain_dm_db": gain_dm, "gain_cm_db": gain_cm, "cmrr_db": gain_dm - gain_cm}


def noise(options):
    figures, report = noise_figures(data_path(options.amp1), data_path(options.amp2),
                                    data_path(options.pseudo), data_path(options.params),
                                    data_path(options.deck), data_path(options.cells))
    print("\n".join(report))
    return figures


# LOOPS BENCH RECORDS
# The loops deck echoes one "loops:" line for each operating point it judged and each loop it
# measured, and the figures are formed here, so that a phase it rejected yields no figure.

CHOPPED_LOOPS = ("main", "out_cmfb", "fc_cmfb")  # measured in both chopper phases
BIAS_LOOPS = ("vcmb_record", "vcmb_reset", "vpr")  # measured once, the chopper does not reach them
PHASES = (0, 1)


def record_number(fields, key, line):
    try:
        position = fields.index(key)
        value = float(fields[position + 1])
    except (ValueError, IndexError):
        raise ValueError(f"no number after {key!r} in {line!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{key} is {value} in {line!r}")
    return value


def loop_records(lines):
    """Settled operating points by phase, and margins by phase and loop."""
    settled, margins, reset = {}, {}, set()
    for line in lines:
        if not line.startswith("loops:"):
            continue
        fields = line.split()
        try:
            phase = int(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"no phase in {line!r}") from None
        if fields[1] != "phase" or phase not in PHASES or len(fields) < 4:
            raise ValueError(f"unknown record {line!r}")
        kind = fields[3]
        if kind == "rejected" or fields[3:5] == ["reset", "rejected"]:
            continue
        if fields[3:5] == ["reset", "settled"]:
            if phase not in settled or phase in reset:
                raise ValueError(f"reset operating point out of place in {line!r}")
            record_number(fields, "offset_v", line)
            reset.add(phase)
            continue
        if kind == "settled":
            if phase in settled:
                raise ValueError(f"phase {phase} settled twice")
            settled[phase] = (record_number(fields, "sum_dc_v", line),
                              record_number(fields, "tail_margin_v", line))
        elif kind == "loop" and len(fields) > 4:
            name = fields[4]
            if name not in CHOPPED_LOOPS + BIAS_LOOPS:
                raise ValueError(f"unknown loop {name!r} in {line!r}")
            if phase not in settled:
                raise ValueError(f"loop {name} was analysed in phase {phase}, which never settled")
            if name == "vcmb_reset" and phase not in reset:
                raise ValueError(f"loop {name} was analysed in phase {phase} with no reset "
                                 "operating point accepted")
            if (phase, name) in margins:
                raise ValueError(f"loop {name} appears twice in phase {phase}")
            if not record_number(fields, "fu_hz", line) > 0:
                raise ValueError(f"loop {name} in phase {phase} has no unity-gain crossing")
            margins[phase, name] = record_number(fields, "margin_deg", line)
        else:
            raise ValueError(f"unknown record {line!r}")
    return settled, margins


def loop_figures(settled, margins):
    for phase in PHASES:
        if phase not in settled:
            raise ValueError(f"phase {phase} found no operating point that was accepted")
    worst = {}
    for name in CHOPPED_LOOPS + BIAS_LOOPS:
        found = [margins[phase, name] for phase in PHASES if (phase, name) in margins]
        if name in CHOPPED_LOOPS and len(found) < len(PHASES):
            raise ValueError(f"loop {name} is not measured in both phases")
        if not found:
            raise ValueError(f"loop {name} is not measured")
        worst[name] = min(found)
    sum_dc = max((value for value, _ in settled.values()), key=abs)
    return {
        "main_pm_deg": worst["main"],
        "out_cmfb_pm_deg": worst["out_cmfb"],
        "fc_cmfb_pm_deg": worst["fc_cmfb"],
        "vcmb_pm_deg": min(worst["vcmb_record"], worst["vcmb_reset"]),
        "vcmb_record_pm_deg": worst["vcmb_record"],
        "vcmb_reset_pm_deg": worst["vcmb_reset"],
        "vpr_pm_deg": worst["vpr"],
        "sum_dc_mv": sum_dc * 1e3,
        "tail_margin_mv": min(margin for _, margin in settled.values()) * 1e3,
    }


def loops(options):
    with open(data_path(options.log)) as log:
        lines = log.read().splitlines()
    if not any(line.startswith("loops:") for line in lines):
        raise ValueError(f"{options.log} holds no loops record")
    return loop_figures(*loop_records(lines))


# COMMAND LINE

def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def parser():
    top = argparse.ArgumentParser(description="measurements on the data files of a bench run")
    benches = top.add_subparsers(dest="bench", required=True)

    def bench(name, action, files=("file",), tone=False, window=True):
        command = benches.add_parser(name)
        command.set_defaults(action=action)
        for option in files:
            command.add_argument(f"--{option}", required=True)
        if tone:
            command.add_argument("--freq", type=number, required=True)
        if window:
            command.add_argument("--from", dest="t_start", type=number, required=True)
            command.add_argument("--to", dest="t_stop", type=number, required=True)
        return command

    bench("gain", gain, tone=True)
    bench("passband", passband)
    bench("ripple", ripple)
    command = bench("settle", settle, window=False)
    command.add_argument("--ready", type=number, required=True)
    command.add_argument("--end", type=number, required=True)
    command = bench("function", function, tone=True)
    command.add_argument("--ready-edge", dest="ready_edge", type=int, required=True)
    command.add_argument("--settle-at", dest="settle_at", type=number, required=True)
    command.add_argument("--vdd", type=number, required=True)
    command.add_argument("--power-from", dest="power_from", type=number, required=True)
    command.add_argument("--power-to", dest="power_to", type=number, required=True)
    bench("powerdown", powerdown)
    bench("cmrr", cmrr, tone=True).add_argument(
        "--dm-freq", dest="dm_freq", type=number, required=True)

    command = bench("noise", noise, files=(), window=False)
    command.add_argument("--amp1", default="amp1.raw")
    command.add_argument("--amp2", default="amp2.raw")
    command.add_argument("--pseudo", default="pseudo.txt")
    command.add_argument("--params", default="params.txt")
    command.add_argument("--deck", default="run.sp")
    command.add_argument("--cells", default="cells.spice")

    bench("loops", loops, files=(), window=False).add_argument("--log", default="run.log")
    return top


def main(arguments=None):
    options = parser().parse_args(arguments)
    try:
        figures = options.action(options)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} came out as {value}")
    except (ValueError, OSError) as error:
        print(f"post.py {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
