#!/usr/bin/env python3
"""Start-up figures of the bias generator from the startup bench's waveforms."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from epihold.measure import read_table, run_figures, settle_time  # noqa: E402

RAMPS = {"startup_fast.txt": 1e-6, "startup_slow.txt": 100e-6}


def figures(folder):
    for name, ramp in RAMPS.items():
        time, current = read_table(folder / name, 1)
        tail = current[time >= time[-1] - 2e-6]
        print(f"iref_ua = {tail.mean() * 1e6:.4f}")
        print(f"settle_us = {settle_time(time, current, ramp) * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(run_figures("startup_figures", figures))
