"""Equations of the channel model."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from epihold import model  # noqa: E402
from epihold.measure import MeasureError  # noqa: E402
import model_bench  # noqa: E402

TAU = 0.4e-6
DECAY = 20e-6


def ideal_channel(gain=-0.25):
    """Four equal poles after a cancelled zero: a CR-RC3 shaper behind an ideal amplifier."""
    amplifier = model.Amplifier(cf=4e-12, bend=0.0, full_scale=1e-12, tau_rise=1e-12, tau_decay=DECAY, idle=0.8)
    shaper = model.Shaper(gain, DECAY, TAU, 1 / TAU, 0.5, TAU, 1e-12)
    return model.Channel({"high": amplifier, "low": amplifier}, shaper, model.Detector(0.0, (0.0,)), grid=1e-9)


def test_crrc_peak_known_answer():
    peak, when = model.crrc_peak(3, TAU)
    assert peak == pytest.approx(27 * math.exp(-3) / 6)
    assert when == pytest.approx(3 * TAU)


def test_shaper_gives_crrc3_peak_and_time():
    channel = ideal_channel()
    time = np.arange(0, 8e-6, 1e-9)
    drive = channel.amplifiers["low"].waveform(time - 5e-9)
    output = channel.shaper.response(time, drive)
    peak, when = model.crrc_peak(3, TAU)

    # a falling unit step of decay tau_f through K (1 + s tau_f) is K tau_f / tau times CR-RC3
    assert np.max(output) == pytest.approx(0.25 * DECAY / TAU * peak, rel=2e-3)
    assert time[np.argmax(output)] - 5e-9 == pytest.approx(when, rel=5e-3)
    assert channel.shaper_gain("low") == pytest.approx(0.25 * DECAY / TAU * peak, rel=2e-3)


def test_shaper_peak_scales_with_time_constants():
    channel = ideal_channel()
    assert channel.shaper_gain("low", 2.0) == pytest.approx(channel.shaper_gain("low") / 2, rel=5e-3)


def test_white_series_enc_matches_closed_form():
    channel = ideal_channel()
    density, capacitance = (2e-9) ** 2, 75e-12
    noise = model.Noise(white=density, flicker=0.0, parallel=0.0, fixed_series=0.0, c_input=0.0)
    numeric = model.enc_electrons(channel, noise, capacitance, "high")
    closed = model.white_series_enc_crrc(density, capacitance, TAU, 3)
    assert numeric == pytest.approx(closed, rel=0.01)


def test_closed_form_crrc1_is_e2_over_8():
    density, capacitance, tau = 1e-18, 1e-10, 1e-6
    expected = math.sqrt(density * capacitance ** 2 * math.e ** 2 / (8 * tau)) / 1.602176634e-19
    assert model.white_series_enc_crrc(density, capacitance, tau, 1) == pytest.approx(expected)


def test_enc_grows_with_detector_capacitance_and_parallel_noise_with_peaking_time():
    channel = ideal_channel()
    series = model.Noise(white=1e-18, flicker=0.0, parallel=0.0, fixed_series=0.0, c_input=5e-12)
    assert model.enc_electrons(channel, series, 150e-12) == pytest.approx(
        model.enc_electrons(channel, series, 70e-12) * 155 / 75, rel=1e-3)
    parallel = model.Noise(white=0.0, flicker=0.0, parallel=1e-27, fixed_series=0.0, c_input=0.0)
    assert model.enc_electrons(channel, parallel, 75e-12, time_scale=2.0) > model.enc_electrons(channel, parallel, 75e-12)


def test_split_noise_recovers_its_densities():
    truth = model.Noise(white=4e-18, flicker=2e-14, parallel=3e-28, fixed_series=1e-43, c_input=6e-12)
    freq = np.logspace(2, 8, 121)
    densities = {c: truth.density(freq, c) for c in (25e-12, 75e-12, 150e-12)}
    found = model.split_noise(freq, densities)
    assert found.white == pytest.approx(truth.white, rel=1e-3)
    assert found.flicker == pytest.approx(truth.flicker, rel=1e-2)
    assert found.c_input == pytest.approx(truth.c_input, rel=1e-3)
    assert found.parallel == pytest.approx(truth.parallel, rel=1e-2)


def synthetic_amplifier(step=0.03, rise=60e-9, decay=DECAY, start=2.02e-6):
    time = np.arange(0, 10e-6, 2e-9)
    amplifier = model.Amplifier(1.0, 0.0, 1.0, rise, decay, 0.83)
    return time, 0.83 + amplifier.waveform(time - start, step)


def test_amplifier_step_fit_recovers_its_shape():
    time, csa = synthetic_amplifier()
    step, rise, decay, idle, start = model.fit_amplifier_step(time, csa, 2.011e-6)
    assert step == pytest.approx(0.03, rel=1e-3)
    assert rise == pytest.approx(60e-9, rel=2e-2)
    assert decay == pytest.approx(DECAY, rel=1e-3)
    assert idle == pytest.approx(0.83)
    assert start == pytest.approx(2.02e-6, abs=2e-9)


def test_amplifier_from_runs_in_either_order():
    full = 4.45e-12
    cf, bend = 14.7e-12, 0.002
    runs = [(q, q / cf * (1 + bend * q / full), 60e-9, DECAY, 0.83) for q in (0.1 * full, full)]
    for ordered in (runs, runs[::-1]):
        amplifier = model.amplifier_from_runs(ordered, full)
        assert amplifier.cf == pytest.approx(cf)
        assert amplifier.bend == pytest.approx(bend)


def test_detector_bend_through_its_levels():
    pedestal, peaks = 1.2e-3, np.array([0.08, 0.32, 0.64, 0.96])
    held = pedestal + peaks * (1.001 - 0.002 * peaks / 0.8)
    detector = model.fit_detector(pedestal, peaks, held)
    assert detector.held(0.5) == pytest.approx(pedestal + 0.5 * (1.001 - 0.002 * 0.5 / 0.8), abs=1e-7)


def test_garbled_amplifier_run_fails():
    time, csa = synthetic_amplifier()
    csa[500] = np.nan
    with pytest.raises(MeasureError):
        model.fit_amplifier_step(time, csa, 2.011e-6)


def test_amplifier_run_without_a_step_fails():
    time = np.arange(0, 10e-6, 2e-9)
    with pytest.raises(MeasureError):
        model.fit_amplifier_step(time, np.full_like(time, 0.83), 2.011e-6)


def test_short_shaper_run_fails():
    time, csa = synthetic_amplifier()
    with pytest.raises(MeasureError):
        model.fit_shaper(time[:2000], csa[:2000], csa[:2000], 2.011e-6)


def test_noise_with_two_detectors_fails():
    freq = np.logspace(2, 8, 11)
    with pytest.raises(MeasureError):
        model.split_noise(freq, {25e-12: np.ones(11), 75e-12: np.ones(11)})


def test_detector_with_mismatched_levels_fails():
    with pytest.raises(MeasureError):
        model.fit_detector(0.0, [0.1, 0.4, 0.8], [0.1, 0.4])


@pytest.mark.parametrize("log", ["", "held_mv = 80.1\nheld_mv = 80.2\n", "held_mv = nan\n", "held_mv = lots\n"])
def test_block_result_missing_or_garbled_fails(log):
    with pytest.raises((MeasureError, ValueError)):
        model_bench.printed(log, "held_mv", "detector_40pct")


def test_block_result_read():
    assert model_bench.printed("x\nheld_mv = 80.25\n", "held_mv", "detector_40pct") == pytest.approx(80.25)


def test_parameters_round_trip_and_garbled_parameters_fail():
    from dataclasses import asdict
    channel = ideal_channel()
    noise = model.Noise(white=1e-18, flicker=1e-14, parallel=1e-28, fixed_series=0.0, c_input=5e-12)
    parameters = {"amplifiers": {gain: asdict(value) for gain, value in channel.amplifiers.items()},
                  "shaper": asdict(channel.shaper), "detector": asdict(channel.detector), "noise": asdict(noise)}
    loaded, _ = model.load(parameters)
    assert loaded.held(10.0, "low") == pytest.approx(channel.held(10.0, "low"), rel=1e-3)
    del parameters["shaper"]["tau3"]
    with pytest.raises(MeasureError):
        model.load(parameters)
