import numpy as np
import pytest

from benches.modulator_post import (
    HOLD_LEAD,
    PERIOD,
    STEP_CYCLE,
    WINDOW,
    dc_windows,
    reset_hold,
    reset_span,
    settled_cycle,
)
from kavnotch.measure import RecordError

VDD = 1.2
EDGE = 200e-12
RELEASE_CYCLE = 5
RESET_CYCLE = 46.5


def level(t, times, start):
    """A 0/VDD level that toggles at each of `times` with EDGE ramps."""
    points_t, points_v = [0.0], [start]
    value = start
    for time in times:
        points_t += [time, time + EDGE]
        points_v += [value, VDD - value]
        value = VDD - value
    return np.interp(t, points_t, points_v)


def record(cycles=48, step=0.1e-9):
    t = np.arange(0.0, cycles * PERIOD, step)
    clock_edges = np.arange(0.5, cycles, 0.5) * PERIOD
    clk = level(t, clock_edges, 0.0)
    pd = level(t, [RELEASE_CYCLE * PERIOD], VDD)
    rst = level(t, [RESET_CYCLE * PERIOD], VDD)
    return t, clk, pd, rst


def edge(cycle):
    """Mid-swing crossing of the CLK edge at `cycle` periods (rises at half periods)."""
    return cycle * PERIOD + EDGE / 2


def with_plateaus(t, base, plateaus):
    """Differential output `base` with `value` held over each (start, stop, value)."""
    x = np.full_like(t, base)
    for start, stop, value in plateaus:
        x[(t >= start) & (t <= stop)] = value
    return x


def before(cycle, value):
    """A plateau around the hold's sampling instant before the edge at `cycle`."""
    return (edge(cycle) - HOLD_LEAD - 0.2e-9, edge(cycle) - HOLD_LEAD + 0.2e-9, value)


def hold(t, clk, pd, rst, differentials):
    t_release, t_reset = reset_span(t, pd, rst, VDD)
    pairs = [(0.6 + 0.5 * x, 0.6 - 0.5 * x) for x in differentials]
    return reset_hold(t, clk, pairs, VDD, t_release, t_reset)


# reset span

def test_reset_span_finds_release_and_rst_fall():
    t, clk, pd, rst = record()
    t_release, t_reset = reset_span(t, pd, rst, VDD)
    assert t_release == pytest.approx(edge(RELEASE_CYCLE), abs=1e-12)
    assert t_reset == pytest.approx(edge(RESET_CYCLE), abs=1e-12)


def test_reset_span_without_rst_fall_fails():
    t, clk, pd, _ = record()
    with pytest.raises(RecordError, match="RST does not fall"):
        reset_span(t, pd, np.full_like(t, VDD), VDD)


def test_reset_span_without_release_fails():
    t, clk, _, rst = record()
    with pytest.raises(RecordError, match="no release edge"):
        reset_span(t, np.full_like(t, VDD), rst, VDD)


# reset hold

def test_hold_reads_the_peak_before_either_edge():
    t, clk, pd, rst = record()
    rising = with_plateaus(t, 1e-3, [before(20.5, 7e-3)])
    falling = with_plateaus(t, 1e-3, [before(30.0, -9e-3)])
    assert hold(t, clk, pd, rst, [rising, falling]) == pytest.approx([7e-3, 9e-3], abs=1e-9)


def test_hold_picks_the_worst_pair_in_either_order():
    t, clk, pd, rst = record()
    small = with_plateaus(t, 1e-3, [before(12.0, 3e-3)])
    large = with_plateaus(t, 1e-3, [before(40.5, 5e-3)])
    assert hold(t, clk, pd, rst, [small, large]) == pytest.approx([3e-3, 5e-3], abs=1e-9)
    assert hold(t, clk, pd, rst, [large, small]) == pytest.approx([5e-3, 3e-3], abs=1e-9)


