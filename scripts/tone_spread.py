"""Spread of the tone bench's SNDR figure for the difference-equation loop over start states.

The tone sits on a bin of a coherent record, so the loop's quantization error is tonal and
the figure depends on the exact bit pattern. We run the loop from seeded random states on the
bench's input and print how its figure scatters at the bench's length, to read a transistor run against.
"""

import argparse
import sys

import numpy as np

sys.path.insert(0, ".")
from kavnotch import loop  # noqa: E402
from kavnotch.measure import sndr_db  # noqa: E402
from benches.tone_post import AMPLITUDE_FS, RECORD, SETTLE, TONE_HZ  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--state-rms", type=float, default=0.2, help="start states, full scale")
    parser.add_argument("--limit", type=float, default=48.0, help="dB")
    for name, value in [("a1", loop.A1), ("c1", loop.C1), ("b2", loop.B2), ("k1", loop.K1),
                        ("k2", loop.K2), ("b3", loop.B3), ("p1", 1.0), ("p2", 1.0)]:
        parser.add_argument(f"--{name}", type=float, default=value)
    args = parser.parse_args()
    coefficients = {name: getattr(args, name) for name in ("a1", "c1", "b2", "k1", "k2", "b3", "p1", "p2")}

    u = AMPLITUDE_FS * np.sin(2 * np.pi * TONE_HZ * np.arange(SETTLE + RECORD) / loop.FS_HZ)
    rng = np.random.default_rng(args.seed)
    figures = []
    for _ in range(args.draws):
        v1, v2 = args.state_rms * rng.standard_normal(2)
        bits = loop.run_ideal(u, v1, v2, **coefficients)
        figures.append(sndr_db(bits, loop.FS_HZ, TONE_HZ, loop.BAND_HZ, settle=SETTLE))
    figures = np.array(figures)

    low, median, high = np.percentile(figures, [10, 50, 90])
    print(f"{args.draws} start states: median {median:.2f} dB, standard deviation {figures.std():.2f} dB, "
          f"10th to 90th percentile {low:.2f} to {high:.2f} dB")
    print(f"below {args.limit:g} dB: {100 * np.mean(figures < args.limit):.1f} %")


if __name__ == "__main__":
    main()
