"""Tests of the measurement code."""

import math

import numpy as np
import pytest

from epihold import measure


# INL from a best-fit line
def test_inl_known_bump():
    # A bump d on the middle of three points leaves residuals -d/3, 2d/3, -d/3.
    assert measure.inl_pct_fs([-1, 0, 1], [0.0, 0.024, 0.0]) == pytest.approx(2.0, rel=1e-9)


def test_inl_ignores_order_and_gain():
    charges = [100, 1, 30, 3, 10]
    peaks = [0.008 * q + 0.43 for q in charges]
    peaks[2] += 0.004
    shuffled = measure.inl_pct_fs(charges, peaks)
    ordered = measure.inl_pct_fs(sorted(charges), [p for _, p in sorted(zip(charges, peaks))])
    assert shuffled == pytest.approx(ordered)
    assert 0.2 < shuffled < 0.5


def test_inl_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.inl_pct_fs([1, 3, 10], [0.1, float("nan"), 0.3])
    with pytest.raises(measure.MeasureError):
        measure.inl_pct_fs([1, 3], [0.1, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.inl_pct_fs([1, 3, 10], [0.1, 0.3])


# Noise integration
def test_white_noise_integral():
    freq = np.logspace(2, 8, 61)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(1e8 - 1e2)
    assert measure.integrated_noise(freq, density, 100, 1e8) == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_integral():
    freq = np.logspace(2, 8, 61)
    density = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(1e6 / 1e3))
    assert measure.integrated_noise(freq, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-3)


def test_enc_scales_with_gain():
    freq = np.logspace(2, 8, 61)
    density = np.full_like(freq, 1e-8)
    rms = 1e-8 * math.sqrt(1e8 - 1e2)
    assert measure.enc_electrons(freq, density, rms / 1000.0) == pytest.approx(1000.0, rel=1e-3)


def test_noise_rejects_garbage():
    freq = np.logspace(2, 8, 61)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.full_like(freq, 1e-8), 10, 1e8)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq[::-1], np.full_like(freq, 1e-8), 100, 1e8)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(freq, np.full_like(freq, 1e-8), -1.0)


# Worst of several errors
def test_largest_magnitude_both_orders():
    assert measure.largest_magnitude([0.5, -3.0, 2.0]) == 3.0
    assert measure.largest_magnitude([2.0, -3.0, 0.5]) == 3.0
    assert measure.largest_magnitude([-0.5, 3.0]) == 3.0
    assert measure.largest_magnitude([3.0, -0.5]) == 3.0


def test_largest_magnitude_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude([])
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude([1.0, float("nan")])


# Settling and return
def test_settle_time_of_exponential():
    tau, start = 1e-6, 2e-6
    time = np.linspace(0, 40e-6, 40001)
    value = 10e-6 * (1 - np.exp(-np.maximum(time - start, 0) / tau))
    assert measure.settle_time(time, value, start) == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1 + time * 1e5, 0.0)


def test_return_counts_undershoot():
    time = np.linspace(0, 30e-6, 30001)
    baseline = 0.43
    value = baseline + 0.8 * np.exp(-((time - 3e-6) / 0.8e-6) ** 2)
    value[time > 9e-6] -= 0.032
    assert measure.return_pct(time, value, baseline) == pytest.approx(4.0, rel=1e-6)
    value = baseline + 0.8 * np.exp(-((time - 3e-6) / 0.8e-6) ** 2)
    value[time > 9e-6] += 0.016
    assert measure.return_pct(time, value, baseline) == pytest.approx(2.0, rel=1e-6)


def test_return_rejects_short_record():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(measure.MeasureError):
        measure.return_pct(time, np.exp(-((time - 3e-6) / 1e-6) ** 2), 0.0)


# Waveform files
def test_read_table_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    time, first, second = measure.read_table(good, 2)
    assert list(second) == [5, 6]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(bad, 1)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 1)
    with pytest.raises(measure.MeasureError):
        measure.read_table(good, 1)
