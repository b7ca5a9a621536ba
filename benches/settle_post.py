"""Settling time of integrator 1 from the settle bench."""

import numpy as np

from kavnotch.bench import CLOCK_HZ, main, supply, table
from kavnotch.measure import RecordError, crossings, settle_time, settled_before

STEP_V = 0.2
TOLERANCE = 1e-3 * STEP_V


def measure():
    vdd = supply()
    w = table("settle.dat", ["time", "v(clk)", "v(p2)", "v(p2d)", "v(d)", "v(db)", "v(v1p)", "v(v1n)",
                             "v(xint1.sump)", "v(xint1.sumn)"])
    t = w["time"]
    out = w["v(v1p)"] - w["v(v1n)"]

    # the stretched phase 2 starts at the last P2 rise and runs to the end of the record
    rises = crossings(t, w["v(p2)"], 0.5 * vdd, +1)
    if rises.size < 30:
        raise RecordError("fewer than 30 phase-2 edges before the step")
    t_phase2 = rises[-1]
    before = np.interp(t_phase2, t, out)
    final = out[-1]
    if abs(final - before - STEP_V) > 0.1 * STEP_V:
        raise RecordError(f"the packet moved the output by {final - before:.4f} V, not {STEP_V} V")
    settled = settle_time(t, out, TOLERANCE, t_phase2, final=final)

    # D and DB from the quantizer settled before the delayed phase 2 closes the DAC,
    # over every cycle after reset
    period = 1.0 / CLOCK_HZ
    p2d = crossings(t, w["v(p2d)"], 0.5 * vdd, +1)
    p2d = p2d[(p2d > 10 * period) & (p2d < t_phase2 + period)]
    if p2d.size < 25:
        raise RecordError("fewer than 25 delayed phase-2 edges after reset")
    margin = min(settled_before(t, w[name], p2d, vdd, 0.5 * period) for name in ("v(d)", "v(db)"))

    cm_in = 0.5 * (w["v(xint1.sump)"] + w["v(xint1.sumn)"])
    return {
        "t_settle_ns": (settled - t_phase2) * 1e9,
        "step_v": final - before,
        "d_margin_ns": margin * 1e9,
        "ota1_input_cm_v": float(np.interp(t_phase2 - 1e-9, t, cm_in)),
    }


if __name__ == "__main__":
    main(measure)
