import math
import os
import re
import sys
from pathlib import Path

from pongm.spice_numbers import parse

# Names printed by benches/iout.sch: Iout at vd = +50 mV and -50 mV in the
# upward and the downward sweep, and the Ib of the run.
SWEEPS = {
    "up": ("iout_up_p50", "iout_up_m50"),
    "down": ("iout_down_p50", "iout_down_m50"),
}
BIAS = "ib_used"
NAMES = [name for pair in SWEEPS.values() for name in pair] + [BIAS]

# A healthy OTA gives |Iout| = B Ib tanh(50 mV / 2nVt) at +-50 mV, about
# 0.15 Ib for the sized OTA's B = 1/4 (0.3 Ib at B = 1/2). We ask for more
# than 0.05 Ib of the right sign, so a dead, stuck or reversed output gives
# no asym_pct.
LEAST_SWING = 0.05


class MeasureError(Exception):
    pass


def read_figures(text, names):
    found = {name: [] for name in names}
    pattern = re.compile(
        r"^\s*(" + "|".join(map(re.escape, names)) + r")\s*=\s*(.*?)\s*$"
    )
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            found[match.group(1)].append(match.group(2))

    missing = [name for name in names if not found[name]]
    if missing:
        raise MeasureError("run.log lacks " + ", ".join(missing))

    figures = {}
    for name in names:
        values = []
        for text in found[name]:
            try:
                values.append(parse(text))
            except ValueError:
                raise MeasureError(f"run.log prints {name} as {text!r}, not a number")
        if len(set(values)) > 1:
            listed = ", ".join(f"{value:g}" for value in values)
            raise MeasureError(f"run.log prints {name} more than once, with different values ({listed})")
        figures[name] = values[0]
    return figures


def asymmetry(figures):
    """Return the asymmetry in percent of Ib for each sweep direction."""
    unusable = [name for name in NAMES if not math.isfinite(figures[name])]
    if unusable:
        raise MeasureError(", ".join(f"{name} is {figures[name]}" for name in unusable) + ", not a finite number")

    bias = figures[BIAS]
    if bias <= 0:
        raise MeasureError(f"{BIAS} is {bias:g}, but Ib must be positive")

    # Output swing and sign
    least = LEAST_SWING * bias
    weak = []
    for plus, minus in SWEEPS.values():
        if figures[plus] <= least:
            weak.append(f"{plus} is {figures[plus]:g}, not above +{least:g}")
        if figures[minus] >= -least:
            weak.append(f"{minus} is {figures[minus]:g}, not below -{least:g}")
    if weak:
        raise MeasureError(
            "; ".join(weak) + f" ({LEAST_SWING:g} Ib), so the output is dead, weak or of the wrong sign"
        )

    return {
        direction: 100 * abs(figures[plus] + figures[minus]) / bias
        for direction, (plus, minus) in SWEEPS.items()
    }


def run_log():
    """The text of run.log in the run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run.log to read")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return log.read_text(errors="replace")


def main():
    try:
        figures = read_figures(run_log(), NAMES)
        result = asymmetry(figures)
    except MeasureError as error:
        print(f"asymmetry: {error}; no asym_pct", file=sys.stderr)
        return 1

    for direction, value in result.items():
        print(f"asym_{direction}_pct = {value:.6g}")
    print(f"asym_pct = {max(result.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
