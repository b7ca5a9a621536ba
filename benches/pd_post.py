"""Supply current and output levels of the power-down bench."""

import numpy as np

from kavnotch.bench import main, supply, table
from kavnotch.measure import RecordError, crossings, mean_power

HOLD = 1e-6
WINDOW = 200e-9

# The outputs are judged from 2 ns after the PD edge, which allows for the sequencer's
# asynchronous clear and the 50 fF pin load.
CLEAR_ALLOWANCE = 2e-9


def measure():
    vdd = supply()
    w = table("pd.dat", ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)", "i(vdd)"])
    t = w["time"]

    asserts = crossings(t, w["v(pd)"], 0.5 * vdd, +1)
    if asserts.size == 0:
        raise RecordError("PD is never asserted")
    t_assert = asserts[-1]
    valid_rises = crossings(t, w["v(valid)"], 0.5 * vdd, +1)
    if not np.any(valid_rises < t_assert):
        raise RecordError("VALID never rose, so PD was not entered from operation")

    t_stop = crossings(t, w["v(clk)"], 0.5 * vdd, -1)[-1]
    if t_stop < t_assert:
        raise RecordError("CLK stopped before PD was asserted")
    t_end = t_stop + HOLD
    if t[-1] < t_end - 1e-12:
        raise RecordError("the record ends before the hold does")
    current = mean_power(t, -w["i(vdd)"], 1.0, t_end - WINDOW, min(t_end, t[-1]))

    held = t >= t_assert + CLEAR_ALLOWANCE
    highest = max(w["v(dout)"][held].max(), w["v(valid)"][held].max())
    return {"i_vdd_ua": current * 1e6, "outputs_max_v": highest}


if __name__ == "__main__":
    main(measure)
