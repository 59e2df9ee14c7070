import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fold_noise  # noqa: E402

FCHOP = 50e3
BAND = 5000.0 - 10.0
KELVIN = 300.15
ELECTRON = 1.602176634e-19


def log_spectrum(f_start, f_stop, per_decade=50):
    decades = math.log10(f_stop / f_start)
    return np.geomspace(f_start, f_stop, int(round(decades * per_decade)) + 1)


# FOLDING

def test_white_spectrum_folds_to_itself():
    freq = log_spectrum(1.0, 1e6)
    density = np.full_like(freq, 30e-9)
    psd = fold_noise.fold_psd(freq, density ** 2, FCHOP, np.array([10.0, 1e3, 5e3]))
    assert psd == pytest.approx(np.full(3, 900e-18), rel=0.01)
    assert fold_noise.folded_rms(freq, density, FCHOP) == pytest.approx(30e-9 * math.sqrt(BAND), rel=0.01)


def test_missing_harmonics_are_added_at_the_last_density():
    # Harmonics 1, 3 and 5 fit a spectrum ending at 300 kHz and leave 6.7% of the weight.
    freq = log_spectrum(1.0, 3e5)
    density = np.full_like(freq, 30e-9)
    orders = fold_noise.harmonics(freq[-1], FCHOP)
    assert list(orders) == [1, 3, 5]
    tail = 1 - 8 / math.pi ** 2 * (1 + 1 / 9 + 1 / 25)
    assert fold_noise.tail_weight(orders) == pytest.approx(tail, rel=1e-12)
    assert tail > 0.05

    bare = fold_noise.folded_rms(freq, density, FCHOP, tail=False)
    assert bare == pytest.approx(30e-9 * math.sqrt(BAND * (1 - tail)), rel=1e-6)

    # the correction takes the last point, so a rise at the top shows up in full
    density[-1] = 60e-9
    top = fold_noise.fold_psd(freq, density ** 2, FCHOP, np.array([1e3]))[0]
    assert top == pytest.approx(900e-18 * (1 - tail) + 3600e-18 * tail, rel=1e-3)


def flicker_power(white, corner, orders, f_low, f_high, f_top):
    """Band power of white * (1 + corner/f) folded on the given harmonics, in closed form."""
    def sidebands(centre, f):
        return math.log((centre + f) / (centre - f))

    tail = 1 - 8 / math.pi ** 2 * sum(1 / k ** 2 for k in orders)
    power = (1 - tail) * white * (f_high - f_low)
    for k in orders:
        centre = k * FCHOP
        power += white * corner * (2 / (k * math.pi)) ** 2 * (
            sidebands(centre, f_high) - sidebands(centre, f_low))
    power += tail * white * (1 + corner / f_top) * (f_high - f_low)
    return power


def test_flicker_spectrum_folds_to_known_value():
    freq = log_spectrum(1.0, 3e5)
    white, corner = (10e-9) ** 2, 500e3
    density = np.sqrt(white * (1 + corner / freq))
    measured = fold_noise.folded_rms(freq, density, FCHOP)

    expected = math.sqrt(flicker_power(white, corner, (1, 3, 5), 10.0, 5000.0, freq[-1]))
    assert measured == pytest.approx(expected, rel=1e-4)

    # leaving out the third harmonic must show
    without = math.sqrt(flicker_power(white, corner, (1, 5), 10.0, 5000.0, freq[-1]))
    assert abs(without - expected) > 5e-3 * expected


def test_peak_near_third_harmonic_has_its_weight():
    freq = np.array([1.0, 140e3, 143e3, 144e3, 156e3, 157e3, 160e3, 1e6])
    floor, peak = 1e-40, 1e-14
    psd = np.array([floor, floor, floor, peak, peak, floor, floor, floor])
    folded = fold_noise.fold_psd(freq, psd, FCHOP, np.array([1e3, 4e3]))
    assert folded == pytest.approx(np.full(2, 2 * (2 / (3 * math.pi)) ** 2 * peak), rel=1e-6)

    rms = fold_noise.folded_rms(freq, np.sqrt(psd), FCHOP)
    assert rms == pytest.approx(math.sqrt(2 * (2 / (3 * math.pi)) ** 2 * peak * BAND), rel=1e-4)


