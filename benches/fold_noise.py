import math
import os
import re
import sys

import numpy as np

from measure import read_table

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
from cdl_to_spice import CdlError, logical_lines  # noqa: E402

BAND_HZ = (10.0, 5000.0)
GRID_POINTS = 1000
LEAST_HARMONIC = 5
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
INPUT_UNITS = 100  # unit capacitors of Cin for the one of Cf
SHARE_FIGURES = 3
EXTRACTED = re.compile(r"x\d+")  # a device name the extractor gave
# nets of matched halves and the name they share in a group
HALVES = {
    "fp": "f", "fn": "f", "fop": "fo", "fon": "fo", "gp": "g", "gn": "g",
    "tp1": "tp", "tp2": "tp", "s2p": "s2", "s2n": "s2", "sump": "sum", "sumn": "sum",
}
COPY_TOLERANCE = 0.05
COPY_FLOOR_A = 0.05e-12
BALANCE = 0.02  # drive current left at the equilibrium, of the leakage
# the solver resolves the drives' current at the driven summing nodes to about 0.5 pA each
# (two levels 1 uV apart gave 0.4 and -0.2 pA), so less than this is taken as balanced
RESOLUTION_A = 1e-12
PARAMETERS = (
    "fchop_hz", "temp_c", "cin_f", "ctot1_f", "ctot2_f", "con_f", "coff_f",
    "drive_v", "iplus_a", "iminus_a",
    "forced_sump_v", "forced_sumn_v", "forced_outp_v", "forced_outn_v",
    "stackp_a", "stackn_a", "sourcep_a", "sourcen_a", "compp_a", "compn_a",
    "copyp_a", "copyn_a", "tail_vds_v",
)


# SPECTRA

def _spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise ValueError("frequency and density must be series of equal length")
    if len(freq) < 2:
        raise ValueError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("spectrum frequencies must be positive and increase strictly")
    if np.any(density <= 0):
        raise ValueError("spectrum density must be positive for log-log interpolation")
    return freq, density


def log_interp(freq, psd, f):
    """PSD at f, linear in log-log between the simulated points."""
    freq, psd = _spectrum(freq, psd)
    f = np.asarray(f, dtype=float)
    if np.any(f < freq[0] * (1 - 1e-12)) or np.any(f > freq[-1] * (1 + 1e-12)):
        raise ValueError(
            f"spectrum covers {freq[0]:.6g} to {freq[-1]:.6g} Hz, "
            f"asked for {f.min():.6g} to {f.max():.6g} Hz")
    return np.exp(np.interp(np.log(f), np.log(freq), np.log(psd)))


def band_grid():
    return np.geomspace(BAND_HZ[0], BAND_HZ[1], GRID_POINTS)


def band_rms(f, psd):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    power = np.sum(np.diff(f) * (psd[:-1] + psd[1:]) / 2)
    return math.sqrt(power)


# FOLDING

def weight(k):
    return (2 / (k * math.pi)) ** 2


def harmonics(f_top, fchop, band_top=BAND_HZ[1]):
    """Odd harmonics k whose k*fchop + band_top lies inside a spectrum ending at f_top."""
    if f_top <= fchop + band_top:
        raise ValueError(
            f"spectrum ends at {f_top:.6g} Hz, it must reach past fchop + {band_top:.6g} Hz "
            f"= {fchop + band_top:.6g} Hz")
    highest = math.floor((f_top - band_top) / fchop * (1 + 1e-12))
    if highest % 2 == 0:
        highest -= 1
    if highest < LEAST_HARMONIC:
        needed = LEAST_HARMONIC * fchop + band_top
        raise ValueError(
            f"spectrum ends at {f_top:.6g} Hz, which folds harmonics up to {highest}; "
            f"harmonics 1 to {LEAST_HARMONIC} need it to reach {needed:.6g} Hz")
    return np.arange(1, highest + 1, 2)


def tail_weight(orders):
    # The weights of every odd harmonic, both sidebands, sum to exactly one.
    return 1.0 - 2.0 * sum(weight(k) for k in orders)


