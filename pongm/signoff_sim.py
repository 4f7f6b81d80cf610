"""signoff sim of one bench, run from the project's root."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimError(Exception):
    pass


def sim(config, bench, corner, samples=0, schematic=False, at=None, jobs=None, out=None):
    """The command as run and its printed lines; SimError when signoff is missing or the run fails."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    if at:
        command += ["--at", ",".join(f"{key}={value}" for key, value in at.items())]
    if jobs:
        command += ["-j", str(jobs)]
    if out:
        command += ["--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise SimError("the signoff command is not installed, so no bench can run") from None
    if result.returncode != 0:
        raise SimError(f"{' '.join(command)} exited with {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    return " ".join(command), result.stdout
