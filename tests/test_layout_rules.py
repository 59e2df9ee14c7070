import math
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
          "tm2": (134, 0)}

# layer, space, width, run and neighbour width in um
WIDE_RULES = [("m1", 0.22, 0.3, 1.0, 0.16)]
WIDE_RULES += [(name, 0.24, 0.39, 1.0, 0.2) for name in ("m2", "m3", "m4", "m5")]
WIDE_RULES += [(name, 0.6, 10.0, 10.0, 1.0) for name in ("m1", "m2", "m3", "m4", "m5")]
WIDE_RULES += [("tm2", 5.0, 5.0, 50.0, 2.0)]

# neighbour above, left of, below and right of the wide line
TURNS = [0, 90, 180, 270]


# LAYOUTS

def box(left, bottom, right, top):
    return db.DPolygon(db.DBox(left, bottom, right, top))


def tie(left, bottom, size=1.0):
    return [(ACTIV, box(left, bottom, left + size, bottom + size)),
            (PSD, box(left - 0.03, bottom - 0.03, left + size + 0.03, bottom + size + 0.03)),
            (CONT, box(left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58))]


def nplus(polygon):
    return [(ACTIV, polygon)]


def write(path, shapes, name="chopota", extra_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, polygon in shapes:
        top.shapes(layout.layer(*layer)).insert(polygon)
    if extra_top is not None:
        layout.create_cell(extra_top).shapes(layout.layer(*ACTIV)).insert(box(0, 0, 1, 1))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes):
    return rules.figures(str(write(tmp_path / "case.gds", shapes)))


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout


# LU.B

def test_nplus_15um_from_tie_passes(tmp_path):
    figures = measure(tmp_path, tie(0, 0) + nplus(box(10, 0, 16, 1)))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.01)


def test_nplus_25um_from_tie_fails(tmp_path):
    figures = measure(tmp_path, tie(0, 0) + nplus(box(20, 0, 26, 1)))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("mirror", [1, -1])
def test_worst_is_the_far_piece_on_either_side(tmp_path, mirror):
    near = box(-15 * mirror, 0, -10 * mirror, 1)
    far = box(26 * mirror, 0, 20 * mirror, 1)
    figures = measure(tmp_path, tie(-0.5, 0) + nplus(near) + nplus(far))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.5, abs=0.01)


def test_l_shape_with_far_arm_fails(tmp_path):
    # close at the foot, but the top corner of the upright arm is 12 um across and 19 um up
    arm = db.DPolygon([db.DPoint(*xy) for xy in
                       [(3, 0), (13, 0), (13, 20), (12, 20), (12, 1), (3, 1)]])
    figures = measure(tmp_path, tie(0, 0) + nplus(arm))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(math.hypot(12, 19), abs=0.01)


def test_wide_area_with_far_corners_fails(tmp_path):
    # every edge midpoint lies within 18 um, the corners 22.7 um away
    figures = measure(tmp_path, tie(0, 0) + nplus(box(2, -15, 18, 16)))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(math.hypot(17, 15), abs=0.01)


def test_centre_far_from_corner_ties_fails(tmp_path):
    # ties at the four corners leave every edge within 15.1 um, the centre 21.2 um away
    shapes = nplus(box(-14, -14, 14, 14))
    for left, bottom in [(15, 15), (-16, 15), (-16, -16), (15, -16)]:
        shapes += tie(left, bottom)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(15 * math.sqrt(2), abs=0.01)


@pytest.mark.parametrize("cover", ["nwell", "no contact"])
def test_tie_in_nwell_or_without_contact_does_not_count(tmp_path, cover):
    near = tie(0, 0)
    if cover == "nwell":
        near.append((NWELL, box(-2, -2, 3, 3)))
    else:
        near = [shape for shape in near if shape[0] != CONT]
    plain = measure(tmp_path, tie(0, 0) + tie(40, 0) + nplus(box(5, 0, 10, 1)))
    figures = measure(tmp_path, near + tie(40, 0) + nplus(box(5, 0, 10, 1)))
    assert plain["lu_b_violations"] == 0
    assert plain["lu_b_worst_um"] == pytest.approx(9.0, abs=0.01)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(35.0, abs=0.01)


