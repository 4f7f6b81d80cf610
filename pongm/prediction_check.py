import math
import os
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from pongm import signoff_sim, sizer
from pongm.measure.asymmetry import MeasureError
from pongm.measure.asymmetry import read_figures as read_named
from pongm.spice_numbers import parse

ROOT = Path(__file__).resolve().parent.parent
CONFIG = {"sky130": "signoff/ota_sky130.toml"}

# Each prediction must lie within this share of ngspice
LIMIT = 0.15

# A sample sigma of 40 draws lies in this band around the true one in 95 % of runs (chi-square, 39 degrees)
SAMPLES = 40
SAMPLE_BAND = (0.78, 1.22)

PARTS = ("gm", "gain", "stepped", "mc")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    predicted: float
    measured: float
    low: float
    high: float
    unit: str = ""

    @property
    def ratio(self):
        return self.measured / self.predicted

    @property
    def held(self):
        return self.low <= self.ratio <= self.high


def within(name, predicted, measured, unit=""):
    """A row that holds while measured/predicted - 1 is within LIMIT either way."""
    return row(name, predicted, measured, 1 - LIMIT, 1 + LIMIT, unit)


def sampled(name, predicted, measured, unit=""):
    """A row that holds while a 40-sample sigma lies in the chi-square band of the predicted one."""
    return row(name, predicted, measured, *SAMPLE_BAND, unit)


def row(name, predicted, measured, low, high, unit):
    for label, value in (("predicted", predicted), ("measured", measured)):
        if value is None:
            raise CheckError(f"{name}: no {label} figure")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{name}: the {label} figure is {value!r}, not a finite number")
    if not predicted > 0:
        raise CheckError(f"{name}: the predicted figure is {predicted:g}; it must be positive")
    return Row(name, float(predicted), float(measured), low, high, unit)


# Predictions, worked out again from the committed design

def yield_corner(specification, vdd):
    for corner in specification.corners:
        if corner.process == "tt" and abs(corner.vdd - vdd) < 1e-9:
            return corner
    raise CheckError(f"the specification has no tt corner at {vdd:g} V")


def design_of(record):
    try:
        devices = {name: sizer.Device(name, row["polarity"], float(row["width_um"]), float(row["length_um"]), int(row["fingers"]))
                   for name, row in record["devices"].items()}
        return sizer.Design(float(record["ratio"]), devices)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise CheckError(f"prediction.json holds no readable design ({error!r})") from None


def predicted(kit, parts, designs=None, limits=None):
    """The sizer's Gm and gain at each bench current, and its two sigmas at 1 nA, at tt and the minimum supply."""
    try:
        record = sizer.load_prediction(kit, designs)
        design = design_of(record)
        records = sizer.Records.load(kit, designs)
        specification = sizer.read_specification(kit, limits)
        corner = yield_corner(specification, float(record["inputs"]["vdd_min"]))
        points = {ib: sizer.operating_point(records, design, corner, ib) for ib in sizer.BENCH_IB}
        figures = {"corner": corner, "gm": {ib: point["gm"] for ib, point in points.items()},
                   "gain": {ib: point["gain"] for ib, point in points.items()}}
        if {"stepped", "mc"} & set(parts):
            matched = sizer.matching(records, design, points[sizer.MATCHING_IB], specification)
            figures |= {"sigma_offset_mv": matched["sigma_offset_mv"], "sigma_asymmetry_pct": matched["sigma_asymmetry_pct"],
                        "design": design, "records": records}
        return figures
    except sizer.SizingError as error:
        raise CheckError(f"the sizer: {error}") from None


# Simulations through signoff sim

def simulate(kit, bench, corner, samples=0, at=None):
    """signoff sim of one bench on the schematic; its printed lines, or an error when it fails."""
    try:
        return signoff_sim.sim(CONFIG[kit], bench, corner, samples=samples, schematic=True, at=at)[1]
    except signoff_sim.SimError as error:
        raise CheckError(str(error)) from None


