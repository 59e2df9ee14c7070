#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# the counts of the RTL first, then small and smallest counts
COUNTS = [(12, 4), (3, 2), (1, 1)]

BENCH = HERE / "sequencer_tb.sv"
RESET_TEST = HERE / "sequencer_reset_tb.sv"


class RunError(Exception):
    pass


def parse_figure(text, name):
    """The one value printed as 'name = N' by a finished simulation."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise RunError(f"no '{name}' line in the simulation's output")
    if len(values) > 1:
        raise RunError(f"{len(values)} '{name}' lines in the simulation's output")
    if not re.fullmatch(r"\d+", values[0]):
        raise RunError(f"'{name}' is not a count: {values[0]!r}")
    return int(values[0])


def report_lines(text, prefix, limit=20):
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) > limit:
        lines = lines[:limit] + [f"{prefix} ... and {len(lines) - limit} more"]
    return lines


def simulate(name, top, sources, out, parameters=None, defines=(), timeout=300):
    """Build and run one Icarus simulation, returning its output."""
    image = out / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    for source in sources:
        if not Path(source).is_file():
            raise RunError(f"{name}: missing source {source}")

    try:
        build = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        (out / f"{name}.build.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise RunError(f"{name}: iverilog failed ({build.returncode}), see {name}.build.log")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=timeout)
    except FileNotFoundError as error:
        raise RunError(f"{name}: missing tool {error.filename}") from error
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{name}: timed out after {timeout} s") from error

    (out / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunError(f"{name}: vvp failed ({run.returncode}), see {name}.log")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer bench and reset test in Icarus")
    parser.add_argument("--model", default="model/channel_model.sv")
    parser.add_argument("--rtl", default="rtl/sequencer.sv")
    parser.add_argument("--netlist", default="build/sequencer/sequencer.v")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--timeout", type=float, default=300)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    kit = Path(args.pdk_root) / KIT_VERILOG

    # A source without its own timescale, the model's or the RTL's, takes the bench's from the
    # file ahead of it, rather than Icarus's default of 1 s.
    timescale = out / "timescale.sv"
    timescale.write_text("`timescale 1ns / 1ps\n")

    # RUNS
    runs = []
    for reset_count, settle_count in COUNTS:
        counts = {"N_RESET": reset_count, "N_SETTLE": settle_count}
        label = f"N_RESET {reset_count} N_SETTLE {settle_count}"
        runs.append((f"bench_{reset_count}_{settle_count}", f"bench, {label}", "failures",
                     "sequencer_tb", [timescale, args.rtl, args.model, BENCH], counts, ()))
        runs.append((f"reset_{reset_count}_{settle_count}", f"reset test, {label}",
                     "unknown_outputs", "sequencer_reset_tb", [timescale, args.rtl, RESET_TEST], counts, ()))
    runs.append(("reset_gates", "reset test, synthesised netlist", "unknown_outputs",
                 "sequencer_reset_tb",
                 [timescale, args.netlist, kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v", RESET_TEST],
                 None, ("GATES",)))

    totals = {"failures": 0, "unknown_outputs": 0}
    try:
        for name, label, figure, top, sources, counts, defines in runs:
            text = simulate(name, top, sources, out, counts, defines, args.timeout)
            value = parse_figure(text, figure)
            totals[figure] += value
            print(f"{label}: {value} {figure.replace('_', ' ')}")
            for line in report_lines(text, "FAIL") + report_lines(text, "UNKNOWN"):
                print(f"  {line}")
    except RunError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
