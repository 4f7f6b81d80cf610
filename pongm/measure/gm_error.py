import argparse
import math
import os
import re
import sys
from pathlib import Path

from pongm import kits
from pongm.measure.asymmetry import MeasureError, read_figures, run_log
from pongm.sizer import SizingError, load_prediction, prediction_at
from pongm.spice_numbers import parse

KIT = "sky130"

# Currents of the gm_over_ib_error row. benches/gm.sch prints ib_K and gm_K
# for ib_min and each of these above it.
LISTED = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9)
NUMBERED = re.compile(r"^\s*(ib|gm)_(\d+)\s*=", re.MULTILINE)

# Same relative match on Ib as pongm.sizer.prediction_at
SAME_CURRENT = 1e-6


def same_current(first, second):
    return abs(first - second) <= SAME_CURRENT * max(abs(first), abs(second))


def measured_pairs(text):
    """Return (Ib, Gm) for K = 1, 2, ... as printed in the log."""
    steps = {int(match.group(2)) for match in NUMBERED.finditer(text)}
    if not steps:
        raise MeasureError("run.log prints no ib_K or gm_K, so there is no current to judge")

    # Every step from 1 up to the last one printed must have both figures
    last = max(steps)
    names = [f"{kind}_{step}" for step in range(1, last + 1) for kind in ("ib", "gm")]
    figures = read_figures(text, names)

    pairs = []
    for step in range(1, last + 1):
        bias, gm = figures[f"ib_{step}"], figures[f"gm_{step}"]
        if not bias > 0:
            raise MeasureError(f"ib_{step} is {bias:g}, but Ib must be positive")
        if not gm > 0:
            raise MeasureError(f"gm_{step} is {gm:g} at Ib = {bias:g} A, not a positive Gm")
        pairs.append((bias, gm))
    return pairs


def check_currents(pairs, least=None):
    """Refuse a sweep that repeats a current, misses a listed one or does not start at least."""
    for index, (bias, _) in enumerate(pairs):
        for other in range(index):
            if same_current(bias, pairs[other][0]):
                raise MeasureError(f"ib_{other + 1} and ib_{index + 1} are both {bias:g} A")
    if least is not None and not same_current(pairs[0][0], least):
        raise MeasureError(f"ib_1 is {pairs[0][0]:g} A, but the run asks for ib_min = {least:g} A")
    missing = [bias for bias in LISTED if not any(same_current(bias, measured) for measured, _ in pairs)]
    if missing:
        raise MeasureError("run.log holds no Gm at Ib = " + ", ".join(f"{bias:g}" for bias in missing) + " A")


def errors(pairs, record, process, temp_c, vdd):
    """Return 100 |measured / predicted - 1| for each pair, in order."""
    result = []
    for bias, gm in pairs:
        try:
            row = prediction_at(record, process, temp_c, vdd, bias)
        except SizingError as error:
            raise MeasureError(str(error)) from None
        predicted = row.get("gm")
        if not (isinstance(predicted, (int, float)) and math.isfinite(predicted) and predicted > 0):
            raise MeasureError(f"prediction.json gives Gm = {predicted!r} at Ib = {bias:g} A, not a positive number")
        result.append(100 * abs(gm / predicted - 1))
    return result


def condition():
    """Process, temperature and supply of the run, from signoff's environment."""
    values = {}
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        text = os.environ.get(name, "").strip()
        if not text:
            raise MeasureError(f"{name} is not set, so the run's condition is unknown")
        values[name] = text
    numbers = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            numbers[name] = parse(values[name])
        except ValueError:
            raise MeasureError(f"{name} is {values[name]!r}, not a number") from None
    return values["SIGNOFF_PROCESS"], numbers["SIGNOFF_TEMP"], numbers["SIGNOFF_VDD"]


def least_current():
    text = os.environ.get("SIGNOFF_IB_MIN", "").strip()
    if not text:
        return None
    try:
        return parse(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_IB_MIN is {text!r}, not a number") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pongm.measure.gm_error")
    parser.add_argument("--kit", default=KIT, choices=sorted(kits.KITS), help=f"kit whose prediction is read (default {KIT})")
    parser.add_argument("--designs", type=Path, help="folder that holds <kit>/prediction.json (default: the project's designs)")
    options = parser.parse_args(arguments)

    try:
        text = run_log()

        process, temp_c, vdd = condition()
        pairs = measured_pairs(text)
        check_currents(pairs, least_current())
        try:
            record = load_prediction(options.kit, options.designs)
        except SizingError as error:
            raise MeasureError(str(error)) from None
        result = errors(pairs, record, process, temp_c, vdd)
    except MeasureError as error:
        print(f"gm_error: {error}; no err_pct", file=sys.stderr)
        return 1

    for step, value in enumerate(result, start=1):
        print(f"err_pct_{step} = {value:.6g}")
    print(f"err_pct = {max(result):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
