"""Spectrum of the tone bench's bit stream, for the README."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from kavnotch import loop  # noqa: E402
from kavnotch.bench import bits_after  # noqa: E402
from kavnotch.measure import release_to_rise  # noqa: E402
from kavnotch.records import read_table  # noqa: E402

SETTLE = 128
RECORD = 608


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="tone.dat of a tone run")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", required=True, help="the run that made the table")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    w = read_table(args.table, ["time", "v(clk)", "v(pd)", "v(dout)", "v(valid)"])
    t = w["time"]
    delay, t_release = release_to_rise(t, w["v(pd)"], w["v(valid)"], 0.5 * args.vdd)
    bits, _ = bits_after(t, w["v(clk)"], w["v(dout)"], args.vdd, t_release + delay, SETTLE + RECORD)
    record = 2.0 * bits[SETTLE:] - 1.0

    n = record.size
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(n) / n)
    spectrum = np.abs(np.fft.rfft(record * window)) ** 2
    spectrum /= (window.sum() / 2) ** 2
    freq = np.arange(spectrum.size) * loop.FS_HZ / n

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.semilogx(freq[1:] / 1e6, 10 * np.log10(spectrum[1:] + 1e-30), lw=0.8)
    ax.axvline(loop.BAND_HZ / 1e6, color="gray", ls="--", lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power (dBFS)")
    ax.set_title(f"DOUT, -6 dBFS at 194.28 kHz, {n} points, Hann ({args.label})", fontsize=9)
    ax.set_ylim(-110, 5)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(args.output)


if __name__ == "__main__":
    main()
