#!/usr/bin/env python3
"""Turn OpenROAD's CDL of a standard-cell netlist into an ngspice subcircuit."""

import argparse
import os
import re
import sys
import tempfile


class CdlError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def strip_cdl_syntax(number, line):
    # CDL keeps pin maps and comments after '$'. A pin map names pins rather than
    # ordering them, so it can't be turned into positional SPICE here.
    if "$PINS" in line.upper():
        raise CdlError(f"line {number}: $PINS pin maps are not supported")
    line = line.split("$", 1)[0]
    return [token for token in line.split() if token != "/"]


def legal_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_subckt(text, cell):
    pins = None
    instances = []
    ended = False
    for number, line in logical_lines(text):
        tokens = strip_cdl_syntax(number, line)
        if not tokens:
            continue
        card = tokens[0].upper()
        if card == ".SUBCKT":
            if len(tokens) < 2:
                raise CdlError(f"line {number}: .SUBCKT without a name")
            if tokens[1] != cell:
                continue
            if pins is not None:
                raise CdlError(f"line {number}: {cell} defined twice")
            pins = tokens[2:]
        elif card == ".ENDS":
            if pins is not None and not ended:
                ended = True
        elif pins is None or ended:
            continue
        elif card.startswith("X"):
            if len(tokens) < 3 or "=" in tokens[1]:
                raise CdlError(f"line {number}: instance without nets or master: {line}")
            nets = [t for t in tokens[1:] if "=" not in t]
            params = [t for t in tokens[1:] if "=" in t]
            instances.append((number, tokens[0], nets[:-1], nets[-1], params))
        else:
            raise CdlError(f"line {number}: unexpected card in {cell}: {line}")
    if pins is None:
        raise CdlError(f"no .SUBCKT {cell} in the input")
    if not ended:
        raise CdlError(f".SUBCKT {cell} has no .ENDS")
    if not instances:
        raise CdlError(f".SUBCKT {cell} has no instances")
    return pins, instances


def read_masters(text):
    masters = {}
    for _, line in logical_lines(text):
        tokens = line.split()
        if tokens[0].upper() == ".SUBCKT" and len(tokens) > 1:
            masters[tokens[1]] = len(tokens) - 2
    if not masters:
        raise CdlError("no .SUBCKT in the masters file")
    return masters


def convert(text, cell, ports, supplies, header, masters=None):
    pins, instances = read_subckt(text, cell)

    signals = [port for port in ports if port not in supplies.values()]
    if sorted(legal_name(pin).lower() for pin in pins) != sorted(port.lower() for port in signals):
        raise CdlError(f"{cell} pins {' '.join(pins)} do not match ports {' '.join(signals)}")

    # NET NAMES
    renamed = dict(supplies)
    owners = {port.lower(): net for net, port in supplies.items()}
    for _, _, nets, _, _ in instances:
        for net in nets:
            if net in renamed:
                continue
            renamed[net] = legal_name(net)
            key = renamed[net].lower()
            if key in owners:
                raise CdlError(f"nets {owners[key]} and {net} both become {renamed[net]}")
            owners[key] = net

    # INSTANCES
    body = []
    for number, name, nets, master, params in instances:
        if masters is not None:
            if master not in masters:
                raise CdlError(f"line {number}: {name} uses unknown master {master}")
            if len(nets) != masters[master]:
                raise CdlError(f"line {number}: {name} has {len(nets)} nets, "
                               f"{master} has {masters[master]} pins")
        missing = [supply for supply in supplies if supply not in nets]
        if missing:
            raise CdlError(f"line {number}: {name} has no {' '.join(missing)} connection")
        fields = [legal_name(name)] + [renamed[net] for net in nets] + [master] + params
        body.append(" ".join(fields))

    return "\n".join([header, f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl")
    parser.add_argument("spice")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", nargs="+", required=True, help="subcircuit ports in order")
    parser.add_argument("--supply", action="append", default=[], metavar="CELLPIN=PORT",
                        help="cell supply net and the port it becomes, e.g. VDD=vdd")
    parser.add_argument("--masters", help="CDL of the cells, to check every instance's pin count")
    parser.add_argument("--source", required=True, help="design source named in the header")
    parser.add_argument("--command", required=True, help="build command named in the header")
    args = parser.parse_args(argv)

    supplies = {}
    for item in args.supply:
        net, sep, port = item.partition("=")
        if not sep or not net or not port:
            parser.error(f"--supply {item}: expected NET=PORT")
        supplies[net] = port
    if not supplies:
        parser.error("at least one --supply is needed")
    unknown = [port for port in supplies.values() if port not in args.ports]
    if unknown:
        parser.error(f"supply ports {' '.join(unknown)} are not in --ports")

    header = (f"* Generated by '{args.command}' from {args.source} "
              f"(CDL from OpenROAD, converted by flow/cdl_to_spice.py). Do not edit.")
    try:
        with open(args.cdl) as handle:
            text = handle.read()
        masters = None
        if args.masters:
            with open(args.masters) as handle:
                masters = read_masters(handle.read())
        spice = convert(text, args.cell, args.ports, supplies, header, masters)
    except (OSError, UnicodeDecodeError, CdlError) as error:
        print(f"cdl_to_spice: {args.cdl}: {error}", file=sys.stderr)
        return 1

    folder = os.path.dirname(os.path.abspath(args.spice))
    with tempfile.NamedTemporaryFile("w", dir=folder, delete=False) as handle:
        handle.write(spice)
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, args.spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
