"""Behavioural model of the modulator loop with the errors of its blocks, and its figures."""

import dataclasses
import json
import math
import warnings
from dataclasses import dataclass, replace

import numpy as np

from . import loop, spectrum
from .transfer import Loop

# samples of noise and input terms prepared at a time
CHUNK = 4096


@dataclass(frozen=True)
class Parameters:
    # signed loop coefficients, fitted from the circuit or at their design values
    a1: float = loop.A1
    b1: float = loop.A1
    c1: float = loop.C1
    b2: float = loop.B2
    k1: float = loop.K1
    k2: float = loop.K2
    b3: float = loop.B3
    m1: float = 0.0
    # input capacitors over the integrating one
    load1: float = 0.2
    load2: float = 0.3917
    vref: float = 0.5
    # OTA input error (differential volts) as a polynomial of the output, lowest order first
    ota1_error: tuple = ()
    ota2_error: tuple = ()
    # the amplifiers' output range and the range over which their error polynomials were
    # fitted (differential volts); beyond it the polynomial holds its end value
    swing1: float = np.inf
    swing2: float = np.inf
    error_range: float = np.inf
    # settling time constant (s) and slew rate (V/s, differential)
    tau1: float = 0.0
    slew1: float = np.inf
    tau2: float = 0.0
    slew2: float = np.inf
    t_settle: float = 15.3e-9
    # offset that each integrator adds a cycle (charge injection, amplifier offset)
    offset1: float = 0.0
    offset2: float = 0.0
    # quantizer, at the summing node at the design scale
    q_offset: float = 0.0
    q_hysteresis: float = 0.0
    # rms per sample, referred to each stage's input
    noise1: float = 0.0
    noise2: float = 0.0
    noise_q: float = 0.0

    @classmethod
    def ideal(cls):
        return cls()

    @classmethod
    def from_json(cls, path, missing_ok=False):
        """Parameters from the parameters.json that the model bench leaves in its run folder.

        An unknown field or a value that is not a number is an error. So is a missing field,
        unless missing_ok, when it keeps its default with a warning (a file written before
        the field was added).
        """
        try:
            with open(path) as handle:
                values = json.load(handle)
        except OSError as error:
            raise ValueError(f"cannot read {path}: {error.strerror}") from error
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from error
        if not isinstance(values, dict):
            raise ValueError(f"{path} holds no parameter set")

        known = {field.name: field for field in dataclasses.fields(cls)}
        unknown = sorted(set(values) - set(known))
        if unknown:
            raise ValueError(f"{path} has unknown fields: {', '.join(unknown)}")
        missing = [name for name in known if name not in values]
        if missing and not missing_ok:
            raise ValueError(f"{path} has no {', '.join(missing)}")
        if missing:
            warnings.warn(f"{path} has no {', '.join(missing)}, kept at the defaults", stacklevel=2)

        def number(name, value):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise ValueError(f"{path}: {name} = {value!r} is not a number")
            return float(value)

        for name, value in values.items():
            if isinstance(known[name].default, tuple):
                if not isinstance(value, list):
                    raise ValueError(f"{path}: {name} is not a list of numbers")
                values[name] = tuple(number(name, item) for item in value)
            else:
                values[name] = number(name, value)
        return cls(**values)

    def linear_loop(self):
        """The linear loop of these coefficients with the leak and gain of each integrator."""
        p1, g1 = _Integrator(self.ota1_error, self.load1, self.tau1, np.inf, self.t_settle,
                             self.vref).linear()
        p2, g2 = _Integrator(self.ota2_error, self.load2, self.tau2, np.inf, self.t_settle,
                             self.vref).linear()
        return Loop(a1=g1 * self.a1, b1=g1 * self.b1, c1=g2 * self.c1, b2=g2 * self.b2,
                    k1=self.k1, k2=self.k2, b3=self.b3, p1=p1, p2=p2, m1=g1 * self.m1)


