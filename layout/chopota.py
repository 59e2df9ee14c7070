import pya

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
VIA = {1: (19, 0), 2: (29, 0)}

# RULES USED
TRACK = 0.2          # Metal2 and Metal3 lines, 0.19 via with 0.005 on the sides
PITCH = 0.6          # between parallel lines in a wiring zone
VIA_SIZE = 0.19
EDGE = 11.6          # half width of the core

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("chopota")


def um(value):
    return int(round(value * 1000))


def layer(spec):
    return layout.layer(spec[0], spec[1])


def box(spec, x0, y0, x1, y1):
    top.shapes(layer(spec)).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def label(spec, text, x, y):
    top.shapes(layer(spec)).insert(pya.Text(text, pya.Trans(um(x), um(y))))


# DEVICES
class Device:
    """A kit PCell placed with its active area's lower left corner at (x, y).

    The SG13_dev library loads only when KLAYOUT_PATH names the kit's klayout folder."""

    def __init__(self, kind, width, length, x, y, fingers=1, mirror=False):
        params = {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        self.pitch = length + 0.38
        self.size = 0.30 + fingers * self.pitch
        self.height = width / fingers
        self.length = length
        self.x, self.y = x, y
        self.top, self.bottom = y + self.height, y
        if mirror:
            trans = pya.Trans(pya.Trans.M90, pya.Vector(um(x + self.size), um(y)))
        else:
            trans = pya.Trans(pya.Vector(um(x), um(y)))
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        self.strips = [x + 0.15 + i * self.pitch for i in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + i * self.pitch for i in range(fingers)]
        if mirror:
            self.strips.reverse()
            self.gates.reverse()

    def gate_contact(self, index, side):
        """Poly pad and contact beyond the active edge; returns the contact's centre."""
        gate = self.gates[index]
        sign = 1 if side == "top" else -1
        edge = self.top if side == "top" else self.bottom
        half = max(self.length, 0.30) / 2
        box(POLY, gate - self.length / 2, edge, gate + self.length / 2, edge + sign * 0.57)
        box(POLY, gate - half, edge + sign * 0.27, gate + half, edge + sign * 0.57)
        centre = edge + sign * 0.42
        box(CONT, gate - 0.08, centre - 0.08, gate + 0.08, centre + 0.08)
        return gate, centre

    def gate_bar(self, side, reach=()):
        """Every gate of the device contacted and joined by one Metal1 bar."""
        points = [self.gate_contact(i, side) for i in range(len(self.gates))]
        y = points[0][1]
        xs = [p[0] for p in points] + list(reach)
        box(METAL[1], min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)
        return y


def gate_stub(x, y_contact, y_track):
    """Metal1 from a single gate contact to a Metal2 line, with its via."""
    sign = 1 if y_track > y_contact else -1
    strip_to(x, y_contact - sign * 0.13, y_track)


def strip_to(x, edge, y_track):
    """A source or drain strip carried past the active edge to a Metal2 line."""
    box(METAL[1], x - 0.08, edge, x + 0.08, y_track)
    via1(x, y_track, vertical=True)


# VIAS
def via1(x, y, vertical=True):
    half = VIA_SIZE / 2
    box(VIA[1], x - half, y - half, x + half, y + half)
    if vertical:
        box(METAL[1], x - half - 0.01, y - half - 0.05, x + half + 0.01, y + half + 0.05)
    else:
        box(METAL[1], x - half - 0.05, y - half - 0.01, x + half + 0.05, y + half + 0.01)


def via2(x, y):
    half = VIA_SIZE / 2
    box(VIA[2], x - half, y - half, x + half, y + half)


def stack(x, y):
    """Metal1 to Metal3 at one point, with a Metal2 landing of the minimum area."""
    via1(x, y, vertical=False)
    box(METAL[2], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via2(x, y)


# WIRES
class Net:
    """A net's Metal2 lines (one per zone) and Metal3 column."""

    def __init__(self, name, column=None):
        self.name = name
        self.column = column
        self.lines = {}
        self.column_points = []

    def line(self, y, *xs):
        self.lines.setdefault(y, []).extend(xs)

    def tap(self, y):
        """A via2 from this net's line at y up to its column."""
        self.line(y, self.column)
        via2(self.column, y)
        self.column_points.append(y)

    def drop(self, y):
        """A via stack from Metal1 at y up to the column."""
        stack(self.column, y)
        self.column_points.append(y)

    def draw(self, column_to=None):
        for y, xs in self.lines.items():
            box(METAL[2], min(xs) - 0.15, y - TRACK / 2, max(xs) + 0.15, y + TRACK / 2)
        if self.column_points:
            ys = self.column_points + ([column_to] if column_to is not None else [])
            box(METAL[3], self.column - TRACK / 2, min(ys) - 0.15, self.column + TRACK / 2, max(ys) + 0.15)


nets = {}


def net(name, column=None):
    if name not in nets:
        nets[name] = Net(name, column)
    return nets[name]


def pin(level, name, x0, y0, x1, y1):
    box(PIN[level], x0, y0, x1, y1)
    label(PIN[level], name, (x0 + x1) / 2, (y0 + y1) / 2)


# COLUMNS
# Metal3 columns, mirrored for the matched halves and at the sides for supplies and bias
COLUMNS = {
    "vss": -11.0, "vdd": -10.4, "vbp": -9.8, "vcmfc": -9.2, "en": -8.6,
    "vbcp": 9.8, "vbcn": 9.2, "vssi": 8.6,
    "tp1": -4.2, "fop": -3.6, "fp": -3.0, "tail": -2.4,
    "tp2": 4.2, "fon": 3.6, "fn": 3.0,
}
for name, column in COLUMNS.items():
    net(name, column)


# TIES
def ptap(y):
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{2 * EDGE:.4g}u", "l": "1u"})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(um(-EDGE), um(y)))))
    nets["vss"].drop(y + 0.5)
    return y + 0.5


def ntap(y):
    cell = layout.create_cell("ntap1", "SG13_dev", {"w": "21.6u", "l": "1u"})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(um(-10.8), um(y)))))
    nets["vdd"].drop(y + 0.5)
    return y + 0.5


