"""Behavioural model of the channel."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from epihold.measure import ELECTRON, FULL_SCALE_V, MeasureError

# Numbers that no simulation gives: the charge of 1 MeV in silicon (3.6 eV a pair), the full
# scales and detector of the specification, and the noise bench's integration band
CHARGE_PER_MEV = 44.5e-15
FULL_SCALE_MEV = {"low": 100.0, "high": 25.0}
DETECTOR_PF = 75.0
NOISE_BAND_HZ = (100.0, 100e6)


def _finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise MeasureError(f"{name}: a value is not a finite number")


# Charge amplifier

@dataclass
class Amplifier:
    """Step of the charge amplifier: S = Q / Cf (1 + k Q / Qfs), rising with tau_rise, decaying with tau_decay.

    Cf is the feedback capacitance that the block shows at the corner: the MIM units, the gain
    switch and the wiring, and the charge that the finite loop gain leaves on the detector
    ((Cdet + Cf) / (A0 Cf), about 0.02% at 90 dB of open-loop gain), which the block's own step holds.
    """

    cf: float
    bend: float
    full_scale: float
    tau_rise: float
    tau_decay: float
    idle: float

    def step(self, charge):
        charge = np.asarray(charge, dtype=float)
        return charge / self.cf * (1.0 + self.bend * charge / self.full_scale)

    def waveform(self, time, amplitude=1.0):
        """Unit amplifier step (falling), starting at time 0."""
        time = np.asarray(time, dtype=float)
        late = np.maximum(time, 0.0)
        shape = (1.0 - np.exp(-late / self.tau_rise)) * np.exp(-late / self.tau_decay)
        return -amplitude * np.where(time > 0, shape, 0.0)


def fit_amplifier_step(time, csa, t_charge):
    """Step height, rise and decay of one amplifier output after a charge at t_charge.

    Returns (step, tau_rise, tau_decay, idle, t_start). The step is the decay extrapolated back
    to the charge, so the discharge during the rise does not count as a loss of gain.
    """
    time, csa = np.asarray(time, float), np.asarray(csa, float)
    _finite("fit_amplifier_step", time, csa)
    before = (time > t_charge - 1e-6) & (time < t_charge - 0.02e-6)
    tail = (time > t_charge + 0.6e-6)
    if before.sum() < 10 or tail.sum() < 20:
        raise MeasureError("fit_amplifier_step: too few points before the charge or in the tail")
    idle = float(np.mean(csa[before]))
    drop = idle - csa
    if np.max(drop[tail]) <= 0:
        raise MeasureError("fit_amplifier_step: the amplifier output does not fall after the charge")

    # decay of the tail
    slope, offset = np.polyfit(time[tail] - t_charge, np.log(np.maximum(drop[tail], 1e-12)), 1)
    if slope >= 0:
        raise MeasureError("fit_amplifier_step: the tail does not decay")
    tau_decay = -1.0 / slope
    step = math.exp(offset)

    # rise against the extrapolated decay
    edge = (time > t_charge - 0.02e-6) & (time < t_charge + 0.6e-6)

    def rise_error(params):
        start, tau = params
        height = step * math.exp((t_charge - start) / tau_decay)
        model = Amplifier(1.0, 0.0, 1.0, abs(tau), tau_decay, 0.0).waveform(time[edge] - start, height)
        return model + drop[edge]

    found = optimize.least_squares(rise_error, [t_charge - 0.01e-6, 50e-9], x_scale=[1e-8, 1e-8])
    t_start, tau_rise = float(found.x[0]), abs(float(found.x[1]))
    step *= math.exp((t_charge - t_start) / tau_decay)
    _finite("fit_amplifier_step", step, tau_rise, tau_decay)
    return step, tau_rise, tau_decay, idle, t_start


def amplifier_from_runs(runs, full_scale_charge):
    """Amplifier of one gain from (charge, step, tau_rise, tau_decay, idle) at a small and a full-scale charge."""
    if len(runs) != 2:
        raise MeasureError("amplifier_from_runs: needs a small and a full-scale run")
    (q1, s1, rise, decay, idle), (q2, s2, _, _, _) = sorted(runs)
    if not (0 < q1 < q2 and s1 > 0 and s2 > 0):
        raise MeasureError("amplifier_from_runs: charges and steps must be positive and distinct")

    # S / Q = (1 + k Q / Qfs) / Cf through both points
    g1, g2 = s1 / q1, s2 / q2
    bend_per_charge = (g2 / g1 - 1.0) / (q2 - q1 * g2 / g1)
    cf = (1.0 + bend_per_charge * q1) / g1
    return Amplifier(cf, bend_per_charge * full_scale_charge, full_scale_charge, rise, decay, idle)


# Shaper

@dataclass
class Shaper:
    """CR-RC3 from the amplifier output to the shaper output, with the output filter's pole.

    H(s) = K (1 + s tau_zero) / ((1 + s tau1) (1 + s / (w0 q) + s^2 / w0^2) (1 + s tau3) (1 + s tau_out))
    """

    gain: float
    tau_zero: float
    tau1: float
    w0: float
    q: float
    tau3: float
    tau_out: float

    def system(self, time_scale=1.0):
        # Scale the shaping poles only, so that the zero still cancels the amplifier's decay.
        tau1, tau3, tau_out = (value * time_scale for value in (self.tau1, self.tau3, self.tau_out))
        w0 = self.w0 / time_scale
        numerator = self.gain * np.array([self.tau_zero, 1.0])
        denominator = np.polymul([tau1, 1.0], [1.0 / w0 ** 2, 1.0 / (w0 * self.q), 1.0])
        denominator = np.polymul(np.polymul(denominator, [tau3, 1.0]), [tau_out, 1.0])
        return signal.lti(numerator, denominator)

    def response(self, time, drive, time_scale=1.0):
        """Shaper output deviation for an amplifier deviation sampled on a uniform time grid."""
        time = np.asarray(time, float)
        steps = np.diff(time)
        if time.size < 3 or np.ptp(steps) > 1e-6 * steps[0]:
            raise MeasureError("Shaper.response: needs a uniform time grid")
        _, output, _ = signal.lsim(self.system(time_scale), np.asarray(drive, float), time - time[0])
        return output


def crrc_peak(order, tau):
    """Peak and its time of an ideal CR-RC^n step response with equal time constants."""
    return order ** order * math.exp(-order) / math.factorial(order), order * tau


def fit_shaper(time, csa, shaper, t_charge, span=7.5e-6, grid=5e-9):
    """Shaper fitted to one small-signal run: amplifier output in, shaper output out."""
    time, csa, shaper = (np.asarray(value, float) for value in (time, csa, shaper))
    _finite("fit_shaper", time, csa, shaper)
    before = (time > t_charge - 1e-6) & (time < t_charge - 0.02e-6)
    if before.sum() < 10 or time[-1] < t_charge + span:
        raise MeasureError("fit_shaper: the run does not cover the baseline and the pulse")
    uniform = np.arange(t_charge - 0.2e-6, t_charge + span, grid)
    drive = np.interp(uniform, time, csa) - np.mean(csa[before])
    target = np.interp(uniform, time, shaper) - np.mean(shaper[before])
    peak = np.max(np.abs(target))
    if peak <= 0:
        raise MeasureError("fit_shaper: the shaper output does not move")
    step = drive[np.argmax(np.abs(drive))]

    def error(params):
        model = Shaper(*params).response(uniform, drive)
        return (model - target) / peak

    # start from four equal poles of 0.36 us, whose impulse response peaks at 0.224 / tau
    tau, tau_zero = 0.36e-6, 20e-6
    signed_peak = target[np.argmax(np.abs(target))]
    start = [signed_peak / step * tau / (tau_zero * 0.224), tau_zero, tau, 1 / tau, 0.67, tau, 50e-9]
    lower = [-np.inf, 1e-6, 10e-9, 0.1 / tau, 0.3, 10e-9, 1e-9]
    upper = [np.inf, 1e-3, 3e-6, 10 / tau, 3.0, 3e-6, 1e-6]
    scale = [0.1, 1e-6, 1e-7, 1e6, 0.1, 1e-7, 1e-8]
    found = optimize.least_squares(error, start, bounds=(lower, upper), x_scale=scale)
    fitted = Shaper(*found.x)
    residual = float(np.max(np.abs(found.fun)))
    return fitted, residual


# Peak detector

@dataclass
class Detector:
    """Held peak over baseline: pedestal + P (1 + b0 + b1 u + b2 u^2), u = P / full scale."""

    pedestal: float
    bend: tuple

    def held(self, peak):
        peak = np.asarray(peak, float)
        share = peak / FULL_SCALE_V
        return self.pedestal + peak * (1.0 + np.polyval(self.bend[::-1], share))


def fit_detector(pedestal, peaks, held):
    """Bend of shaper and peak detector from held peaks against the shaper's linear peaks."""
    peaks, held = np.asarray(peaks, float), np.asarray(held, float)
    _finite("fit_detector", pedestal, peaks, held)
    if peaks.size < 3 or peaks.shape != held.shape or np.any(peaks <= 0):
        raise MeasureError("fit_detector: needs three or more positive levels")
    ratio = (held - pedestal) / peaks - 1.0
    coefficients = np.polyfit(peaks / FULL_SCALE_V, ratio, min(2, peaks.size - 2))[::-1]
    return Detector(float(pedestal), tuple(float(value) for value in coefficients))