def run_log(kit, bench, folder):
    """The run.log that signoff sim left for one run of a bench (folder: CORNER or CORNER_sample_N)."""
    path = ROOT / "build" / "signoff" / f"{Path(CONFIG[kit]).stem}.sim.{bench}" / "spec" / bench / folder / "run.log"
    if not path.is_file():
        raise CheckError(f"signoff sim left no {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def logged(text, bench, pattern):
    """The figures a bench printed as 'name = value' whose names match the pattern, each printed once."""
    names = sorted({match.group(1) for match in re.finditer(rf"^\s*({pattern})\s*=", text, re.MULTILINE)})
    if not names:
        raise CheckError(f"the {bench} bench printed no figure named like {pattern}")
    try:
        return read_named(text, names)
    except MeasureError as error:
        raise CheckError(f"the {bench} bench: {error}") from None


def bench_currents(figures, prefix, unit_name):
    """{Ib: figure} from names like gm_1 and ib_1."""
    pairs = {}
    for name, value in figures.items():
        match = re.fullmatch(rf"{prefix}_(\d+)", name)
        if match:
            key = f"ib_{match.group(1)}"
            if key not in figures:
                raise CheckError(f"{unit_name}: {name} is printed without {key}")
            pairs[figures[key]] = value
    if not pairs:
        raise CheckError(f"{unit_name}: no {prefix}_K figure was printed")
    return pairs


def at_current(measured, ib, name):
    found = [value for current, value in measured.items() if abs(current - ib) <= 1e-6 * ib]
    if len(found) != 1:
        raise CheckError(f"{name}: the bench gave {len(found)} figures at Ib = {ib:.3g} A, not one")
    return found[0]


def gm_rows(kit, prediction):
    corner = prediction["corner"].name
    simulate(kit, "gm", corner)
    figures = logged(run_log(kit, "gm", corner), "gm", r"(?:gm|ib)_\d+")
    measured = bench_currents(figures, "gm", "gm bench")
    return [within(f"Gm at {ib * 1e9:g} nA", gm, at_current(measured, ib, "gm bench"), "A/V")
            for ib, gm in prediction["gm"].items()]


def gain_rows(kit, prediction):
    corner = prediction["corner"].name
    simulate(kit, "ac", corner)
    figures = logged(run_log(kit, "ac", corner), "ac", r"(?:gain_db|ib)_\d+")
    measured = bench_currents(figures, "gain_db", "ac bench")
    return [within(f"gain at {ib * 1e9:g} nA", gain, 10 ** (at_current(measured, ib, "ac bench") / 20), "V/V")
            for ib, gain in prediction["gain"].items()]


def stepped_rows(kit, prediction, folder):
    from pongm import stepped

    corner = prediction["corner"]
    netlist = ROOT / "build" / kit / "sym_cascode_ota.subckt.spice"
    try:
        found = stepped.sigmas(kit, stepped.Corner(corner.process, corner.temp_c, corner.vdd), sizer.MATCHING_IB, netlist,
                               sizer.device_rows(prediction["design"]), prediction["records"].mismatch, folder)
    except stepped.SteppedError as error:
        raise CheckError(f"stepped method: {error}") from None
    return [within("sigma(offset), stepped", prediction["sigma_offset_mv"], found.sigma_offset_mv, "mV"),
            within("sigma(asymmetry), stepped", prediction["sigma_asymmetry_pct"], found.sigma_asymmetry_pct, "%")]


# Monte Carlo samples

def sample_logs(kit, bench, corner, samples):
    """The run.log of each sample that signoff sim left, in sample order; every one must be there."""
    return [run_log(kit, bench, f"{corner}_sample_{number}") for number in range(1, samples + 1)]


def sample_sigma(values, name):
    if len(values) < 2:
        raise CheckError(f"{name}: {len(values)} samples cannot give a sigma")
    return statistics.stdev(values)


def signed_asymmetry(text):
    """(Iout(+50 mV) + Iout(-50 mV))/Ib of the upward sweep, in percent, from one iout run.log."""
    figures = read_named(text, ["iout_up_p50", "iout_up_m50", "ib_used"])
    if not figures["ib_used"] > 0:
        raise CheckError(f"ib_used is {figures['ib_used']:g}")
    return 100 * (figures["iout_up_p50"] + figures["iout_up_m50"]) / figures["ib_used"]


def mc_rows(kit, prediction, samples=SAMPLES):
    corner = prediction["corner"].name
    simulate(kit, "offset", corner, samples)
    offsets = [read_named(text, ["offset_mv"])["offset_mv"] for text in sample_logs(kit, "offset", corner, samples)]
    simulate(kit, "iout", corner, samples)
    asymmetries = [signed_asymmetry(text) for text in sample_logs(kit, "iout", corner, samples)]
    return [sampled(f"sigma(offset), {samples} samples", prediction["sigma_offset_mv"], sample_sigma(offsets, "offset"), "mV"),
            sampled(f"sigma(asymmetry), {samples} samples", prediction["sigma_asymmetry_pct"], sample_sigma(asymmetries, "asymmetry"), "%")]


# Report

def report(rows):
    lines = [f"{'figure':<34} {'predicted':>11} {'measured':>11} {'ratio':>7}  {'band':<11}  verdict"]
    for entry in rows:
        band = f"{entry.low:.2f}-{entry.high:.2f}"
        lines.append(f"{entry.name:<34} {entry.predicted:>11.4g} {entry.measured:>11.4g} {entry.ratio:>7.4f}  {band:<11}  "
                     + ("held" if entry.held else "MISSED") + (f" ({entry.unit})" if entry.unit else ""))
    return "\n".join(lines)


def verdict(rows):
    missed = [entry.name for entry in rows if not entry.held]
    if not rows:
        return False, "prediction check failed: no figure was compared"
    if missed:
        return False, "prediction check failed: " + "; ".join(missed)
    return True, f"prediction check passed: {len(rows)} figures"


def run(arguments):
    begin = time.monotonic()
    parts = arguments.parts or list(PARTS)
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        print(f"pongm check-prediction: no part {', '.join(unknown)}; the parts are {', '.join(PARTS)}", file=sys.stderr)
        return 2
    if arguments.kit not in CONFIG:
        print(f"pongm check-prediction: no sized OTA of the kit {arguments.kit!r}; sized kits are {', '.join(CONFIG)}", file=sys.stderr)
        return 2
    rows = []
    try:
        prediction = predicted(arguments.kit, parts)
        for part in parts:
            if part == "gm":
                rows += gm_rows(arguments.kit, prediction)
            elif part == "gain":
                rows += gain_rows(arguments.kit, prediction)
            elif part == "stepped":
                rows += stepped_rows(arguments.kit, prediction, ROOT / "build" / "prediction_check" / "stepped")
            elif part == "mc":
                rows += mc_rows(arguments.kit, prediction)
    except (CheckError, MeasureError) as error:
        if rows:
            print(report(rows))
        print(f"prediction check failed: {error}")
        return 1
    print(report(rows))
    held, text = verdict(rows)
    print(f"{text} ({time.monotonic() - begin:.0f} s)")
    return 0 if held else 1