def test_spectrum_must_reach_the_fifth_harmonic():
    freq = log_spectrum(1.0, 2e5)
    density = np.full_like(freq, 10e-9)
    with pytest.raises(ValueError, match="need it to reach 255000 Hz"):
        fold_noise.folded_rms(freq, density, FCHOP)
    with pytest.raises(ValueError, match="must reach past"):
        fold_noise.folded_rms(freq[freq < 54e3], density[freq < 54e3], FCHOP)
    freq = log_spectrum(1.0, 1e6)
    density = np.full_like(freq, 10e-9)
    with pytest.raises(ValueError, match="folding needs it from 45000 Hz"):
        fold_noise.folded_rms(freq[freq > 50e3], density[freq > 50e3], FCHOP)


def test_spectrum_must_be_positive_and_finite():
    freq = log_spectrum(1.0, 1e6)
    density = np.full_like(freq, 10e-9)
    density[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        fold_noise.folded_rms(freq, density, FCHOP)
    density[7] = 0.0
    with pytest.raises(ValueError, match="positive"):
        fold_noise.folded_rms(freq, density, FCHOP)


def test_unfolded_band_of_flicker():
    freq = log_spectrum(1.0, 1e5, per_decade=20)
    density = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(5000 / 10))
    assert fold_noise.unfolded_rms(freq, density) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(ValueError, match="spectrum covers"):
        fold_noise.unfolded_rms(freq[freq > 20], density[freq > 20])


# RAW FILES

def write_raw(path, columns, flags="real", cut=0):
    """A binary raw file as ngspice writes one plot; cut drops bytes from the end."""
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(values)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = values.astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


PMOS = "onoise_n.xch.xota.xin1.nsg13_lv_pmos"
GENERATORS = ("flicker", "flicker", "idid", "igig")


def device_columns(freq, device_vector, density):
    """A device's total and its generators, the first flicker empty as ngspice writes it."""
    columns = {device_vector: density}
    parts = [np.zeros_like(density), density * 0.8, density * 0.6, np.zeros_like(density)]
    return columns, [(f"{device_vector}_{name}", part) for name, part in zip(GENERATORS, parts)]


def noise_raw(path, devices, gain=100.0, freq=None, order=None):
    """A noise run whose devices add white output noise of the given densities (V/sqrt(Hz))."""
    freq = log_spectrum(1.0, 1e6, per_decade=20) if freq is None else freq
    names = ["frequency", "inoise_spectrum"]
    values = [freq, None]
    total = np.zeros_like(freq)
    for vector, level in (order or devices.items()):
        density = np.full_like(freq, level)
        total += density ** 2
        columns, generators = device_columns(freq, vector, density)
        for name, value in [*columns.items(), *generators]:
            names.append(name)
            values.append(value)
    names.append("onoise_spectrum")
    values.append(np.sqrt(total))
    values[1] = np.sqrt(total) / gain
    # names repeat (two flicker vectors), so the file is built from lists
    table = np.column_stack(values)
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(freq)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def test_reads_raw(tmp_path):
    freq = log_spectrum(1.0, 1e3, per_decade=5)
    path = write_raw(tmp_path / "a.raw", {"frequency": freq, "onoise_spectrum": 2 * freq})
    names, values = fold_noise.read_raw(path)
    assert names == ["frequency", "onoise_spectrum"]
    assert values[:, 1] == pytest.approx(2 * freq)


@pytest.mark.parametrize("options, message", [
    ({"cut": 8}, "bytes of data"),
    ({"flags": "complex"}, "a real plot is needed"),
])
def test_raw_rejects_bad_file(tmp_path, options, message):
    freq = log_spectrum(1.0, 1e3, per_decade=5)
    path = write_raw(tmp_path / "a.raw", {"frequency": freq, "onoise_spectrum": freq}, **options)
    with pytest.raises(ValueError, match=message):
        fold_noise.read_raw(path)


def test_raw_rejects_garbled_header(tmp_path):
    freq = log_spectrum(1.0, 1e3, per_decade=5)
    path = write_raw(tmp_path / "a.raw", {"frequency": freq, "onoise_spectrum": freq})
    path.write_bytes(path.read_bytes().replace(b"\t1\tonoise", b"\t7\tonoise"))
    with pytest.raises(ValueError, match="variable 1 is garbled"):
        fold_noise.read_raw(path)
    path.write_text("Title: * test\nValues:\n 0\t1.0\n")
    with pytest.raises(ValueError, match="not a binary raw file"):
        fold_noise.read_raw(path)
    with pytest.raises(ValueError, match="no such file"):
        fold_noise.read_raw(tmp_path / "none.raw")


