#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGES = ["logs", "objects", "reports", "results"]
RUN = "ihp-sg13g2/sequencer/base"

# the flow's own corners, each timed alone with its kit Liberty
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# REPORT PARSING
def route_violations(log_text):
    """Violations left by the detailed router, from its last count."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed route log has no count of violations")
    return int(counts[-1])


def antenna_violations(log_text):
    """Nets and pins that break the antenna rule after routing, from the last check."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log_text)
    if not nets or not pins:
        raise FlowError("the detailed route log has no antenna check")
    return int(nets[-1]) + int(pins[-1])


def metric(metrics_text, key):
    try:
        value = json.loads(metrics_text)[key]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no metric {key}") from error
    if not isinstance(value, int):
        raise FlowError(f"metric {key} is not a count: {value!r}")
    return value


def worst_slacks(timing_text):
    """Worst setup and hold slack in ns, from report_worst_slack."""
    slacks = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)\s*$", timing_text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{len(values)} 'worst slack {kind}' lines in the timing log")
        try:
            slacks[kind] = float(values[0])
        except ValueError as error:
            raise FlowError(f"worst slack {kind} is not a number: {values[0]!r}") from error
        if slacks[kind] != slacks[kind] or abs(slacks[kind]) > 1e9:
            raise FlowError(f"worst slack {kind} is not a timed path: {values[0]}")
    return slacks["max"], slacks["min"]


def timing_warnings(timing_text):
    return [line for line in timing_text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]


def worst_over_corners(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


# RUNS
def run(command, log, timeout, env=None):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout, env=env)
    except FileNotFoundError as error:
        raise FlowError(f"missing tool {error.filename}") from error
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} timed out after {timeout} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def require(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing {path}")
    return path


def read(path):
    try:
        return require(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"unreadable {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer through ORFS, timed at slow and fast")
    parser.add_argument("--out", default="build/flow")
    parser.add_argument("--timeout", type=float, default=1200)
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    flow_home = os.environ.get("FLOW_HOME")
    liberty = pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

    try:
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool {tool}")

        # FLOW
        # Earlier results are removed, so that a stage that fails can't leave old ones behind.
        for stage in STAGES:
            shutil.rmtree(out / stage, ignore_errors=True)
        out.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(pdk_root))
        run(["make", "-f", str(Path(flow_home) / "Makefile"),
             f"DESIGN_CONFIG={ROOT / 'flow' / 'sequencer.mk'}", f"SEQUENCER_ROOT={ROOT}",
             f"WORK_HOME={out}", "NUM_CORES=1"],
            out / "flow.log", args.timeout, env)

        results = out / "results" / RUN
        logs = out / "logs" / RUN
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            require(results / name)

        # ROUTING
        route_log = read(logs / "5_2_route.log")
        violations = route_violations(route_log)
        if violations != metric(read(logs / "5_2_route.json"), "detailedroute__route__drc_errors"):
            raise FlowError("the route log and its metrics disagree on violations")
        antennas = antenna_violations(route_log)

        # TIMING
        slacks = {}
        for corner, library in CORNERS.items():
            timing_env = dict(env, RESULTS=str(results), LIBERTY=str(liberty / library))
            text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                        str(ROOT / "flow" / "sequencer_timing.tcl")],
                       out / f"timing_{corner}.log", args.timeout, timing_env)
            warnings = timing_warnings(text)
            if warnings:
                raise FlowError(f"timing at {corner}: {warnings[0].strip()}")
            slacks[corner] = worst_slacks(text)
        setup, hold = worst_over_corners(slacks)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # FIGURES
    print(f"router violations {violations}, antenna violations {antennas}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    print(f"route_violations = {violations + antennas}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
