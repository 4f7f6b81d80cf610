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
        if len(set(found[name])) > 1:
            raise MeasureError(f"run.log prints {name} more than once, with different values")
        try:
            figures[name] = parse(found[name][0])
        except ValueError:
            raise MeasureError(f"run.log prints {name} as {found[name][0]!r}, not a number")
    return figures


def asymmetry(figures):
    """Return the asymmetry in percent of Ib for each sweep direction."""
    bias = figures[BIAS]
    if bias <= 0:
        raise MeasureError(f"{BIAS} is {bias:g}, but Ib must be positive")

    return {
        direction: 100 * abs(figures[plus] + figures[minus]) / bias
        for direction, (plus, minus) in SWEEPS.items()
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set, so there is no run.log to read")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")

        names = [name for pair in SWEEPS.values() for name in pair] + [BIAS]
        figures = read_figures(log.read_text(errors="replace"), names)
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
