#!/usr/bin/env python3
"""Time to full function of bias and charge amplifier after a supply ramp."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from epihold.measure import MeasureError, _series, read_table, run_figures, settle_time  # noqa: E402

RAMP = 10e-6
FINAL_SPAN = 200e-6
OUTPUT_BAND = 1e-3
CURRENT_TOLERANCE = 0.01


def settled_within(time, value, start, band, final_span=FINAL_SPAN):
    """Time after start until value stays within an absolute band of its final value (the mean of the last span)."""
    time, value = _series(time, value, "settled_within")
    if not band > 0:
        raise MeasureError("settled_within: the band must be positive")
    tail = value[time >= time[-1] - final_span]
    if abs(tail[-1] - tail[0]) > band / 4:
        raise MeasureError("settled_within: drifts by more than a quarter of the band in the final span")
    final = float(np.mean(tail))
    outside = np.nonzero((np.abs(value - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time.size or time[outside[-1] + 1] >= time[-1] - final_span:
        raise MeasureError("settled_within: still moving in the final span")
    return float(time[outside[-1] + 1] - start)


def figures(folder):
    print("reading powerup.txt")
    time, output, supply, input_supply, reference = read_table(folder / "powerup.txt", 4)
    output_ms = settled_within(time, output, RAMP, OUTPUT_BAND) * 1e3
    reference_ms = settled_within(time, reference, RAMP, OUTPUT_BAND) * 1e3
    supply_ms = settle_time(time, supply, RAMP, CURRENT_TOLERANCE, FINAL_SPAN) * 1e3
    input_ms = settle_time(time, input_supply, RAMP, CURRENT_TOLERANCE, FINAL_SPAN) * 1e3
    print(f"output_settle_ms = {output_ms:.4f}")
    print(f"supply_settle_ms = {supply_ms:.4f}")
    print(f"input_settle_ms = {input_ms:.4f}")
    print(f"vref_settle_ms = {reference_ms:.4f}")
    print(f"full_function_ms = {max(output_ms, supply_ms, input_ms, reference_ms):.4f}")


if __name__ == "__main__":
    sys.exit(run_figures("powerup_figures", figures))
