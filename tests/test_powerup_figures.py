"""Tests of the power-up settling figures."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from epihold.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("powerup_figures", ROOT / "scripts" / "powerup_figures.py")
powerup_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup_figures)


def exponential(tau, step=0.1, level=0.8):
    time = np.linspace(0, 10e-3, 100001)
    return time, level - step * np.exp(-time / tau)


# Absolute band on an exponential
def test_band_known_answer():
    # 0.1 V decaying with 1 ms enters a 1 mV band at ln(100) ms.
    time, value = exponential(1e-3)
    settled = powerup_figures.settled_within(time, value, 0.0, 1e-3)
    assert settled == pytest.approx(np.log(100) * 1e-3, rel=3e-3)


def test_band_counts_from_start_and_both_signs():
    time, value = exponential(1e-3, step=-0.1)
    settled = powerup_figures.settled_within(time, value, 0.5e-3, 1e-3)
    assert settled == pytest.approx(np.log(100) * 1e-3 - 0.5e-3, rel=3e-3)


def test_band_orders_slower_last():
    time, fast = exponential(0.5e-3)
    _, slow = exponential(1e-3)
    assert powerup_figures.settled_within(time, fast, 0, 1e-3) < powerup_figures.settled_within(time, slow, 0, 1e-3)


# Inputs that must fail
def test_band_rejects_unsettled_and_garbage():
    time, value = exponential(5e-3)
    with pytest.raises(MeasureError):
        powerup_figures.settled_within(time, value, 0, 1e-3)
    time, value = exponential(1e-3)
    value[10] = np.nan
    with pytest.raises(MeasureError):
        powerup_figures.settled_within(time, value, 0, 1e-3)
    with pytest.raises(MeasureError):
        powerup_figures.settled_within(time, exponential(1e-3)[1], 0, 0)


def test_figures_need_their_file(tmp_path):
    with pytest.raises(MeasureError):
        powerup_figures.figures(tmp_path)
