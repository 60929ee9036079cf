"""The loop bench's probed copy of the shaper must stay the shaper."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(text, name):
    block = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
    assert block, f"no subcircuit {name}"
    lines = [re.sub(r"\s*\$.*", "", line).strip() for line in block[0].splitlines()[1:-1]]
    return [line for line in lines if line and not line.startswith("*")]


def test_probed_shaper_matches_shaper():
    shaper = body((ROOT / "circuits/shaper.spice").read_text(), "shaper")
    probed = body((ROOT / "benches/shaper_loops.sp").read_text(), "shaper_probed")
    probes = [line for line in probed if re.match(r"[vi]probe\d", line)]
    assert len(probes) == 6
    renamed = {}
    for line in probes:
        if line.startswith("vprobe"):
            _, inner, outer = line.split()[:3]
            renamed[inner] = outer
    kept = [line for line in probed if line not in probes]
    for inner, outer in renamed.items():
        kept = [re.sub(rf"(?<=\s){inner}(?=\s)", outer, line) for line in kept]
    assert kept == shaper
