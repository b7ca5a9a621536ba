import pathlib

import numpy as np
import pytest

from kavnotch import loop
from kavnotch.measure import (
    RecordError,
    mean_power,
    release_to_rise,
    sample_bits,
    settle_time,
    settled_before,
    sinc2_value,
    sndr_db,
    tone_sndr,
    valid_margin,
)
from kavnotch.records import read_table

CASES = pathlib.Path(__file__).parent / "cases"
FS = loop.FS_HZ
BAND = loop.BAND_HZ


# sinc2

def test_sinc2_of_periodic_pattern_is_its_mean():
    pattern = np.tile([1, 1, 0, 1], 32)
    assert sinc2_value(pattern) == pytest.approx(0.5, abs=1e-12)
    assert sinc2_value(1 - pattern) == pytest.approx(-0.5, abs=1e-12)


def test_sinc2_of_ideal_loop_follows_the_input():
    for u in (0.25, -0.25, 0.6):
        bits = loop.run_ideal(np.full(128, u))
        assert sinc2_value(bits) == pytest.approx(u, abs=0.01)


def test_sinc2_weights_the_middle_of_the_record():
    bits = -np.ones(127)
    bits[63] = 1
    assert sinc2_value(bits) == pytest.approx(-1 + 2 * 64 / 4096, abs=1e-12)


def test_sinc2_refuses_a_truncated_record():
    with pytest.raises(RecordError, match="127 bits"):
        sinc2_value(np.ones(126))


def test_sinc2_refuses_levels_that_are_not_bits():
    with pytest.raises(RecordError):
        sinc2_value(np.full(128, 0.5))


# SNDR

def test_sndr_of_tone_in_known_noise():
    n = 2**16
    rng = np.random.default_rng(7)
    k_tone = 431
    amplitude = 0.5
    sigma = 0.05
    record = amplitude * np.sin(2 * np.pi * k_tone * np.arange(n) / n + 0.3)
    record += rng.normal(0.0, sigma, n)
    measured = tone_sndr(record, FS, k_tone * FS / n, BAND)
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 * 2 * measured.noise_bins / n))
    assert measured.noise_bins == int(np.floor(BAND * n / FS)) - 4
    assert measured.db == pytest.approx(expected, abs=0.5)


def test_sndr_sums_in_band_tones_at_the_bench_length():
    # 1216 points put the tone on bin 8 and leave bins 2 to 6 and 10 to 15 for the noise, so
    # tones on bins 4 and 12 keep their whole Hann lobes among the noise bins
    n = 1216
    m = np.arange(n)
    record = 0.5 * np.cos(2 * np.pi * 8 * m / n + 0.4)
    record += 0.004 * np.cos(2 * np.pi * 4 * m / n + 1.1) + 0.002 * np.cos(2 * np.pi * 12 * m / n)
    measured = tone_sndr(record, FS, 8 * FS / n, BAND)
    assert measured.noise_bins == 11
    assert measured.db == pytest.approx(10 * np.log10(0.5**2 / (0.004**2 + 0.002**2)), abs=0.01)


def test_sndr_of_white_noise_at_the_bench_length():
    n = 1216
    rng = np.random.default_rng(3)
    sigma = 0.01
    tone = 0.5 * np.sin(2 * np.pi * 8 * np.arange(n) / n)
    ratios = [10 ** (-tone_sndr(tone + rng.normal(0.0, sigma, n), FS, 8 * FS / n, BAND).db / 10)
              for _ in range(400)]
    expected = 10 * np.log10((0.5**2 / 2) / (sigma**2 * 2 * 11 / n))
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.5)


def test_sndr_drops_by_six_db_for_twice_the_noise():
    n = 2**14
    rng = np.random.default_rng(11)
    tone = np.sin(2 * np.pi * 108 * np.arange(n) / n)
    noise = rng.normal(0.0, 0.01, n)
    first = sndr_db(tone + noise, FS, 108 * FS / n, BAND)
    second = sndr_db(tone + 2 * noise, FS, 108 * FS / n, BAND)
    assert first - second == pytest.approx(6.02, abs=0.5)