# Channel

@dataclass
class Channel:
    amplifiers: dict
    shaper: Shaper
    detector: Detector
    grid: float = 5e-9
    span: float = 8e-6

    def shaper_gain(self, gain, time_scale=1.0):
        """Shaper peak per volt of amplifier step in one gain."""
        amplifier = self.amplifiers[gain]
        time = np.arange(0.0, self.span * time_scale, self.grid * time_scale)
        output = self.shaper.response(time, amplifier.waveform(time - 5 * self.grid * time_scale), time_scale)
        return float(np.max(output))

    def peak(self, energy_mev, gain):
        charge = np.asarray(energy_mev, float) * CHARGE_PER_MEV
        return self.amplifiers[gain].step(charge) * self.shaper_gain(gain)

    def held(self, energy_mev, gain="low"):
        """Held peak over baseline in volts."""
        return self.detector.held(self.peak(energy_mev, gain))

    def peaking_time(self, gain="high", time_scale=1.0):
        """Time from the amplifier's step to the shaper's maximum."""
        amplifier = self.amplifiers[gain]
        time = np.arange(0.0, self.span * time_scale, self.grid * time_scale)
        output = self.shaper.response(time, amplifier.waveform(time - 5 * self.grid * time_scale), time_scale)
        return float(time[np.argmax(output)] - 5 * self.grid * time_scale)

    def gain_mv_per_mev(self, gain="low"):
        scale = FULL_SCALE_MEV[gain]
        return float((self.held(scale, gain) - self.held(0.1 * scale, gain)) / (0.9 * scale) * 1e3)