class _Integrator:
    """One switched-capacitor integrator: its charge balance and its settling."""

    def __init__(self, error, load, tau, slew, t_settle, vref, swing=np.inf, error_range=np.inf):
        # the error polynomial in full-scale units, e(x vref) / vref
        self.error = tuple(c * vref ** (i - 1) for i, c in enumerate(error))
        self.swing = swing / vref
        self.error_range = error_range / vref
        self.load = load
        self.tau = tau
        self.t_settle = t_settle
        self.slew = slew / vref
        self.lost = load / (1.0 + load)
        self.linear_tail = np.exp(-t_settle / tau) if tau > 0.0 else 0.0

    def linear(self):
        """Pole and charge gain of v' = p v + g charge for the linear part of the errors."""
        slope = self.error[1] if len(self.error) > 1 else 0.0
        gain = 1.0 / (1.0 + (1.0 + self.load) * slope)
        pole = (1.0 + slope) * gain
        kept = self.lost * self.linear_tail
        return (1.0 - kept) * pole + kept, (1.0 - kept) * gain

    def _error(self, v):
        if np.isfinite(self.error_range):
            v = np.clip(v, -self.error_range, self.error_range)
        result = self.error[-1]
        for c in self.error[-2::-1]:
            result = result * v + c
        return result

    def step(self, v, charge):
        """Output at the end of the next phase 1, from the output v and the charge packet."""
        target = v + charge
        if self.error:
            # Summing-node charge with the OTA's input error: v' + (1 + load) e(v') =
            # v + e(v) + charge. The fixed point contracts by about (1 + load) / A a step,
            # so three steps from e(v') = e(v) are plenty.
            held = self._error(v)
            before = target + held
            target = before - (1.0 + self.load) * held
            for _ in range(3):
                target = before - (1.0 + self.load) * self._error(target)
        if np.isfinite(self.swing):
            target = np.clip(target, -self.swing, self.swing)
        if self.tau <= 0.0:
            return target

        swing = target - v
        if np.isinf(self.slew):
            left = swing * self.linear_tail
        else:
            # a swing that slews through the whole phase is short by what the slew left
            size = np.abs(swing)
            t_slew = size / self.slew - self.tau
            settling = np.minimum(t_slew, self.t_settle)
            slewed = self.slew * self.tau * np.exp((settling - self.t_settle) / self.tau)
            clipped = size - self.slew * self.t_settle
            left = np.sign(swing) * np.where(t_slew <= 0.0, size * self.linear_tail,
                                             np.where(t_slew < self.t_settle, slewed, clipped))
        # Phase 2 ends with the summing node at -left / (1 + load). In phase 1 the OTA settles with
        # Ci alone, so that node voltage moves to the output and the input capacitors' share is lost.
        return target - self.lost * left


