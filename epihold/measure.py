"""Figures taken from simulated waveforms and spectra."""

import math

import numpy as np

ELECTRON = 1.602176634e-19
FULL_SCALE_V = 0.8


class MeasureError(ValueError):
    """A waveform or spectrum that cannot give the figure asked for."""


def _series(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError(f"{name}: needs two equal vectors of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: a value is not a number")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: the abscissa must rise")
    return x, y


def largest_magnitude(values):
    """The largest magnitude of a set of errors, so that a negative error counts as much as a positive one."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError("largest_magnitude: needs finite values")
    return max(map(abs, values))


def inl_pct_fs(charges, peaks, full_scale=FULL_SCALE_V):
    """Largest residual of the peaks from their least-squares line, in percent of full scale."""
    charges, peaks = _series(sorted(charges), [p for _, p in sorted(zip(charges, peaks))], "inl_pct_fs")
    if charges.size < 3:
        raise MeasureError("inl_pct_fs: a line through two points has no residual")
    slope, offset = np.polyfit(charges, peaks, 1)
    residual = peaks - (slope * charges + offset)
    return 100.0 * float(np.max(np.abs(residual))) / full_scale


def integrated_noise(freq, density, f_low, f_high):
    """RMS of a noise density (per root hertz) over f_low to f_high, integrated on a log grid."""
    freq, density = _series(freq, density, "integrated_noise")
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9) or f_low >= f_high:
        raise MeasureError(f"integrated_noise: {f_low:g} to {f_high:g} Hz is not inside the spectrum")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 4001)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return math.sqrt(float(np.trapezoid(power, grid)))


def enc_electrons(freq, density, volts_per_electron, f_low=100.0, f_high=100e6):
    """Equivalent noise charge: output noise over the peak that one electron gives."""
    if not volts_per_electron > 0:
        raise MeasureError("enc_electrons: the gain per electron must be positive")
    return integrated_noise(freq, density, f_low, f_high) / volts_per_electron


def settle_time(time, value, start, tolerance=0.02, final_span=2e-6):
    """Time after start until value stays within tolerance of its final value (the mean of the last span)."""
    time, value = _series(time, value, "settle_time")
    tail = value[time >= time[-1] - final_span]
    final = float(np.mean(tail))
    if final == 0:
        raise MeasureError("settle_time: the final value is zero")
    outside = np.nonzero((np.abs(value - final) > tolerance * abs(final)) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time.size or time[outside[-1] + 1] >= time[-1] - final_span:
        raise MeasureError("settle_time: still moving in the final span")
    return float(time[outside[-1] + 1] - start)


def return_pct(time, value, baseline, after=5e-6):
    """Largest deviation from baseline from `after` past the maximum on, in percent of the peak height."""
    time, value = _series(time, value, "return_pct")
    peak_index = int(np.argmax(value))
    height = value[peak_index] - baseline
    if height <= 0:
        raise MeasureError("return_pct: no peak above baseline")
    late = time >= time[peak_index] + after
    if not np.any(late):
        raise MeasureError("return_pct: the waveform ends before the return window")
    return 100.0 * largest_magnitude(value[late] - baseline) / height


def read_table(path, columns):
    """Columns of an ngspice wrdata file (x, y pairs), as arrays: x of the first pair, then each y."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {columns} column pairs, found shape {data.shape}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def run_figures(name, body):
    """Run a figure script's body on the bench's run folder; any unreadable input fails it."""
    import os
    import sys
    from pathlib import Path

    try:
        body(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (MeasureError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