def load(parameters):
    """Channel and noise from the parameters that the model bench writes."""
    try:
        amplifiers = {gain: Amplifier(**values) for gain, values in parameters["amplifiers"].items()}
        detector = parameters["detector"]
        channel = Channel(amplifiers, Shaper(**parameters["shaper"]),
                          Detector(detector["pedestal"], tuple(detector["bend"])))
        noise = Noise(**parameters["noise"])
    except (KeyError, TypeError) as error:
        raise MeasureError(f"model parameters: {error}") from error
    if set(amplifiers) != {"low", "high"}:
        raise MeasureError("model parameters: both gains are needed")
    return channel, noise


# Noise

@dataclass
class Noise:
    """Input-referred current noise: S_i(f) = b + (2 pi f)^2 [(Cdet + c_input)^2 (a + af / f) + d]."""

    white: float
    flicker: float
    parallel: float
    fixed_series: float
    c_input: float

    def density(self, freq, cdet):
        freq = np.asarray(freq, float)
        omega = 2 * math.pi * freq
        series = (cdet + self.c_input) ** 2 * (self.white + self.flicker / freq) + self.fixed_series
        return self.parallel + omega ** 2 * series


def split_noise(freq, densities):
    """Series white, 1/f and parallel densities from input-referred current noise at three detector capacitances.

    densities maps Cdet in farads to S_i(f) in A^2/Hz. At each frequency S_i is quadratic in Cdet,
    S_i = alpha + beta Cdet + gamma Cdet^2, with gamma = w^2 e_s^2 and beta = 2 w^2 e_s^2 c_input.
    """
    freq = np.asarray(freq, float)
    capacitances = sorted(densities)
    if len(capacitances) != 3:
        raise MeasureError("split_noise: needs three detector capacitances")
    table = np.array([np.asarray(densities[c], float) for c in capacitances])
    _finite("split_noise", freq, table)
    if table.shape[1] != freq.size or np.any(table <= 0):
        raise MeasureError("split_noise: each spectrum must be positive and match the frequencies")
    omega2 = (2 * math.pi * freq) ** 2
    design = np.array([[1.0, c, c * c] for c in capacitances])
    alpha, beta, gamma = np.linalg.solve(design, table)
    series = gamma / omega2
    band = (freq > 1e3) & (freq < 1e6)
    if not np.any(band) or np.any(series[band] <= 0):
        raise MeasureError("split_noise: no positive series density between 1 kHz and 1 MHz")
    c_input = float(np.median(beta[band] / (2 * gamma[band])))

    # series density a + af / f
    white_band = (freq > 1e4) & (freq < 1e6)
    weights = 1.0 / series[white_band]
    basis = np.vstack([np.ones(white_band.sum()), 1.0 / freq[white_band]]).T
    white, flicker = np.linalg.lstsq(basis * weights[:, None], series[white_band] * weights, rcond=None)[0]
    if white <= 0:
        raise MeasureError("split_noise: the white series density is not positive")
    flicker = max(float(flicker), 0.0)

    # the rest does not move with Cdet: a parallel white part and the shaper's own series part
    rest = alpha - gamma * c_input ** 2
    basis = np.vstack([np.ones(freq.size), omega2]).T
    weights = 1.0 / np.maximum(np.abs(rest), 1e-40)
    parallel, fixed_series = np.linalg.lstsq(basis * weights[:, None], rest * weights, rcond=None)[0]
    return Noise(float(white), flicker, max(float(parallel), 0.0), max(float(fixed_series), 0.0), c_input)


