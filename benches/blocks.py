"""Block simulations that give the model its parameters at one corner.

Each run writes its own deck into the run folder, includes the corner's header and the
configuration's netlist, and is read back here. Nothing is cached between benches.
"""

import os
import sys
from dataclasses import dataclass

import numpy as np

from benches import stf
from kavnotch.bench import simulate
from kavnotch.coefficients import fit_loop
from kavnotch.loop import BAND_HZ
from kavnotch.measure import RecordError, crossings
from kavnotch.model import Parameters
from kavnotch.records import read_table

BOLTZMANN = 1.380649e-23
# Capacitors of the design (unit counts of the cells, kit's cmim at about 1.5 fF/um^2), used
# only for the kT/C estimate: Cs1 4 x 50 fF, C21 7 x 15 fF, C22 4 x 15 fF, Ci2 28 x 15 fF,
# Cq1 + Cq2 + Cq3 63 x 5 fF.
CS1 = 200e-15
C21 = 105e-15
C22 = 60e-15
CI2 = 420e-15
CQ = 315e-15

# Differential output swing over which the amplifier's input error is fitted, and the
# polynomial's order. The states stay within 0.42 V differential with the test signals.
SWING_V = 0.4
ERROR_ORDER = 5

# The white level's frequency is above the flicker corner and well below the amplifiers'
# unity-gain frequency.
OSR = 38
WHITE_HZ = 20e6

OTA_DECK = """* {name} input voltage over the output swing, and its input-referred noise
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vsupply vdd gvdd 0
Xgbias 0 vbn vbnc vbp vbpc vcm vdd 0 bias

* A servo through 1 GOhm and 1 F sets the differential output to vtarget at DC and
* leaves the amplifier open above 1 Hz, where .noise reads it.
Vtarget target 0 0
Eservo drive 0 vol='10*(v(target) - v(goutp) + v(goutn))'
Rservo drive slow 1g
Cservo slow 0 1
Eslowp drivep 0 vol='v(vcm) + v(slow)/2'
Eslown driven 0 vol='v(vcm) - v(slow)/2'
Vprobep ginp drivep dc 0 ac 1
Vproben ginn driven dc 0
Xgain ginp ginn goutp goutn gcmc vbn vbnc vbp vbpc gvdd 0 {name}
Egcm gcmc 0 vol='max(0, min(v(vdd), v(vbn) + 20*((v(goutp)+v(goutn))/2 - v(vcm))))'
* the integrating phase's load, about a Ci and the next stage's sampling capacitors
Clp goutp 0 {load}
Cln goutn 0 {load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vtarget {low} {high} {step}
let vin = v(ginp) - v(ginn)
let vout = v(goutp) - v(goutn)
wrdata {name}_dc.dat v(target) vout vin
noise v(goutp, goutn) Vprobep dec 10 1k 1g
setplot noise1
wrdata {name}_noise.dat inoise_spectrum
.endc
.end
"""


@dataclass(frozen=True)
class Amplifier:
    error: tuple        # input error polynomial of the output, volts, lowest order first
    dc_gain_db: float
    gain_low_db: float  # small-signal gain at the ends of the swing
    gain_high_db: float
    noise_white: float  # input-referred density at WHITE_HZ, V^2/Hz
    noise_band: float   # excess over the white level integrated over the band, V^2
    swing: float        # differential output range, V


@dataclass(frozen=True)
class Step:
    tau: float          # linear settling time constant, s
    slew: float         # differential slew rate, V/s
    t_available: float  # phase-2 time from its rise to the end of the cycle's charge transfer, s
    t_settle_ns: float  # to 0.1% of the step, as the settle bench reads it
    residual: float     # share of the step left at the end of phase 2


@dataclass(frozen=True)
class Corner:
    header: str
    netlist: str
    vdd: float
    vcm: float
    vref: float
    temp: float
    directory: str