# CHOPPER
# Outside to axis on the left, each entry (width, phase, left strip, right strip) with a and b the
# chopper's two sides; the right half is its mirror image.
CHOPPER_LEFT = [
    (0.5, "p1b", "bp", "bp"),
    (0.5, "p2b", "bp", "bp"),
    (1.0, "p1", "bp", "ap"),
    (0.5, "p1b", "ap", "ap"),
    (0.5, "p2b", "ap", "ap"),
    (1.0, "p2", "ap", "bn"),
]
MIRROR = {"ap": "an", "an": "ap", "bp": "bn", "bn": "bp"}
CHOPPER_PITCH = 1.25
CHOPPER_STRIPS = []


def chopper(y_active, facing, names):
    """Switches and dummies in one row; facing is the side of the source and drain lines.

    y_active is the side edge that every device shares. Returns the side lines' y."""
    sign = -1 if facing == "down" else 1
    y_a = y_active + sign * 0.6
    y_b = y_a + 2 * sign * PITCH
    y_c = y_b + 2 * sign * PITCH
    # grounded lines between the a side and the b lines, and between the b lines, so that each
    # b line couples to the a side and to its partner through the switches alone
    for y in (y_a + sign * PITCH, y_b + sign * PITCH):
        shield(y)
    gate_base = y_active - sign * 1.0
    y_phase = [gate_base - sign * (0.9 + i * PITCH) for i in range(4)]
    phase_line = dict(zip(["p1", "p1b", "p2", "p2b"], y_phase))
    side_line = {"ap": y_a, "an": y_a, "bp": y_b, "bn": y_c}

    devices = []
    for i, (width, phase, left, right) in enumerate(CHOPPER_LEFT):
        x = -(len(CHOPPER_LEFT) - i) * CHOPPER_PITCH + 0.3
        devices.append((width, phase, left, right, x))
        devices.append((width, phase, MIRROR[right], MIRROR[left], -x - 0.81))

    for width, phase, left, right, x in devices:
        y = y_active if facing == "down" else y_active - width
        device = Device("nmos", width, 0.13, x, y)
        for strip, terminal in zip(device.strips, (left, right)):
            CHOPPER_STRIPS.append((strip, names[terminal]))
            strip_to(strip, y_active, side_line[terminal])
            net(names[terminal]).line(side_line[terminal], strip)
        gx, gy = device.gate_contact(0, "top" if facing == "down" else "bottom")
        gate_stub(gx, gy, phase_line[phase])
        net(names[phase]).line(phase_line[phase], gx)
    return side_line, phase_line


# ROWS OF MATCHED FINGERS
def finger_row(kind, width, length, pattern, x_start, y, gap=0.5, dummies=False):
    """Single-finger devices in a row, the right half mirrored; returns (letter, device) pairs."""
    size = 0.68 + length
    letters = (["D"] if dummies else []) + list(pattern) + (["D"] if dummies else [])
    row = []
    for i, letter in enumerate(letters):
        x = x_start + i * (size + gap)
        row.append((letter, Device(kind, width, length, x, y, mirror=i >= len(letters) / 2)))
    if kind == "pmos":
        # one implant over the row, so that the fingers' own implants leave no narrow gaps
        box(PSD, x_start - 0.18, y - 0.3, x + size + 0.18, y + width + 0.3)
    return row


