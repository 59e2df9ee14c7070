import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fold_noise  # noqa: E402
from measure import read_table  # noqa: E402

TYPICAL = "typ_1p20V_27C"
SIZE = (6.0, 3.4)
GROUP_LABELS = {
    "pmos_g_f_tail": "input pair",
    "nmos_vcmfc_f_vssi": "sinks",
    "pmos_vbp_tp_vdd": "PMOS sources",
}


def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=90)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, path, source):
    fig.text(0.01, 0.01, f"doc/plots.py from {source}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# WAKE-UP

def wakeup(run, out, label):
    folder = os.path.join(run, "function", TYPICAL)
    table = read_table(os.path.join(folder, "function.txt"),
                       ("time", "chop", "enable", "vin", "vout", "ready", "idd"))
    time_ms = table["time"] * 1e3
    fig, (output, controls) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=90,
                                           gridspec_kw={"height_ratios": [3, 1]})
    output.set_title("Wake-up at typ_1p20V_27C, 1 kHz tone of 100 uVpp", fontsize=10)
    output.plot(time_ms, table["vout"] * 1e3, linewidth=0.5)
    output.set_ylabel("outp - outn (mV)")
    controls.plot(time_ms, table["enable"], linewidth=0.8, label="enable")
    controls.plot(time_ms, table["ready"], linewidth=0.8, label="ready")
    controls.set_ylabel("V")
    controls.set_xlabel("time (ms)")
    controls.legend(fontsize=7, loc="center right")
    for axes in (output, controls):
        axes.grid(True, linewidth=0.3)
    save(fig, os.path.join(out, "plot_wakeup.png"), f"{label}, function bench")


# RIPPLE

def ripple(run, out, label, start=0.1e-3, stop=0.16e-3):
    folder = os.path.join(run, "ripple")
    samples = sorted((name for name in os.listdir(folder) if name.startswith(TYPICAL + "_sample_")),
                     key=lambda name: int(name.rsplit("_", 1)[1]))
    if not samples:
        raise ValueError(f"{folder}: no mismatch samples")
    fig, axes = figure(f"Output ripple in {len(samples)} mismatch samples at typ_1p20V_27C")
    for name in samples:
        table = read_table(os.path.join(folder, name, "ripple.txt"), ("time", "chop", "vout"))
        keep = (table["time"] >= start) & (table["time"] <= stop)
        time, vout = table["time"][keep], table["vout"][keep]
        grid = np.linspace(start, stop, 600)
        vout = np.interp(grid, time, vout)
        axes.plot(grid * 1e6, (vout - np.mean(vout)) * 1e3, linewidth=0.4, color="tab:blue", alpha=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn less its mean (mV)")
    save(fig, os.path.join(out, "plot_ripple.png"), f"{label}, ripple bench")


# NOISE

def noise(run, out, label):
    folder = os.path.join(run, "noise", TYPICAL)
    params = fold_noise.read_params(os.path.join(folder, "params.txt"))
    cin = params["cin_f"]
    frequency, inoise, onoise, devices = fold_noise.device_spectra(os.path.join(folder, "amp1.raw"))
    referred = 2 * (params["ctot1_f"] / cin) * inoise
    scale = referred / onoise
    names = fold_noise.group_names(devices, os.path.join(folder, "run.sp"),
                                   os.path.join(folder, "cells.spice"))
    groups = {}
    for device, spectrum in devices.items():
        group = names[device].rsplit(".", 1)[-1]
        groups[group] = groups.get(group, 0.0) + (spectrum * scale) ** 2

    fig, axes = figure("Input-referred noise density at typ_1p20V_27C, one chopper phase held")
    axes.loglog(frequency, referred * 1e9, linewidth=1.0, label="first stage, before folding")
    for group, label_text in GROUP_LABELS.items():
        if group in groups:
            axes.loglog(frequency, np.sqrt(groups[group]) * 1e9, linewidth=0.6, label=label_text)

    kelvin = params["temp_c"] + 273.15
    cg = params["con_f"] - params["coff_f"]
    resistance = fold_noise.switched_resistance(cg, params["fchop_hz"])
    switched = np.sqrt(4 * (4 * fold_noise.BOLTZMANN * kelvin / resistance)) / (2 * math.pi * frequency * cin)
    axes.loglog(frequency, switched * 1e9, linewidth=0.6, linestyle="--",
                label="switched input capacitance")
    pseudo = read_table(os.path.join(folder, "pseudo.txt"), ("frequency", "current"))
    axes.loglog(pseudo["frequency"], pseudo["current"] / (2 * math.pi * pseudo["frequency"] * cin) * 1e9,
                linewidth=0.6, linestyle=":", label="pseudo-resistors")
    axes.axvspan(*fold_noise.BAND_HZ, color="0.9", zorder=0)
    axes.set_xlim(1, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("nV/sqrt(Hz)")
    axes.legend(fontsize=7, loc="upper right")
    save(fig, os.path.join(out, "plot_noise.png"), f"{label}, noise bench")


# GAIN

def gain(table_path, out, label):
    """The model's record of make model-frequency: a comment line, then frequency_hz,gain_db,phase_deg."""
    with open(table_path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",")[:2] != ["frequency_hz", "gain_db"]:
        raise ValueError(f"{table_path}: no frequency_hz,gain_db header")
    try:
        rows = np.array([[float(field) for field in line.split(",")[:2]] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{table_path}: a row that is not numbers") from None
    if len(rows) < 2:
        raise ValueError(f"{table_path}: fewer than two points")
    fig, axes = figure("Gain against frequency, real-number model at typ_1p20V_27C")
    axes.semilogx(rows[:, 0], rows[:, 1], marker="o", markersize=3, linewidth=1.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    save(fig, os.path.join(out, "plot_gain.png"), f"{label}, model")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--run", default=os.path.join(ROOT, "build/signoff/sibchopamp/spec"))
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    parser.add_argument("--gain-table", help="the model's gain against frequency")
    parser.add_argument("--gain-label", help="the run of the gain table, as the plot names it")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        wakeup(args.run, args.out, args.label)
        ripple(args.run, args.out, args.label)
        noise(args.run, args.out, args.label)
        if args.gain_table:
            gain(args.gain_table, args.out, args.gain_label or args.label)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