def fold_psd(freq, psd, fchop, f, tail=True):
    """Baseband PSD at f of noise chopped by a +-1 square wave at fchop."""
    freq, psd = _spectrum(freq, psd)
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or np.any(f >= fchop / 2):
        raise ValueError(f"folded PSD is defined between 0 and fchop/2 = {fchop / 2:.6g} Hz")
    orders = harmonics(freq[-1], fchop, band_top=f.max())
    log_freq, log_psd = np.log(freq), np.log(psd)
    if orders[0] * fchop - f.max() < freq[0]:
        raise ValueError(
            f"spectrum starts at {freq[0]:.6g} Hz, folding needs it from "
            f"{fchop - f.max():.6g} Hz")

    folded = np.zeros_like(f)
    for chunk in np.array_split(orders, max(1, len(orders) // 500)):
        centre = chunk[:, None] * fchop
        weights = (2 / (chunk[:, None] * math.pi)) ** 2
        lower = np.exp(np.interp(np.log(centre - f), log_freq, log_psd))
        upper = np.exp(np.interp(np.log(centre + f), log_freq, log_psd))
        folded += np.sum(weights * (lower + upper), axis=0)

    # harmonics beyond the spectrum, taken at its last density
    if tail:
        folded += tail_weight(orders) * psd[-1]
    return folded


def folded_rms(freq, inoise, fchop, tail=True):
    freq, inoise = _spectrum(freq, inoise)
    f = band_grid()
    return band_rms(f, fold_psd(freq, inoise ** 2, fchop, f, tail=tail))


def unfolded_rms(freq, inoise):
    freq, inoise = _spectrum(freq, inoise)
    f = band_grid()
    return band_rms(f, log_interp(freq, inoise ** 2, f))


# RAW FILES

def read_raw(path):
    """Names and values of an ngspice binary raw file holding one real plot."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = content[:marker].decode("latin-1").split("\n")

    fields = {}
    for line in header:
        key, colon, value = line.partition(":")
        if colon and not line.startswith("\t"):
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, a real plot is needed")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = header.index("Variables:") + 1
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the variable or point count") from None

    names = []
    for number, line in enumerate(header[first:first + count]):
        parts = line.split("\t")
        if len(parts) < 3 or parts[1] != str(number):
            raise ValueError(f"{path}: variable {number} is garbled ({line!r})")
        names.append(parts[2])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed of {count}")

    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise ValueError(
            f"{path}: {len(data)} bytes of data, {8 * count * points} expected "
            f"for {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return names, values


def device_name(vector):
    """Instance path of a noise vector, onoise_n.xch.xota.xin1.nsg13_lv_pmos -> xch.xota.xin1."""
    name = vector[len("onoise_"):]
    if name.startswith("n."):
        name = name[2:]
    path = name.split(".")
    return ".".join(path[:-1]) if len(path) > 1 else name


def device_spectra(path):
    """Frequency, input noise, output noise and each device's output noise of a noise raw file.

    Each device has one vector onoise_DEVICE, and one more for each of its generators
    (onoise_DEVICE_GENERATOR); the device totals are the vectors that extend no other one.
    """
    names, values = read_raw(path)
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in names:
            raise ValueError(f"{path}: no vector {needed}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: holds a value that is not finite")
    column = {name: index for index, name in enumerate(names)}

    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(vectors)
    devices = {}
    for name in vectors:
        parents = [name[:cut] for cut in (match.start() for match in re.finditer("_", name))]
        if any(parent in known for parent in parents[1:]):
            continue
        device = device_name(name)
        if device in devices:
            raise ValueError(f"{path}: device {device} appears twice")
        devices[device] = values[:, column[name]]
    if not devices:
        raise ValueError(f"{path}: no device noise; was pts_per_summary given?")

    output = values[:, column["onoise_spectrum"]]
    total = np.sqrt(sum(spectrum ** 2 for spectrum in devices.values()))
    mismatch = np.max(np.abs(total - output) / np.maximum(output, 1e-300))
    if mismatch > 1e-3:
        raise ValueError(
            f"{path}: the devices' noise adds up to the output noise only within {mismatch:.3g}")
    return values[:, column["frequency"]], values[:, column["inoise_spectrum"]], output, devices


# NETLISTS

def statements(path, deck=False):
    """Line numbers and lower-case fields of a SPICE file, continuations joined, comments gone."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if deck and lines:
        lines[0] = ""  # a deck's first line is its title
    text = "\n".join(line.split("$", 1)[0] for line in lines)
    try:
        return [(number, line.lower().split()) for number, line in logical_lines(text)]
    except CdlError as error:
        raise ValueError(f"{path}: {error}") from None


def instance(fields, place):
    """Nodes and subcircuit of an instance line: xname node ... subcircuit name=value ..."""
    positional = fields
    for index, field in enumerate(fields):
        if "=" in field:
            positional = fields[:index]
            if not all(re.fullmatch(r"[^=]+=[^=]+", rest) for rest in fields[index:]):
                raise ValueError(f"{place}: garbled parameters in {' '.join(fields)!r}")
            break
    if len(positional) < 3:
        raise ValueError(f"{place}: instance {fields[0]} needs nodes and a subcircuit")
    return positional[1:-1], positional[-1]


def read_netlists(deck, cells):
    """Instances at the top level and in each subcircuit of the deck and its cells."""
    top, subcircuits = {}, {}
    for path in (deck, cells):
        scope, cell, control = top, None, False
        for number, fields in statements(path, deck=path == deck):
            place = f"{path}, line {number}"
            card = fields[0]
            if control:
                control = card != ".endc"
            elif card == ".control":
                control = True
            elif card == ".subckt":
                if cell is not None:
                    raise ValueError(f"{place}: .subckt inside subcircuit {cell}")
                if len(fields) < 2:
                    raise ValueError(f"{place}: .subckt without a name")
                cell = fields[1]
                if cell in subcircuits:
                    raise ValueError(f"{place}: subcircuit {cell} defined twice")
                scope = subcircuits[cell] = {}
            elif card == ".ends":
                if cell is None or (len(fields) > 1 and fields[1] != cell):
                    raise ValueError(f"{place}: {' '.join(fields)} does not close an open subcircuit")
                scope, cell = top, None
            elif card.startswith("x"):
                if card in scope:
                    raise ValueError(f"{place}: instance {card} given twice")
                scope[card] = instance(fields, place)
        if control:
            raise ValueError(f"{path}: .control without .endc")
        if cell is not None:
            raise ValueError(f"{path}: subcircuit {cell} has no .ends")
    return top, subcircuits


def resolve(device, top, subcircuits):
    """Nodes and model of an instance path, followed from the deck's top level."""
    names = device.split(".")
    scope, where = top, "the top level of the deck"
    for depth, name in enumerate(names):
        if name not in scope:
            raise ValueError(f"{device}: there is no instance {name} in {where}")
        nodes, model = scope[name]
        if depth == len(names) - 1:
            return nodes, model
        if model not in subcircuits:
            raise ValueError(
                f"{device}: {'.'.join(names[:depth + 1])} is a {model}, which neither netlist defines")
        scope, where = subcircuits[model], f"subcircuit {model}"


def role(nodes, model):
    """Key and short name of a device's role, from its model and its nets with halves merged."""
    nets = [HALVES.get(net, net) for net in nodes]
    kind = model.split("_")[-1]
    if "mos" in kind and len(nets) == 4:
        drain, gate, source, bulk = nets
        # an extracted finger may have its source and drain either way round
        channel = sorted((drain, source))
        return (model, gate, *channel, bulk), "_".join((kind, gate, *channel))
    return (model, *nets), "_".join((kind, *nets))


def group_names(devices, deck=None, cells=None):
    """Group of each device: schematic names lose their last digits, extracted ones get their role."""
    groups = {device: group_name(device) for device in devices}
    extracted = sorted(device for device in devices
                       if EXTRACTED.fullmatch(device.rsplit(".", 1)[-1]))
    if not extracted:
        return groups
    if deck is None or cells is None:
        raise ValueError(
            f"{len(extracted)} extracted devices (the first {extracted[0]}) are named from "
            "the run's netlists, and none was given")
    top, subcircuits = read_netlists(deck, cells)

    roles = {}
    for device in extracted:
        parent = device.rsplit(".", 1)[0] + "." if "." in device else ""
        key, short = role(*resolve(device, top, subcircuits))
        roles[device] = (parent, key, short)

    # two roles with one short name in a cell are told apart by the full model and the bulk
    keys = {}
    for parent, key, short in roles.values():
        keys.setdefault((parent, short), set()).add(key)
    for device, (parent, key, short) in roles.items():
        name = short if len(keys[parent, short]) == 1 else "_".join(key)
        groups[device] = parent + name
    return groups


# AMPLIFIER PART

def group_name(device):
    """Matched halves share a group: xch.xota.xin1 and xch.xota.xin2 are xch.xota.xin."""
    return re.sub(r"\d+$", "", device)


def figure_name(group):
    return "amp_" + re.sub(r"\W+", "_", group) + "_uvrms"


def amplifier_part(path, noise_gain, fchop):
    """Folded input-referred rms of a held-phase noise run, in all and by device.

    The input source moves each summing node by 1 V in opposite directions, so the
    differential input noise is twice inoise_spectrum, times the noise gain.
    """
    frequency, inoise, onoise, devices = device_spectra(path)
    try:
        referred = 2 * noise_gain * inoise
        total = folded_rms(frequency, referred, fchop)
        scale = referred / onoise
        shares = {}
        for device, spectrum in devices.items():
            if np.any(spectrum > 0):
                # a zero has no logarithm: it stands as a density far below any device's
                density = np.maximum(spectrum * scale, 1e-150)
                shares[device] = folded_rms(frequency, density, fchop)
            else:
                shares[device] = 0.0
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return total, shares


def share_report(shares, total, least=1e-4, rest_name="every other device"):
    """Lines of the shares, largest first, and the rest summed."""
    lines = []
    rest = 0.0
    for device, rms in sorted(shares.items(), key=lambda item: -item[1]):
        fraction = (rms / total) ** 2
        if fraction >= least:
            lines.append(f"  {device:<32} {rms * 1e6:8.3f} uVrms {100 * fraction:6.2f}%")
        else:
            rest += rms ** 2
    lines.append(f"  {rest_name:<32} {math.sqrt(rest) * 1e6:8.3f} uVrms "
                 f"{100 * rest / total ** 2:6.2f}%")
    return lines


def group_shares(shares, names=None):
    groups = {}
    for device, rms in shares.items():
        group = names[device] if names is not None else group_name(device)
        groups[group] = groups.get(group, 0.0) + rms ** 2
    return {group: math.sqrt(power) for group, power in groups.items()}


# SWITCHED INPUT CAPACITANCE

def switched_resistance(cg, fchop):
    return 1 / (4 * fchop * cg)


def switched_rms(cg, cin, fchop, temp_c):
    """Input-referred rms of the chopper's switched-capacitor resistor.

    Its noise current leaves one summing node and enters the other, so the
    differential PSD is 4 * (4kT/R) / (2 pi f Cin)^2, integrated in closed form.
    """
    kelvin = temp_c + 273.15
    if not (cg > 0 and cin > 0 and fchop > 0 and kelvin > 0):
        raise ValueError("switched noise needs positive cg, cin, fchop and absolute temperature")
    resistance = switched_resistance(cg, fchop)
    scale = 4 * (4 * BOLTZMANN * kelvin / resistance) / (2 * math.pi * cin) ** 2
    power = scale * (1 / BAND_HZ[0] - 1 / BAND_HZ[1])
    return resistance, math.sqrt(power)


def measured_resistance(drive, iplus, iminus):
    """Resistance between the summing nodes from the source current at +drive and -drive.

    Each node moves by drive, so 2 * drive lies across the resistor, and the source of
    the raised node supplies current into it: its ngspice current is the more negative.
    """
    if not drive > 0:
        raise ValueError(f"drive must be positive, got {drive:.6g} V")
    step = iminus - iplus
    if not step > 0:
        raise ValueError(
            f"source current {iplus:.6g} A at +drive and {iminus:.6g} A at -drive: "
            "it does not follow the drive")
    return 4 * drive / step


# CURRENTS AT THE SUMMING NODES

def current_rms(power_density, cin):
    """Input-referred rms of a white differential current noise (A^2/Hz) at the summing nodes."""
    if not (power_density >= 0 and cin > 0):
        raise ValueError("current noise needs a density of at least zero and a positive cin")
    return math.sqrt(power_density / (2 * math.pi * cin) ** 2 * (1 / BAND_HZ[0] - 1 / BAND_HZ[1]))


def current_spectrum_rms(freq, current, cin):
    """Input-referred rms of a current noise spectrum (A/sqrt(Hz)) at the summing nodes."""
    if not cin > 0:
        raise ValueError("cin must be positive")
    freq, current = _spectrum(freq, current)
    f = band_grid()
    return band_rms(f, log_interp(freq, current ** 2, f) / (2 * math.pi * f * cin) ** 2)


def stack_current(magnitude, summing, output):
    """Current into the stack from its summing node, which flows towards the lower end."""
    return math.copysign(abs(magnitude), summing - output)


def node_leakage(stack, source, summing, output):
    """DC current into a driven summing node from all but its stack and its drive.

    The stack takes it out; source is the drive's ngspice current, positive when the drive
    takes current out of the node.
    """
    return stack_current(stack, summing, output) + source


def gross_current(leak, compensation):
    """Sum of the DC currents that meet at a node: the compensation device's and all the rest.

    The node's leakage reaches the stack as their difference, but their shot noise adds.
    """
    return abs(leak + compensation) + abs(compensation)


def larger(first, second):
    return first if abs(first) >= abs(second) else second


# PARAMETERS

def read_params(path, names=PARAMETERS):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name, text = name.strip(), text.strip()
            if not equals or not name or " " in name:
                raise ValueError(f"{path}, line {number}: not a line 'name = value'")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}, line {number}: {name} is not a number ({text!r})") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}, line {number}: {name} is {value}")
            if name in values:
                raise ValueError(f"{path}, line {number}: {name} given twice")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name] for name in names}


