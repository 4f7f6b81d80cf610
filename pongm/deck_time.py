"""Benchmark: each signoff run folder's deck again on one thread, with ngspice's own load and analysis times."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

COUNTS = {
    "load": r"Netlist loading time = (\S+)",
    "expansion": r"Subckt and Param expansion time = (\S+)",
    "parsing": r"Netlist parsing time = (\S+)",
    "analysis": r"Total analysis time \(seconds\) = (\S+)",
    "iterations": r"Total iterations = (\S+)",
}
GMIN = "Dynamic gmin stepping completed"


class TimingError(Exception):
    pass


def usage_of(text, source):
    """ngspice's rusage figures of one run, and how many operating points needed gmin stepping."""
    found = {}
    for name, pattern in COUNTS.items():
        values = re.findall(pattern, text)
        if len(values) != 1:
            raise TimingError(f"{source} prints {len(values)} lines of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise TimingError(f"{source} prints {name} as {values[0]!r}") from None
    found["gmin_steps"] = text.count(GMIN)
    return found


def with_usage(deck):
    """The deck with rusage printed at the end of its control block."""
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise TimingError(f"the deck has {len(ends)} .endc lines, not one")
    lines.insert(ends[0], "rusage all")
    return "\n".join(lines) + "\n"


def spiceinit_of(folder):
    """signoff leaves its .spiceinit in the spice folder beside spec."""
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise TimingError(f"no spice/.spiceinit above {folder}")


def time_folder(folder):
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise TimingError(f"{folder / name} is missing")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TimingError("ngspice is not installed")
    with tempfile.TemporaryDirectory(prefix="pongm_time_") as scratch:
        scratch = Path(scratch)
        shutil.copy(folder / "cells.spice", scratch)
        shutil.copy(spiceinit_of(folder), scratch / ".spiceinit")
        (scratch / "run.sp").write_text(with_usage((folder / "run.sp").read_text()))
        begin = time.monotonic()
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=scratch, capture_output=True, text=True, errors="replace")
        wall = time.monotonic() - begin
    if result.returncode:
        raise TimingError(f"ngspice exited with {result.returncode} on {folder}")
    usage = usage_of(result.stdout + result.stderr, folder)
    usage["wall"] = wall
    return usage


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pongm.deck_time")
    parser.add_argument("folders", nargs="+", help="run folders of signoff run or signoff sim (spec/BENCH/CORNER)")
    options = parser.parse_args(arguments)
    print(f"{'run':44s} {'wall s':>7s} {'load s':>7s} {'analysis s':>10s} {'iterations':>10s} {'gmin':>5s}")
    try:
        for folder in options.folders:
            usage = time_folder(folder)
            load = usage["load"] + usage["expansion"] + usage["parsing"]
            label = "/".join(Path(folder).parts[-2:])
            print(f"{label:44s} {usage['wall']:7.2f} {load:7.2f} {usage['analysis']:10.2f} "
                  f"{usage['iterations']:10.0f} {usage['gmin_steps']:5d}", flush=True)
    except TimingError as error:
        print(f"deck_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
