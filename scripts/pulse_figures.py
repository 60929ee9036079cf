#!/usr/bin/env python3
"""Peaking time, return to baseline and shaper headroom from the pulse bench's waveforms."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from epihold.measure import MeasureError, read_table, return_pct, run_figures  # noqa: E402

CHARGE_MIDDLE = 2.011e-6
FILES = ("pulse_low.txt", "pulse_high.txt")
HEADROOM_FILES = ("headroom_low.txt", "headroom_high.txt")

# Linear ranges, from --schematic probes of every corner and crossing.
# An output is linear while its NMOS driver (xmnd) and PMOS source (xmps) stay in saturation.
# Their saturation voltages reach at most 0.15 V and 0.20 V, so these bounds hold everywhere.
OUTPUT_FLOOR_V = 0.15
OUTPUT_CEILING_V = 0.20

# An input device is linear while its drain stays below tail less its saturation voltage,
# which reaches at most 0.12 V on the lvt pairs.
PAIR_VDSAT_V = 0.12


def pulse(time, shaper):
    before = (time > CHARGE_MIDDLE - 0.5e-6) & (time < CHARGE_MIDDLE - 0.02e-6)
    if not np.any(before):
        raise MeasureError("no baseline before the charge")
    baseline = float(np.mean(shaper[before]))
    after = time >= CHARGE_MIDDLE
    peak_time = float(time[after][np.argmax(shaper[after])])
    return baseline, peak_time - CHARGE_MIDDLE, return_pct(time[after], shaper[after], baseline)


def headroom(vdd, outputs, pairs):
    """Smallest margin in volts of any output to its linear range and of any input pair to triode.

    outputs holds each amplifier's output waveform, pairs each amplifier's (tail, first, mirror).
    """
    vdd = np.asarray(vdd, dtype=float)
    if not outputs or len(pairs) != len(outputs):
        raise MeasureError("headroom: needs one input pair for each output")
    margins = []
    for out in outputs:
        out = np.asarray(out, dtype=float)
        margins.append(np.min(out - OUTPUT_FLOOR_V))
        margins.append(np.min(vdd - OUTPUT_CEILING_V - out))
    for tail, first, mirror in pairs:
        tail = np.asarray(tail, dtype=float)
        margins.append(np.min(tail - np.asarray(first, dtype=float) - PAIR_VDSAT_V))
        margins.append(np.min(tail - np.asarray(mirror, dtype=float) - PAIR_VDSAT_V))
    worst = float(min(margins))
    if not np.isfinite(worst):
        raise MeasureError("headroom: a level is not a number")
    return worst


def figures(folder):
    for name in FILES:
        time, shaper, _ = read_table(folder / name, 2)
        baseline, peaking, back = pulse(time, shaper)
        print(f"baseline_v = {baseline:.5f}")
        print(f"peak_mv = {(shaper.max() - baseline) * 1e3:.3f}")
        print(f"peaking_us = {peaking * 1e6:.4f}")
        print(f"return_pct = {back:.4f}")

    # headroom at 110% of full scale
    for name in HEADROOM_FILES:
        _, vdd, stage1, stage2, drive3, *levels = read_table(folder / name, 13)
        pairs = [levels[0:3], levels[3:6], levels[6:9]]
        print(f"headroom_mv = {headroom(vdd, [stage1, stage2, drive3], pairs) * 1e3:.1f}")


if __name__ == "__main__":
    sys.exit(run_figures("pulse_figures", figures))