def simulate(params, u, seed=0, v1=0.0, v2=0.0, d_prev=-1, states=False):
    """Bits (+1/-1) of the loop for the input u, one record of shape (N,) or R of shape (R, N).

    Records run side by side, so a batch costs little more than one record. The noise of
    each source is drawn from its own stream of the seed, so turning one source on leaves the
    others as they were. With states=True the states v1, v2 and the summing node y of every
    sample are returned too, each of the shape of the bits.

    On this machine 16 records of 2^18 samples take 3 to 4.5 s of one core on the ideal loop
    and about 30 s with every error on.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim not in (1, 2) or u.shape[-1] == 0:
        raise ValueError(f"the input of shape {u.shape} is neither one record nor a stack of them")
    inputs = np.atleast_2d(u).T
    samples, count = inputs.shape

    first = _Integrator(params.ota1_error, params.load1, params.tau1, params.slew1, params.t_settle,
                        params.vref, params.swing1, params.error_range)
    second = _Integrator(params.ota2_error, params.load2, params.tau2, params.slew2, params.t_settle,
                         params.vref, params.swing2, params.error_range)

    # The noise is an estimate sized from .noise and kT/C, because ngspice has no periodic
    # noise analysis and its devices are silent in a transient run.
    streams = [np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(3)]
    rms = (params.noise1, params.noise2, params.noise_q)

    v1 = np.broadcast_to(np.asarray(v1, dtype=float), (count,)).copy()
    v2 = np.broadcast_to(np.asarray(v2, dtype=float), (count,)).copy()
    d_prev = np.broadcast_to(np.asarray(d_prev, dtype=float), (count,)).copy()
    bits = np.empty((samples, count))
    if states:
        history = {name: np.empty((samples, count)) for name in ("v1", "v2", "y")}

    for start in range(0, samples, CHUNK):
        block = inputs[start:start + CHUNK]
        w1, w2, wq = (s.standard_normal(block.shape) * r if r > 0.0 else None
                      for s, r in zip(streams, rms))

        # input and noise terms of each equation
        drive_q = params.b3 * block
        if params.q_offset:
            drive_q = drive_q + params.q_offset
        if wq is not None:
            drive_q = drive_q + wq
        drive1 = params.b1 * (block + w1) if w1 is not None else params.b1 * block
        drive2 = params.b2 * block
        if params.offset1:
            drive1 = drive1 + params.offset1
        if params.offset2:
            drive2 = drive2 + params.offset2
        if w2 is not None:
            drive2 = drive2 + params.c1 * w2

        for row in range(block.shape[0]):
            # quantizer
            y = params.k1 * v1 + params.k2 * v2 + drive_q[row]
            if params.q_hysteresis:
                y = y + params.q_hysteresis * d_prev
            d = np.where(y >= 0.0, 1.0, -1.0)

            # integrator 1, input and DAC on one capacitor
            charge1 = drive1[row] - params.a1 * d
            if params.m1:
                charge1 = charge1 - params.m1 * d_prev

            # integrator 2, from v1 of this sample
            charge2 = params.c1 * v1 + drive2[row]

            index = start + row
            bits[index] = d
            if states:
                history["v1"][index] = v1
                history["v2"][index] = v2
                history["y"][index] = y
            v1 = first.step(v1, charge1)
            v2 = second.step(v2, charge2)
            d_prev = d

    def shaped(x):
        return x[:, 0] if u.ndim == 1 else np.ascontiguousarray(x.T)

    if states:
        return shaped(bits), {name: shaped(x) for name, x in history.items()}
    return shaped(bits)


# figures of the model

SETTLE = 1024
SWEEP_LEVELS_DBFS = tuple(float(level) for level in range(-40, 0))
GAIN_LEVELS_DBFS = (-2.0, -20.0)
STF_LEVELS_DBFS = (-6.0, -12.0, -20.0)
STF_FREQUENCIES_HZ = (2e6, 4e6, 6e6, 8e6, 10e6, 12e6, 14e6)
STF_POINTS = 2**14
IM3_POINTS = 2**18
IM3_RECORDS = 16
IM3_WANTED_DBFS = -20.0
IM3_INTERFERER_DBFS = -12.0
IM3_LEVELS_DBFS = (IM3_WANTED_DBFS, IM3_INTERFERER_DBFS, IM3_INTERFERER_DBFS)
# spectrum.choose_im3_bins(2**18): the least detuned set that leaves 2f1 - f2 clear
IM3_BINS = (1725, 13793, 24150)


def _amplitude(level_dbfs):
    return 10.0 ** (np.asarray(level_dbfs, dtype=float) / 20.0)


def _tones(bins, amplitudes, phases, n, settle):
    """Sum of cosines on bins, phase phi at the first sample after the settling ones."""
    m = np.arange(-settle, n) / n
    u = np.zeros((len(phases), m.size))
    for k, a, phi in zip(bins, amplitudes, np.asarray(phases).T):
        if a:
            u += a * np.cos(2.0 * np.pi * k * m[np.newaxis, :] + phi[:, np.newaxis])
    return u


@dataclass(frozen=True)
class Sweep:
    levels_dbfs: np.ndarray
    sndr_db: np.ndarray
    quantizer_gain: np.ndarray
    peak_db: float
    peak_level_dbfs: float
    # bits after settling, one record a level
    bits: np.ndarray


def quantizer_gain(y, d):
    """Least-squares gain of the decisions on the summing node, <y d> / <y^2>, one a record."""
    y = np.atleast_2d(y)
    d = np.atleast_2d(d)
    return np.sum(y * d, axis=1) / np.sum(y * y, axis=1)


def sndr_peak(params, levels_dbfs=SWEEP_LEVELS_DBFS, n=2**16, seed=1, settle=SETTLE):
    """SNDR of a tone near 194.25 kHz over a sweep of input levels, run as one batch.

    Each level gets its own tone phase from the seed. The quantizer's effective gain of each
    level is read from the same runs.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    k = spectrum.nearest_bin(spectrum.WANTED_HZ, n)
    phases = np.random.default_rng([seed, 1]).uniform(0.0, 2.0 * np.pi, (levels.size, 1))
    u = _tones([k], [1.0], phases, n, settle) * _amplitude(levels)[:, np.newaxis]
    bits, states = simulate(params, u, seed=[seed, 2], states=True)
    sndr = spectrum.sndr_db(bits[:, settle:], k * loop.FS_HZ / n, length=n)
    gain = quantizer_gain(states["y"][:, settle:], bits[:, settle:])
    level, peak = spectrum.largest(list(levels), sndr)
    return Sweep(levels, sndr, gain, peak, float(level), bits[:, settle:])