def test_device_names():
    assert fold_noise.device_name(PMOS) == "xch.xota.xin1"
    assert fold_noise.device_name("onoise_n.xch.xbias.xrbm.nr1") == "xch.xbias.xrbm"
    assert fold_noise.device_name("onoise_r1") == "r1"
    assert fold_noise.group_name("xch.xota.xsink2") == "xch.xota.xsink"
    assert fold_noise.figure_name("xch.xota.xin") == "amp_xch_xota_xin_uvrms"


def test_device_spectra(tmp_path):
    path = noise_raw(tmp_path / "amp.raw", {PMOS: 3e-6, "onoise_n.xch.xbias.xrbm.nr1": 4e-6})
    freq, inoise, onoise, devices = fold_noise.device_spectra(path)
    assert sorted(devices) == ["xch.xbias.xrbm", "xch.xota.xin1"]
    assert onoise == pytest.approx(np.full_like(freq, 5e-6))
    assert inoise == pytest.approx(np.full_like(freq, 5e-8))
    assert devices["xch.xota.xin1"] == pytest.approx(np.full_like(freq, 3e-6))


def test_devices_must_add_up(tmp_path):
    path = noise_raw(tmp_path / "amp.raw", {PMOS: 3e-6, "onoise_r1": 4e-6})
    content = bytearray(path.read_bytes())
    names, values = fold_noise.read_raw(path)
    start = content.index(b"Binary:\n") + 8
    column = names.index("onoise_r1")
    # a device's total at the tenth point doubled
    offset = start + 8 * (10 * len(names) + column)
    content[offset:offset + 8] = np.array([8e-6], dtype="<f8").tobytes()
    path.write_bytes(bytes(content))
    with pytest.raises(ValueError, match="adds up to the output noise only within 0.709"):
        fold_noise.device_spectra(path)


def test_device_spectra_need_the_summary(tmp_path):
    freq = log_spectrum(1.0, 1e6, per_decade=20)
    path = write_raw(tmp_path / "amp.raw", {
        "frequency": freq, "inoise_spectrum": freq * 0 + 1e-8, "onoise_spectrum": freq * 0 + 1e-6})
    with pytest.raises(ValueError, match="pts_per_summary"):
        fold_noise.device_spectra(path)


# AMPLIFIER PART

PAIR = ("onoise_n.xch.xota.xin1.nsg13_lv_pmos", "onoise_n.xch.xota.xin2.nsg13_lv_pmos")
SINK = "onoise_n.xch.xota.xsink1.nsg13_lv_nmos"


@pytest.mark.parametrize("order", [0, 1])
def test_amplifier_shares(tmp_path, order):
    # output densities 30 (twice) and 10 uV/sqrt(Hz) at a gain of 1000, noise gain 1.01
    devices = [(PAIR[0], 30e-6), (PAIR[1], 30e-6), (SINK, 10e-6)]
    if order:
        devices.reverse()
    path = noise_raw(tmp_path / "amp.raw", dict(devices), gain=1000.0, order=devices)
    total, shares = fold_noise.amplifier_part(path, 1.01, FCHOP)

    band = math.sqrt(BAND)
    assert total == pytest.approx(2 * 1.01 * math.sqrt(1900) * 1e-9 * band, rel=1e-3)
    assert shares["xch.xota.xin1"] == pytest.approx(2 * 1.01 * 30e-9 * band, rel=1e-3)
    assert shares["xch.xota.xsink1"] == pytest.approx(2 * 1.01 * 10e-9 * band, rel=1e-3)
    assert math.sqrt(sum(value ** 2 for value in shares.values())) == pytest.approx(total, rel=1e-3)

    groups = fold_noise.group_shares(shares)
    assert groups["xch.xota.xin"] == pytest.approx(math.sqrt(2) * shares["xch.xota.xin1"])
    report = fold_noise.share_report(shares, total)
    assert report[0].split()[0] in ("xch.xota.xin1", "xch.xota.xin2")
    assert report[2].split()[0] == "xch.xota.xsink1"
    assert report[2].split()[-1] == f"{100 / 19:.2f}%"


