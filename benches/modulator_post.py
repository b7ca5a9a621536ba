"""Wake-up, reset hold, DC transfer and power from the modulator bench's records."""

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

PERIOD = 1.0 / CLOCK_HZ

# the DC deck's input and timing, in cycles
INPUT_FS = 0.25
STEP_CYCLE = 190
SECOND_WINDOW_DELAY = 8
WINDOW = 128

# Cycles after VALID that give the wake-up levels' final values and the active power
AFTER_VALID = 16

# VALID must follow the bias (VBN within 1 mV, about 1.5% of its current) and both
# integrators' output common mode (within 5 mV), each sampled at the CLK rise.
BIAS_TOLERANCE = 1e-3
CM_TOLERANCE = 5e-3

# Reset hold is read from the CLK edge three cycles after the release, once the synchroniser
# has passed it, to the edge a cycle before RST falls. Samples sit 0.5 ns before both clock
# edges, after each phase has settled and before the next packet moves the outputs. The bounds
# sit a quarter cycle outside those edges, because the first edge lies exactly three periods
# after the release and rounding alone would keep or drop it.
HOLD_FROM_CYCLES = 2.75
HOLD_TO_CYCLES = 0.75
HOLD_LEAD = 0.5e-9
HOLD_MIN_EDGES = 40

OUTPUTS = ("v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)")


def settled_cycle(times, values, tolerance, final):
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] + 1 >= times.size:
        raise RecordError("a wake-up level has not settled by the end of the record")
    return times[outside[-1] + 1]


def reset_span(t, pd, rst, vdd):
    """PD's release and the first fall of RST after it."""
    falls = crossings(t, pd, 0.5 * vdd, -1)
    if falls.size == 0:
        raise RecordError("no release edge in the record")
    t_release = falls[-1]
    ends = crossings(t, rst, 0.5 * vdd, -1)
    ends = ends[ends > t_release]
    if ends.size == 0:
        raise RecordError("RST does not fall after the release")
    return float(t_release), float(ends[0])


def reset_hold(t, clk, pairs, vdd, t_release, t_reset):
    """Largest |p - n| of each (p, n) pair, sampled HOLD_LEAD before every CLK edge of reset."""
    edges = np.concatenate([crossings(t, clk, 0.5 * vdd, +1), crossings(t, clk, 0.5 * vdd, -1)])
    inside = (edges > t_release + HOLD_FROM_CYCLES * PERIOD) & (edges < t_reset - HOLD_TO_CYCLES * PERIOD)
    edges = np.sort(edges[inside])
    if edges.size < HOLD_MIN_EDGES:
        raise RecordError(f"only {edges.size} clock edges during reset")
    at = edges - HOLD_LEAD
    return [float(np.max(np.abs(np.interp(at, t, p) - np.interp(at, t, n)))) for p, n in pairs]


def held_outputs(w, vdd):
    """Reset hold of integrators 1 and 2 in a record that saves their outputs and RST."""
    t = w["time"]
    t_release, t_reset = reset_span(t, w["v(pd)"], w["v(xdut.rst)"], vdd)
    pairs = [(w[OUTPUTS[0]], w[OUTPUTS[1]]), (w[OUTPUTS[2]], w[OUTPUTS[3]])]
    return reset_hold(t, w["v(clk)"], pairs, vdd, t_release, t_reset)


def wakeup(vdd):
    names = ["time", "v(clk)", "v(pd)", "v(valid)", "v(xdut.rst)", "i(vdd)", "v(xdut.vbn)", *OUTPUTS]
    w = table("modulator_wakeup.dat", names)
    t = w["time"]

    t_valid, t_release = release_to_rise(t, w["v(pd)"], w["v(valid)"], 0.5 * vdd)
    t_on = t_release + t_valid

    # settling of the wake-up levels at each CLK rise, against their mean after VALID
    rises = crossings(t, w["v(clk)"], 0.5 * vdd, +1)
    rises = rises[rises > t_release]
    if np.count_nonzero(rises > t_on) < AFTER_VALID:
        raise RecordError(f"the record ends before {AFTER_VALID} cycles after VALID")
    rises = rises[:np.searchsorted(rises, t_on, side="right") + AFTER_VALID]
    sample = lambda name: np.interp(rises, t, w[name])
    bias = sample("v(xdut.vbn)")
    cm1 = 0.5 * (sample(OUTPUTS[0]) + sample(OUTPUTS[1]))
    cm2 = 0.5 * (sample(OUTPUTS[2]) + sample(OUTPUTS[3]))
    tail = slice(-AFTER_VALID, None)
    settled = {
        "bias": settled_cycle(rises, bias, BIAS_TOLERANCE, bias[tail].mean()),
        "cm1": settled_cycle(rises, cm1, CM_TOLERANCE, cm1[tail].mean()),
        "cm2": settled_cycle(rises, cm2, CM_TOLERANCE, cm2[tail].mean()),
    }
    margin, _ = valid_margin(t_on, settled)

    reset_v1, reset_v2 = held_outputs(w, vdd)

    falls = crossings(t, w["v(clk)"], 0.5 * vdd, -1)
    falls = falls[falls > t_on]
    if falls.size == 0:
        raise RecordError("no CLK fall after VALID")
    power = mean_power(t, -w["i(vdd)"], vdd, falls[0], falls[0] + AFTER_VALID * PERIOD)

    return {
        "t_valid_us": t_valid * 1e6,
        "valid_margin_ns": margin * 1e9,
        "t_bias_settled_us": (settled["bias"] - t_release) * 1e6,
        "t_cm1_settled_us": (settled["cm1"] - t_release) * 1e6,
        "t_cm2_settled_us": (settled["cm2"] - t_release) * 1e6,
        "int1_output_cm_v": cm1[tail].mean(),
        "int2_output_cm_v": cm2[tail].mean(),
        "p_active_mw": power * 1e3,
        "reset_v1_max_mv": reset_v1 * 1e3,
        "reset_v2_max_mv": reset_v2 * 1e3,
    }