def test_nplus_in_nwell_is_not_judged(tmp_path):
    shapes = tie(0, 0) + nplus(box(5, 0, 10, 1))
    shapes += nplus(box(50, 0, 60, 1)) + [(NWELL, box(48, -2, 62, 3))]
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("shapes", [nplus(box(0, 0, 5, 1)), tie(0, 0)],
                         ids=["no tie", "no nplus"])
def test_lu_b_without_tie_or_nplus_fails(tmp_path, shapes):
    path = write(tmp_path / "case.gds", shapes)
    assert run(path) == (1, "")


# WIDE-LINE SPACING

def wide_pair(name, width, length, space, neighbour_width, run, turn):
    # wide line under the x axis, the neighbour above it and centred on it, then turned
    turned = db.DCplxTrans(1, turn, False, 0, 0)
    wide = box(-length / 2, -width, length / 2, 0)
    neighbour = box(-run / 2, space, run / 2, space + neighbour_width)
    shapes = [(METALS[name], turned * polygon) for polygon in (wide, neighbour)]
    return shapes + tie(1000, 1000) + nplus(box(1005, 1000, 1010, 1001))


def wide_markers(tmp_path, shapes):
    figures = measure(tmp_path, shapes)
    assert figures["wide_space_violations"] == sum(
        figures[f"wide_space_violations_{name}"] for name in METALS)
    return {name: figures[f"wide_space_violations_{name}"] for name in METALS}


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("name, space, width, run, neighbour", WIDE_RULES)
@pytest.mark.parametrize("case, wide, space_step, run_step, markers", [
    ("space just under", True, -0.01, None, 1),
    ("space just over", True, 0.01, None, 0),
    ("line as wide as the rule", False, -0.01, None, 0),
    ("run just over", True, -0.01, 0.01, 1),
    ("run just under", True, -0.01, -0.01, 0),
])
def test_wide_line_spacing(tmp_path, turn, name, space, width, run, neighbour,
                           case, wide, space_step, run_step, markers):
    line_width = 1.2 * width if wide else width
    line_run = 2 * run if run_step is None else run + run_step
    shapes = wide_pair(name, line_width, 3 * run, space + space_step, neighbour, line_run, turn)
    found = wide_markers(tmp_path, shapes)
    assert found == {other: (markers if other == name else 0) for other in METALS}


@pytest.mark.parametrize("turn", [0, 90])
@pytest.mark.parametrize("name, space, width, run, neighbour", WIDE_RULES)
@pytest.mark.parametrize("space_step, markers", [(-0.01, 1), (0.01, 0)])
def test_two_wide_lines(tmp_path, turn, name, space, width, run, neighbour, space_step, markers):
    shapes = wide_pair(name, 1.2 * width, 3 * run, space + space_step, 1.2 * width, 2 * run, turn)
    found = wide_markers(tmp_path, shapes)
    assert found == {other: (markers if other == name else 0) for other in METALS}


def test_topmetal2_over_inductor_is_not_wide(tmp_path):
    shapes = wide_pair("tm2", 6, 150, 4.9, 2, 100, 0)
    assert wide_markers(tmp_path, shapes)["tm2"] == 1
    shapes.append(((27, 0), box(-80, -10, 80, 0)))
    assert wide_markers(tmp_path, shapes)["tm2"] == 0


def test_wide_line_marker_count_is_per_gap(tmp_path):
    # two gaps on Metal3 and one on TopMetal2, each flagged once
    shapes = wide_pair("m3", 0.5, 3, 0.23, 0.2, 2, 0)
    shapes += [(METALS["m3"], box(-1, -0.93, 1, -0.73))]
    shapes += [(METALS["tm2"], box(-60, 100, 60, 106)), (METALS["tm2"], box(-30, 110.9, 30, 112.9))]
    assert wide_markers(tmp_path, shapes) == {"m1": 0, "m2": 0, "m3": 2, "m4": 0, "m5": 0,
                                              "tm2": 1}


