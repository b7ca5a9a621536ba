"""Wake-up, DC transfer and power of the modulator bench."""

from dataclasses import dataclass

import numpy as np

from kavnotch.bench import CLOCK_HZ, bits_after, main, supply, table
from kavnotch.measure import (
    RecordError,
    crossings,
    mean_power,
    release_to_rise,
    sinc2_value,
    valid_margin,
)

INPUT_FS = 0.25
STEP_CYCLE = 190
SECOND_WINDOW_DELAY = 8
WINDOW = 128

# VALID must follow the bias (VBN within 1 mV, about 1.5% of its current) and both
# integrators' output common mode (within 5 mV), each sampled at the CLK rise.
BIAS_TOLERANCE = 1e-3
CM_TOLERANCE = 5e-3

# the sequencer ends reset this many cycles before VALID
FREE_CYCLES = 8


def settled_cycle(times, values, tolerance, final):
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] + 1 >= times.size:
        raise RecordError("a wake-up level has not settled before the input step")
    return times[outside[-1] + 1]


@dataclass(frozen=True)
class Windows:
    input_fs: np.ndarray  # input at each CLK fall from the end of reset
    plus: np.ndarray      # decisions behind the DOUT bits of the +0.25 FS window
    minus: np.ndarray     # and of the -0.25 FS window


def windows(vdd):
    """The DC windows as decisions of a loop that starts from zero states at the first CLK
    fall after reset ends. DOUT at a CLK fall holds the decision on the input sampled at the
    fall before."""
    w = table("modulator.dat", ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)"])
    t = w["time"]
    period = 1.0 / CLOCK_HZ
    t_valid, t_release = release_to_rise(t, w["v(pd)"], w["v(valid)"], 0.5 * vdd)
    t_run = t_release + t_valid - FREE_CYCLES * period
    falls = crossings(t, w["v(clk)"], 0.5 * vdd, -1)
    falls = falls[falls > t_run]

    t_step = STEP_CYCLE * period
    _, plus = bits_after(t, w["v(clk)"], w["v(dout)"], vdd, t_release + t_valid, WINDOW)
    _, minus = bits_after(t, w["v(clk)"], w["v(dout)"], vdd, t_step + SECOND_WINDOW_DELAY * period, WINDOW)
    decision = lambda times: np.searchsorted(falls, times) - 1
    if decision(plus)[0] < 0:
        raise RecordError("the first window starts before reset ends")
    return Windows(input_fs=np.where(falls < t_step, INPUT_FS, -INPUT_FS),
                   plus=decision(plus), minus=decision(minus))


def measure():
    vdd = supply()
    names = ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)", "i(vdd)", "v(xdut.vbn)",
             "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)",
             "v(xdut.xint1.sump)", "v(xdut.xint1.sumn)", "v(xdut.xint2.sump)",
             "v(xdut.xint2.sumn)", "v(xdut.vcm)"]
    w = table("modulator.dat", names)
    t = w["time"]
    period = 1.0 / CLOCK_HZ

    t_valid, t_release = release_to_rise(t, w["v(pd)"], w["v(valid)"], 0.5 * vdd)
    t_step = STEP_CYCLE * period
    if t_release + t_valid + WINDOW * period > t_step:
        raise RecordError("VALID rises too late for the first window to end before the step")

    # settling of the wake-up levels, at each CLK rise up to the step
    rises = crossings(t, w["v(clk)"], 0.5 * vdd, +1)
    rises = rises[(rises > t_release) & (rises < t_step)]
    sample = lambda name: np.interp(rises, t, w[name])
    bias = sample("v(xdut.vbn)")
    cm1 = 0.5 * (sample("v(xdut.v1p)") + sample("v(xdut.v1n)"))
    cm2 = 0.5 * (sample("v(xdut.v2p)") + sample("v(xdut.v2n)"))
    tail = slice(-16, None)
    settled = {
        "bias": settled_cycle(rises, bias, BIAS_TOLERANCE, bias[tail].mean()),
        "cm1": settled_cycle(rises, cm1, CM_TOLERANCE, cm1[tail].mean()),
        "cm2": settled_cycle(rises, cm2, CM_TOLERANCE, cm2[tail].mean()),
    }
    margin, _ = valid_margin(t_release + t_valid, settled)

    # both integrators held in reset from the synchroniser's release to the end of reset, sampled
    # 0.5 ns before both clock edges, after each phase has settled and before the next
    # packet moves the outputs
    edges = np.concatenate([crossings(t, w["v(clk)"], 0.5 * vdd, +1),
                            crossings(t, w["v(clk)"], 0.5 * vdd, -1)])
    t_run = t_release + t_valid - FREE_CYCLES * period
    edges = np.sort(edges[(edges > t_release + 3 * period) & (edges < t_run - period)])
    if edges.size < 40:
        raise RecordError(f"only {edges.size} clock edges during reset")
    held = lambda p, n: np.max(np.abs(np.interp(edges - 0.5e-9, t, w[p]) - np.interp(edges - 0.5e-9, t, w[n])))
    reset_v1 = held("v(xdut.v1p)", "v(xdut.v1n)")
    reset_v2 = held("v(xdut.v2p)", "v(xdut.v2n)")

    # the two DC windows
    bits_plus, falls = bits_after(t, w["v(clk)"], w["v(dout)"], vdd, t_release + t_valid, WINDOW)
    start_minus = t_step + SECOND_WINDOW_DELAY * period
    bits_minus, _ = bits_after(t, w["v(clk)"], w["v(dout)"], vdd, start_minus, WINDOW)
    plus = sinc2_value(bits_plus)
    minus = sinc2_value(bits_minus)
    error = max(abs(plus - INPUT_FS), abs(minus + INPUT_FS))

    power = mean_power(t, -w["i(vdd)"], vdd, falls[0], falls[0] + WINDOW * period)

    # input common mode of both OTAs against VCM over the last 16 cycles
    last = crossings(t, w["v(clk)"], 0.5 * vdd, +1)[-16:]
    at_end = lambda name: np.interp(last, t, w[name])
    vcm = at_end("v(xdut.vcm)")
    cm_in1 = 0.5 * (at_end("v(xdut.xint1.sump)") + at_end("v(xdut.xint1.sumn)"))
    cm_in2 = 0.5 * (at_end("v(xdut.xint2.sump)") + at_end("v(xdut.xint2.sumn)"))

    return {
        "t_valid_us": t_valid * 1e6,
        "valid_margin_ns": margin * 1e9,
        "reset_v1_max_mv": reset_v1 * 1e3,
        "reset_v2_max_mv": reset_v2 * 1e3,
        "t_bias_settled_us": (settled["bias"] - t_release) * 1e6,
        "t_cm1_settled_us": (settled["cm1"] - t_release) * 1e6,
        "t_cm2_settled_us": (settled["cm2"] - t_release) * 1e6,
        "sinc2_plus_fs": plus,
        "sinc2_minus_fs": minus,
        "dc_error_pct_fs": 100.0 * error,
        "p_active_mw": power * 1e3,
        "vcm_v": vcm.mean(),
        "ota1_input_cm_v": cm_in1.mean(),
        "ota2_input_cm_v": cm_in2.mean(),
        "ota1_input_cm_offset_v": (cm_in1 - vcm).mean(),
        "ota2_input_cm_offset_v": (cm_in2 - vcm).mean(),
        "int1_output_cm_v": cm1[tail].mean(),
        "int2_output_cm_v": cm2[tail].mean(),
    }


if __name__ == "__main__":
    main(measure)
