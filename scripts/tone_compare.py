"""Tone SNDR of a transistor run against the model and the ideal loop on the same input.

The transistor record is one start state of a tonal 1-bit loop, so it is read against the
median and spread of the model over seeded start states, as is the ideal loop. Both the tone
bench's estimator (Hann window) and the model's (4-term Blackman-Harris) are printed, each
with the noise summed over its bins in the band. The second needs a record of 2432 points or
more.

    python3 scripts/tone_compare.py RUN_FOLDER PARAMETERS_JSON [--vdd 1.2] [--draws 50] [--missing-ok]
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, ".")
from benches import tone_post  # noqa: E402
from kavnotch import loop, measure, model, spectrum  # noqa: E402


def estimators(bits):
    bits = np.atleast_2d(bits)[:, tone_post.SETTLE:]
    bench = [measure.sndr_db(b, loop.FS_HZ, tone_post.TONE_HZ, loop.BAND_HZ) for b in bits]
    summed = spectrum.sndr_db(bits, tone_post.TONE_HZ)
    return np.array(bench), np.atleast_1d(summed)


def spread(params, u, draws, seed):
    rng = np.random.default_rng(seed)
    starts = 0.2 * rng.standard_normal((2, draws))
    inputs = np.tile(u, (draws, 1))
    return estimators(model.simulate(params, inputs, seed=seed, v1=starts[0], v2=starts[1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a tone run (tone.dat)")
    parser.add_argument("parameters", help="parameters.json of a model run at the same corner")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--draws", type=int, default=50)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--missing-ok", action="store_true",
                        help="let fields missing from an older parameters.json keep their defaults")
    args = parser.parse_args()

    os.environ["SIGNOFF_DIR"] = args.run
    bits, u = tone_post.record(args.vdd)
    points = bits.size - tone_post.SETTLE
    transistors = estimators(2.0 * bits - 1.0)
    fitted = spread(model.Parameters.from_json(args.parameters, args.missing_ok), u, args.draws, args.seed)
    ideal = spread(model.Parameters.ideal(), u, args.draws, args.seed)

    print(f"{points}-point record after {tone_post.SETTLE} settling cycles, "
          f"{args.draws} start states for the model and the ideal loop")
    for index, name in enumerate(("Hann", "Blackman-Harris")):
        measured = transistors[index][0]
        print(f"{name}: transistors {measured:.2f} dB; "
              f"model median {np.median(fitted[index]):.2f} dB, sd {fitted[index].std():.2f} dB, "
              f"{100 * np.mean(fitted[index] < measured):.0f}% below the transistors; "
              f"ideal loop median {np.median(ideal[index]):.2f} dB, sd {ideal[index].std():.2f} dB, "
              f"{100 * np.mean(ideal[index] < measured):.0f}% below")


if __name__ == "__main__":
    main()