# SCRIPT

def figures_printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}


def test_script_prints_every_figure(tmp_path):
    path = write(tmp_path / "case.gds", wide_pair("m1", 0.4, 3, 0.21, 0.16, 2, 90)
                 + nplus(box(1020, 1000, 1026, 1001)))
    code, output = run(path, "--top", "chopota")
    assert code == 0
    figures = figures_printed(output)
    assert figures.pop("lu_b_worst_um") == pytest.approx(25.0, abs=0.01)
    assert figures == {"lu_b_violations": 1, "wide_space_violations": 1,
                       "wide_space_violations_m1": 1, "wide_space_violations_m2": 0,
                       "wide_space_violations_m3": 0, "wide_space_violations_m4": 0,
                       "wide_space_violations_m5": 0, "wide_space_violations_tm2": 0}


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds") == (1, "")


@pytest.mark.parametrize("damage", ["truncated", "overwritten", "text"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "case.gds", tie(0, 0) + nplus(box(5, 0, 10, 1)))
    data = path.read_bytes()
    if damage == "truncated":
        data = data[:len(data) // 2]
    elif damage == "overwritten":
        data = data[:60] + b"\xff" * 40 + data[100:]
    else:
        data = b"lu_b_violations = 0\n"
    path.write_bytes(data)
    assert run(path) == (1, "")


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path / "case.gds", tie(0, 0) + nplus(box(5, 0, 10, 1)))
    assert run(path, "--top", "absent") == (1, "")


def test_empty_layout_fails(tmp_path):
    assert run(write(tmp_path / "case.gds", [])) == (1, "")


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "case.gds", tie(0, 0) + nplus(box(5, 0, 10, 1)), extra_top="spare")
    assert run(path) == (1, "")
    code, output = run(path, "--top", "chopota")
    assert code == 0
    assert figures_printed(output)["lu_b_worst_um"] == pytest.approx(9.0, abs=0.01)


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "case.gds"
    db.Layout().write(str(path))
    assert run(path) == (1, "")


# PORTS

def labelled(path, names, datatype=2):
    """A layout with a tie, an N+ area and a text for each name on Metal2 of the given purpose."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("chopota")
    for layer, polygon in tie(0, 0) + nplus(box(5, 0, 10, 1)):
        top.shapes(layout.layer(*layer)).insert(polygon)
    for index, name in enumerate(names):
        top.shapes(layout.layer(10, datatype)).insert(db.DText(name, db.DTrans(index * 2.0, 5.0)))
    layout.write(str(path))
    return path


NETLIST = """* two cells
.subckt other a b
r1 a b 1k
.ends
.subckt chopota vdd vss
+ inp inn w=1u
x1 inp inn vss vdd sg13_lv_pmos w=1u l=1u
.ends
"""


@pytest.mark.parametrize("names, unlabelled", [
    (["vdd", "vss", "inp", "inn"], 0),
    (["vdd", "inp", "inn"], 1),
    (["inn", "inp"], 2),
    (["vss", "vdd", "spare"], 2),
])
def test_ports_without_a_pin_label_are_counted(tmp_path, names, unlabelled):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    result = rules.figures(str(labelled(tmp_path / "case.gds", names)), netlist=str(netlist))
    assert result["ports"] == 4
    assert result["ports_unlabelled"] == unlabelled


def test_text_off_the_pin_purpose_is_no_pin_label(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    path = labelled(tmp_path / "case.gds", ["vdd", "vss", "inp", "inn"], datatype=25)
    assert rules.figures(str(path), netlist=str(netlist))["ports_unlabelled"] == 4


@pytest.mark.parametrize("text", [None, "", NETLIST.replace("chopota", "other2"),
                                  NETLIST + NETLIST, ".subckt chopota\n.ends\n"])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    path = labelled(tmp_path / "case.gds", ["vdd"])
    assert run(path, "--netlist", netlist) == (1, "")