def test_sndr_refuses_an_off_bin_tone():
    with pytest.raises(RecordError, match="not on a bin"):
        sndr_db(np.ones(1216), FS, 194.0e3, BAND)


def test_sndr_refuses_a_record_with_too_few_noise_bins():
    bits = loop.run_ideal(0.5 * np.sin(2 * np.pi * np.arange(608) / 152))
    with pytest.raises(RecordError, match="608-point record leaves 3 noise bins"):
        sndr_db(bits, FS, FS / 152, BAND)


# wake-up edges

def ramp_edge(t, t_edge, rising, vdd=1.2, width=200e-12):
    level = np.clip((t - t_edge) / width + 0.5, 0.0, 1.0)
    return vdd * (level if rising else 1.0 - level)


def test_wakeup_from_release_to_valid():
    t = np.linspace(0, 3e-6, 30001)
    pd = ramp_edge(t, 0.1e-6, rising=False)
    valid = ramp_edge(t, 1.79e-6, rising=True)
    delay, t_release = release_to_rise(t, pd, valid, 0.6)
    assert delay == pytest.approx(1.69e-6, abs=1e-9)
    assert t_release == pytest.approx(0.1e-6, abs=1e-9)


def test_wakeup_ignores_valid_before_the_release():
    t = np.linspace(0, 3e-6, 30001)
    pd = np.where(t < 0.55e-6, ramp_edge(t, 0.5e-6, True), ramp_edge(t, 0.6e-6, False))
    valid = np.where(t < 0.55e-6, ramp_edge(t, 0.2e-6, True), ramp_edge(t, 2.0e-6, True))
    delay, _ = release_to_rise(t, pd, valid, 0.6)
    assert delay == pytest.approx(1.4e-6, abs=1e-9)


def test_wakeup_without_valid_after_release_fails():
    t = np.linspace(0, 3e-6, 30001)
    pd = ramp_edge(t, 1.0e-6, rising=False)
    valid = ramp_edge(t, 0.5e-6, rising=True)
    with pytest.raises(RecordError, match="no rising edge"):
        release_to_rise(t, pd, valid, 0.6)


def test_settle_time_of_an_exponential():
    tau = 50e-9
    t = np.linspace(0, 2e-6, 200001)
    current = 40e-6 * (1 - np.exp(-t / tau))
    settled = settle_time(t, current, 0.02 * 40e-6, 0.0, final=40e-6)
    assert settled == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(RecordError, match="not settled"):
        settle_time(t, t * 1e6, 0.01, 0.0, final=0.5)


# logic level settled before an edge

def ramp_steps(t, starts, rise, vdd, high_first):
    """A level that ramps between the rails in `rise`, starting at each of `starts`."""
    x = np.full(t.shape, vdd if high_first else 0.0)
    level = high_first
    for start in starts:
        target = 0.0 if level else vdd
        step = np.clip((t - start) / rise, 0.0, 1.0)
        x = np.where(t >= start, (1 - step) * x[np.searchsorted(t, start)] + step * target, x)
        level = not level
    return x


@pytest.mark.parametrize("high_first", [True, False])
def test_settled_before_reads_the_ramp_end(high_first):
    vdd = 1.2
    t = np.linspace(0, 200e-9, 200001)
    starts = [30e-9, 80e-9, 130e-9]
    x = ramp_steps(t, starts, 1e-9, vdd, high_first)
    # each ramp is within 10% of its rail 0.9 ns after it starts
    edges = np.array([start + 2e-9 for start in starts])
    assert settled_before(t, x, edges, vdd, 20e-9) == pytest.approx(1.1e-9, abs=2e-12)