def test_silent_device_has_no_share(tmp_path):
    path = noise_raw(tmp_path / "amp.raw", {PAIR[0]: 30e-6, SINK: 0.0}, gain=1000.0)
    total, shares = fold_noise.amplifier_part(path, 1.0, FCHOP)
    assert shares["xch.xota.xsink1"] == 0.0
    assert shares["xch.xota.xin1"] == pytest.approx(total, rel=1e-6)


# EXTRACTED DEVICES

DECK = """* bench of a drawn core
.include cells.spice
.subckt channel vdd vss inp inn
xota vdd vss inp inn $ the drawn core
+ core
xin1 fp gp tail vdd sg13_lv_pmos w=10u l=0.5u
.ends channel
xch vdd 0 inp inn channel
.control
let x0 = 1 $ not an instance
.endc
.end
"""

CELLS = """* extracted
.subckt core vdd vss gp gn
X0 fp gp tail vdd sg13_lv_pmos w=2.5u l=0.5u
X1 tail gp fp vdd sg13_lv_pmos w=2.5u
+ l=0.5u
X2 fn gn tail vdd sg13_lv_pmos w=2.5u l=0.5u $ the other half
X3 tail vbp vdd vdd sg13_lv_pmos w=4.4u l=2u
X4 fp vcmfc vssi vss sg13_lv_nmos w=4.25u l=4u
X5 tail gp fp vss sg13_lv_pmos w=2.5u l=0.5u
X6 fn gn vdd vdd sg13_lv_pmos w=2.5u l=0.5u
Cw0 fp vss 1f
.ends core
"""


def netlists(folder, deck=DECK, cells=CELLS):
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    return folder / "run.sp", folder / "cells.spice"


def test_extracted_fingers_are_named_by_their_nets(tmp_path):
    devices = [f"xch.xota.x{number}" for number in (0, 1, 2, 3, 4, 6)] + ["xch.xin1"]
    groups = fold_noise.group_names(devices, *netlists(tmp_path))
    # source and drain swapped in x1, the other half in x2
    for device in ("xch.xota.x0", "xch.xota.x1", "xch.xota.x2"):
        assert groups[device] == "xch.xota.pmos_g_f_tail"
    assert groups["xch.xota.x3"] == "xch.xota.pmos_vbp_tail_vdd"
    assert groups["xch.xota.x4"] == "xch.xota.nmos_vcmfc_f_vssi"
    assert groups["xch.xota.x6"] == "xch.xota.pmos_g_f_vdd"
    assert groups["xch.xin1"] == "xch.xin"


def test_roles_apart_only_by_bulk_get_full_names(tmp_path):
    groups = fold_noise.group_names(["xch.xota.x0", "xch.xota.x5"], *netlists(tmp_path))
    assert groups["xch.xota.x0"] == "xch.xota.sg13_lv_pmos_g_f_tail_vdd"
    assert groups["xch.xota.x5"] == "xch.xota.sg13_lv_pmos_g_f_tail_vss"


def test_schematic_names_need_no_netlist(tmp_path):
    groups = fold_noise.group_names(["xch.xota.xin1", "xch.xota.xsink2"])
    assert groups == {"xch.xota.xin1": "xch.xota.xin", "xch.xota.xsink2": "xch.xota.xsink"}
    missing = tmp_path / "none.sp"
    assert fold_noise.group_names(["xch.xota.xin2"], missing, missing) == {
        "xch.xota.xin2": "xch.xota.xin"}


@pytest.mark.parametrize("order", [0, 1])
def test_extracted_shares_add_by_group(tmp_path, order):
    # fingers of 30 and 40 uV/sqrt(Hz) make one pair of 50, beside a sink of 10
    devices = [("onoise_n.xch.xota.x0.nsg13_lv_pmos", 30e-6),
               ("onoise_n.xch.xota.x2.nsg13_lv_pmos", 40e-6),
               ("onoise_n.xch.xota.x4.nsg13_lv_nmos", 10e-6)]
    if order:
        devices.reverse()
    path = noise_raw(tmp_path / "amp.raw", dict(devices), gain=1000.0, order=devices)
    total, shares = fold_noise.amplifier_part(path, 1.0, FCHOP)
    groups = fold_noise.group_shares(shares, fold_noise.group_names(shares, *netlists(tmp_path)))
    band = math.sqrt(BAND)
    assert sorted(groups) == ["xch.xota.nmos_vcmfc_f_vssi", "xch.xota.pmos_g_f_tail"]
    assert groups["xch.xota.pmos_g_f_tail"] == pytest.approx(2 * 50e-9 * band, rel=1e-3)
    assert groups["xch.xota.nmos_vcmfc_f_vssi"] == pytest.approx(2 * 10e-9 * band, rel=1e-3)


