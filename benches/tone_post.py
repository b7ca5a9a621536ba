"""SNDR of the tone bench's bit stream, read against the ideal loop's spread on the same input."""

import numpy as np

from kavnotch import loop
from kavnotch.bench import CLOCK_HZ, bits_after, main, supply, table
from kavnotch.measure import crossings, release_to_rise, tone_sndr

SETTLE = 64
RECORD = 1216
# The record is the longest whole number of tone periods that the run holds after the
# settling cycles, so that the deck's `record` parameter alone sets its length.
TONE_PERIOD = 152
AMPLITUDE_FS = 10 ** (-6 / 20)
TONE_HZ = CLOCK_HZ / 152

# The figure of a coherent 1-bit record depends on the loop's start state, so the ideal
# loop runs from this many seeded start states (0.2 FS rms on each integrator) beside it.
START_STATES = 50
START_RMS = 0.2
SEED = 1


def record(vdd):
    """The settling bits and the record of the run, and the input at each bit's sample."""
    w = table("tone.dat", ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)"])
    t = w["time"]
    delay, t_release = release_to_rise(t, w["v(pd)"], w["v(valid)"], 0.5 * vdd)
    falls = crossings(t, w["v(clk)"], 0.5 * vdd, -1)
    available = np.count_nonzero(falls > t_release + delay) - SETTLE
    points = max(RECORD, available // TONE_PERIOD * TONE_PERIOD)
    bits, instants = bits_after(t, w["v(clk)"], w["v(dout)"], vdd, t_release + delay, SETTLE + points)

    # DOUT at a CLK fall holds the decision taken one cycle and a half earlier, when
    # the input was sampled at the previous CLK fall.
    u = AMPLITUDE_FS * np.sin(2 * np.pi * TONE_HZ * (instants - 1.0 / CLOCK_HZ))
    return bits, u


def ideal_spread(u, states=START_STATES, seed=SEED):
    """The ideal loop's figures on input u from seeded start states."""
    rng = np.random.default_rng(seed)
    starts = START_RMS * rng.standard_normal((states, 2))
    return np.array([tone_sndr(loop.run_ideal(u, v1, v2), CLOCK_HZ, TONE_HZ, loop.BAND_HZ,
                               settle=SETTLE).db for v1, v2 in starts])


def measure():
    bits, u = record(supply())
    measured = tone_sndr(bits, CLOCK_HZ, TONE_HZ, loop.BAND_HZ, settle=SETTLE)
    ideal = ideal_spread(u)
    median = float(np.median(ideal))
    return {
        "sndr_db": measured.db,
        "sndr_ideal_median_db": median,
        "sndr_ideal_sd_db": float(ideal.std()),
        "loss_db": median - measured.db,
        "ideal_below_pct": 100.0 * float(np.mean(ideal < measured.db)),
        "record_points": bits.size - SETTLE,
        "noise_bins": measured.noise_bins,
    }


if __name__ == "__main__":
    main(measure)