def corner_from_environment():
    try:
        return Corner(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                      vdd=float(os.environ["SIGNOFF_VDD"]), vcm=float(os.environ["SIGNOFF_VCM"]),
                      vref=float(os.environ["SIGNOFF_VREF"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                      directory=os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise RecordError(f"the run's environment lacks {error}") from error


def _run(corner, name, text):
    seconds = simulate(corner.directory, name, text)
    print(f"{name}: ngspice took {seconds:.1f} s of CPU", file=sys.stderr)
    return seconds


def amplifier(corner, name, load):
    """DC input error over the swing, gain at its ends and input-referred noise of one OTA."""
    step = SWING_V / 20
    reach = 0.9 * corner.vdd
    text = OTA_DECK.format(name=name, header=corner.header, netlist=corner.netlist, load=load,
                           low=-reach, high=reach + step / 2, step=step)
    _run(corner, f"{name}_model", text)

    dc = read_table(os.path.join(corner.directory, f"{name}_dc.dat"), ["v(target)", "vout", "vin"])
    target, vout, vin = dc["v(target)"], dc["vout"], dc["vin"]
    inside = np.abs(target) <= SWING_V + 1e-9
    if np.count_nonzero(inside) < 21 or np.max(np.abs(vout[inside] - target[inside])) > 0.01:
        raise RecordError(f"{name}: the servo did not hold the output over +-{SWING_V} V")
    fit = np.polynomial.Polynomial.fit(vout[inside], vin[inside], ERROR_ORDER).convert()
    error = tuple(float(c) for c in fit.coef)
    slope = fit.deriv()
    gains = [20 * np.log10(1.0 / abs(slope(v))) for v in (0.0, -SWING_V / 2, SWING_V / 2)]

    # output range: where the small-signal gain stays within 20 dB of its value at zero
    local = np.abs(np.diff(vout) / np.diff(vin))
    middle = 0.5 * (vout[1:] + vout[:-1])
    holding = local >= 0.1 * local[np.argmin(np.abs(middle))]
    swing = min(np.max(middle[holding]), -np.min(middle[holding]))
    if swing < SWING_V:
        raise RecordError(f"{name}: the output range is only +-{swing:.3f} V")

    noise = read_table(os.path.join(corner.directory, f"{name}_noise.dat"),
                       ["frequency", "inoise_spectrum"])
    f, density = noise["frequency"], noise["inoise_spectrum"] ** 2
    white = float(np.interp(np.log(WHITE_HZ), np.log(f), density))
    inside = f <= BAND_HZ
    if np.count_nonzero(inside) < 5:
        raise RecordError(f"{name}: the noise run holds too few points in the band")
    above = np.clip(density[inside] - white, 0.0, None)
    excess = float(np.sum(0.5 * (above[1:] + above[:-1]) * np.diff(f[inside])))
    return Amplifier(error=error, dc_gain_db=gains[0], gain_low_db=gains[1], gain_high_db=gains[2],
                     noise_white=white, noise_band=excess, swing=float(swing))


def settle_deck(corner):
    """The settle bench's deck under this corner's header and netlist."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "benches", "settle.sp")) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines[1:] if not line.lower().startswith(".include $root/cells/")]
    body = "\n".join(kept).replace("set wr_singlescale", "set num_threads=1\nset wr_singlescale")
    return (f"{lines[0]}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n")


def step_response(corner):
    """Time constant and slew rate of integrator 1's full-scale step, from the settle bench."""
    _run(corner, "settle", settle_deck(corner))
    w = read_table(os.path.join(corner.directory, "settle.dat"), ["time", "v(p2)", "v(v1p)", "v(v1n)"])
    t = w["time"]
    out = w["v(v1p)"] - w["v(v1n)"]
    rises = crossings(t, w["v(p2)"], 0.5 * corner.vdd, +1)
    falls = crossings(t, w["v(p2)"], 0.5 * corner.vdd, -1)
    if rises.size < 30 or falls.size < 30:
        raise RecordError("the settle run holds too few phase-2 edges")
    start = rises[-1]
    available = float(np.median(falls[-10:] - rises[-11:-1]))

    keep = t >= start
    t, out = t[keep] - start, out[keep]
    final = out[-1]
    error = np.abs(out - final)
    step = abs(final - out[0])
    if step < 0.1:
        raise RecordError(f"the step moved the output by only {step:.3f} V")

    # Slew: the steepest 0.5 ns average. The step slews and rings into a slow tail (about
    # 0.5 mV at 6 ns decaying over 5 to 6 ns at tt), so no single pole fits the whole record.
    # The time constant is the one that leaves the measured residual at the end of phase 2.
    grid = np.arange(0.0, 16e-9, 0.05e-9)
    sampled = np.interp(grid, t, out)
    slew = float(np.max(np.abs(sampled[10:] - sampled[:-10])) / 0.5e-9)
    residual = abs(float(np.interp(available, t, out)) - final)
    if residual <= 0.0 or residual >= step:
        raise RecordError(f"the residual at the end of phase 2 is {residual:.3g} V of a {step:.3g} V step")
    settled = np.nonzero(error > 1e-3 * step)[0][-1]
    if settled + 1 >= t.size:
        raise RecordError("the step has not settled to 0.1% by the end of the record")
    return Step(tau=available / np.log(step / residual), slew=slew, t_available=available,
                t_settle_ns=float(t[settled + 1] * 1e9), residual=residual / step)


def coefficient_fit(corner):
    """The loop's signed coefficients, memory and offsets from the stf bench's run."""
    w, first, shortfall = stf.settled_record(corner.directory, corner.header, corner.netlist,
                                             corner.vdd, corner.vcm, corner.vref)
    v1, v2, y, previous = stf.sample(w, corner.vref, corner.vdd, first)
    return fit_loop(v1, v2, y, stf.INPUT, stf.DECISION, previous,
                        d_before=stf.decision_in(first - 1, first))


def noise_terms(corner, ota1, ota2, step1, tau2):
    """Per-sample noise of each stage in full-scale units: kT/C of the sampling capacitors,
    and the amplifiers' white noise over the settling bandwidth with their in-band excess
    spread over the Nyquist band. An estimate, since ngspice has no periodic noise analysis."""
    kt = BOLTZMANN * (corner.temp + 273.15)
    # differential, two samplings a cycle
    ktc1 = 4 * kt / CS1
    amp1 = ota1.noise_white / (4 * step1.tau) + OSR * ota1.noise_band
    noise1 = np.sqrt(ktc1 + amp1) / corner.vref

    load2 = (C21 + C22) / CI2
    ktc2 = 4 * kt * (C21 + C22) / CI2**2
    amp2 = load2**2 * (ota2.noise_white / (4 * tau2) + OSR * ota2.noise_band)
    noise2 = np.sqrt(ktc2 + amp2) / corner.vref

    noise_q = np.sqrt(4 * kt / CQ) / corner.vref
    return float(noise1), float(noise2), float(noise_q)


def parameters(corner):
    """Model parameters from the block runs at this corner, and every figure they came from."""
    fit = coefficient_fit(corner)
    ota1 = amplifier(corner, "ota1", "1p")
    ota2 = amplifier(corner, "ota2", "0.5p")
    step1 = step_response(corner)

    # Integrator 2 has no step run of its own: its amplifier runs at half the current into
    # about half the load, so its time constant is taken as integrator 1's.
    tau2 = step1.tau
    noise1, noise2, noise_q = noise_terms(corner, ota1, ota2, step1, tau2)

    loop = fit.loop
    offset_q = fit.offsets[2]
    params = Parameters(
        a1=loop.a1, b1=loop.b1, c1=loop.c1, b2=loop.b2, k1=loop.k1, k2=loop.k2, b3=loop.b3,
        m1=loop.m1, load1=loop.a1, load2=(C21 + C22) / CI2, vref=corner.vref,
        ota1_error=ota1.error, ota2_error=ota2.error, swing1=ota1.swing, swing2=ota2.swing,
        error_range=SWING_V,
        tau1=step1.tau, slew1=step1.slew, tau2=tau2, slew2=step1.slew / 2,
        t_settle=step1.t_available,
        offset1=fit.offsets[0], offset2=fit.offsets[1], q_offset=offset_q, q_hysteresis=fit.memory,
        noise1=noise1, noise2=noise2, noise_q=noise_q)

    figures = {
        "a1": loop.a1, "b1": loop.b1, "c1": loop.c1, "b2": loop.b2, "k1": loop.k1, "k2": loop.k2,
        "b3": loop.b3, "m1": loop.m1, "p1_fit": loop.p1, "p2_fit": loop.p2,
        "int1_offset_fs": fit.offsets[0], "int2_offset_fs": fit.offsets[1],
        "quantizer_offset_fs": offset_q, "quantizer_memory_fs": fit.memory,
        "ota1_dc_gain_db": ota1.dc_gain_db, "ota1_gain_low_db": ota1.gain_low_db,
        "ota1_gain_high_db": ota1.gain_high_db, "ota1_offset_mv": 1e3 * ota1.error[0],
        "ota2_dc_gain_db": ota2.dc_gain_db, "ota2_gain_low_db": ota2.gain_low_db,
        "ota2_gain_high_db": ota2.gain_high_db, "ota2_offset_mv": 1e3 * ota2.error[0],
        "ota1_swing_v": ota1.swing, "ota2_swing_v": ota2.swing,
        "ota1_noise_nv_rthz": 1e9 * np.sqrt(ota1.noise_white),
        "ota2_noise_nv_rthz": 1e9 * np.sqrt(ota2.noise_white),
        "tau1_ns": 1e9 * step1.tau, "slew1_v_per_us": 1e-6 * step1.slew,
        "t_phase2_ns": 1e9 * step1.t_available, "t_settle_ns": step1.t_settle_ns,
        "residual1_ppm": 1e6 * step1.residual,
        "tau2_ns": 1e9 * tau2,
        "noise1_ufs": 1e6 * noise1, "noise2_ufs": 1e6 * noise2, "noise_q_ufs": 1e6 * noise_q,
    }
    for name, result in (("ota1", ota1), ("ota2", ota2)):
        figures.update({f"{name}_error_c{k}": c for k, c in enumerate(result.error)})
    return params, figures

