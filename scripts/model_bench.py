#!/usr/bin/env python3
"""Channel model from block simulations, against the whole channel on transistors."""

import os

# one thread for each numerical library, as for each ngspice run
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import json  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402
from dataclasses import asdict  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from epihold import model  # noqa: E402
from epihold.measure import FULL_SCALE_V, MeasureError, largest_magnitude, read_table  # noqa: E402
import transfer  # noqa: E402

ENERGIES_MEV = (1, 3, 10, 30, 100)
AMPLIFIER_CHARGE = 2.011e-6
DETECTOR_CHARGE = 3.011e-6
DETECTOR_END = 9e-6
DETECTOR_LEVELS = (0.0, 0.1, 0.25, 0.4, 0.55, 0.7, 0.85, 1.0, 1.2)
NOISE_DETECTORS_PF = (25.0, 75.0, 150.0)
WORKERS = 3


class Runs:
    """ngspice runs in folders of their own, with the corner's models and cells."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def deck(self, name, body, params=""):
        body = body.split("\n", 1)[1]
        body = body.replace("$ROOT", str(ROOT)).replace("../../circuits/", f"{ROOT}/circuits/")
        body = body.replace("../circuits/", f"{ROOT}/circuits/")
        body = re.sub(r"(?m)^\.end\s*\Z", "", body.rstrip() + "\n")
        return f"* {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n{params}\n.end\n"

    def run(self, name, text, extra=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file, content in (extra or {}).items():
            (folder / file).write_text(content)
        (folder / "run.sp").write_text(text)
        print(f"model: simulating {name}", flush=True)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?im)^\s*(error|.*failed!)|interrupted due to error|too small", log):
            raise MeasureError(f"{name}: ngspice failed; see {folder / 'run.log'}")
        return folder, log


def printed(log, name, where):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise MeasureError(f"{where}: no single {name} in its log")
    value = float(found[0])
    if not np.isfinite(value):
        raise MeasureError(f"{where}: {name} is not a number")
    return value


# Block runs

def amplifier_run(runs, gain, charge):
    name = f"amplifier_{gain}_{charge * 1e15:.0f}fc"
    body = (ROOT / "benches/model/amplifier.sp").read_text()
    params = f".param gain={1 if gain == 'high' else 0} charge={charge:.6e}"
    folder, _ = runs.run(name, runs.deck(name, body, params))
    table = np.loadtxt(folder / "amplifier.txt")
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 100:
        raise MeasureError(f"{name}: amplifier.txt is not four columns of a transient")
    time, csa, shaper = table[:, 0], table[:, 1], table[:, 3]
    step, rise, decay, idle, start = model.fit_amplifier_step(time, csa, AMPLIFIER_CHARGE)
    return {"charge": charge, "step": step, "rise": rise, "decay": decay, "idle": idle,
            "delay": start - AMPLIFIER_CHARGE, "time": time, "csa": csa, "shaper": shaper}


def stimulus(amplifier, step, delay):
    """Amplifier output for the detector run, as a PWL source."""
    start = DETECTOR_CHARGE + delay
    offsets = np.concatenate([np.arange(0, 0.6e-6, 10e-9), np.arange(0.6e-6, DETECTOR_END - start, 100e-9)])
    points = [(0.0, amplifier.idle), (start, amplifier.idle)]
    points += [(start + t, amplifier.idle + float(amplifier.waveform(t, step))) for t in offsets[1:]]
    pairs = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    return f"vamp amp_drive 0 pwl({pairs})\n"


def detector_run(runs, amplifier, delay, level, step):
    name = f"detector_{round(level * 100)}pct"
    body = (ROOT / "benches/model/detector.sp").read_text()
    _, log = runs.run(name, runs.deck(name, body), {"stimulus.sp": stimulus(amplifier, step, delay)})
    return printed(log, "shaper_mv", name) / 1e3, printed(log, "held_mv", name) / 1e3


def channel_run(runs, energy):
    name = f"channel_{energy}mev"
    text = transfer.deck(energy, runs.header, runs.netlist)
    _, log = runs.run(name, text)
    return printed(log, "held_mv", name) / 1e3


def noise_run(runs, cdet_pf):
    name = f"noise_{cdet_pf:.0f}pf"
    bench = (ROOT / "benches/noise.sp").read_text()
    detector = "cdet det vdd_input 75p\n"
    if detector not in bench or ".control" not in bench:
        raise MeasureError("benches/noise.sp no longer has its detector line or control block")
    bench = bench.replace(detector, f"cdet det vdd_input {cdet_pf}p\n")
    bench = bench.split(".control")[0] + (
        ".control\nop\nnoise v(shaper_out) idet dec 20 100 100meg 1\nsetplot noise1\n"
        "wrdata model_noise.txt inoise_spectrum\n.endc\n.end\n")
    folder, _ = runs.run(name, runs.deck(name, bench))
    freq, density = read_table(folder / "model_noise.txt", 1)
    return freq, density ** 2


def shaper_peak(run):
    """Shaper peak over its baseline in one amplifier run."""
    time, shaper = run["time"], run["shaper"]
    before = (time > AMPLIFIER_CHARGE - 1e-6) & (time < AMPLIFIER_CHARGE - 0.02e-6)
    peak = float(np.max(shaper[time > AMPLIFIER_CHARGE]) - np.mean(shaper[before]))
    if not peak > 0:
        raise MeasureError("the shaper output does not rise after the charge")
    return peak


# Model

def build(runs, pool):
    full_scale = {gain: model.FULL_SCALE_MEV[gain] * model.CHARGE_PER_MEV for gain in ("low", "high")}
    amplifier_jobs = {(gain, share): pool.submit(amplifier_run, runs, gain, share * full_scale[gain])
                      for gain in ("low", "high") for share in (0.1, 1.0)}
    amplifier_jobs[("low", 0.01)] = pool.submit(amplifier_run, runs, "low", 0.01 * full_scale["low"])
    noise_jobs = {cdet: pool.submit(noise_run, runs, cdet) for cdet in NOISE_DETECTORS_PF}
    channel_jobs = {energy: pool.submit(channel_run, runs, energy) for energy in ENERGIES_MEV}

    # amplifier in each gain
    amplifiers, small = {}, {}
    for gain in ("low", "high"):
        results = [amplifier_jobs[(gain, share)].result() for share in (0.1, 1.0)]
        small[gain] = results[0]
        amplifiers[gain] = model.amplifier_from_runs(
            [(r["charge"], r["step"], r["rise"], r["decay"], r["idle"]) for r in results], full_scale[gain])

    # shaper from the small low-gain run
    run = small["low"]
    shaper, residual = model.fit_shaper(run["time"], run["csa"], run["shaper"], AMPLIFIER_CHARGE)
    channel = model.Channel(amplifiers, shaper, model.Detector(0.0, (0.0,)))

    # bend of shaper and peak detector at a few steps of the low-gain amplifier
    low = amplifiers["low"]
    full_step = float(low.step(full_scale["low"]))
    detector_jobs = {level: pool.submit(detector_run, runs, low, small["low"]["delay"], level, level * full_step)
                     for level in DETECTOR_LEVELS}
    measured = {level: job.result() for level, job in detector_jobs.items()}
    pedestal = measured[0.0][1]
    levels = [level for level in DETECTOR_LEVELS if level > 0]
    linear = [level * full_step * channel.shaper_gain("low") for level in levels]
    channel.detector = model.fit_detector(pedestal, linear, [measured[level][1] for level in levels])

    # noise densities
    spectra = {cdet: job.result() for cdet, job in noise_jobs.items()}
    freq = spectra[NOISE_DETECTORS_PF[0]][0]
    for other, _ in spectra.values():
        if other.shape != freq.shape or np.any(np.abs(other / freq - 1) > 1e-6):
            raise MeasureError("the noise runs do not share their frequencies")
    noise = model.split_noise(freq, {cdet * 1e-12: density for cdet, (_, density) in spectra.items()})

    # shaper peak per charge at 1% against 100% of low-gain full scale
    gains = {share: shaper_peak(amplifier_jobs[("low", share)].result()) / share for share in (0.01, 1.0)}
    ratio = 100.0 * (gains[1.0] / gains[0.01] - 1.0)

    held = {energy: job.result() for energy, job in channel_jobs.items()}
    return channel, noise, residual, held, measured, ratio


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = Runs(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            channel, noise, residual, held, measured, ratio = build(runs, pool)

        # model against transistors
        errors = []
        for energy in ENERGIES_MEV:
            predicted = float(channel.held(energy, "low"))
            errors.append(predicted - held[energy])
            print(f"held_{energy}mev_mv = {held[energy] * 1e3:.4f}")
            print(f"model_held_{energy}mev_mv = {predicted * 1e3:.4f}")
        agreement = 100.0 * largest_magnitude(errors) / FULL_SCALE_V
        enc = model.enc_electrons(channel, noise, model.DETECTOR_PF * 1e-12, "high")

        print(f"model_gain_mv_per_mev = {channel.gain_mv_per_mev('low'):.4f}")
        print(f"model_gain_high_mv_per_mev = {channel.gain_mv_per_mev('high'):.4f}")
        print(f"model_cf_low_pf = {channel.amplifiers['low'].cf * 1e12:.4f}")
        print(f"model_cf_high_pf = {channel.amplifiers['high'].cf * 1e12:.4f}")
        print(f"model_pedestal_mv = {channel.detector.pedestal * 1e3:.4f}")
        print(f"shaper_fit_residual_pct = {100 * residual:.3f}")
        level_errors = [held - peak for level, (peak, held) in measured.items() if level > 0]
        print(f"level_error_mv = {1e3 * largest_magnitude(level_errors):.3f}")
        print(f"model_enc_e = {enc:.1f}")
        print(f"peak_ratio_pct = {abs(ratio):.4f}")
        print(f"agreement_pct_fs = {agreement:.4f}")

        # parameters for the long records
        parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
                      "amplifiers": {gain: asdict(value) for gain, value in channel.amplifiers.items()},
                      "shaper": asdict(channel.shaper), "detector": asdict(channel.detector),
                      "noise": asdict(noise),
                      "detector_runs": {f"{level:g}": list(values) for level, values in measured.items()},
                      "transistor_held_v": {str(energy): value for energy, value in held.items()}}
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1, default=float) + "\n")
    except (MeasureError, subprocess.TimeoutExpired, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
