"""Tests of the noise bench's contribution bookkeeping."""

import importlib.util
from pathlib import Path

import pytest

from epihold.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("noise_figures", ROOT / "scripts" / "noise_figures.py")
noise_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_figures)

TOTALS = """onoise_total = 5.0e-05
onoise_total.m.xcsa.xinput.msky130_fd_pr__pfet_01v8 = 4.0e-05
onoise_total.m.xcsa.xinput.msky130_fd_pr__pfet_01v8.id = 3.2e-05
onoise_total.m.xcsa.xinput.msky130_fd_pr__pfet_01v8.1overf = 2.4e-05
onoise_total_r.xshaper.xr1a.rbody = 3.0e-05
onoise_total_r.xshaper.xr1a.rbody_thermal = 3.0e-05
onoise_total_r.xshaper.xr1a.rbody_1overf = 0.0
"""


def test_leaves_drop_the_sums(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text(TOTALS)
    overall, totals = noise_figures.read_totals(path)
    assert overall == 5.0e-05
    parts = noise_figures.leaves(totals)
    assert sorted(parts) == ["m.xcsa.xinput.msky130_fd_pr__pfet_01v8.1overf", "m.xcsa.xinput.msky130_fd_pr__pfet_01v8.id",
                             "r.xshaper.xr1a.rbody_1overf", "r.xshaper.xr1a.rbody_thermal"]
    assert sum(value ** 2 for value in parts.values()) == pytest.approx(overall ** 2)


def test_groups_by_instance():
    assert noise_figures.group_of("m.xcsa.xinput.msky130_fd_pr__pfet_01v8.id") == "input"
    assert noise_figures.group_of("r.xcsa.xrf.rend1_thermal") == "rf"
    assert noise_figures.group_of("rnoise_rf_thermal") == "rf"
    assert noise_figures.group_of("r.xshaper.xr3in.rbody_thermal") == "r3"
    assert noise_figures.group_of("m.xcsa.xcascode_n.msky130_fd_pr__nfet_01v8_lvt.id") == "csa_other"
    assert noise_figures.group_of("m.xnowhere.m1.id") == "other"


def test_garbled_totals_fail(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text("inoise_total = 1e-9\n")
    with pytest.raises(MeasureError):
        noise_figures.read_totals(path)
    path.write_text("onoise_total = oops\n")
    with pytest.raises(ValueError):
        noise_figures.read_totals(path)


def test_enc_line_from_two_points():
    # 400 electrons at 0 pF and 1150 at 75 pF make 10 electrons per pF; swapped, they must fail
    assert noise_figures.enc_line(1150.0, 400.0) == pytest.approx((400.0, 10.0))
    with pytest.raises(MeasureError):
        noise_figures.enc_line(400.0, 1150.0)
    with pytest.raises(MeasureError):
        noise_figures.enc_line(1150.0, 0.0)


def test_gain_per_electron_needs_one_line():
    log = "peak_per_mev_v = 0.0320\npeak_per_mev_zero_v = 0.0321\n"
    assert noise_figures.gain_per_electron(log, "peak_per_mev_v") == pytest.approx(0.032 * 1.602176634e-19 / 44.5e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        noise_figures.gain_per_electron("peak_per_mev_v = 0.03\npeak_per_mev_v = 0.03\n", "peak_per_mev_v")
    with pytest.raises(MeasureError):
        noise_figures.gain_per_electron("nothing here\n", "peak_per_mev_zero_v")