# ESTIMATE

def noise_figures(amp1_path, amp2_path, pseudo_path, params_path, deck=None, cells=None):
    """Figures of the noise estimate and the lines of its report.

    deck and cells are the run's netlists, read only to name extracted devices.
    """
    params = read_params(params_path)
    for name in ("cin_f", "ctot1_f", "ctot2_f", "con_f", "fchop_hz"):
        if not params[name] > 0:
            raise ValueError(f"{params_path}: {name} must be positive, got {params[name]:.6g}")
    fchop, cin = params["fchop_hz"], params["cin_f"]

    # amplifier
    phases = []
    for path, ctot in ((amp1_path, params["ctot1_f"]), (amp2_path, params["ctot2_f"])):
        if not ctot > cin:
            raise ValueError(
                f"{params_path}: summing-node capacitance {ctot:.6g} F is not above Cin {cin:.6g} F")
        phases.append(amplifier_part(path, ctot / cin, fchop))
    worst = max(range(2), key=lambda index: phases[index][0])
    amp, shares = phases[worst]

    # switched input capacitance
    cg = params["con_f"] - params["coff_f"]
    if not cg > 0:
        raise ValueError(
            f"{params_path}: gate capacitance {cg:.6g} F, the chopper closed less every switch open, "
            "must be positive")
    resistance, switched = switched_rms(cg, cin, fchop, params["temp_c"])
    measured = measured_resistance(params["drive_v"], params["iplus_a"], params["iminus_a"])

    # leakage
    leaks, gross, levels = [], [], []
    for side, summing, output in (("p", "sump", "outn"), ("n", "sumn", "outp")):
        summing, output = params[f"forced_{summing}_v"], params[f"forced_{output}_v"]
        leak = node_leakage(params[f"stack{side}_a"], params[f"source{side}_a"], summing, output)
        own = stack_current(params[f"stack{side}_a"], summing, output)
        copy = stack_current(params[f"copy{side}_a"], summing, output)
        if abs(copy - own) > COPY_TOLERANCE * abs(own) + COPY_FLOOR_A:
            raise ValueError(
                f"{params_path}: the pseudo-resistor copy at summing node {side} carries {copy:.6g} A "
                f"against the channel's {own:.6g} A, so its noise is not at the operating point")
        leaks.append(leak)
        gross.append(gross_current(leak, params[f"comp{side}_a"]))
        levels.append(summing - output)
    left = params["sourcep_a"] + params["sourcen_a"]
    if abs(left) > max(BALANCE * (abs(leaks[0]) + abs(leaks[1])), RESOLUTION_A):
        raise ValueError(
            f"{params_path}: the drives still supply {left:.6g} A against {leaks[0]:.6g} and "
            f"{leaks[1]:.6g} A of leakage, so the summing nodes are not at their equilibrium")
    leak_rms = current_rms(2 * ELECTRON * sum(gross), cin)

    # pseudo-resistors
    spectrum = read_table(pseudo_path, ("frequency", "current"))
    try:
        pseudo = current_spectrum_rms(spectrum["frequency"], spectrum["current"], cin)
    except ValueError as error:
        raise ValueError(f"{pseudo_path}: {error}") from None

    # tail
    vds = params["tail_vds_v"]
    if not vds > 0:
        raise ValueError(f"{params_path}: tail vds {vds:.6g} V must be positive")

    total = math.sqrt(amp ** 2 + switched ** 2 + leak_rms ** 2 + pseudo ** 2)
    figures = {
        "amp1_uvrms": phases[0][0] * 1e6,
        "amp2_uvrms": phases[1][0] * 1e6,
        "amp_uvrms": amp * 1e6,
    }
    groups = group_shares(shares, group_names(shares, deck, cells))
    for group in sorted(groups, key=lambda name: -groups[name])[:SHARE_FIGURES]:
        figures[figure_name(group)] = groups[group] * 1e6
    figures.update({
        "noise_gain": params["ctot1_f"] / cin,
        "cp_ff": (params["ctot1_f"] - cin * (1 + 1 / INPUT_UNITS)) * 1e15,
        "cg_ff": cg * 1e15,
        "switched_uvrms": switched * 1e6,
        "rsw_mohm": resistance * 1e-6,
        "rsw_meas_mohm": measured * 1e-6,
        "rsw_ratio": measured / resistance,
        "leak_pa": max(map(abs, leaks)) * 1e12,
        "leak_gross_pa": max(gross) * 1e12,
        "leak_uvrms": leak_rms * 1e6,
        "pseudo_uvrms": pseudo * 1e6,
        "sum_dc_mv": larger(*levels) * 1e3,
        "tail_vds_mv": vds * 1e3,
        "vin_uvrms": total * 1e6,
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} came out as {value}")

    report = [
        "Estimate from .noise with the choppers held, folded around fchop and its odd harmonics;",
        "the switched input capacitance, the leakage's shot noise and the pseudo-resistors added.",
        f"Amplifier noise by device, phase {worst + 1} (the larger), folded and input-referred:",
        *share_report(shares, amp),
        "The same by group:",
        *share_report(groups, amp, rest_name="every other group"),
        f"Leakage into summing nodes p and n: {leaks[0] * 1e12:.3f} and {leaks[1] * 1e12:.3f} pA net, "
        f"{gross[0] * 1e12:.3f} and {gross[1] * 1e12:.3f} pA gross",
        f"Summing nodes above their outputs at the equilibrium: {levels[0] * 1e3:.2f} and "
        f"{levels[1] * 1e3:.2f} mV",
    ]
    return figures, report
