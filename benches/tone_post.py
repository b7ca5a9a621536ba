"""SNDR of the tone bench's bit stream, beside the ideal loop's on the same input."""

import numpy as np

from kavnotch import loop
from kavnotch.bench import CLOCK_HZ, bits_after, main, supply, table
from kavnotch.measure import crossings, release_to_rise, sndr_db

SETTLE = 128
RECORD = 608
# The record is the longest whole number of tone periods that the run holds after the
# settling cycles, so that the deck's `record` parameter alone sets its length.
TONE_PERIOD = 152
AMPLITUDE_FS = 10 ** (-6 / 20)
TONE_HZ = CLOCK_HZ / 152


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


def measure():
    bits, u = record(supply())
    measured = sndr_db(bits, CLOCK_HZ, TONE_HZ, loop.BAND_HZ, settle=SETTLE)
    ideal = sndr_db(loop.run_ideal(u), CLOCK_HZ, TONE_HZ, loop.BAND_HZ, settle=SETTLE)
    return {"sndr_db": measured, "sndr_ideal_db": ideal, "record_points": bits.size - SETTLE}


if __name__ == "__main__":
    main(measure)
