"""Loop coefficients from a short transistor run with D driven, and the linear STF and NTF."""

import os
import sys

import numpy as np

from kavnotch.bench import CLOCK_HZ, main, run_dir, simulate, supply
from kavnotch.coefficients import fit_loop
from kavnotch.measure import RecordError, sample_bits
from kavnotch.records import read_table
from kavnotch.transfer import figures

PERIOD = 1.0 / CLOCK_HZ

# Input (full scale) and decision of each fitted cycle, picked by a random search over
# 8-cycle patterns with both states within 0.6 of full scale and the summing node at least
# 0.5 (about 25 mV) from zero on the design coefficients. Of those tried, this one lets an
# error in the sampled states move the STF at DC, the in-band ripple, the suppression and
# the offset least, each taken against its row's margin, with every term of fit_loop fitted.
# The search itself is not part of the project.
INPUT = [-0.3, 0.4, 0.4, -0.3, -0.1, 0.4, -0.4, -0.4]
DECISION = [-1, -1, 1, 1, 1, 1, -1, 1]

# Cycle k has phase 1 from k - 1/2 to k clock periods. PD falls a quarter period in and RST
# in phase 1 of the first fitted cycle. In reset D alternates, because the reset switch is
# slow at ss_cold (0.1 us) and a steady DAC charge left integrator 1 at -0.15 of full scale
# when reset ended.
PD_RELEASE = 0.25

# The fit starts at the first of these cycles at which the boosted phase P2X has come
# within BOOST_SETTLED of its level in the last cycle of the run. The booster's clamps are
# slow after power-down, and at ss_cold a fit that started with P2X 6.5% short read 7 dB
# of suppression where later starts read 27 to 28 dB. At tt and ff_hot P2X is within 4% by
# cycle 4, and at every corner within 1% by cycle 8.
STARTS = (4, 8)
BOOST_SETTLED = 0.05
SAMPLE_LEAD = 0.2e-9
DECISION_DELAY = 0.4e-9
EDGE = 200e-12

NODES = ["v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)", "v(xq.yp)", "v(xq.yn)", "v(dq)", "v(p2x)"]

# wire loads of the macro's top level
WIRES = [
    ("p1x", "40f"), ("p2x", "40f"), ("p2dx", "30f"), ("p1d", "40f"), ("p1db", "40f"),
    ("p2d", "40f"), ("p2db", "40f"), ("strobe", "15f"), ("gatep", "25f"), ("gaten", "25f"),
    ("vinp", "30f"), ("vinn", "30f"), ("v1p", "20f"), ("v1n", "20f"), ("v2p", "15f"),
    ("v2n", "15f"), ("dq", "25f"), ("dqb", "20f"), ("rst", "30f"), ("rstx", "30f"), ("p1dl", "20f"), ("vcm", "50f"),
    ("vbn", "30f"), ("vbnc", "30f"), ("vbp", "30f"), ("vbpc", "30f"), ("clk", "20f"),
    ("pd", "30f"), ("vrefp", "20f"), ("vrefn", "20f"),
]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(levels, times, start):
    """PWL points of a level that moves to levels[i] at times[i], with EDGE transitions."""
    points = [(0.0, start)]
    previous = start
    for level, t in zip(levels, times):
        points += [(t, previous), (t + EDGE, level)]
        previous = level
    return points


def decision_in(cycle, first):
    """D of a cycle: the pattern from the first fitted cycle on, alternating before it."""
    if cycle >= first:
        return DECISION[cycle - first]
    return (-1) ** (first - cycle)


def stop_time(first):
    return (first + len(INPUT)) * PERIOD


def sample_times(first):
    """End of phase 1 of each fitted cycle and of the one after the last."""
    cycles = first + np.arange(len(INPUT) + 1)
    return cycles * PERIOD - SAMPLE_LEAD


