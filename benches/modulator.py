"""The modulator deck, and the model's DC windows from the same start beside it.

The macro's run (benches/modulator.sp, about 25 CPU-minutes a corner) and the model's block
runs (about 3) go side by side. The model starts from zero states when reset ends, takes
the same input, and its sinc2 values over the bench's two windows are compared with the
transistors'.
"""

import os

from benches import blocks, modulator_post
from kavnotch import model
from kavnotch.bench import finish_ngspice, main, start_ngspice
from kavnotch.measure import sinc2_value

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED = 1


def deck(corner):
    with open(os.path.join(ROOT, "benches", "modulator.sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            line = ".include " + os.path.join(ROOT, line.split(None, 1)[1])
        body.append(line.replace("set wr_singlescale", "set num_threads=1\nset wr_singlescale"))
    return "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}"] + body) + "\n"


def measure():
    corner = blocks.corner_from_environment()
    process = start_ngspice(corner.directory, "modulator", deck(corner))
    try:
        params, figures = blocks.parameters(corner)
    except BaseException:
        process.kill()
        raise
    finish_ngspice(process, corner.directory, "modulator")

    values = modulator_post.measure()
    windows = modulator_post.windows(corner.vdd)
    bits = model.simulate(params, windows.input_fs, seed=SEED)
    plus = sinc2_value(bits[windows.plus])
    minus = sinc2_value(bits[windows.minus])
    values.update({
        "model_sinc2_plus_fs": plus,
        "model_sinc2_minus_fs": minus,
        "model_error_pct_fs": 100.0 * max(abs(plus - values["sinc2_plus_fs"]),
                                          abs(minus - values["sinc2_minus_fs"])),
    })
    values.update({f"model_{name}": value for name, value in figures.items()})
    return values


if __name__ == "__main__":
    main(measure)