@pytest.mark.parametrize("device, message", [
    ("xch.xcore.x0", "no instance xcore in subcircuit channel"),
    ("xch.xota.x9", "no instance x9 in subcircuit core"),
    ("xamp.xota.x0", "no instance xamp in the top level of the deck"),
    ("xch.xin1.x0", "xch.xin1 is a sg13_lv_pmos, which neither netlist defines"),
])
def test_unresolved_path_fails(tmp_path, device, message):
    with pytest.raises(ValueError, match=message):
        fold_noise.group_names([device], *netlists(tmp_path))


def test_missing_netlist_fails(tmp_path):
    deck, cells = netlists(tmp_path)
    cells.unlink()
    with pytest.raises(ValueError, match="cells.spice: no such file"):
        fold_noise.group_names(["xch.xota.x0"], deck, cells)
    with pytest.raises(ValueError, match="none was given"):
        fold_noise.group_names(["xch.xota.xin1", "xch.xota.x0"])


@pytest.mark.parametrize("change, message", [
    (("X3 tail vbp vdd vdd sg13_lv_pmos w=4.4u l=2u", "X3 w=4.4u l=2u"), "needs nodes and a subcircuit"),
    (("w=4.4u l=2u", "w= 4.4u l=2u"), "garbled parameters"),
    ((".ends core", ".ends chopota"), "does not close an open subcircuit"),
    ((".ends core\n", ""), "subcircuit core has no .ends"),
    (("Cw0 fp vss 1f", ".subckt inner a"), ".subckt inside subcircuit core"),
    (("* extracted", "+ extracted"), "continuation with nothing before it"),
    (("X4 fp", "X3 fp"), "instance x3 given twice"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        fold_noise.group_names(["xch.xota.x0"], *netlists(tmp_path, cells=CELLS.replace(*change)))


def test_deck_title_is_not_a_statement(tmp_path):
    deck = "xch vdd 0 inp inn core\n" + DECK.split("\n", 1)[1]
    groups = fold_noise.group_names(["xch.xota.x0"], *netlists(tmp_path, deck=deck))
    assert groups["xch.xota.x0"] == "xch.xota.pmos_g_f_tail"
    with pytest.raises(ValueError, match=".control without .endc"):
        fold_noise.group_names(["xch.xota.x0"], *netlists(tmp_path, deck=DECK.replace(".endc", "")))


# SWITCHED INPUT CAPACITANCE

def test_switched_capacitance_by_hand():
    cg, cin = 50e-15, 20e-12
    resistance = 1 / (4 * FCHOP * cg)
    current = 4 * 1.380649e-23 * KELVIN / resistance
    power = 4 * current / (2 * math.pi * cin) ** 2 * (1 / 10 - 1 / 5000)

    measured_resistance, rms = fold_noise.switched_rms(cg, cin, FCHOP, 27.0)
    assert measured_resistance == pytest.approx(100e6, rel=1e-12)
    assert rms == pytest.approx(math.sqrt(power), rel=1e-9)
    assert rms == pytest.approx(64.7e-6, rel=2e-3)

    # rms goes as sqrt(Cg)/Cin
    _, larger = fold_noise.switched_rms(4 * cg, 2 * cin, FCHOP, 27.0)
    assert larger == pytest.approx(rms, rel=1e-12)


def test_measured_resistance():
    # 10 mV across 100 MOhm is 100 pA, on top of 3 pA of leakage
    assert fold_noise.measured_resistance(5e-3, 3e-12 - 100e-12, 3e-12 + 100e-12) == (
        pytest.approx(100e6, rel=1e-12))
    with pytest.raises(ValueError, match="does not follow the drive"):
        fold_noise.measured_resistance(5e-3, 103e-12, -97e-12)
    with pytest.raises(ValueError, match="drive must be positive"):
        fold_noise.measured_resistance(0.0, -97e-12, 103e-12)


# CURRENTS AT THE SUMMING NODES

def test_shot_noise_by_hand():
    # 2qI of 10 pA into 300 pF: 0.32 uVrms from 10 Hz up
    cin = 300e-12
    rms = fold_noise.current_rms(2 * ELECTRON * 10e-12, cin)
    expected = math.sqrt(2 * ELECTRON * 10e-12 * (0.1 - 0.0002)) / (2 * math.pi * cin)
    assert rms == pytest.approx(expected, rel=1e-12)
    assert rms == pytest.approx(0.3002e-6, rel=1e-3)


def test_current_spectrum_matches_white_formula():
    freq = log_spectrum(1.0, 1e4, per_decade=20)
    rms = fold_noise.current_spectrum_rms(freq, np.full_like(freq, 2e-15), 300e-12)
    assert rms == pytest.approx(fold_noise.current_rms(4e-30, 300e-12), rel=1e-4)
    with pytest.raises(ValueError, match="spectrum covers"):
        fold_noise.current_spectrum_rms(freq[freq > 20], np.full(np.sum(freq > 20), 2e-15), 300e-12)


def test_stack_current_follows_the_levels():
    assert fold_noise.stack_current(2e-12, 0.57, 0.54) == 2e-12
    assert fold_noise.stack_current(2e-12, 0.54, 0.57) == -2e-12
    assert fold_noise.stack_current(-2e-12, 0.57, 0.54) == 2e-12


def test_node_leakage():
    # the stack takes 2.3 pA out and the drive supplies 0.3 pA (its ngspice current is negative)
    assert fold_noise.node_leakage(2.3e-12, -0.3e-12, 0.57, 0.54) == pytest.approx(2.0e-12)
    assert fold_noise.node_leakage(2.3e-12, -0.3e-12, 0.54, 0.57) == pytest.approx(-2.6e-12)
    assert fold_noise.node_leakage(2.3e-12, 0.3e-12, 0.57, 0.54) == pytest.approx(2.6e-12)


def test_gross_current_adds_the_compensation():
    # 2.5 pA in from the pair, 0.5 pA out through the compensation, 2 pA on through the stack
    assert fold_noise.gross_current(2e-12, 0.5e-12) == pytest.approx(3e-12)
    assert fold_noise.gross_current(-2e-12, 0.5e-12) == pytest.approx(2e-12)


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0)])
def test_larger_keeps_sign(first, second):
    assert fold_noise.larger(first, second) == -5.0


