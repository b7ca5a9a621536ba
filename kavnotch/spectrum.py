"""Spectral measurements on records of the modulator's output."""

import numpy as np

from .loop import BAND_HZ, FS_HZ
from .measure import RecordError

# 4-term Blackman-Harris
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
# a tone on a bin covers the bins less than LOBE away, and the window's first null is at LOBE
LOBE = 4
MIN_NOISE_BINS = 8

WANTED_HZ = 194.25e3
INTERFERER_HZ = (1.554e6, 2.7195e6)
BIN_TOLERANCE = 1e-3
PRODUCT_ORDER = 15
PRODUCT_CLEARANCE = 6


def window(n):
    phase = 2.0 * np.pi * np.arange(n) / n
    return sum((-1) ** i * a * np.cos(i * phase) for i, a in enumerate(WINDOW_TERMS))


def as_records(records, length=None):
    """Records as a 2-D float array (one record a row), checked for shape and finite values."""
    x = np.asarray(records, dtype=float)
    if x.ndim == 1:
        x = x[np.newaxis, :]
    if x.ndim != 2 or x.size == 0:
        raise RecordError(f"records of shape {np.shape(records)} are neither one record nor a stack of them")
    if length is not None and x.shape[1] != length:
        raise RecordError(f"a record holds {x.shape[1]} samples, expected {length}")
    if not np.all(np.isfinite(x)):
        raise RecordError("a record holds a value that is not finite")
    return x


def amplitudes(records):
    """Windowed spectrum scaled so that a cosine A cos(2 pi k m / n + phi) on bin k reads A exp(j phi)."""
    w = window(records.shape[1])
    return np.fft.rfft(records * w, axis=1) * (2.0 / w.sum())


def on_bin(f_hz, n, fs=FS_HZ):
    position = f_hz * n / fs
    k = int(round(position))
    if abs(position - k) > 1e-3:
        raise RecordError(f"a tone at {f_hz:g} Hz is not on a bin of a {n}-point record")
    return k


def nearest_bin(f_hz, n, fs=FS_HZ, tolerance=BIN_TOLERANCE):
    k = int(round(f_hz * n / fs))
    if k < 1 or abs(k * fs / n / f_hz - 1.0) > tolerance:
        raise RecordError(f"no bin of a {n}-point record lies within {tolerance:.2%} of {f_hz:g} Hz")
    return k


def largest(keys, values):
    """The key of the largest value and that value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(keys):
        raise RecordError("nothing to pick the largest of")
    if not np.all(np.isfinite(values)):
        raise RecordError("a value to pick the largest of is not finite")
    i = int(np.argmax(values))
    return keys[i], float(values[i])


# signal to noise and distortion

def sndr_db(records, f_tone, fs=FS_HZ, band=BAND_HZ, length=None):
    """SNDR over the band of a tone on a bin, one figure a record.

    Power is summed over bins, so the tone takes its main lobe and the noise every other bin
    of the band clear of DC's lobe. Harmonics and pattern tones in the band count as noise.
    """
    single = np.ndim(records) == 1
    x = as_records(records, length)
    n = x.shape[1]
    k_tone = on_bin(f_tone, n, fs)
    k_band = int(np.floor(band * n / fs + 1e-9))
    bins = np.arange(LOBE, k_band + 1)
    noise_bins = bins[np.abs(bins - k_tone) >= LOBE]
    if k_tone < 2 * LOBE or k_tone + LOBE > k_band or noise_bins.size < MIN_NOISE_BINS:
        raise RecordError(f"a {n}-point record leaves too few bins for the tone and the band")

    power = np.abs(np.fft.rfft(x * window(n), axis=1)) ** 2
    signal = power[:, k_tone - LOBE + 1:k_tone + LOBE].sum(axis=1)
    noise = power[:, noise_bins].sum(axis=1)
    if np.any(noise <= 0.0):
        raise RecordError("a record holds no noise in the band")
    result = 10.0 * np.log10(signal / noise)
    return float(result[0]) if single else result


def tone_gain_db(records, f_tone, amplitude, fs=FS_HZ):
    """Amplitude at the tone's bin over the input amplitude, in dB, one figure a record."""
    single = np.ndim(records) == 1
    x = as_records(records)
    k = on_bin(f_tone, x.shape[1], fs)
    if not amplitude > 0.0:
        raise RecordError("the input amplitude must be positive")
    result = 20.0 * np.log10(np.abs(amplitudes(x)[:, k]) / amplitude)
    return float(result[0]) if single else result


# third-order intermodulation

def product_bins(bins, n, fs=FS_HZ, band=BAND_HZ):
    """Wanted and interferer bins ordered (k_wanted, k1, k2) so that 2 k1 - k2 lies in the band.

    The interferers may come in either order. Returns the ordering and the product's bin.
    """
    if len(bins) != 3:
        raise RecordError("an IM3 measurement takes three tones")
    wanted, first, second = (int(k) for k in bins)
    k_band = int(np.floor(band * n / fs + 1e-9))
    orders = [(first, second), (second, first)]
    inside = [(a, b) for a, b in orders if 0 < 2 * a - b <= k_band]
    if len(inside) != 1:
        raise RecordError(f"interferers on bins {first} and {second} put no single 2f1 - f2 "
                          "product in the band")
    k1, k2 = inside[0]
    return (wanted, k1, k2), 2 * k1 - k2


