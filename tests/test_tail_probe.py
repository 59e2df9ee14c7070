"""The loops bench judges the input pair's tail on a copy of it, not inside the core."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import cdl_to_spice  # noqa: E402  (its logical_lines joins continuation lines)

CHOPOTA = ROOT / "spice" / "chopota.sp"
LOOPS = ROOT / "benches" / "loops.sp"
PROBE = "xtail_probe"


def statements(text):
    text = "\n".join(line.split("$", 1)[0] for line in text.splitlines())
    return [line.split() for _, line in cdl_to_spice.logical_lines(text)]


def instance(text, name):
    found = [fields for fields in statements(text) if fields and fields[0] == name]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances named {name}")
    return found[0]


def size(fields):
    """Model and parameters of a kit device instance: x d g s b model w=.. l=.."""
    return fields[5], sorted(field for field in fields[6:] if "=" in field)


def probe_problems(core_text, bench_text):
    tail = instance(core_text, "xtail")
    probe = instance(bench_text, PROBE)
    problems = []
    if size(probe) != size(tail):
        problems.append(f"probe {size(probe)} against tail {size(tail)}")
    # every terminal of the copy sits on a source of its own, never on a net of the channel
    driven = {fields[1] for fields in statements(bench_text)
              if fields and fields[0][0] in "ve" and fields[0].startswith(("vtail_", "etail_"))}
    for node in probe[1:5]:
        if node not in driven:
            problems.append(f"probe terminal {node} is not held by a tail_ source")
    reads = re.findall(r"@n\.[\w.]*xota\.[\w.]*", bench_text)
    if reads:
        problems.append(f"device reads inside the core: {sorted(set(reads))}")
    return problems


def test_the_loops_bench_judges_a_copy_of_the_tail():
    assert probe_problems(CHOPOTA.read_text(), LOOPS.read_text()) == []


def test_a_resized_tail_is_found():
    core = CHOPOTA.read_text().replace("w=22u l=2u ng=5", "w=22u l=2u ng=4", 1)
    problems = probe_problems(core, LOOPS.read_text())
    assert len(problems) == 1 and problems[0].startswith("probe")


def test_a_probe_on_a_channel_net_and_a_core_read_are_found():
    bench = LOOPS.read_text()
    bench = bench.replace(f"{PROBE} tail_d tail_g", f"{PROBE} tail_d vbp", 1)
    bench += "let old = @n.xota.xtail.nsg13_lv_pmos[vdss]\n"
    problems = probe_problems(CHOPOTA.read_text(), bench)
    assert len(problems) == 2
    assert "vbp" in problems[0] and "xota" in problems[1]


def test_a_bench_without_the_probe_fails():
    with pytest.raises(ValueError, match="0 instances"):
        probe_problems(CHOPOTA.read_text(), "* no probe\n")