# PARAMETERS AND TOTAL

CIN = 300e-12
PARAMS = {
    "fchop_hz": 50e3, "temp_c": 27.0, "cin_f": CIN, "ctot1_f": 303e-12, "ctot2_f": 303.3e-12,
    "con_f": 52e-15, "coff_f": 4e-15, "drive_v": 5e-3, "iplus_a": -68e-12, "iminus_a": 76e-12,
    "forced_sump_v": 0.5705, "forced_sumn_v": 0.5705, "forced_outp_v": 0.5395, "forced_outn_v": 0.5415,
    "stackp_a": 2.01e-12, "stackn_a": 0.99e-12, "sourcep_a": -0.01e-12, "sourcen_a": 0.01e-12,
    "compp_a": 0.5e-12, "compn_a": 0.5e-12, "copyp_a": 2.03e-12, "copyn_a": 0.98e-12,
    "tail_vds_v": 0.2125,
}


def write_params(path, params, extra=""):
    path.write_text("".join(f"{name} = {value:.6E}\n" for name, value in params.items()) + extra)
    return path


def write_spectrum(path, freq, density, name="current"):
    lines = [f" frequency       {name}         \n"]
    lines += [f" {f:.8e}  {d:.8e} \n" for f, d in zip(freq, density)]
    path.write_text("".join(lines))
    return path


def noise_files(folder, amp1=30e-9, amp2=20e-9, params=PARAMS, pseudo=2e-15):
    """A bench folder whose amplifier parts are white and held by the pair and a sink, 3 to 1."""
    for name, level in (("amp1.raw", amp1), ("amp2.raw", amp2)):
        pair = 1000 * level * 3 / math.sqrt(19)
        noise_raw(folder / name, {PAIR[0]: pair, PAIR[1]: pair, SINK: pair / 3}, gain=1000.0)
    freq = log_spectrum(1.0, 1e4, per_decade=20)
    write_spectrum(folder / "pseudo.txt", freq, np.full_like(freq, pseudo))
    write_params(folder / "params.txt", params)
    return [folder / name for name in ("amp1.raw", "amp2.raw", "pseudo.txt", "params.txt")]


