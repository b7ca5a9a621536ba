"""Figures of the modulator from its simulated records."""

from dataclasses import dataclass

import numpy as np

SINC_TAPS = 64
MIN_NOISE_BINS = 8


class RecordError(ValueError):
    """A record that is too short, garbled or missing an event."""


def as_bits(bits):
    """Bits as +1/-1 floats, from 0/1 or +1/-1 input."""
    b = np.asarray(bits, dtype=float)
    if b.ndim != 1 or b.size == 0:
        raise RecordError("bit record is empty or not one-dimensional")
    if np.all((b == 0) | (b == 1)):
        return 2.0 * b - 1.0
    if np.all((b == -1) | (b == 1)):
        return b
    raise RecordError("bit record holds values other than 0/1 or -1/+1")


def sinc2_value(bits, taps=SINC_TAPS):
    """Last complete output of two cascaded boxcars of `taps` taps, in full-scale units.

    The cascade is 2 taps - 1 long, so the record must hold at least that many bits.
    """
    b = as_bits(bits)
    kernel = np.convolve(np.ones(taps), np.ones(taps)) / taps**2
    if b.size < kernel.size:
        raise RecordError(f"sinc2 needs {kernel.size} bits, the record has {b.size}")
    return float(np.dot(b[-kernel.size:], kernel[::-1]))


@dataclass(frozen=True)
class ToneSndr:
    db: float
    noise_bins: int


def tone_sndr(record, fs, f_tone, band, settle=0):
    """SNDR of a coherent tone in a bit stream or sampled record, Hann window.

    The tone must fall on a bin. Its power is taken from the three bins of the Hann main
    lobe, and the noise is summed over the other bins up to `band`, clear of DC's lobe
    (bins 0 and 1). A short record leaves few noise bins, and under MIN_NOISE_BINS the
    figure is refused.
    """
    b = np.asarray(record, dtype=float)
    if b.ndim != 1 or not np.all(np.isfinite(b)):
        raise RecordError("record is not a one-dimensional run of finite numbers")
    if np.all((b == 0) | (b == 1)):
        b = 2.0 * b - 1.0
    b = b[settle:]
    n = b.size
    tone_bin = f_tone * n / fs
    k_tone = int(round(tone_bin))
    if abs(tone_bin - k_tone) > 1e-3:
        raise RecordError(f"tone at {f_tone:g} Hz is not on a bin of a {n}-point record")
    k_band = int(np.floor(band * n / fs + 1e-9))
    noise_bins = [k for k in range(2, k_band + 1) if abs(k - k_tone) > 1]
    if k_tone < 3 or k_tone > k_band or len(noise_bins) < MIN_NOISE_BINS:
        raise RecordError(f"a {n}-point record leaves {len(noise_bins)} noise bins in the band "
                          f"beside the tone, at least {MIN_NOISE_BINS} are needed")

    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(n) / n)
    power = np.abs(np.fft.rfft(b * window)) ** 2
    signal = power[k_tone - 1:k_tone + 2].sum()
    noise = power[noise_bins].sum()
    if noise <= 0.0:
        raise RecordError("the record holds no noise in the band")
    return ToneSndr(db=float(10.0 * np.log10(signal / noise)), noise_bins=len(noise_bins))


def sndr_db(record, fs, f_tone, band, settle=0):
    return tone_sndr(record, fs, f_tone, band, settle).db


def valid_margin(t_valid, settled):
    """Margin of VALID over the latest of the named settling times, and that name."""
    if not settled:
        raise RecordError("no settling times given")
    name = max(settled, key=settled.get)
    return float(t_valid - settled[name]), name


def crossings(t, x, level, direction):
    """Times where x crosses level, rising (+1) or falling (-1), by linear interpolation."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 2:
        raise RecordError("waveform is empty or its time and value lengths differ")
    if np.any(np.diff(t) < 0):
        raise RecordError("waveform time is not monotonic")
    above = x > level
    if direction > 0:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = x[idx], x[idx + 1]
    return t[idx] + (level - x0) * (t[idx + 1] - t[idx]) / (x1 - x0)


def release_to_rise(t, release, rise, level):
    """Time from the last falling edge of `release` to the next rising edge of `rise`."""
    falls = crossings(t, release, level, -1)
    if falls.size == 0:
        raise RecordError("no release edge in the record")
    t_release = falls[-1]
    rises = crossings(t, rise, level, +1)
    rises = rises[rises > t_release]
    if rises.size == 0:
        raise RecordError("no rising edge after the release")
    return float(rises[0] - t_release), float(t_release)


def settle_time(t, x, tolerance, t_from, final=None):
    """Last time after t_from at which x lies outside final +- tolerance.

    The final value is the last sample unless given. A waveform that never leaves the
    band settles at t_from.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 2:
        raise RecordError("waveform is empty or its time and value lengths differ")
    if t_from >= t[-1]:
        raise RecordError("the record ends before the settling starts")
    if final is None:
        final = x[-1]
    keep = t >= t_from
    outside = np.abs(x[keep] - final) > tolerance
    if not outside.any():
        return float(t_from)
    last = np.nonzero(outside)[0][-1]
    times = t[keep]
    if last + 1 >= times.size:
        raise RecordError("the waveform has not settled by the end of the record")
    return float(times[last + 1])


def settled_before(t, x, edges, vdd, window, band=0.1):
    """Smallest time by which x has settled to a rail before each edge.

    The rail is the one nearest x at half a window after the edge, and x has settled once it
    stays within band * vdd of it up to that point. A level that settles after its edge gives
    a negative margin. The search runs from a window before each edge to half a window after.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.shape != x.shape or t.size < 2:
        raise RecordError("waveform is empty or its time and value lengths differ")
    if edges.size == 0:
        raise RecordError("no edges to measure against")
    if edges.min() - window < t[0] or edges.max() + window > t[-1]:
        raise RecordError("an edge lies within a window of the end of the record")
    margins = []
    for edge in edges:
        final = np.interp(edge + 0.5 * window, t, x)
        rail = vdd if final > 0.5 * vdd else 0.0
        keep = (t >= edge - window) & (t <= edge + 0.5 * window)
        times = t[keep]
        outside = np.nonzero(np.abs(x[keep] - rail) > band * vdd)[0]
        if outside.size == 0:
            margins.append(window)
            continue
        if outside[-1] + 1 >= times.size:
            raise RecordError(f"the level has not settled within half a window of the edge at {edge:.4g} s")
        margins.append(edge - times[outside[-1] + 1])
    return float(min(margins))


def mean_power(t, current, vdd, t_start, t_stop):
    """Mean of vdd times the supply current between t_start and t_stop (trapezoidal)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.shape != i.shape or t.size < 2:
        raise RecordError("waveform is empty or its time and value lengths differ")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise RecordError("the averaging window lies outside the record")
    grid = np.union1d(t[(t > t_start) & (t < t_stop)], [t_start, t_stop])
    values = np.interp(grid, t, i)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(vdd * charge / (t_stop - t_start))


def sample_bits(t, x, times, vdd, margin=0.2):
    """Logic levels of x at the given times; a level inside the margin band is an error."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise RecordError("no sampling instants")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise RecordError("a sampling instant lies outside the record")
    levels = np.interp(times, t, np.asarray(x, dtype=float)) / vdd
    unsure = (levels > margin) & (levels < 1.0 - margin)
    if unsure.any():
        k = int(np.nonzero(unsure)[0][0])
        raise RecordError(f"bit {k} at {times[k]:.4g} s sits at {levels[k]:.2f} of VDD")
    return (levels >= 0.5).astype(int)
