"""Shared steps of the bench post scripts."""

import os
import subprocess
import sys

import numpy as np

from .measure import RecordError, crossings, sample_bits
from .records import read_table

CLOCK_HZ = 29.53125e6


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise RecordError("SIGNOFF_DIR is not set")
    return path


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise RecordError("SIGNOFF_VDD is not set")
    return float(value)


def table(name, columns):
    return read_table(os.path.join(run_dir(), name), columns)


def bits_after(t, clk, dout, vdd, t_start, count):
    """DOUT at the first `count` CLK falls after t_start, when the registered bit is steady."""
    falls = crossings(t, clk, 0.5 * vdd, -1)
    falls = falls[falls > t_start]
    if falls.size < count:
        raise RecordError(f"only {falls.size} clock cycles after {t_start:.4g} s, {count} needed")
    return sample_bits(t, dout, falls[:count], vdd), falls[:count]


def start_ngspice(directory, name, text):
    """Write NAME.sp into the run folder and start ngspice on it in the background."""
    with open(os.path.join(directory, name + ".sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(directory, name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=directory, stdout=log,
                               stderr=subprocess.STDOUT)
    log.close()
    return process


def finish_ngspice(process, directory, name):
    """Wait for a run and return the CPU seconds that it took; its exit status and any error
    line in its log fail it."""
    # wait4 reaps this run alone, so runs side by side each get their own CPU time
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise RecordError(f"ngspice exited with {process.returncode}, see {name}.log")
    with open(os.path.join(directory, name + ".log")) as log:
        for line in log:
            # a co-simulated model that Icarus cannot open leaves only this line
            lowered = line.lower()
            if "error" in lowered or "timestep too small" in lowered or "unable to open" in lowered:
                raise RecordError(f"ngspice reported: {line.strip()}")
    return usage.ru_utime


def simulate(directory, name, text):
    """Run one deck to its end; returns the CPU seconds that it took."""
    return finish_ngspice(start_ngspice(directory, name, text), directory, name)


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise RecordError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure())
    except (RecordError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