def deck(header, netlist, vdd, vcm, vref, first):
    # the input moves early in phase 2, with the bootstrapped switches open
    input_times = [(first + n - 1) * PERIOD + 3e-9 for n in range(len(INPUT))]
    half = [0.5 * vref * u for u in INPUT]
    vinp = steps([vcm + h for h in half], input_times, vcm)
    vinn = steps([vcm - h for h in half], input_times, vcm)

    # D moves when the quantizer's own decision does, half a nanosecond after CLK falls
    # and before the delayed phase 2 closes the DAC switches
    cycles = range(1, first + len(DECISION))
    decisions = [decision_in(k, first) for k in cycles]
    decision_times = [k * PERIOD + DECISION_DELAY for k in cycles]
    high = [vdd if d > 0 else 0.0 for d in decisions]
    d = steps(high, decision_times, vdd - high[0])
    db = steps([vdd - h for h in high], decision_times, high[0])

    pd = [(0.0, vdd), (PD_RELEASE * PERIOD, vdd), (PD_RELEASE * PERIOD + EDGE, 0.0)]
    t_rst = (first - 0.4) * PERIOD
    rst = [(0.0, vdd), (t_rst, vdd), (t_rst + EDGE, 0.0)]

    wires = "\n".join(f"XW{i + 1} {net} vss cparasitic c={c}" for i, (net, c) in enumerate(WIRES))
    saved = " ".join(NODES)
    return f"""* kavnotch_sdm stf: loop coefficients with D driven by the bench
.include {header}
.include {netlist}

* The supply ramps up with PD high, so the operating point is that of the unpowered macro.
VDD vdd 0 PWL(0 0 5n {vdd})
VSS vss 0 0

* input through 1 kOhm a side, one level a cycle
VINP sinp 0 {pwl(vinp)}
VINN sinn 0 {pwl(vinn)}
RINP sinp vinp 1k
RINN sinn vinn 1k

VREFP srefp 0 {vcm + vref / 2}
VREFN srefn 0 {vcm - vref / 2}
RREFP srefp vrefp 50
RREFN srefn vrefn 50
CREFP vrefp 0 100p
CREFN vrefn 0 100p

VCLK clk 0 PULSE(0 {vdd} {PERIOD / 2:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
VPD pd 0 {pwl(pd)}
VRST rst 0 {pwl(rst)}
VD d 0 {pwl(d)}
VDB db 0 {pwl(db)}

* the analog core of the macro; the quantizer's own decision drives only its wire load
XCLK clk pd p1 p1b p1d p1db p2 p2b p2d p2db strobe p1dl vdd vss clockgen
XBOOST p1 p1b p2 p2b p2d p2db vcm pd p1x p2x p2dx rst rstx vdd vss booster
XBOOTP vinp p1d p1db pd gatep p1dl vdd vss bootstrap
XBOOTN vinn p1d p1db pd gaten p1dl vdd vss bootstrap
XBIAS pd vbn vbnc vbp vbpc vcm vdd vss bias
XINT1 vinp vinn gatep gaten vrefp vrefn v1p v1n p1x p2x p1d p1db p2d p2db d db rstx pd
+ vbn vbnc vbp vbpc vcm vdd vss integrator1
XINT2 v1p v1n vinp vinn gatep gaten v2p v2n p1x p2x p2dx p1d p1db p2d p2db rstx pd
+ vbn vbnc vbp vbpc vcm vdd vss integrator2
XQ v1p v1n v2p v2n vinp vinn gatep gaten strobe p1d p1db p2d p2db p2dx pd dq dqb vcm vdd vss
+ quantizer

{wires}

* Against reltol = 1e-4 the suppression moves by 0.04 dB at tt and 0.4 dB at ss_cold.
.tran 1n {stop_time(first):.6e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
run
wrdata stf{first}.dat {saved}
.endc
.end
"""


def read_record(path, first):
    w = read_table(path, ["time"] + NODES)
    t = w["time"]
    if t[-1] < stop_time(first) * (1 - 1e-6):
        raise RecordError(f"the record ends at {t[-1]:.4g} s, before {stop_time(first):.4g} s")
    if np.any(np.diff(t) <= 0):
        raise RecordError("the record's time is not increasing")
    return w


def boost_shortfall(w, first):
    """How far P2X's high level in the cycle before the first fitted one falls short of its
    level in the last cycle, as a fraction of the latter."""
    t = w["time"]

    def high(cycle):
        inside = (t > cycle * PERIOD) & (t < (cycle + 0.5) * PERIOD)
        if np.count_nonzero(inside) < 2:
            raise RecordError(f"the record holds no phase 2 of cycle {cycle}")
        return float(np.max(w["v(p2x)"][inside]))

    last = high(first + len(INPUT) - 1)
    if last <= 0:
        raise RecordError(f"P2X stays at {last:.3g} V in the last cycle")
    return 1.0 - high(first - 1) / last


def sample(w, vref, vdd, first):
    """States and summing-node voltage at the end of each phase 1, in full-scale units,
    and the quantizer's own decision of the cycle before (+1/-1)."""
    t = w["time"]
    times = sample_times(first)
    at = lambda p, n: (np.interp(times, t, w[p]) - np.interp(times, t, w[n])) / vref
    v1 = at("v(v1p)", "v(v1n)")
    v2 = at("v(v2p)", "v(v2n)")
    y = at("v(xq.yp)", "v(xq.yn)")[:-1]
    previous = 2.0 * sample_bits(t, w["v(dq)"], times[:-1], vdd) - 1.0
    return v1, v2, y, previous


def settled_record(directory, header, netlist, vdd, vcm, vref):
    """The record of the earliest start at which the macro had settled, that start, and
    how far P2X was short at it."""
    for first in STARTS:
        name = f"stf{first}"
        seconds = simulate(directory, name, deck(header, netlist, vdd, vcm, vref, first))
        print(f"ngspice took {seconds:.1f} s of CPU from cycle {first}", file=sys.stderr)
        w = read_record(os.path.join(directory, name + ".dat"), first)
        shortfall = boost_shortfall(w, first)
        if shortfall <= BOOST_SETTLED:
            return w, first, shortfall
        print(f"P2X was {100 * shortfall:.1f}% short at cycle {first}", file=sys.stderr)
    raise RecordError(f"P2X had not settled by cycle {STARTS[-1]}")


def measure():
    directory = run_dir()
    vdd = supply()
    try:
        vcm = float(os.environ["SIGNOFF_VCM"])
        vref = float(os.environ["SIGNOFF_VREF"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        raise RecordError(f"the run's environment lacks {error}") from error

    w, first, shortfall = settled_record(directory, header, netlist, vdd, vcm, vref)
    v1, v2, y, previous = sample(w, vref, vdd, first)
    fit = fit_loop(v1, v2, y, INPUT, DECISION, previous, d_before=decision_in(first - 1, first))
    loop = fit.loop
    values = {
        "first_cycle": first,
        "p2x_short_pct": 100.0 * shortfall,
        "a1": loop.a1, "b1": loop.b1, "c1": loop.c1, "b2": loop.b2,
        "k1": loop.k1, "k2": loop.k2, "b3": loop.b3, "p1": loop.p1, "p2": loop.p2,
        "m1": loop.m1,
        "quantizer_gain": fit.gain,
        "decision_memory": fit.memory,
        "offset_pct_fs": fit.offset_pct_fs,
        "fit_residual_pct_fs": 100.0 * max(fit.residuals),
    }
    values.update(figures(loop))
    return values


if __name__ == "__main__":
    main(measure)