def near_products(bins, n, order=PRODUCT_ORDER, clearance=PRODUCT_CLEARANCE):
    """Products a fw + b f1 + c f2 up to `order` that alias to within `clearance` bins of 2 f1 - f2.

    Returns rows (a, b, c, bin). bins are (k_wanted, k1, k2) with 2 k1 - k2 the product.
    """
    wanted, k1, k2 = bins
    product = 2 * k1 - k2
    span = np.arange(-order, order + 1)
    a, b, c = (axis.ravel() for axis in np.meshgrid(span, span, span, indexing="ij"))
    itself = (a == 0) & (np.abs(b) == 2) & (c == -b // 2)
    keep = (np.abs(a) + np.abs(b) + np.abs(c) <= order) & ~itself
    a, b, c = a[keep], b[keep], c[keep]
    k = np.mod(a * wanted + b * k1 + c * k2, n)
    k = np.minimum(k, n - k)
    near = np.abs(k - product) <= clearance
    return np.column_stack([a[near], b[near], c[near], k[near]])


def bins_clear(bins, n, order=PRODUCT_ORDER, clearance=PRODUCT_CLEARANCE):
    """Whether 2f1 - f2 lies in the band with no other product near it."""
    try:
        ordered, _ = product_bins(bins, n)
    except RecordError:
        return False
    return near_products(ordered, n, order, clearance).shape[0] == 0


def choose_im3_bins(n, fs=FS_HZ, tolerance=BIN_TOLERANCE, order=PRODUCT_ORDER, clearance=PRODUCT_CLEARANCE):
    """Bins (k_wanted, k1, k2) within `tolerance` of the specified tones with a clear product.

    Of the sets that pass, the one with the least summed detuning is returned.
    """
    nominal = (WANTED_HZ,) + INTERFERER_HZ
    candidates = []
    for f_hz in nominal:
        centre = f_hz * n / fs
        span = np.arange(np.ceil(centre * (1 - tolerance)), np.floor(centre * (1 + tolerance)) + 1)
        candidates.append(span.astype(int))
    grid = np.array(np.meshgrid(*candidates, indexing="ij")).reshape(3, -1).T
    detuning = sum(np.abs(grid[:, i] * fs / n / nominal[i] - 1.0) for i in range(3))
    k_band = int(np.floor(BAND_HZ * n / fs + 1e-9))
    for row in grid[np.argsort(detuning, kind="stable")]:
        wanted, k1, k2 = (int(k) for k in row)
        if 0 < 2 * k1 - k2 <= k_band and near_products((wanted, k1, k2), n, order, clearance).shape[0] == 0:
            return wanted, k1, k2
    raise RecordError(f"no tone bins within {tolerance:.2%} leave the product of a {n}-point record clear")


def intermodulation(records, length, bins, phases, product_stf, interferer_dbfs, fs=FS_HZ):
    """IM3 of a record set in which each record carries its own tone phases.

    bins and each row of phases list the wanted tone and then the two interferers, which
    may come in either order. The product's value in each record is turned back by
    2 phi1 - phi2 and averaged, so the product adds and content of other phase adds as
    noise. Figures are referred to the input through |product_stf| and given in dB against
    the interferers' input level.

    im3_floor_dbc is the standard error of that average (the scatter of the turned values
    about their mean over sqrt(records)), the level that incoherent content leaves.
    """
    x = as_records(records, length)
    count, n = x.shape
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (count, 3):
        raise RecordError(f"{count} records need phases of shape ({count}, 3), got {phases.shape}")
    if count < 2:
        raise RecordError("IM3 takes at least two records")
    (wanted, k1, k2), product = product_bins(bins, n, fs)
    near = near_products((wanted, k1, k2), n)
    if near.shape[0]:
        a, b, c, k = near[0]
        raise RecordError(f"the product {a} fw + {b} f1 + {c} f2 on bin {k} lies within "
                          f"{PRODUCT_CLEARANCE} bins of 2f1 - f2 on bin {product}")
    gain = abs(complex(product_stf))
    if not gain > 0.0:
        raise RecordError("the STF at the product is zero")

    first = 1 if k1 == int(bins[1]) else 2
    second = 3 - first
    values = amplitudes(x)[:, product]
    turned = values * np.exp(-1j * (2.0 * phases[:, first] - phases[:, second]))
    mean = turned.mean()
    scatter = np.sqrt(np.sum(np.abs(turned - mean) ** 2) / (count - 1))

    def dbc(amplitude):
        return float(20.0 * np.log10(amplitude / gain) - interferer_dbfs)

    return {
        "im3_dbc": dbc(abs(mean)),
        "im3_bin_worst_dbc": dbc(np.max(np.abs(values))),
        "im3_floor_dbc": dbc(scatter / np.sqrt(count)),
        "product_bin": product,
        "product_phase": float(np.angle(mean)),
    }
