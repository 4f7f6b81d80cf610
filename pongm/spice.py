import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pongm.spice_numbers import parse

# Sources around the OTA at a differential input vd about vdd/2, with OUT held at vdd/2
OTA_SOURCES = (
    "Vsupply vdd 0 {vdd}",
    "Ibias vdd ibias {ib}",
    "Vcm cm 0 {vdd/2}",
    "Vd vd 0 0",
    "Einp inp cm vd 0 0.5",
    "Einn inn cm vd 0 -0.5",
    "Vout out 0 {vdd/2}",
)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"\b(error|fatal)\b", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass
class Run:
    log: str
    figures: dict

    def figure(self, name):
        """Return the value printed under name, which must be printed exactly once."""
        values = self.figures.get(name, [])
        if len(values) != 1:
            raise SpiceError(f"{name} was printed {len(values)} times, expected once")
        return values[0]


def find_ngspice(environment=None):
    """Return the path of the ngspice that a run with this environment would start."""
    search = (os.environ if environment is None else environment).get("PATH", os.defpath)
    executable = shutil.which("ngspice", path=search)
    if executable is None:
        raise SpiceError(f"ngspice is not installed or not on PATH ({search}), so no simulation can run")
    return executable


def make_deck(netlist_text, process="tt", temp=27, vdd=1.8, params=None, gmin=1e-16):
    lines = netlist_text.splitlines()
    if lines and lines[0].startswith("*"):
        lines = lines[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    settings = {"vdd": vdd, **(params or {})}
    # Our values go after the bench body as well, because the last .param
    # of a name wins and the bench holds its own defaults.
    overrides = [f".param {name}={value}" for name, value in settings.items()]
    header = [
        f"* pongm run at {process}, {vdd} V, {temp} C",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".option gmin={gmin} abstol=1e-15",
        f".temp {temp}",
    ]
    return "\n".join(header + overrides + lines + overrides + [".end", ""])


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = parse(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


def run(netlist, process="tt", temp=27, vdd=1.8, params=None, gmin=1e-16):
    """Simulate a bench netlist with ngspice on one thread and return its log and figures."""
    executable = find_ngspice()
    deck = make_deck(Path(netlist).read_text(), process, temp, vdd, params, gmin)
    with tempfile.TemporaryDirectory(prefix="pongm_spice_") as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        Path(folder, "run.sp").write_text(deck)
        result = subprocess.run(
            [executable, "-b", "run.sp"],
            cwd=folder,
            capture_output=True,
            text=True,
            errors="replace",
        )

    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {netlist}:\n{log[-2000:]}")
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SpiceError(f"ngspice reported trouble on {netlist}:\n" + "\n".join(trouble[:10]))
    return Run(log, read_figures(log))


def run_in_folder(folder, deck_name, environment):
    """Run a deck already written in folder and return its log text; the log sits beside the deck."""
    executable = find_ngspice(environment)
    folder = Path(folder)
    log = folder / f"{Path(deck_name).stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run([executable, "-b", deck_name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {log}")
    trouble = [line for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SpiceError(f"ngspice reported {trouble[0].strip()!r}; see {log}")
    return text


def gate_sweep_lines(siemens, start, stop, step, vectors):
    """The end of a gate-sweep deck: the gate driven from gs through a conductance, swept, and the vectors written to sweep.txt."""
    return [
        "vgate gs 0 0",
        f"bgate 0 g i={siemens:g}*(v(gs)-v(g))",
        ".control",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        f"dc vgate {start:g} {stop:g} {step:g}",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]


def gate_sweep(folder, environment, rows, columns, error):
    """Run a gate sweep's run.sp in folder and return its log text and sweep.txt (gate source, gate, then the rest).

    A failed run, a sweep.txt of another shape, or a gate that its driving
    conductance let move by more than 1 uV is refused as error(text).
    """
    sweep = folder / "sweep.txt"
    sweep.unlink(missing_ok=True)
    log = folder / "run.log"
    try:
        text = run_in_folder(folder, "run.sp", environment)
    except SpiceError as problem:
        raise error(str(problem)) from None
    if not sweep.is_file():
        raise error(f"ngspice wrote no sweep.txt; see {log}")
    data = np.loadtxt(sweep, ndmin=2)
    if data.shape != (rows, columns):
        raise error(f"sweep.txt holds {data.shape[0]} x {data.shape[1]} values, expected {rows} x {columns}; see {log}")
    shift = np.abs(data[:, 1] - data[:, 0]).max()
    if shift > 1e-6:
        raise error(f"the gate current moved the gate by {shift:.3g} V; see {log}")
    return text, data
