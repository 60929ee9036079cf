#!/usr/bin/env python3
"""Peaking time and return to baseline from the pulse bench's waveforms."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from epihold.measure import MeasureError, read_table, return_pct, run_figures  # noqa: E402

CHARGE_MIDDLE = 2.011e-6
FILES = ("pulse_low.txt", "pulse_high.txt")


def pulse(time, shaper):
    before = (time > CHARGE_MIDDLE - 0.5e-6) & (time < CHARGE_MIDDLE - 0.02e-6)
    if not np.any(before):
        raise MeasureError("no baseline before the charge")
    baseline = float(np.mean(shaper[before]))
    after = time >= CHARGE_MIDDLE
    peak_time = float(time[after][np.argmax(shaper[after])])
    return baseline, peak_time - CHARGE_MIDDLE, return_pct(time[after], shaper[after], baseline)


def figures(folder):
    for name in FILES:
        time, shaper, _ = read_table(folder / name, 2)
        baseline, peaking, back = pulse(time, shaper)
        print(f"baseline_v = {baseline:.5f}")
        print(f"peak_mv = {(shaper.max() - baseline) * 1e3:.3f}")
        print(f"peaking_us = {peaking * 1e6:.4f}")
        print(f"return_pct = {back:.4f}")


if __name__ == "__main__":
    sys.exit(run_figures("pulse_figures", figures))