def test_hold_picks_the_worst_edge_early_or_late():
    t, clk, pd, rst = record()
    early = with_plateaus(t, 1e-3, [before(10.0, 6e-3), before(40.0, 4e-3)])
    late = with_plateaus(t, 1e-3, [before(10.0, 4e-3), before(40.0, 6e-3)])
    assert hold(t, clk, pd, rst, [early, late]) == pytest.approx([6e-3, 6e-3], abs=1e-9)


def test_hold_ignores_the_packet_after_an_edge():
    t, clk, pd, rst = record()
    moved = with_plateaus(t, 1e-3, [(edge(25.0), edge(25.0) + 5e-9, 50e-3)])
    assert hold(t, clk, pd, rst, [moved]) == pytest.approx([1e-3], abs=1e-9)


def test_hold_ignores_the_synchroniser_and_the_last_cycle():
    t, clk, pd, rst = record()
    outside = with_plateaus(t, 1e-3, [before(RELEASE_CYCLE + 2.5, 50e-3), before(RESET_CYCLE - 0.5, 50e-3)])
    assert hold(t, clk, pd, rst, [outside]) == pytest.approx([1e-3], abs=1e-9)


def test_hold_keeps_the_first_and_last_edges():
    t, clk, pd, rst = record()
    first = with_plateaus(t, 1e-3, [before(RELEASE_CYCLE + 3.0, 8e-3)])
    last = with_plateaus(t, 1e-3, [before(RESET_CYCLE - 1.0, 8e-3)])
    assert hold(t, clk, pd, rst, [first, last]) == pytest.approx([8e-3, 8e-3], abs=1e-9)


def test_hold_over_a_short_reset_fails():
    t, clk, pd, _ = record()
    rst = level(t, [20 * PERIOD], VDD)
    with pytest.raises(RecordError, match="clock edges during reset"):
        hold(t, clk, pd, rst, [np.zeros_like(t)])


# wake-up levels

def test_settled_cycle_is_the_sample_after_the_last_outside():
    times = np.arange(10.0)
    values = np.array([5.0, 3.0, 1.2, 0.9, 1.06, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settled_cycle(times, values, 0.05, 1.0) == 5.0
    assert settled_cycle(times, values, 0.15, 1.0) == 3.0
    assert settled_cycle(times, 2.0 - values, 0.05, 1.0) == 5.0


def test_settled_cycle_that_never_settles_fails():
    times = np.arange(10.0)
    with pytest.raises(RecordError, match="not settled"):
        settled_cycle(times, np.linspace(0.0, 1.0, 10), 0.01, 0.5)


# DC windows

def dc_record(valid_cycle):
    cycles = STEP_CYCLE + 8 + WINDOW + 2
    t = np.arange(0.0, cycles * PERIOD, 0.05e-9)
    clk = level(t, np.arange(0.5, cycles, 0.5) * PERIOD, 0.0)
    # DOUT high for every other cycle, moving at CLK rises
    dout = level(t, np.arange(valid_cycle, cycles, 1.0) * PERIOD, 0.0)
    return t, clk, dout, valid_cycle * PERIOD


def test_dc_windows_take_128_bits_each_side_of_the_step():
    t, clk, dout, t_on = dc_record(54.5)
    (plus, plus_falls), (minus, minus_falls) = dc_windows(t, clk, dout, VDD, t_on)
    assert plus.size == minus.size == WINDOW
    assert plus_falls[0] == pytest.approx(edge(55.0), abs=0.3e-9)
    assert plus_falls[-1] < STEP_CYCLE * PERIOD < minus_falls[0]
    assert minus_falls[0] == pytest.approx(edge(STEP_CYCLE + 8.0), abs=0.3e-9)
    assert set(plus) == {0, 1}


def test_dc_windows_after_a_late_valid_fail():
    t, clk, dout, _ = dc_record(54.5)
    with pytest.raises(RecordError, match="too late"):
        dc_windows(t, clk, dout, VDD, (STEP_CYCLE - WINDOW + 1.5) * PERIOD)
