"""The loops bench carries its own copy of the channel's blocks, with each loop opened at a probe.

The copy must stay the channel of spice/channel.sp apart from the named breaks, or the phase
margins belong to another circuit.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import cdl_to_spice  # noqa: E402  (its logical_lines joins continuation lines)

CHANNEL = ROOT / "spice" / "channel.sp"
LOOPS = ROOT / "benches" / "loops.sp"

# the channel's ports and internal nets as the loops bench names them
NETS = {"vss": "0", "bias_en": "ben", "en": "enp"}
# each loop's break: instance, then the channel's net (or the field's position, where the net
# is on that instance twice) and the bench's net
BREAKS = {
    "xota": {"vcmfc": "vcmfcl"},
    "xout": {"outp": "amp_p", "outn": "amp_n", "vcmo": "vcmol"},
    "xbias": {10: "vcmb_sense", 12: "vpr_replica"},
}
# where the copy sits in the bench
COPY_START = "* CHANNEL WITH ITS LOOPS OPENED"
COPY_END = "* PROBES"
# the bench's own load, which spice/channel.sp leaves to its user
BENCH_ONLY = {"cl"}


def statements(lines):
    """Instance statements with continuations joined and comments dropped.

    A SPICE '$' comment ends at its own line, so it is cut before the continuations are joined.
    """
    text = "\n".join(line.split("$", 1)[0] for line in lines)
    return [line for _, line in cdl_to_spice.logical_lines(text)]


def channel_instances(text):
    match = re.search(r"^\.subckt channel .*?$(.*?)^\.ends channel", text, re.S | re.M)
    if not match:
        raise ValueError("no .subckt channel in spice/channel.sp")
    split = (statement.split() for statement in statements(match.group(1).splitlines()))
    return {name: fields for name, *fields in split}


def bench_instances(text):
    if COPY_START not in text or COPY_END not in text:
        raise ValueError(f"the loops bench has no section between {COPY_START!r} and {COPY_END!r}")
    body = text.split(COPY_START, 1)[1].split(COPY_END, 1)[0]
    found = {}
    for statement in statements(body.splitlines()):
        name, *fields = statement.split()
        if name in found:
            raise ValueError(f"instance {name} appears twice in the loops bench")
        found[name] = fields
    return found


def renamed(name, fields):
    breaks = BREAKS.get(name, {})
    out = []
    for position, field in enumerate(fields):
        if "=" in field:
            out.append(field)
        else:
            out.append(breaks.get(position, breaks.get(field, NETS.get(field, field))))
    return out


def differences(channel_text, bench_text):
    channel = channel_instances(channel_text)
    bench = bench_instances(bench_text)
    found = []
    for name, fields in channel.items():
        if name not in bench:
            found.append(f"{name} is missing from the loops bench")
            continue
        expected = renamed(name, fields)
        if expected != bench[name]:
            found.append(f"{name}: channel {' '.join(expected)} against bench "
                         f"{' '.join(bench[name])}")
    for name in bench:
        if name not in channel and name not in BENCH_ONLY:
            found.append(f"{name} is in the loops bench only")
    return found


def test_loops_bench_copies_the_channel():
    assert differences(CHANNEL.read_text(), LOOPS.read_text()) == []


def test_a_changed_switch_is_found():
    # the reset switch of the first cut joined the output to the summing node
    bench = LOOPS.read_text().replace("xrfp outn rst vcmb 0", "xrfp outn rst sump 0", 1)
    assert bench != LOOPS.read_text()
    found = differences(CHANNEL.read_text(), bench)
    assert len(found) == 1 and found[0].startswith("xrfp:")


def test_a_missing_and_an_extra_instance_are_found():
    bench = LOOPS.read_text().replace("xwsn sumn 0 cparasitic c=100f\n", "", 1)
    bench = bench.replace(COPY_END, "xextra sump 0 cparasitic c=1f\n" + COPY_END, 1)
    found = differences(CHANNEL.read_text(), bench)
    assert sorted(found) == ["xextra is in the loops bench only",
                             "xwsn is missing from the loops bench"]


def test_an_unbroken_loop_is_found():
    # a copy that forgot the main loop's break at the second-stage outputs
    bench = LOOPS.read_text().replace("amp_p amp_n vbp vcmol", "outp outn vbp vcmol", 1)
    found = differences(CHANNEL.read_text(), bench)
    assert len(found) == 1 and found[0].startswith("xout:")


def test_an_unbroken_bias_loop_is_found():
    # a copy that tied the vcm buffer's feedback input to its output, as the channel does
    bench = LOOPS.read_text().replace("vcmb vcmb_sense vpr", "vcmb vcmb vpr", 1)
    found = differences(CHANNEL.read_text(), bench)
    assert len(found) == 1 and found[0].startswith("xbias:")


def test_a_bench_without_the_copy_fails():
    with pytest.raises(ValueError, match="no section"):
        differences(CHANNEL.read_text(), LOOPS.read_text().replace(COPY_START, "* OTHER", 1))


def test_a_channel_file_without_the_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt channel"):
        differences("* empty\n", LOOPS.read_text())
