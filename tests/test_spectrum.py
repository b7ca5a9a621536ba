import numpy as np
import pytest
from scipy import signal

from kavnotch.measure import RecordError
from kavnotch.model import IM3_BINS
from kavnotch.spectrum import (
    amplitudes,
    bins_clear,
    choose_im3_bins,
    intermodulation,
    largest,
    near_products,
    product_bins,
    sndr_db,
    tone_gain_db,
)
from kavnotch.transfer import FS_HZ, NOTCH_HZ

BAND = 388.5e3


def cosine(k, n, amplitude=1.0, phase=0.0):
    return amplitude * np.cos(2 * np.pi * k * np.arange(n) / n + phase)


# window and scale

def test_amplitude_and_phase_of_a_cosine_on_a_bin():
    n = 4096
    x = np.vstack([cosine(100, n, 0.3, 0.7), cosine(100, n, 0.6, -0.7)])
    values = amplitudes(x)[:, 100]
    assert np.abs(values) == pytest.approx([0.3, 0.6], rel=1e-9)
    assert np.angle(values) == pytest.approx([0.7, -0.7], abs=1e-9)


# SNDR

def expected_sndr(amplitude, sigma, n):
    k_band = int(np.floor(BAND * n / FS_HZ))
    return 10 * np.log10((amplitude**2 / 2) / (sigma**2 * 2 * k_band / n))


def test_sndr_of_a_tone_in_known_noise():
    n = 2**16
    rng = np.random.default_rng(3)
    record = cosine(431, n, 0.5, 0.3) + rng.normal(0.0, 0.02, n)
    assert sndr_db(record, 431 * FS_HZ / n) == pytest.approx(expected_sndr(0.5, 0.02, n), abs=0.5)


def test_sndr_per_record_keeps_the_order():
    n = 2**14
    rng = np.random.default_rng(5)
    noise = rng.normal(0.0, 0.01, (2, n))
    records = cosine(108, n, 0.5) + noise * np.array([[1.0], [2.0]])
    first, second = sndr_db(records, 108 * FS_HZ / n)
    assert first - second == pytest.approx(6.02, abs=0.5)
    swapped = sndr_db(records[::-1], 108 * FS_HZ / n)
    assert swapped == pytest.approx([second, first])


def test_sndr_counts_a_harmonic_as_distortion():
    n = 2**14
    record = cosine(61, n, 0.5) + cosine(183, n, 0.5e-3)
    assert sndr_db(record, 61 * FS_HZ / n) == pytest.approx(60.0, abs=0.01)


def test_sndr_refuses_a_tone_off_any_bin():
    with pytest.raises(RecordError, match="not on a bin"):
        sndr_db(cosine(431, 2**16), 194.0e3)


def test_sndr_refuses_a_truncated_record():
    n = 2**16
    record = cosine(431, n, 0.5)
    with pytest.raises(RecordError, match="not on a bin"):
        sndr_db(record[:60000], 431 * FS_HZ / n)
    with pytest.raises(RecordError, match="60000 samples, expected 65536"):
        sndr_db(record[:60000], 431 * FS_HZ / n, length=n)
    with pytest.raises(RecordError, match="too few bins"):
        sndr_db(cosine(2, 256), 2 * FS_HZ / 256)


@pytest.mark.parametrize("garble", ["nan", "shape", "empty"])
def test_sndr_refuses_a_garbled_record(garble):
    n = 2**14
    record = cosine(108, n, 0.5)
    if garble == "nan":
        record[1000] = np.nan
        message = "not finite"
    elif garble == "shape":
        record = record.reshape(4, 8, -1)
        message = "neither one record"
    else:
        record = np.array([])
        message = "neither one record"
    with pytest.raises(RecordError, match=message):
        sndr_db(record, 108 * FS_HZ / n)


# tone gain and the notch

def test_tone_gain_of_a_known_attenuation():
    n = 2**14
    rng = np.random.default_rng(9)
    record = cosine(2000, n, 0.25 * 10 ** (-30 / 20), 1.1) + rng.normal(0.0, 1e-4, n)
    assert tone_gain_db(record, 2000 * FS_HZ / n, 0.25) == pytest.approx(-30.0, abs=1.0)
    assert tone_gain_db(record, 2000 * FS_HZ / n, 0.5) == pytest.approx(-36.0, abs=1.0)


def test_notch_depth_through_a_filter_of_known_depth():
    # the design STF as a filter, on the bin nearest the notch
    numerator = 1.846 * np.array([1.0, -1.8917, 1.0])
    denominator = np.array([1.0, -1.2333, 0.4333])
    n, settle = 2**14, 1024
    k = int(round(NOTCH_HZ * n / FS_HZ))
    _, response = signal.freqz(numerator, denominator, worN=[2 * np.pi * k / n])
    depth = 20 * np.log10(abs(response[0]))
    x = 0.25 * np.cos(2 * np.pi * k * np.arange(n + settle) / n + 0.4)
    y = signal.lfilter(numerator, denominator, x)[settle:]
    y += np.random.default_rng(2).normal(0.0, 1e-6, n)
    assert depth < -30
    assert tone_gain_db(y, k * FS_HZ / n, 0.25) == pytest.approx(depth, abs=1.0)


