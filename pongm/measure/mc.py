import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from pongm import kits
from pongm.measure import asymmetry, gm_error
from pongm.measure.asymmetry import MeasureError, read_figures, run_log
from pongm.sizer import ROOT, SizingError, load_prediction

LIMITS = ROOT / "signoff" / "ota_sky130.limits.toml"

# Binding rows of the yield, the figure each judges in one sample and the
# bounds it must give. The offset takes the bounds of offset_3sigma.
ROWS = (
    ("asymmetry", "asym_pct", ("max",)),
    ("gm_over_ib_error", "err_pct", ("max",)),
    ("dc_gain", "gain_db", ("min",)),
    ("quiescent", "iq_over_ib", ("max",)),
    ("offset_3sigma", "offset_mv", ("min", "max")),
)

GAIN = re.compile(r"^\s*gain_db_(\d+)\s*=", re.MULTILINE)
UNSETTLED = "offset: Iout left after two steps"


def read_limits(path):
    """Bounds of every binding row, by row name, from a limits file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so there are no limits to judge by")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} is not valid TOML ({error})") from None

    rows = data.get("spec")
    if not isinstance(rows, list):
        raise MeasureError(f"{path} holds no [[spec]] rows")
    limits = {}
    for name, _, bounds in ROWS:
        found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if len(found) != 1:
            raise MeasureError(f"{path} holds {len(found)} rows named {name}, not one")
        limits[name] = {}
        for bound in bounds:
            value = found[0].get(bound)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"row {name} of {path} gives {bound} = {value!r}, not a number")
            limits[name][bound] = float(value)
    return limits


def gains(text, steps):
    """gain_db_K for K = 1 to steps, the steps of the Gm sweep."""
    numbers = {int(match.group(1)) for match in GAIN.finditer(text)}
    extra = sorted(number for number in numbers if not 1 <= number <= steps)
    if extra:
        raise MeasureError(f"run.log prints gain_db_{extra[0]}, but the Gm sweep has {steps} steps")
    names = [f"gain_db_{step}" for step in range(1, steps + 1)]
    figures = read_figures(text, names)
    return [figures[name] for name in names]


def offset(text):
    if not re.search(r"^\s*offset_mv\s*=", text, re.MULTILINE) and UNSETTLED in text:
        raise MeasureError("run.log has no offset_mv, because the two chord steps left Iout unsettled")
    return read_figures(text, ["offset_mv"])["offset_mv"]


def quiescent(text):
    value = read_figures(text, ["iq_over_ib"])["iq_over_ib"]
    if not value > 0:
        raise MeasureError(f"iq_over_ib is {value:g}, but the OTA must draw current")
    return value


def measure(text, record, process, temp_c, vdd, least=None):
    """The figure of each binding row in one sample."""
    directions = asymmetry.asymmetry(read_figures(text, asymmetry.NAMES))

    pairs = gm_error.measured_pairs(text)
    gm_error.check_currents(pairs, least)
    errors = gm_error.errors(pairs, record, process, temp_c, vdd)

    return {
        "asym_pct": max(directions.values()),
        "err_pct": max(errors),
        "gain_db": min(gains(text, len(pairs))),
        "iq_over_ib": quiescent(text),
        "offset_mv": offset(text),
    }


def failures(figures, limits):
    """Each binding row that the sample misses, as words."""
    missed = []
    for name, figure, _ in ROWS:
        value = figures[figure]
        bounds = limits[name]
        if "min" in bounds and value < bounds["min"]:
            missed.append(f"{name} ({figure} {value:.6g} below {bounds['min']:g})")
        if "max" in bounds and value > bounds["max"]:
            missed.append(f"{name} ({figure} {value:.6g} above {bounds['max']:g})")
    return missed


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pongm.measure.mc")
    parser.add_argument("--kit", default=gm_error.KIT, choices=sorted(kits.KITS), help=f"kit whose prediction is read (default {gm_error.KIT})")
    parser.add_argument("--designs", type=Path, help="folder that holds <kit>/prediction.json (default: the project's designs)")
    parser.add_argument("--limits", type=Path, default=LIMITS, help=f"limits file (default: {LIMITS})")
    options = parser.parse_args(arguments)

    try:
        text = run_log()

        limits = read_limits(options.limits)
        process, temp_c, vdd = gm_error.condition()
        try:
            record = load_prediction(options.kit, options.designs)
        except SizingError as error:
            raise MeasureError(str(error)) from None
        figures = measure(text, record, process, temp_c, vdd, gm_error.least_current())
    except MeasureError as error:
        print(f"mc: {error}; no pass_all", file=sys.stderr)
        return 1

    for name in ("asym_pct", "err_pct", "gain_db"):
        print(f"{name} = {figures[name]:.6g}")
    missed = failures(figures, limits)
    if missed:
        print("failing rows: " + ", ".join(missed))
    print(f"pass_all = {0 if missed else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
