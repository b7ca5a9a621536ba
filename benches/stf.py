"""Loop coefficients from a short transistor run with D driven, and the linear STF and NTF."""

import os
import resource
import subprocess
import sys

import numpy as np

from kavnotch.bench import CLOCK_HZ, run_dir, supply
from kavnotch.coefficients import fit_loop
from kavnotch.measure import RecordError, sample_bits
from kavnotch.records import read_table
from kavnotch.transfer import figures

PERIOD = 1.0 / CLOCK_HZ

# Input (full scale) and decision of each fitted cycle. The pattern is the best-conditioned
# of 300000 seeded random draws for all three fits, leak and memory terms included, with
# both states within 0.6 of full scale and the summing node at least 0.5 (about 25 mV)
# from zero on the design coefficients, so the quantizer's decisions take both signs.
INPUT = [-0.4, 0.2, 0.4, -0.2, 0.4, 0.4, 0.2, 0.2]
DECISION = [-1, 1, 1, 1, 1, -1, -1, 1]

# Cycle k has phase 1 from k - 1/2 to k clock periods. PD falls a quarter period in and RST
# in phase 1 of FIRST_CYCLE. The bias is then still a few percent short at ss_hot, where a
# start two cycles later moved the suppression by 0.6 dB, and a start one cycle earlier
# moved b1 by 1.3%. In reset D alternates, because the reset switch is slow at ss_cold
# (0.1 us) and a steady DAC charge left integrator 1 at -0.15 of full scale when reset ended.
PD_RELEASE = 0.25
FIRST_CYCLE = 4
SAMPLE_LEAD = 0.2e-9
DECISION_DELAY = 0.4e-9
EDGE = 200e-12

NODES = ["v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)", "v(xq.yp)", "v(xq.yn)", "v(dq)"]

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


def stop_time():
    return (FIRST_CYCLE + len(INPUT)) * PERIOD


def sample_times():
    """End of phase 1 of each fitted cycle and of the one after the last."""
    cycles = FIRST_CYCLE + np.arange(len(INPUT) + 1)
    return cycles * PERIOD - SAMPLE_LEAD


def deck(header, netlist, vdd, vcm, vref):
    # the input moves early in phase 2, with the bootstrapped switches open
    input_times = [(FIRST_CYCLE + n - 1) * PERIOD + 3e-9 for n in range(len(INPUT))]
    half = [0.5 * vref * u for u in INPUT]
    vinp = steps([vcm + h for h in half], input_times, vcm)
    vinn = steps([vcm - h for h in half], input_times, vcm)

    # D moves when the quantizer's own decision does, half a nanosecond after CLK falls
    # and before the delayed phase 2 closes the DAC switches
    decisions = [(-1) ** (FIRST_CYCLE - k) for k in range(1, FIRST_CYCLE)] + DECISION
    decision_times = [(k + 1) * PERIOD + DECISION_DELAY for k in range(len(decisions))]
    high = [vdd if d > 0 else 0.0 for d in decisions]
    d = steps(high, decision_times, vdd - high[0])
    db = steps([vdd - h for h in high], decision_times, high[0])

    pd = [(0.0, vdd), (PD_RELEASE * PERIOD, vdd), (PD_RELEASE * PERIOD + EDGE, 0.0)]
    t_rst = (FIRST_CYCLE - 0.4) * PERIOD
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
.tran 1n {stop_time():.6e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
run
wrdata stf.dat {saved}
.endc
.end
"""


def simulate(directory, text):
    path = os.path.join(directory, "stf.sp")
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(os.path.join(directory, "stf.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "stf.sp"], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0:
        raise RecordError(f"ngspice exited with {result.returncode}, see stf.log")
    with open(os.path.join(directory, "stf.log")) as log:
        for line in log:
            if "error" in line.lower() or "timestep too small" in line.lower():
                raise RecordError(f"ngspice reported: {line.strip()}")
    return seconds


def sample(path, vref, vdd):
    """States and summing-node voltage at the end of each phase 1, in full-scale units,
    and the quantizer's own decision of the cycle before (+1/-1)."""
    w = read_table(path, ["time"] + NODES)
    t = w["time"]
    times = sample_times()
    if t[-1] < stop_time() * (1 - 1e-6):
        raise RecordError(f"the record ends at {t[-1]:.4g} s, before {stop_time():.4g} s")
    if np.any(np.diff(t) <= 0):
        raise RecordError("the record's time is not increasing")
    at = lambda p, n: (np.interp(times, t, w[p]) - np.interp(times, t, w[n])) / vref
    v1 = at("v(v1p)", "v(v1n)")
    v2 = at("v(v2p)", "v(v2n)")
    y = at("v(xq.yp)", "v(xq.yn)")[:-1]
    previous = 2.0 * sample_bits(t, w["v(dq)"], times[:-1], vdd) - 1.0
    return v1, v2, y, previous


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

    seconds = simulate(directory, deck(header, netlist, vdd, vcm, vref))
    print(f"ngspice took {seconds:.1f} s of CPU", file=sys.stderr)

    v1, v2, y, previous = sample(os.path.join(directory, "stf.dat"), vref, vdd)
    fit = fit_loop(v1, v2, y, INPUT, DECISION, previous)
    loop = fit.loop
    values = {
        "a1": loop.a1, "b1": loop.b1, "c1": loop.c1, "b2": loop.b2,
        "k1": loop.k1, "k2": loop.k2, "b3": loop.b3, "p1": loop.p1, "p2": loop.p2,
        "quantizer_gain": fit.gain,
        "decision_memory": fit.memory,
        "offset_pct_fs": fit.offset_pct_fs,
        "fit_residual_pct_fs": 100.0 * max(fit.residuals),
    }
    values.update(figures(loop))
    return values


def main():
    try:
        values = measure()
    except (RecordError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        if not np.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
