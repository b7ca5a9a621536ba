"""The loop model at one corner, with its parameters from block runs at that corner.

The block runs are the stf bench's coefficient run (extracted integrator 1), the settle
bench's full-scale step (extracted integrator 1), and DC sweeps and .noise of both amplifiers
(schematic). At tt they take about 3 CPU-minutes and the model about 1.
"""

import dataclasses
import json
import os
import sys
import time

from benches import blocks
from kavnotch import model
from kavnotch.bench import main

SEED = 1


def measure():
    corner = blocks.corner_from_environment()
    params, figures = blocks.parameters(corner)

    # kept in the run folder for the datasheet's plots
    with open(os.path.join(corner.directory, "parameters.json"), "w") as handle:
        json.dump(dataclasses.asdict(params), handle, indent=1)

    start = time.process_time()
    summary = model.model_summary(params, seed=SEED)
    print(f"model took {time.process_time() - start:.1f} s of CPU", file=sys.stderr)

    values = dict(summary)
    values.update(figures)
    return values


if __name__ == "__main__":
    main(measure)