def expected_parts(params=PARAMS, amp=30e-9, pseudo=2e-15):
    """The estimate's parts in uVrms, worked out by hand for noise_files."""
    band = math.sqrt(BAND) * 1e6
    cin = params["cin_f"]
    amp_rms = 2 * params["ctot1_f"] / cin * amp * band
    cg = params["con_f"] - params["coff_f"]
    switched = math.sqrt(16 * 1.380649e-23 * (params["temp_c"] + 273.15) * 4 * 50e3 * cg
                         * (0.1 - 0.0002)) / (2 * math.pi * cin) * 1e6
    gross = (2.5e-12 + 0.5e-12) + (1.5e-12 + 0.5e-12)
    leak = math.sqrt(2 * ELECTRON * gross * (0.1 - 0.0002)) / (2 * math.pi * cin) * 1e6
    pseudo_rms = pseudo * math.sqrt(0.1 - 0.0002) / (2 * math.pi * cin) * 1e6
    return amp_rms, switched, leak, pseudo_rms


def test_reads_params(tmp_path):
    params = fold_noise.read_params(write_params(tmp_path / "params.txt", PARAMS))
    assert params == pytest.approx(PARAMS, rel=1e-6)


@pytest.mark.parametrize("change, extra, message", [
    ({"cin_f": None}, "", "missing cin_f"),
    ({"temp_c": math.nan}, "", "temp_c is nan"),
    ({}, "con_f = 1e-15\n", "given twice"),
    ({}, "just words\n", "not a line"),
    ({"fchop_hz": None}, "fchop_hz = 50k\n", "not a number"),
])
def test_rejects_bad_params(tmp_path, change, extra, message):
    params = {name: value for name, value in {**PARAMS, **change}.items() if value is not None}
    path = write_params(tmp_path / "params.txt", params, extra)
    with pytest.raises(ValueError, match=message):
        fold_noise.read_params(path)


def test_estimate(tmp_path):
    figures, report = fold_noise.noise_figures(*noise_files(tmp_path))
    amp, switched, leak, pseudo = expected_parts()
    assert figures["amp1_uvrms"] == pytest.approx(amp, rel=1e-3)
    assert figures["amp2_uvrms"] == pytest.approx(amp * 20 / 30 * 303.3 / 303, rel=1e-3)
    assert figures["amp_uvrms"] == pytest.approx(amp, rel=1e-3)
    assert figures["amp_xch_xota_xin_uvrms"] == pytest.approx(amp * 3 * math.sqrt(2 / 19), rel=1e-3)
    assert figures["amp_xch_xota_xsink_uvrms"] == pytest.approx(amp / math.sqrt(19), rel=1e-3)
    assert figures["switched_uvrms"] == pytest.approx(switched, rel=1e-9)
    assert figures["cg_ff"] == pytest.approx(48.0)
    assert figures["rsw_mohm"] == pytest.approx(1e-6 / (4 * 50e3 * 48e-15), rel=1e-9)
    assert figures["rsw_meas_mohm"] == pytest.approx(20e-3 / 144e-12 * 1e-6, rel=1e-9)
    assert figures["leak_uvrms"] == pytest.approx(leak, rel=1e-9)
    assert figures["leak_pa"] == pytest.approx(2.0)
    assert figures["leak_gross_pa"] == pytest.approx(3.0)
    assert figures["pseudo_uvrms"] == pytest.approx(pseudo, rel=1e-4)
    assert figures["sum_dc_mv"] == pytest.approx(31.0)
    assert figures["tail_vds_mv"] == pytest.approx(212.5)
    assert figures["noise_gain"] == pytest.approx(1.01)
    assert figures["cp_ff"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vin_uvrms"] == pytest.approx(
        math.sqrt(amp ** 2 + switched ** 2 + leak ** 2 + pseudo ** 2), rel=1e-3)
    assert report[0].startswith("Estimate from .noise")
    assert "phase 1" in report[2]
    assert report[3].split()[0] in ("xch.xota.xin1", "xch.xota.xin2")