def weighting(channel, gain, freq, time_scale=1.0):
    """|W(f)|^2: charge-to-output transfer over the peak that a unit charge gives."""
    amplifier = channel.amplifiers[gain]
    omega = 2 * math.pi * np.asarray(freq, float)
    s = 1j * omega
    shaper = channel.shaper.system(time_scale)
    # amplifier: charge Q gives a step Q / Cf with its rise and decay (Laplace of the unit waveform)
    rise, decay = amplifier.tau_rise, amplifier.tau_decay
    unit = 1.0 / (s + 1.0 / decay) - 1.0 / (s + 1.0 / decay + 1.0 / rise)
    transfer = unit / amplifier.cf * np.polyval(shaper.num, s) / np.polyval(shaper.den, s)
    peak_per_charge = channel.shaper_gain(gain, time_scale) / amplifier.cf
    return np.abs(transfer) ** 2 / peak_per_charge ** 2


def enc_electrons(channel, noise, cdet, gain="high", time_scale=1.0, points=4001):
    """Equivalent noise charge from the weighting integral over the noise band."""
    freq = np.logspace(math.log10(NOISE_BAND_HZ[0]), math.log10(NOISE_BAND_HZ[1]), points)
    power = noise.density(freq, cdet) * weighting(channel, gain, freq, time_scale)
    return math.sqrt(float(np.trapezoid(power, freq))) / ELECTRON


def white_series_enc_crrc(density, capacitance, tau, order):
    """Closed form of the white series ENC (electrons) of an ideal CR-RC^n shaper with equal time constants.

    A charge on C gives w(t) = (x^n exp(-x)) / (n^n exp(-n)) per unit of its peak, x = t / tau.
    By Parseval, white series noise of e^2 (V^2/Hz, one-sided) gives ENC^2 = e^2 C^2 / 2 * integral of w'(t)^2,
    and integral of (n x^(n-1) - x^n)^2 exp(-2x) dx = n^2 (2n-2)! / 2^(2n-1) - 2n (2n-1)! / 2^(2n) + (2n)! / 2^(2n+1).
    """
    n = order
    shape = (n * n * math.factorial(2 * n - 2) / 2 ** (2 * n - 1) - 2 * n * math.factorial(2 * n - 1) / 2 ** (2 * n)
             + math.factorial(2 * n) / 2 ** (2 * n + 1))
    scale = math.exp(n) / n ** n
    return math.sqrt(density * capacitance ** 2 / 2 * scale ** 2 * shape / tau) / ELECTRON
