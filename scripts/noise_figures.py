#!/usr/bin/env python3
"""Equivalent noise charge and its contributions from the noise bench."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from epihold.measure import ELECTRON, MeasureError, enc_electrons, read_table, run_figures  # noqa: E402

CHARGE_PER_MEV = 44.5e-15
DETECTOR_PF = 75.0

# Instance paths of each listed contribution
GROUPS = {
    "input": ("xcsa.xinput",),
    "rf": ("xcsa.xrf.", "rnoise_rf"),
    "fold_sink": ("xcsa.xsink", "xcsa.xsink_deg"),
    "sink_mirror": ("xcsa.xref", "xcsa.xnsink"),
    "csa_other": ("xcsa.",),
    "rpz": ("xshaper.xrpz", "rnoise_rpz"),
    "r1": ("xshaper.xr1a", "xshaper.xr1b"),
    "ota1": ("xshaper.xota1.",),
    "stage2": ("xshaper.xota2.", "xshaper.xra", "xshaper.xrb", "xshaper.xrc", "xshaper.xrd"),
    "ota3": ("xshaper.xota3.",),
    "r3": ("xshaper.xr3.", "xshaper.xr3in.", "xshaper.xrt.", "xshaper.xrout."),
    "bias": ("xbias.",),
    "detector": ("xpd.",),
}


def leaves(totals):
    """The integrated noise of each generator, without the sums that ngspice also prints."""
    names = sorted(totals)
    return {name: value for name, value in totals.items()
            if not any(other.startswith((name + "_", name + ".")) for other in names)}


def group_of(name):
    path = re.sub(r"^[a-z]\.", "", name)
    for group, prefixes in GROUPS.items():
        if any(path.startswith(prefix) or path == prefix.rstrip(".") for prefix in prefixes):
            return group
    return "other"


def read_totals(path):
    totals, overall = {}, None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*onoise_total([._](\S+))?\s*=\s*(\S+)", line)
        if match:
            value = float(match[3])
            if match[2]:
                totals[match[2]] = value
            else:
                overall = value
    if overall is None or not totals:
        raise MeasureError(f"{path}: no integrated output noise found")
    return overall, totals


def gain_per_electron(log, name):
    """Shaper peak per electron from the bench's printed peak per MeV."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise MeasureError(f"run.log holds no single {name}")
    return float(found[0]) * ELECTRON / CHARGE_PER_MEV


def enc_line(enc_at_detector, enc_at_zero, detector_pf=DETECTOR_PF):
    """ENC as a line in the detector's capacitance: electrons at 0 pF and electrons per pF."""
    if not enc_at_detector > enc_at_zero > 0:
        raise MeasureError("enc_line: ENC must be positive and grow with the detector's capacitance")
    return enc_at_zero, (enc_at_detector - enc_at_zero) / detector_pf


def figures(folder):
    log = (folder / "run.log").read_text()
    volts_per_electron = gain_per_electron(log, "peak_per_mev_v")
    freq, density = read_table(folder / "noise_spectrum.txt", 1)
    enc = enc_electrons(freq, density, volts_per_electron)
    freq, density = read_table(folder / "noise_spectrum_zero.txt", 1)
    enc_zero = enc_electrons(freq, density, gain_per_electron(log, "peak_per_mev_zero_v"))
    enc_zero, slope = enc_line(enc, enc_zero)
    overall, totals = read_totals(folder / "noise_totals.txt")
    parts = leaves(totals)
    summed = math.sqrt(sum(value ** 2 for value in parts.values()))
    if abs(summed / overall - 1) > 0.02:
        raise MeasureError(f"contributions add up to {summed:.4g} V, the total is {overall:.4g} V")
    if abs(overall / volts_per_electron / enc - 1) > 0.02:
        raise MeasureError("ngspice's integral and the spectrum's disagree by more than 2%")
    print(f"enc_e = {enc:.2f}")
    print(f"enc_zero_pf_e = {enc_zero:.2f}")
    print(f"enc_slope_e_per_pf = {slope:.3f}")
    grouped = {}
    for name, value in parts.items():
        group = group_of(name)
        grouped[group] = grouped.get(group, 0.0) + value ** 2
    for group in [*GROUPS, "other"]:
        if group in grouped:
            print(f"enc_{group}_e = {math.sqrt(grouped[group]) / volts_per_electron:.2f}")


if __name__ == "__main__":
    sys.exit(run_figures("noise_figures", figures))