def small_input_reset(vdd):
    w = table("modulator_reset.dat", ["time", "v(clk)", "v(pd)", "v(xdut.rst)", *OUTPUTS])
    reset_v1, reset_v2 = held_outputs(w, vdd)
    return {"reset_small_v1_max_mv": reset_v1 * 1e3, "reset_small_v2_max_mv": reset_v2 * 1e3}


def dc_windows(t, clk, dout, vdd, t_on):
    """DOUT bits and CLK falls of the two windows, from VALID at +INPUT_FS and after the step
    at -INPUT_FS."""
    t_step = STEP_CYCLE * PERIOD
    plus = bits_after(t, clk, dout, vdd, t_on, WINDOW)
    if plus[1][-1] > t_step:
        raise RecordError("VALID rises too late for the first window to end before the step")
    return plus, bits_after(t, clk, dout, vdd, t_step + SECOND_WINDOW_DELAY * PERIOD, WINDOW)


def dc(vdd):
    names = ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)", "v(xdut.xint1.sump)",
             "v(xdut.xint1.sumn)", "v(xdut.xint2.sump)", "v(xdut.xint2.sumn)", "v(xdut.vcm)"]
    w = table("modulator_dc.dat", names)
    t = w["time"]

    t_valid, t_release = release_to_rise(t, w["v(pd)"], w["v(valid)"], 0.5 * vdd)
    (bits_plus, _), (bits_minus, _) = dc_windows(t, w["v(clk)"], w["v(dout)"], vdd, t_release + t_valid)
    plus = sinc2_value(bits_plus)
    minus = sinc2_value(bits_minus)
    error = max(abs(plus - INPUT_FS), abs(minus + INPUT_FS))

    # input common mode of both OTAs against VCM over the last 16 cycles
    last = crossings(t, w["v(clk)"], 0.5 * vdd, +1)[-16:]
    at_end = lambda name: np.interp(last, t, w[name])
    vcm = at_end("v(xdut.vcm)")
    cm_in1 = 0.5 * (at_end("v(xdut.xint1.sump)") + at_end("v(xdut.xint1.sumn)"))
    cm_in2 = 0.5 * (at_end("v(xdut.xint2.sump)") + at_end("v(xdut.xint2.sumn)"))

    return {
        "sinc2_plus_fs": plus,
        "sinc2_minus_fs": minus,
        "dc_error_pct_fs": 100.0 * error,
        "vcm_v": vcm.mean(),
        "ota1_input_cm_v": cm_in1.mean(),
        "ota2_input_cm_v": cm_in2.mean(),
        "ota1_input_cm_offset_v": (cm_in1 - vcm).mean(),
        "ota2_input_cm_offset_v": (cm_in2 - vcm).mean(),
    }


@dataclass(frozen=True)
class Windows:
    input_fs: np.ndarray  # input at each CLK fall from the end of reset
    plus: np.ndarray      # decisions behind the DOUT bits of the +0.25 FS window
    minus: np.ndarray     # and of the -0.25 FS window


def windows(vdd):
    """The DC windows as decisions of a loop that starts from zero states at the first CLK
    fall after RST falls. DOUT at a CLK fall holds the decision on the input sampled at the
    fall before."""
    w = table("modulator_dc.dat", ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)", "v(xdut.rst)"])
    t = w["time"]
    t_valid, t_release = release_to_rise(t, w["v(pd)"], w["v(valid)"], 0.5 * vdd)
    _, t_reset = reset_span(t, w["v(pd)"], w["v(xdut.rst)"], vdd)
    falls = crossings(t, w["v(clk)"], 0.5 * vdd, -1)
    falls = falls[falls > t_reset]

    (_, plus), (_, minus) = dc_windows(t, w["v(clk)"], w["v(dout)"], vdd, t_release + t_valid)
    decision = lambda times: np.searchsorted(falls, times) - 1
    if decision(plus)[0] < 0:
        raise RecordError("the first window starts before reset ends")
    return Windows(input_fs=np.where(falls < STEP_CYCLE * PERIOD, INPUT_FS, -INPUT_FS),
                   plus=decision(plus), minus=decision(minus))


def measure():
    vdd = supply()
    values = wakeup(vdd)
    values.update(small_input_reset(vdd))
    values.update(dc(vdd))
    values["reset_max_mv"] = max(values[name] for name in (
        "reset_v1_max_mv", "reset_v2_max_mv", "reset_small_v1_max_mv", "reset_small_v2_max_mv"))
    return values


if __name__ == "__main__":
    main(measure)
