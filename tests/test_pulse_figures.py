import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pulse_figures  # noqa: E402
from epihold.measure import MeasureError  # noqa: E402


def flat(value, size=5):
    return np.full(size, value)


def quiet_pairs():
    return [(flat(1.0), flat(0.5), flat(0.5))] * 3


def test_output_near_the_ceiling_sets_the_headroom():
    print("checking the output ceiling")
    vdd = flat(1.7)
    outputs = [flat(0.5), flat(1.0), np.array([0.5, 0.9, 1.42, 0.9, 0.5])]
    # 1.7 - 0.20 - 1.42
    assert pulse_figures.headroom(vdd, outputs, quiet_pairs()) == pytest.approx(0.08, abs=1e-9)


def test_output_near_the_floor_sets_the_headroom():
    print("checking the output floor")
    outputs = [flat(0.5), np.array([1.2, 0.4, 0.21, 1.2, 1.2]), flat(0.6)]
    assert pulse_figures.headroom(flat(1.8), outputs, quiet_pairs()) == pytest.approx(0.06, abs=1e-9)


def test_pair_drain_near_triode_sets_the_headroom():
    print("checking the pair margins in both orders")
    outputs = [flat(0.6)] * 3
    near_first = [(flat(1.0), flat(0.83), flat(0.5)), (flat(1.0), flat(0.5), flat(0.5)), (flat(1.0), flat(0.5), flat(0.8))]
    near_mirror = [near_first[2], near_first[1], (flat(1.0), flat(0.5), flat(0.83))]
    assert pulse_figures.headroom(flat(1.8), outputs, near_first) == pytest.approx(0.05, abs=1e-9)
    assert pulse_figures.headroom(flat(1.8), outputs, near_mirror) == pytest.approx(0.05, abs=1e-9)


def test_drain_above_tail_is_negative():
    print("checking a pair in triode")
    pairs = [(flat(0.9), flat(1.0), flat(0.5))] + quiet_pairs()[1:]
    assert pulse_figures.headroom(flat(1.8), [flat(0.6)] * 3, pairs) == pytest.approx(-0.22, abs=1e-9)


def test_missing_pair_fails():
    print("checking a missing pair")
    with pytest.raises(MeasureError):
        pulse_figures.headroom(flat(1.8), [flat(0.6)] * 3, quiet_pairs()[:2])


def test_garbled_level_fails():
    print("checking a garbled level")
    with pytest.raises(MeasureError):
        pulse_figures.headroom(flat(1.8), [flat(np.nan)] * 3, quiet_pairs())


def test_short_table_fails(tmp_path):
    print("checking a short table")
    (tmp_path / "pulse_low.txt").write_text("0 0.5 0 0.8\n")
    with pytest.raises(MeasureError):
        pulse_figures.figures(tmp_path)