def connect_row(row, lines, terminals):
    """Each finger's source and drain strips to its nets' lines over the active area."""
    for letter, device in row:
        if letter == "D":
            continue
        for strip, name in zip(device.strips, terminals[letter]):
            y = lines[name]
            via1(strip, y)
            net(name).line(y, strip)


def matched_row(kind, width, length, pattern, x_start, y, lines, terminals, gate_side, gate_net):
    """A row of matched fingers with its lines over the active area, tapped to the columns."""
    row = finger_row(kind, width, length, pattern, x_start, y)
    connect_row(row, lines, terminals)
    for name in lines:
        nets[name].tap(lines[name])
    row_bar(row, gate_side, gate_net)
    return row


def row_bar(row, side, name):
    """Every gate of a row on one Metal1 bar, reaching the net's column."""
    for _, device in row:
        y_bar = device.gate_bar(side, reach=[COLUMNS[name]])
    nets[name].drop(y_bar)
    return y_bar


# FLOORPLAN
# bottom to top: foot, sinks, output chopper, NMOS cascodes, then in the n-well the PMOS
# sources, PMOS cascodes, tail and input pair, and the input chopper at the top next to the
# pair's gates
def build():
    ptap(0.0)

    # FOOT
    foot = Device("nmos", 4.0, 0.13, -0.66, 1.5, fingers=2)
    for strip in (foot.strips[0], foot.strips[2]):
        box(METAL[1], strip - 0.08, 0.92, strip + 0.08, foot.bottom)
    via1(foot.strips[1], 2.5)
    net("vssi").line(2.5, foot.strips[1])
    nets["vssi"].tap(2.5)
    nets["en"].drop(foot.gate_bar("top", reach=[COLUMNS["en"]]))

    # SINKS
    # two rows in common centroid, A the positive half (drain fp), B the negative (drain fn)
    for y, pattern in ((4.6, "BAAB"), (9.9, "ABBA")):
        matched_row("nmos", 4.25, 4.0, pattern, -10.11, y,
                    {"vssi": y + 1.0, "fp": y + 2.1, "fn": y + 3.2},
                    {"A": ("vssi", "fp"), "B": ("vssi", "fn")}, "top", "vcmfc")
    ptap(15.3)

    # OUTPUT CHOPPER
    side, phase = chopper(20.4, "up", {
        "ap": "fop", "an": "fon", "bp": "s2p", "bn": "s2n",
        "p1": "co1", "p1b": "co1b", "p2": "co2", "p2b": "co2b"})
    nets["fop"].tap(side["ap"])
    nets["fon"].tap(side["an"])
    edge_lines = [("s2p", side["bp"], -1), ("s2n", side["bn"], 1)]
    for name in ("co1", "co1b", "co2", "co2b"):
        edge_lines.append((name, phase[name.replace("co", "p")], -1))

    # NMOS CASCODES
    matched_row("nmos", 2.0, 0.5, "ABBA", -3.11, 24.0,
                {"fp": 24.3, "fn": 24.75, "fon": 25.2, "fop": 25.65},
                {"A": ("fp", "fon"), "B": ("fn", "fop")}, "top", "vbcn")
    ptap(27.1)

    # N-WELL
    box(NWELL, -11.1, 28.7, 11.1, 48.8)
    y_low = ntap(29.0)

    # PMOS SOURCES
    row = finger_row("pmos", 3.0, 2.0, "ABBA", -6.11, 30.6)
    lines = {"tp1": 31.6, "tp2": 32.6}
    # sources straight down to the n-well tie, drains to the lines
    for letter, device in row:
        box(METAL[1], device.strips[0] - 0.08, y_low, device.strips[0] + 0.08, device.bottom)
        name = "tp1" if letter == "A" else "tp2"
        via1(device.strips[1], lines[name])
        net(name).line(lines[name], device.strips[1])
    for name in lines:
        nets[name].tap(lines[name])
    row_bar(row, "top", "vbp")

    # PMOS CASCODES
    matched_row("pmos", 3.0, 0.5, "ABBA", -3.11, 35.2,
                {"tp1": 35.65, "tp2": 36.35, "fon": 37.05, "fop": 37.75},
                {"A": ("tp1", "fon"), "B": ("tp2", "fop")}, "bottom", "vbcp")

    # TAIL
    tail = Device("pmos", 22.0, 2.0, -6.1, 39.2, fingers=5)
    y_tail_line = 40.7
    for i, strip in enumerate(tail.strips):
        if i % 2 == 0:
            box(METAL[1], strip - 0.08, tail.top, strip + 0.08, 44.6)
        else:
            via1(strip, y_tail_line)
            net("tail").line(y_tail_line, strip)
    nets["vbp"].drop(tail.gate_bar("bottom", reach=[COLUMNS["vbp"]]))
    nets["tail"].tap(y_tail_line)
    y_high = ntap(44.1)

    # INPUT PAIR
    # BAABBAAB with a dummy at each end, A the positive half (gate gp, drain fp); this order
    # keeps the gp gates clear of the chopper strips that come down to gn
    row = finger_row("pmos", 2.5, 0.5, "BAABBAAB", -7.7, 45.7, gap=0.4, dummies=True)
    lines = {"tail": 46.2, "fp": 46.95, "fn": 47.7}
    connect_row(row, lines, {"A": ("tail", "fp"), "B": ("tail", "fn")})
    nets["tail"].tap(lines["tail"])
    nets["fp"].tap(lines["fp"])
    nets["fn"].tap(lines["fn"])

    # INPUT CHOPPER
    # its b lines are the pair's gate lines, so that gp and gn have no other wiring
    side, phase = chopper(52.2, "down", {
        "ap": "sump", "an": "sumn", "bp": "gp", "bn": "gn",
        "p1": "ci1", "p1b": "ci1b", "p2": "ci2", "p2b": "ci2b"})
    edge_lines += [("sump", side["ap"], -1), ("sumn", side["an"], 1)]
    for name in ("ci1", "ci1b", "ci2", "ci2b"):
        edge_lines.append((name, phase[name.replace("ci", "p")], -1))
    y_gp, y_gn = side["bp"], side["bn"]

    # PAIR GATES
    # a pair gate on gp runs up past the gn line, beside the chopper strips that come down to it
    crossing = [x for x, name in CHOPPER_STRIPS if name == "gn"]
    for letter, device in row:
        gx, gy = device.gate_contact(0, "top")
        if letter == "D":
            for strip in device.strips:
                box(METAL[1], strip - 0.08, y_high, strip + 0.08, device.bottom)
                box(METAL[1], strip - 0.08, device.top, strip + 0.08, gy + 0.1)
            box(METAL[1], min(device.strips) - 0.08, gy - 0.1, max(device.strips) + 0.08, gy + 0.1)
            continue
        if letter == "A" and any(abs(gx - x) < 0.37 for x in crossing):
            raise RuntimeError(f"pair gate at {gx:.2f} um runs into a chopper strip on gn")
        name, y = ("gp", y_gp) if letter == "A" else ("gn", y_gn)
        near = [x for x, strip_net in CHOPPER_STRIPS if strip_net == name and abs(x - gx) < 0.6]
        if near:
            # a chopper strip of the same net lands beside this gate: share its via
            box(METAL[1], gx - 0.08, gy - 0.13, gx + 0.08, y)
            box(METAL[1], min([gx] + near) - 0.08, y - 0.145, max([gx] + near) + 0.08, y + 0.145)
        else:
            gate_stub(gx, gy, y)
            net(name).line(y, gx)
    ptap(56.5)

    # PINS
    for name, y, side_sign in edge_lines:
        net(name).line(y, side_sign * (EDGE - 0.15))
    for item in nets.values():
        item.draw(column_to=0.0 if item.name in BOTTOM_PINS else None)
    for name, y, side_sign in edge_lines:
        x_edge = side_sign * EDGE
        x0, x1 = sorted((x_edge, x_edge - side_sign * 0.4))
        pin(2, name, x0, y - TRACK / 2, x1, y + TRACK / 2)
    for name in BOTTOM_PINS:
        x = COLUMNS[name]
        pin(3, name, x - TRACK / 2, -0.15, x + TRACK / 2, 0.35)

    # PROBE LABELS
    label(TEXT[2], "tail", 0.0, 46.2)
    label(TEXT[2], "gp", 0.0, y_gp)
    label(TEXT[2], "gn", 0.0, y_gn)


BOTTOM_PINS = ["vss", "vdd", "vbp", "vcmfc", "en", "vbcp", "vbcn", "fop", "fon"]


def shield(y):
    net("vss").line(y, -EDGE + 0.4, EDGE - 0.4)
    nets["vss"].tap(y)


build()
out = globals().get("out", "build/gds/chopota.gds")
layout.write(out)
