#!/usr/bin/env python3
"""Low-gain transfer of the whole channel at five energies, and its integral nonlinearity."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from epihold.measure import MeasureError, inl_pct_fs  # noqa: E402

ENERGIES_MEV = (1, 3, 10, 30, 100)
CHARGE_PER_MEV = 44.5e-15
EVENT = ROOT / "benches" / "event.sp"


def deck(energy, header, netlist):
    body = EVENT.read_text().replace("$ROOT", str(ROOT)).replace("../circuits/", f"{ROOT}/circuits/")
    body = body.split("\n", 1)[1].replace(".end\n", "").rstrip()
    if body.endswith(".end"):
        body = body[: -len(".end")]
    charge = energy * CHARGE_PER_MEV
    return (f"* transfer at {energy} MeV\n.include {header}\n.include {netlist}\n{body}\n"
            f".param gain=0 charge={charge:.6e}\n.end\n")


def held_peak(energy, folder, header, netlist):
    path = folder / f"transfer_{energy}mev.sp"
    path.write_text(deck(energy, header, netlist))
    print(f"transfer: simulating {energy} MeV", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1500)
    log = done.stdout + done.stderr
    (folder / f"transfer_{energy}mev.log").write_text(log)
    found = re.findall(r"^held_mv\s*=\s*(\S+)", log, re.M)
    if done.returncode != 0 or re.search(r"(?im)^(error|.*failed!)", log) or len(found) != 1:
        raise MeasureError(f"{energy} MeV: ngspice failed or printed no held peak; see {path.with_suffix('.log')}")
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        held = [held_peak(energy, folder, header, netlist) for energy in ENERGIES_MEV]
        for energy, value in zip(ENERGIES_MEV, held):
            print(f"held_{energy}mev_mv = {value:.4f}")
        print(f"inl_pct_fs = {inl_pct_fs(ENERGIES_MEV, [value / 1000 for value in held]):.4f}")
    except (MeasureError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