@pytest.mark.parametrize("amp1, amp2", [(30e-9, 20e-9), (20e-9, 30e-9)])
def test_estimate_takes_worst_phase(tmp_path, amp1, amp2):
    figures, report = fold_noise.noise_figures(*noise_files(tmp_path, amp1=amp1, amp2=amp2))
    band = math.sqrt(BAND) * 1e6
    assert figures["amp1_uvrms"] == pytest.approx(2 * 1.01 * amp1 * band, rel=1e-3)
    assert figures["amp2_uvrms"] == pytest.approx(2 * 1.011 * amp2 * band, rel=1e-3)
    assert figures["amp_uvrms"] == pytest.approx(max(figures["amp1_uvrms"], figures["amp2_uvrms"]))
    assert f"phase {1 if amp1 > amp2 else 2}" in report[2]


@pytest.mark.parametrize("swap", [False, True])
def test_estimate_takes_larger_node(tmp_path, swap):
    # node n leaks 4 pA and sits 40 mV above its output, whichever side the file names first
    params = dict(PARAMS, stackn_a=3.99e-12, copyn_a=4e-12, forced_outp_v=0.5305)
    if swap:
        for name in ("stack", "source", "comp", "copy"):
            params[f"{name}p_a"], params[f"{name}n_a"] = params[f"{name}n_a"], params[f"{name}p_a"]
        params["forced_outp_v"], params["forced_outn_v"] = (
            params["forced_outn_v"], params["forced_outp_v"])
    figures, _ = fold_noise.noise_figures(*noise_files(tmp_path, params=params))
    assert figures["leak_pa"] == pytest.approx(4.0)
    assert figures["leak_gross_pa"] == pytest.approx(5.0)
    assert figures["sum_dc_mv"] == pytest.approx(40.0)


def test_summing_node_below_its_output(tmp_path):
    # node p sits 20 mV under its output, so its stack feeds it 2 pA against the compensation
    params = dict(PARAMS, forced_sump_v=0.5215, forced_outp_v=0.5605, stackp_a=2e-12,
                  sourcep_a=0.0, sourcen_a=0.0, stackn_a=1e-12, copyp_a=2e-12)
    figures, _ = fold_noise.noise_figures(*noise_files(tmp_path, params=params))
    assert figures["sum_dc_mv"] == pytest.approx(-20.0)
    assert figures["leak_pa"] == pytest.approx(2.0)
    # 1.5 pA and 0.5 pA gross at node p, 1.5 pA and 0.5 pA at node n
    assert figures["leak_gross_pa"] == pytest.approx(2.0)


@pytest.mark.parametrize("change, message", [
    ({"copyp_a": 1.5e-12}, "not at the operating point"),
    ({"copyn_a": 1.98e-12}, "not at the operating point"),
    ({"sourcep_a": 1.2e-12}, "not at their equilibrium"),
    ({"sourcen_a": -1.2e-12}, "not at their equilibrium"),
    ({"ctot1_f": 299e-12}, "is not above Cin"),
    ({"coff_f": 60e-15}, "gate capacitance"),
    ({"iplus_a": 76e-12, "iminus_a": -68e-12}, "does not follow the drive"),
    ({"tail_vds_v": -0.2125}, "must be positive"),
])
def test_estimate_fails(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        fold_noise.noise_figures(*noise_files(tmp_path, params=dict(PARAMS, **change)))


def test_estimate_names_extracted_groups(tmp_path):
    paths = noise_files(tmp_path)
    for path in paths[:2]:
        # the pair's fingers carry 3 parts to the sink's 1, as in noise_files
        pair = 1000 * 30e-9 * 3 / math.sqrt(19)
        noise_raw(path, {"onoise_n.xch.xota.x0.nsg13_lv_pmos": pair,
                         "onoise_n.xch.xota.x2.nsg13_lv_pmos": pair,
                         "onoise_n.xch.xota.x4.nsg13_lv_nmos": pair / 3}, gain=1000.0)
    figures, report = fold_noise.noise_figures(*paths, *netlists(tmp_path))
    amp = expected_parts()[0]
    assert figures["amp_xch_xota_pmos_g_f_tail_uvrms"] == pytest.approx(
        amp * 3 * math.sqrt(2 / 19), rel=1e-3)
    assert figures["amp_xch_xota_nmos_vcmfc_f_vssi_uvrms"] == pytest.approx(amp / math.sqrt(19), rel=1e-3)
    start = report.index("The same by group:")
    assert report[start + 1].split()[0] == "xch.xota.pmos_g_f_tail"
    assert report[start + 1].split()[-1] == f"{100 * 18 / 19:.2f}%"
    with pytest.raises(ValueError, match="none was given"):
        fold_noise.noise_figures(*paths)