def test_settled_before_takes_the_worst_edge_and_goes_negative():
    vdd = 1.2
    t = np.linspace(0, 200e-9, 200001)
    starts = [30e-9, 80e-9]
    x = ramp_steps(t, starts, 1e-9, vdd, True)
    edges = np.array([starts[0] + 3e-9, starts[1] + 0.5e-9])
    assert settled_before(t, x, edges, vdd, 20e-9) == pytest.approx(-0.4e-9, abs=2e-12)
    assert settled_before(t, x, edges[::-1].copy(), vdd, 20e-9) == pytest.approx(-0.4e-9, abs=2e-12)


def test_settled_before_ignores_a_dip_late_after_the_edge():
    vdd = 1.2
    t = np.linspace(0, 200e-9, 200001)
    x = ramp_steps(t, [30e-9], 1e-9, vdd, False)
    x = np.where((t > 47e-9) & (t < 48e-9), 0.8 * vdd, x)
    assert settled_before(t, x, np.array([32e-9]), vdd, 20e-9) == pytest.approx(1.1e-9, abs=2e-12)


def test_settled_before_refuses_an_edge_near_the_end():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(RecordError, match="window"):
        settled_before(t, np.zeros_like(t), np.array([95e-9]), 1.2, 10e-9)


def test_settled_before_refuses_a_level_that_never_settles():
    t = np.linspace(0, 100e-9, 10001)
    with pytest.raises(RecordError, match="not settled"):
        settled_before(t, np.full_like(t, 0.6), np.array([50e-9]), 1.2, 10e-9)


def test_settled_before_refuses_empty_input():
    with pytest.raises(RecordError):
        settled_before(np.array([]), np.array([]), np.array([1e-9]), 1.2, 1e-9)


@pytest.mark.parametrize("order", [("bias", "cm1", "cm2"), ("cm2", "cm1", "bias")])
def test_valid_margin_takes_the_latest_settling(order):
    times = dict(zip(order, (0.3e-6, 0.9e-6, 1.2e-6)))
    margin, name = valid_margin(1.69e-6, times)
    assert margin == pytest.approx(0.49e-6)
    assert name == order[2]


# supply power

def test_mean_power_of_a_square_current():
    t = np.linspace(0, 1e-6, 100001)
    current = np.where((t * 1e7) % 1 < 0.25, 2e-3, 0.0)
    assert mean_power(t, current, 1.2, 0.0, 1e-6) == pytest.approx(0.6e-3, rel=1e-2)


def test_mean_power_refuses_a_window_outside_the_record():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(RecordError):
        mean_power(t, np.ones(11), 1.2, 0.0, 2e-6)


# bit sampling and tables

def test_sample_bits_reads_levels():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 1.2, 1.2, 0.0])
    assert list(sample_bits(t, x, [0.0, 1.5, 3.0], 1.2)) == [0, 1, 0]


def test_sample_bits_refuses_a_level_in_transition():
    t = np.array([0.0, 1.0])
    x = np.array([0.0, 1.2])
    with pytest.raises(RecordError, match="of VDD"):
        sample_bits(t, x, [0.5], 1.2)


def test_read_table_returns_columns():
    columns = read_table(CASES / "table_good.dat", ["time", "v(valid)"])
    assert list(columns["v(valid)"]) == [0.0, 0.0, 1.2]


@pytest.mark.parametrize(
    "name, message",
    [
        ("table_truncated.dat", "fields"),
        ("table_garbled.dat", "not numeric"),
        ("table_header_only.dat", "no waveform"),
        ("missing.dat", "cannot read"),
    ],
)
def test_read_table_refuses_bad_tables(name, message):
    with pytest.raises(RecordError, match=message):
        read_table(CASES / name, ["time", "v(dout)"])


def test_read_table_refuses_a_missing_column():
    with pytest.raises(RecordError, match="no column"):
        read_table(CASES / "table_good.dat", ["time", "v(rst)"])