def test_tone_gain_refuses_an_off_bin_tone_and_a_garbled_record():
    n = 2**14
    with pytest.raises(RecordError, match="not on a bin"):
        tone_gain_db(cosine(2000, n), 2000.5 * FS_HZ / n, 1.0)
    record = cosine(2000, n)
    record[3] = np.inf
    with pytest.raises(RecordError, match="not finite"):
        tone_gain_db(record, 2000 * FS_HZ / n, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_takes_the_largest_in_either_order(order):
    keys = [2e6, 8e6, 12e6][::order]
    values = [3.0, 19.5, 18.0][::order]
    assert largest(keys, values) == (8e6, 19.5)


def test_largest_refuses_nothing_and_nan():
    with pytest.raises(RecordError):
        largest([], [])
    with pytest.raises(RecordError, match="not finite"):
        largest([1, 2], [0.0, np.nan])


# IM3 bins

def test_chosen_bins_leave_the_product_clear():
    assert choose_im3_bins(2**18) == IM3_BINS
    assert bins_clear(IM3_BINS, 2**18)
    _, product = product_bins(IM3_BINS, 2**18)
    assert product * FS_HZ / 2**18 <= BAND


@pytest.mark.xfail(strict=True, reason="the plan's bins pass only up to 9th order: "
                   "f1 - 10 fw and f2 - f1 - 8 fw fall 5 bins from 2f1 - f2")
def test_plan_bins_leave_the_product_clear():
    assert bins_clear((1723, 13789, 24142), 2**18)


def test_plan_bins_fail_at_tenth_order():
    near = near_products((1723, 13789, 24142), 2**18)
    assert [list(row) for row in near if abs(row[:3]).sum() == 10] == [[-8, -1, 1, 3431], [8, 1, -1, 3431]]
    assert near_products((1723, 13789, 24142), 2**18, order=9).shape[0] == 0


def test_exact_multiples_of_fs_over_152_fail():
    # 1, 8 and 14 times fs/152 on a record of 152 * 1024 points
    n = 152 * 1024
    assert [2, 0, 0, 2048] in near_products((1024, 8192, 14336), n).tolist()
    assert not bins_clear((1024, 8192, 14336), n)


def test_product_bins_take_the_interferers_in_either_order():
    assert product_bins((1725, 13793, 24150), 2**18) == ((1725, 13793, 24150), 3436)
    assert product_bins((1725, 24150, 13793), 2**18) == ((1725, 13793, 24150), 3436)
    with pytest.raises(RecordError, match="no single 2f1 - f2"):
        product_bins((1725, 13793, 13793), 2**18)
    with pytest.raises(RecordError, match="no single 2f1 - f2"):
        product_bins((1725, 5000, 30000), 2**18)


# IM3 on planted records

N = 2**14
BINS = (108, 856, 1512)
PRODUCT = 2 * 856 - 1512


def planted(product, turn=0.6, incoherent=0.0, sigma=1e-5, records=16, seed=4):
    rng = np.random.default_rng(seed)
    phases = rng.uniform(0, 2 * np.pi, (records, 3))
    x = np.empty((records, N))
    for r, (pw, p1, p2) in enumerate(phases):
        x[r] = (cosine(BINS[0], N, 0.1, pw) + cosine(BINS[1], N, 0.25, p1) + cosine(BINS[2], N, 0.25, p2)
                + cosine(PRODUCT, N, product, 2 * p1 - p2 + turn)
                + cosine(PRODUCT, N, incoherent, rng.uniform(0, 2 * np.pi))
                + rng.normal(0.0, sigma, N))
    return x, phases


def test_planted_product_reads_back():
    assert choose_im3_bins(N, tolerance=0.01) == BINS
    x, phases = planted(1e-3)
    # 1e-3 at the output through an STF of 0.5 is 2e-3 at the input, against 10^(-12/20)
    result = intermodulation(x, N, BINS, phases, 0.5, -12.0)
    assert result["im3_dbc"] == pytest.approx(20 * np.log10(2e-3) + 12, abs=1.0)
    assert result["product_phase"] == pytest.approx(0.6, abs=0.05)
    assert result["product_bin"] == PRODUCT


def test_planted_product_with_the_interferers_swapped():
    x, phases = planted(1e-3)
    direct = intermodulation(x, N, BINS, phases, 0.5, -12.0)
    swapped = intermodulation(x, N, (BINS[0], BINS[2], BINS[1]), phases[:, [0, 2, 1]], 0.5, -12.0)
    assert swapped == pytest.approx(direct)


def test_incoherent_content_sets_the_floor():
    # a product of random phase, amplitude 1e-3 in every record, averages to 1e-3 / sqrt(16)
    x, phases = planted(0.0, incoherent=1e-3)
    result = intermodulation(x, N, BINS, phases, 1.0, -12.0)
    assert result["im3_floor_dbc"] == pytest.approx(20 * np.log10(1e-3 / 4) + 12, abs=1.0)
    assert result["im3_bin_worst_dbc"] == pytest.approx(20 * np.log10(1e-3) + 12, abs=0.1)
    assert result["im3_dbc"] < result["im3_floor_dbc"] + 6


@pytest.mark.parametrize("worst", [0, 15])
def test_worst_bin_takes_the_largest_record(worst):
    x, phases = planted(1e-4)
    x[worst] += cosine(PRODUCT, N, 3e-3, 0.2)
    result = intermodulation(x, N, BINS, phases, 1.0, -12.0)
    assert result["im3_bin_worst_dbc"] == pytest.approx(20 * np.log10(3e-3) + 12, abs=0.5)


def test_intermodulation_refuses_bad_records():
    x, phases = planted(1e-3)
    with pytest.raises(RecordError, match="expected 16384"):
        intermodulation(x[:, :-100], N, BINS, phases, 1.0, -12.0)
    garbled = x.copy()
    garbled[3, 77] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        intermodulation(garbled, N, BINS, phases, 1.0, -12.0)
    with pytest.raises(RecordError, match="phases of shape"):
        intermodulation(x, N, BINS, phases[:15], 1.0, -12.0)
    with pytest.raises(RecordError, match="within 6 bins"):
        intermodulation(x, N, (100, 856, 1512), phases, 1.0, -12.0)
