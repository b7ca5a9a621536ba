"""The modulator's decks side by side, and the model's DC windows from the same start.

The wake-up deck and the DC deck keep the sequencer's netlist, while the small-input reset
deck co-simulates its RTL. The model's block runs share a slot with the reset deck, so no more
than three simulations run at once. The model starts from zero states when reset ends, takes
the DC deck's input, and its sinc2 values over the two windows are compared with the
transistors'.
"""

import os
import sys

from benches import blocks, modulator_post
from kavnotch import model
from kavnotch.bench import finish_ngspice, main, simulate, start_ngspice
from kavnotch.measure import RecordError, sinc2_value

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED = 1
COSIM = "cells/sequencer_cosim.spice"
RTL_MODEL = "build/sequencer/sequencer.vvp"


def deck(name, corner):
    """The bench's deck with the corner's header and netlist, and the project's paths made
    absolute. The co-simulated sequencer names its RTL model under $ROOT, which only signoff's
    own decks expand, so a copy that names a link in the run folder goes there. ngspice
    lowercases the model's path, and a clone under a folder with capitals left Icarus without
    its model (CI run of de9b5b0), so the link's name is lowercase and relative."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            path = line.split(None, 1)[1]
            if path == COSIM:
                with open(os.path.join(ROOT, COSIM)) as handle:
                    text = handle.read().replace(f"$ROOT/{RTL_MODEL}", "sequencer.vvp")
                if "$ROOT" in text:
                    raise RecordError(f"{COSIM} names a project path other than {RTL_MODEL}")
                link = os.path.join(corner.directory, "sequencer.vvp")
                if not os.path.lexists(link):
                    os.symlink(os.path.join(ROOT, RTL_MODEL), link)
                path = os.path.join(corner.directory, os.path.basename(COSIM))
                with open(path, "w") as handle:
                    handle.write(text)
            else:
                path = os.path.join(ROOT, path)
            line = ".include " + path
        body.append(line)
    return "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}"] + body) + "\n"


def measure():
    corner = blocks.corner_from_environment()
    started = {name: start_ngspice(corner.directory, name, deck(name, corner))
               for name in ("modulator_wakeup", "modulator_dc")}
    try:
        params, figures = blocks.parameters(corner)
        seconds = {"modulator_reset": simulate(corner.directory, "modulator_reset",
                                               deck("modulator_reset", corner))}
        for name, process in started.items():
            seconds[name] = finish_ngspice(process, corner.directory, name)
    except BaseException:
        for process in started.values():
            if process.poll() is None:
                process.kill()
        raise
    for name, value in seconds.items():
        print(f"{name}: ngspice took {value:.1f} s of CPU", file=sys.stderr)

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