def stf_time_domain(params, levels_dbfs=STF_LEVELS_DBFS, frequencies_hz=STF_FREQUENCIES_HZ,
                    n=STF_POINTS, seed=1, settle=SETTLE):
    """Gain from a lone tone beyond the notch to the bits, largest over the frequencies.

    Returns for each level the largest gain in dB, its frequency and the gain of every
    frequency.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    bins = [int(round(f * n / loop.FS_HZ)) for f in frequencies_hz]
    rows = [(level, k) for level in levels for k in bins]
    phases = np.random.default_rng([seed, 3]).uniform(0.0, 2.0 * np.pi, len(rows))
    m = np.arange(-settle, n) / n
    u = np.array([_amplitude(level) * np.cos(2.0 * np.pi * k * m + phi)
                  for (level, k), phi in zip(rows, phases)])
    bits = simulate(params, u, seed=[seed, 4])[:, settle:]

    result = {}
    for level in levels:
        gains = np.array([spectrum.tone_gain_db(bits[i], k * loop.FS_HZ / n, _amplitude(level))
                          for i, (row_level, k) in enumerate(rows) if row_level == level])
        f_hz = [k * loop.FS_HZ / n for k in bins]
        frequency, largest = spectrum.largest(f_hz, gains)
        result[float(level)] = {"gain_db": largest, "frequency_hz": frequency, "curve_db": gains}
    return result


def tone_phases(seed, records=IM3_RECORDS):
    """Phases of the wanted tone and the two interferers, one fixed seed a record."""
    return np.array([np.random.default_rng([seed, 5, r]).uniform(0.0, 2.0 * np.pi, 3)
                     for r in range(records)])


def im3_records(params, seed=1, bins=IM3_BINS, n=IM3_POINTS, records=IM3_RECORDS, settle=SETTLE,
                levels_dbfs=IM3_LEVELS_DBFS):
    """Bits after settling of the IM3 records, one a row, and the tone phases of each.

    A level of None leaves its tone out, with the phases drawn as before.
    """
    phases = tone_phases(seed, records)
    amplitudes = [0.0 if level is None else float(_amplitude(level)) for level in levels_dbfs]
    bits = simulate(params, _tones(bins, amplitudes, phases, n, settle), seed=[seed, 6])
    return bits[:, settle:], phases


def product_stf(params, bins=IM3_BINS, n=IM3_POINTS):
    """The linear loop's STF at the 2f1 - f2 bin, which refers the product to the input."""
    _, product = spectrum.product_bins(bins, n)
    return params.linear_loop().transfers(product * loop.FS_HZ / n)[0][0]


def im3(params, seed=1, bins=IM3_BINS, n=IM3_POINTS, records=IM3_RECORDS, settle=SETTLE,
        levels_dbfs=IM3_LEVELS_DBFS):
    """IM3 of the wanted tone and the two interferers, referred to the input."""
    bits, phases = im3_records(params, seed, bins, n, records, settle, levels_dbfs)
    return spectrum.intermodulation(bits, n, bins, phases, product_stf(params, bins, n),
                                    IM3_INTERFERER_DBFS)


def model_summary(params, seed=1):
    """Every figure of the model for the bench.

    On this machine the ideal loop takes about 9 s of one core and a loop with every error on
    about 45 s.
    """
    sweep = sndr_peak(params, seed=seed)
    gains = dict(zip(sweep.levels_dbfs, sweep.quantizer_gain))
    stf = stf_time_domain(params, seed=seed)
    product = im3(params, seed=seed)
    ideal = im3(Parameters.ideal(), seed=seed)
    return {
        "sndr_peak_db": sweep.peak_db,
        "sndr_peak_level_dbfs": sweep.peak_level_dbfs,
        "im3_dbc": product["im3_dbc"],
        "im3_bin_worst_dbc": product["im3_bin_worst_dbc"],
        "im3_floor_dbc": product["im3_floor_dbc"],
        "im3_ideal_dbc": ideal["im3_dbc"],
        "quantizer_gain_m2": float(gains[-2.0]),
        "quantizer_gain_m20": float(gains[-20.0]),
        "stf_td_m6_db": stf[-6.0]["gain_db"],
        "stf_td_m12_db": stf[-12.0]["gain_db"],
        "stf_td_m20_db": stf[-20.0]["gain_db"],
    }


# Each error alone on the ideal loop. The capacitor ratios, vref and the phase-2 time are
# kept in every case, because finite gain and settling act through them.
ERROR_GROUPS = {
    "finite gain": ("ota1_error", "ota2_error"),
    "settling and slew": ("tau1", "slew1", "tau2", "slew2"),
    "coefficients": ("a1", "b1", "c1", "b2", "k1", "k2", "b3", "m1"),
    "offsets": ("offset1", "offset2", "q_offset"),
    "comparator memory": ("q_hysteresis",),
    "noise": ("noise1", "noise2", "noise_q"),
}


def error_budget(params, seed=1):
    """sndr_peak_db and im3_dbc of each group of errors alone, and of all of them."""
    base = replace(Parameters.ideal(), load1=params.load1, load2=params.load2, vref=params.vref,
                   t_settle=params.t_settle)
    cases = {"none": base}
    for group, fields in ERROR_GROUPS.items():
        cases[group] = replace(base, **{field: getattr(params, field) for field in fields})
    cases["all"] = params

    budget = {}
    for group, case in cases.items():
        budget[group] = {"sndr_peak_db": sndr_peak(case, seed=seed).peak_db,
                         "im3_dbc": im3(case, seed=seed)["im3_dbc"]}
    return budget
