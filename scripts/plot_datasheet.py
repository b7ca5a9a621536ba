"""Datasheet figures from model and modulator runs (generates doc/stf_ntf.png, doc/model_spectrum.png, doc/sndr_level.png, doc/im3_spectrum.png and doc/wakeup.png)."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from kavnotch import loop, model, spectrum, transfer  # noqa: E402
from kavnotch.measure import RecordError, release_to_rise  # noqa: E402
from kavnotch.records import read_table  # noqa: E402

WIDTH_IN = 7.0
DPI = 100
SEED = 1
LIMIT_SNDR_DB = 48.0
MHZ = 1e-6
KHZ = 1e-3


def run_folder(text):
    # LABEL=FOLDER, or the folder alone under its own name
    label, _, folder = text.rpartition("=")
    if not os.path.isdir(folder):
        raise argparse.ArgumentTypeError(f"{folder} is not a run folder")
    return label or os.path.basename(os.path.normpath(folder)), folder


def parameters(folder, missing_ok):
    return model.Parameters.from_json(os.path.join(folder, "parameters.json"), missing_ok)


def db(x):
    return 20.0 * np.log10(np.maximum(np.abs(x), 1e-12))


def finish(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def shade_band(ax, scale):
    ax.axvspan(0.0, loop.BAND_HZ * scale, color="tab:green", alpha=0.12, lw=0, label="band")


def shade_notch(ax, scale):
    low = transfer.NOTCH_HZ * (1 - transfer.NOTCH_TOLERANCE) * scale
    high = transfer.NOTCH_HZ * (1 + transfer.NOTCH_TOLERANCE) * scale
    ax.axvspan(low, high, color="tab:red", alpha=0.15, lw=0, label="notch band")


# STF and NTF of the linear loop

def plot_stf_ntf(args):
    label, folder = args.run
    params = parameters(folder, args.missing_ok)
    loops = {f"fitted ({label})": params.linear_loop(), "design": transfer.Loop.design()}
    styles = {f"fitted ({label})": dict(color="tab:blue", lw=1.0),
              "design": dict(color="black", lw=0.8, ls="--")}

    whole = np.linspace(0.0, loop.FS_HZ / 2, 4001)[1:]
    notch = np.linspace(0.85 * transfer.NOTCH_HZ, 1.15 * transfer.NOTCH_HZ, 1201)
    time_domain = model.stf_time_domain(params, seed=SEED)

    fig = plt.figure(figsize=(WIDTH_IN, 5.6))
    top = fig.add_subplot(2, 1, 1)
    zoom = fig.add_subplot(2, 2, 3)
    noise = fig.add_subplot(2, 2, 4)

    for name, coefficients in loops.items():
        stf, ntf = coefficients.transfers(whole)
        top.plot(whole * MHZ, db(stf), label=f"|STF| {name}", **styles[name])
        noise.plot(whole * MHZ, db(ntf), label=name, **styles[name])
        zoom.plot(notch * MHZ, db(coefficients.transfers(notch)[0]), label=name, **styles[name])

    markers = {-6.0: "o", -12.0: "s", -20.0: "^"}
    frequencies = np.array(model.STF_FREQUENCIES_HZ)
    for level, result in time_domain.items():
        top.plot(frequencies * MHZ, result["curve_db"], ls="none", marker=markers.get(level, "x"),
                 ms=4, mfc="none", color="tab:orange", label=f"model, {level:g} dBFS")

    shade_band(top, MHZ)
    shade_notch(top, MHZ)
    top.set_xlim(0.0, loop.FS_HZ / 2 * MHZ)
    top.set_ylabel("|STF| (dB)")
    top.set_title(f"Linear loop at quantizer gain 1 and the model's tone gain ({label})", fontsize=9)
    top.legend(fontsize=7, ncol=3, loc="lower right")

    shade_notch(zoom, MHZ)
    zoom.set_xlim(notch[0] * MHZ, notch[-1] * MHZ)
    zoom.set_xlabel("frequency (MHz)")
    zoom.set_ylabel("|STF| (dB)")
    zoom.set_title("notch", fontsize=9)
    zoom.legend(fontsize=7, loc="lower left")

    shade_band(noise, MHZ)
    noise.set_xlim(0.0, loop.FS_HZ / 2 * MHZ)
    noise.set_ylim(-100, 15)
    noise.set_xlabel("frequency (MHz)")
    noise.set_ylabel("|NTF| (dB)")
    noise.set_title("NTF", fontsize=9)
    noise.legend(fontsize=7, loc="lower right")

    for ax in (top, zoom, noise):
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=8)
    top.set_xlabel("frequency (MHz)", fontsize=9)
    finish(fig, args.output)


# output spectrum at the peak SNDR

def plot_model_spectrum(args):
    label, folder = args.run
    sweep = model.sndr_peak(parameters(folder, args.missing_ok), seed=SEED)
    row = int(np.flatnonzero(sweep.levels_dbfs == sweep.peak_level_dbfs)[0])
    record = sweep.bits[row]
    n = record.size
    level = db(spectrum.amplitudes(record[np.newaxis, :])[0])
    f_hz = np.arange(level.size) * loop.FS_HZ / n

    fig, ax = plt.subplots(figsize=(WIDTH_IN, 3.4))
    ax.semilogx(f_hz[1:] * MHZ, level[1:], lw=0.6,
                label=f"{label}, {sweep.peak_level_dbfs:g} dBFS input, SNDR {sweep.peak_db:.1f} dB")
    ax.axvline(loop.BAND_HZ * MHZ, color="gray", ls="--", lw=0.8, label="band edge 388.5 kHz")
    ax.set_xlim(f_hz[1] * MHZ, loop.FS_HZ / 2 * MHZ)
    ax.set_ylim(-140, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("amplitude (dBFS)")
    ax.set_title(f"Model output, {n} points, 4-term Blackman-Harris", fontsize=9)
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(True, which="both", lw=0.3)
    finish(fig, args.output)


# SNDR against input level

def plot_sndr_level(args):
    cases = [(label, parameters(folder, args.missing_ok)) for label, folder in args.runs]
    cases.append(("ideal loop", model.Parameters.ideal()))

    fig, ax = plt.subplots(figsize=(WIDTH_IN, 3.6))
    for label, params in cases:
        sweep = model.sndr_peak(params, seed=SEED)
        style = dict(color="black", ls="--", lw=0.8) if label == "ideal loop" else dict(lw=1.0)
        ax.plot(sweep.levels_dbfs, sweep.sndr_db, marker=".", ms=3,
                label=f"{label}, peak {sweep.peak_db:.1f} dB at {sweep.peak_level_dbfs:g} dBFS", **style)
    ax.axhline(LIMIT_SNDR_DB, color="tab:red", lw=0.8, label=f"limit {LIMIT_SNDR_DB:g} dB")
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR over 388.5 kHz (dB)")
    ax.set_title("Model, 194.25 kHz tone, 65536 points", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, lw=0.3)
    finish(fig, args.output)


# IM3 record

def plot_im3_spectrum(args):
    label, folder = args.run
    params = parameters(folder, args.missing_ok)
    n = model.IM3_POINTS
    bits, phases = model.im3_records(params, seed=SEED)
    figures = spectrum.intermodulation(bits, n, model.IM3_BINS, phases, model.product_stf(params),
                                       model.IM3_INTERFERER_DBFS)
    (wanted, _, _), product = spectrum.product_bins(model.IM3_BINS, n)
    amplitudes = spectrum.amplitudes(bits)
    worst, _ = spectrum.largest(list(range(bits.shape[0])), np.abs(amplitudes[:, product]))
    level = db(amplitudes[worst])

    span = int(2 * loop.BAND_HZ * n / loop.FS_HZ)
    f_khz = np.arange(span) * loop.FS_HZ / n * KHZ
    near = slice(product - 60, product + 61)

    fig, (whole, zoom) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.4), gridspec_kw={"width_ratios": [2, 1]})
    for ax, part in ((whole, slice(1, span)), (zoom, near)):
        ax.plot(f_khz[part], level[part], lw=0.6, color="tab:blue")
        ax.axvline(loop.BAND_HZ * KHZ, color="gray", ls="--", lw=0.8, label="band edge")
        ax.plot(f_khz[product], level[product], "o", mfc="none", color="tab:red", ms=6,
                label=f"2f1 - f2, {figures['im3_bin_worst_dbc']:.1f} dBc "
                      f"({bits.shape[0]} records {figures['im3_dbc']:.1f} dBc)")
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=8)
        ax.set_xlabel("frequency (kHz)")
    whole.plot(f_khz[wanted], level[wanted], "v", color="tab:green", ms=6,
               label=f"wanted, {model.IM3_WANTED_DBFS:g} dBFS")
    whole.set_xlim(0.0, f_khz[-1])
    whole.set_ylim(-150, 5)
    whole.set_ylabel("amplitude (dBFS)")
    whole.legend(fontsize=7, loc="lower right")
    whole.set_title(f"Model, worst of {bits.shape[0]} IM3 records ({label}), {n} points, "
                    f"interferers at {model.IM3_INTERFERER_DBFS:g} dBFS", fontsize=9)
    zoom.set_xlim(f_khz[near][0], f_khz[near][-1])
    zoom.set_ylim(-130, -60)
    zoom.set_title("near 2f1 - f2", fontsize=9)
    finish(fig, args.output)


# wake-up of the macro

WAKEUP_COLUMNS = ["time", "v(pd)", "v(valid)", "v(xdut.vbn)", "v(xdut.v1p)", "v(xdut.v1n)",
                  "v(xdut.v2p)", "v(xdut.v2n)"]


def plot_wakeup(args):
    label, folder = args.run
    w = read_table(os.path.join(folder, "modulator_wakeup.dat"), WAKEUP_COLUMNS)
    t = w["time"]
    delay, t_release = release_to_rise(t, w["v(pd)"], w["v(valid)"], 0.5 * args.vdd)
    period = 1.0 / loop.FS_HZ
    shown = (t >= t_release - 3 * period) & (t <= t_release + delay + 12 * period)
    x = (t[shown] - t_release) * 1e6

    def trace(name):
        return w[name][shown]

    fig, axes = plt.subplots(4, 1, sharex=True, figsize=(WIDTH_IN, 6.0))
    axes[0].plot(x, trace("v(pd)"), lw=0.8, label="PD")
    axes[0].plot(x, trace("v(valid)"), lw=0.8, label="VALID")
    axes[0].set_ylabel("V")
    axes[1].plot(x, trace("v(xdut.vbn)"), lw=0.8, color="tab:purple", label="VBN")
    axes[1].set_ylabel("V")
    axes[2].plot(x, 0.5 * (trace("v(xdut.v1p)") + trace("v(xdut.v1n)")), lw=0.8, label="integrator 1 CM")
    axes[2].plot(x, 0.5 * (trace("v(xdut.v2p)") + trace("v(xdut.v2n)")), lw=0.8, label="integrator 2 CM")
    axes[2].set_ylabel("V")
    axes[3].plot(x, (trace("v(xdut.v1p)") - trace("v(xdut.v1n)")) * 1e3, lw=0.6, color="tab:brown",
                 label="integrator 1, V1P - V1N")
    axes[3].set_ylabel("mV")
    axes[3].set_xlabel("time after PD release (us)")
    for ax in axes:
        ax.axvline(delay * 1e6, color="gray", ls="--", lw=0.8)
        ax.legend(fontsize=7, loc="best")
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=8)
    axes[0].set_title(f"Wake-up ({label}), VALID {delay * 1e6:.2f} us after PD release", fontsize=9)
    axes[-1].set_xlim(x[0], x[-1])
    finish(fig, args.output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, function, runs="one"):
        sub = commands.add_parser(name)
        if runs == "many":
            sub.add_argument("runs", nargs="+", type=run_folder, help="model runs, [LABEL=]FOLDER with parameters.json")
        else:
            sub.add_argument("run", type=run_folder, help="[LABEL=]FOLDER with parameters.json, or modulator_wakeup.dat for wakeup")
        sub.add_argument("-o", "--output", required=True)
        sub.add_argument("--missing-ok", action="store_true",
                         help="let fields missing from an older parameters.json keep their defaults")
        sub.set_defaults(function=function)
        return sub

    command("stf-ntf", plot_stf_ntf)
    command("model-spectrum", plot_model_spectrum)
    command("sndr-level", plot_sndr_level, runs="many")
    command("im3-spectrum", plot_im3_spectrum)
    command("wakeup", plot_wakeup).add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    try:
        args.function(args)
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
