"""Sequencer testbench in Icarus on the RTL and on the netlist that scripts/sequencer.tcl makes."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "sequencer_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
SYNTHESIS = ROOT / "scripts" / "sequencer.tcl"

SUMMARY = re.compile(r"summary: checks = (\d+), failures = (\d+), unknowns = (\d+), cycles = (\d+)")
FAILURE = re.compile(r"FAIL at \d+\.\d+ ns: \S.*")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")

# Icarus cannot model these specify paths of the kit's cells, and ignores them
IFNONE = re.compile(r"\S*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.")


class LogicError(Exception):
    pass


def parse(text):
    """Counts of the testbench's summary, checked against the failures that it listed."""
    summaries = []
    listed = 0
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if finished:
            raise LogicError(f"line {number} follows the simulator's end: {line!r}")
        match = SUMMARY.fullmatch(line)
        if match:
            summaries.append([int(group) for group in match.groups()])
        elif FAILURE.fullmatch(line):
            if summaries:
                raise LogicError(f"line {number} lists a failure after the summary")
            listed += 1
        elif FINISH.fullmatch(line):
            finished = True
        else:
            raise LogicError(f"line {number} is not the testbench's: {line!r}")

    if not summaries:
        raise LogicError("the testbench printed no summary")
    if len(summaries) > 1:
        raise LogicError(f"the testbench printed {len(summaries)} summaries")
    if not finished:
        raise LogicError("the simulation did not reach $finish")
    checks, failures, unknowns, cycles = summaries[0]
    if checks == 0 or cycles == 0:
        raise LogicError(f"the testbench ran {checks} checks in {cycles} cycles")
    if failures != listed:
        raise LogicError(f"the summary counts {failures} failures and the log lists {listed}")
    if unknowns > failures:
        raise LogicError(f"the summary counts {unknowns} unknowns in {failures} failures")
    return {"checks": checks, "failures": failures, "unknowns": unknowns, "cycles": cycles}


def run(command, folder, name, allowed=None):
    """Runs a tool to completion; a non-zero exit or an unexpected message on stderr fails."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {folder / name}.log")
    for line in result.stderr.splitlines():
        if line.strip() and not (allowed and allowed.fullmatch(line.strip())):
            raise LogicError(f"{command[0]}: {line.strip()}")
    return result.stdout


def simulate(folder, sources, allowed=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "iverilog.cmd").write_text("+timescale+1ns/1ps\n")
    run(["iverilog", "-g2012", "-c", "iverilog.cmd", "-s", "sequencer_tb", "-o", "sim.vvp",
         str(TESTBENCH), *map(str, sources)], folder, "compile", allowed)
    output = run(["vvp", "-n", "sim.vvp"], folder, "sim")
    return parse(output)


def synthesise(folder):
    """The netlist of the RTL as it stands, from the project's own synthesis script."""
    (folder / "rtl").mkdir(parents=True, exist_ok=True)
    shutil.copy(RTL, folder / "rtl" / "sequencer.sv")
    run(["yosys", "-q", "-l", "yosys.log", "-c", str(SYNTHESIS)], folder, "synthesis")
    netlist = folder / "build" / "sequencer" / "sequencer.v"
    if not netlist.is_file():
        raise LogicError(f"yosys wrote no {netlist}")
    return netlist


def measure():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise LogicError("SIGNOFF_DIR is not set")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LogicError("PDK_ROOT is not set")
    models = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    for path in cells:
        if not path.is_file():
            raise LogicError(f"no cell models at {path}")

    directory = Path(directory)
    rtl = simulate(directory / "rtl", [RTL])
    gates_folder = directory / "gates"
    netlist = synthesise(gates_folder)
    gates = simulate(gates_folder, [netlist, *cells], IFNONE)

    return {
        "failures": rtl["failures"] + gates["failures"],
        "failures_rtl": rtl["failures"],
        "failures_gates": gates["failures"],
        "unknowns": rtl["unknowns"] + gates["unknowns"],
        "checks": rtl["checks"] + gates["checks"],
        "cycles": rtl["cycles"] + gates["cycles"],
    }


def main():
    try:
        figures = measure()
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
