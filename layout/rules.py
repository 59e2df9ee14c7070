import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)

LU_B_DISTANCE = 20.0
CIRCLE_POINTS = 256

# layer, (space, width, run) in um for each rule of that layer
WIDE_SPACE_RULES = {
    "m1": ((8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    "m2": ((10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "m3": ((30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "m4": ((50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "m5": ((67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    "tm2": ((134, 0), [(5.0, 5.0, 50.0)]),
}


class RuleError(Exception):
    pass


# LAYOUT

def load(path, top_name=None):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot open {path}: {error.strerror}")
    if header != b"\x00\x06\x00\x02":
        raise RuleError(f"{path} is not a GDS file")

    # Reader warnings go to standard output among the figures, so they are turned off. A damaged
    # file still raises an error.
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if top_name is None:
        tops = list(layout.top_cells())
        if not tops:
            raise RuleError(f"{path} holds no cell")
        if len(tops) > 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
    if top.bbox().empty():
        raise RuleError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.B

def grown(ties, radius):
    # Each convex piece is swept by a polygon inscribed in the circle, so the growth falls short of
    # the radius by at most radius * (1 - cos(pi / CIRCLE_POINTS)) and a doubtful point is flagged.
    # Region.minkowski_sum gives the same shape about ten times slower.
    steps = CIRCLE_POINTS / (2 * math.pi)
    polygons = []
    for piece in ties.decompose_trapezoids_to_region().each():
        corners = list(piece.each_point_hull())
        if sum(a.x * b.y - b.x * a.y for a, b in zip(corners, corners[1:] + corners[:1])) < 0:
            corners.reverse()
        outline = []
        for index, corner in enumerate(corners):
            before, after = corners[index - 1], corners[(index + 1) % len(corners)]
            start = math.atan2(before.x - corner.x, corner.y - before.y)
            stop = math.atan2(corner.x - after.x, after.y - corner.y)
            if stop < start:
                stop += 2 * math.pi
            for step in range(math.ceil(start * steps - 1e-6), math.floor(stop * steps + 1e-6) + 1):
                angle = step / steps
                outline.append(db.Point(corner.x + round(radius * math.cos(angle)),
                                        corner.y + round(radius * math.sin(angle))))
        polygons.append(db.Polygon(outline))
    return db.Region(polygons)


def covered(piece, ties, radius):
    # Ties clipped to the piece's box grown by the radius give the same cover and keep it fast.
    near = ties & db.Region(piece.bbox().enlarged(radius + 1, radius + 1))
    return not near.is_empty() and (db.Region(piece) - grown(near, radius)).is_empty()


def farthest(piece, ties, low):
    # smallest radius above low that covers the piece, to one grid step
    high = max(2 * low, 1000)
    while not covered(piece, ties, high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(piece, ties, middle):
            high = middle
        else:
            low = middle
    return high


def lu_b(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        raise RuleError("no N+ active outside n-well to judge LU.b on")
    if ties.is_empty():
        raise RuleError("N+ active outside n-well but no substrate tie")

    limit = round(LU_B_DISTANCE / layout.dbu)
    violations = nplus.interacting(nplus - grown(ties, limit)).count()

    worst = 0
    for piece in nplus.each():
        if worst == 0 or not covered(piece, ties, worst):
            worst = farthest(piece, ties, worst)
    return violations, worst * layout.dbu


# WIDE-LINE SPACING

def wide_space(layout, top, layer, rules, exclude=None):
    dbu = layout.dbu
    metal = region(layout, top, layer)
    judged = metal if exclude is None else metal - region(layout, top, exclude)
    markers = 0
    for space, width, run in rules:
        half = round(width / 2 / dbu)
        wide = judged.sized(-half).sized(half)
        limits = (round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None)
        markers += metal.separation_check(wide, *limits).count()

        # A wide edge lying on its own metal edge shields the gap to another wide line from the
        # check above (the kit's deck misses such gaps too), so wide lines are also spaced apart.
        markers += wide.space_check(*limits).count()
    return markers


# PORTS

def subcircuit_ports(path, name):
    """Ports of one subcircuit in a SPICE netlist, continuation lines joined."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise RuleError(f"cannot open {path}: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = [line.split()[2:] for line in lines
             if line.split()[:2] and line.split()[0].lower() == ".subckt"
             and len(line.split()) > 1 and line.split()[1] == name]
    if len(found) != 1:
        raise RuleError(f"{path} defines subcircuit {name} {len(found)} times")
    ports = [port for port in found[0] if "=" not in port]
    if not ports:
        raise RuleError(f"{path}: subcircuit {name} has no ports")
    return ports


def pin_labels(layout, top):
    """Texts on the pin purpose (datatype 2) of any layer in the top cell itself."""
    names = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 2:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            names.add(shape.text_string)
    return names


# FIGURES

def figures(path, top_name=None, netlist=None):
    layout, top = load(path, top_name)
    violations, worst = lu_b(layout, top)
    result = {"lu_b_violations": violations, "lu_b_worst_um": worst}

    per_layer = {}
    for name, (layer, rules) in WIDE_SPACE_RULES.items():
        # TopMetal2 over an inductor is no wide line, as in the kit's deck
        exclude = IND if name == "tm2" else None
        per_layer[f"wide_space_violations_{name}"] = wide_space(layout, top, layer, rules, exclude)
    result["wide_space_violations"] = sum(per_layer.values())
    result.update(per_layer)

    if netlist is not None:
        ports = subcircuit_ports(netlist, top.name)
        labels = pin_labels(layout, top)
        result["ports"] = len(ports)
        result["ports_unlabelled"] = sum(1 for port in ports if port not in labels)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit of the top cell's name "
                        "must have a pin label for every port")
    args = parser.parse_args(argv)
    try:
        result = figures(args.gds, args.top, args.netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
