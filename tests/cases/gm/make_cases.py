"""Writes the made-up gm logs and designs/sky130/prediction.json of tests/cases/gm (python3 tests/cases/gm/make_cases.py)."""
import json
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
COMMAND = "python3 tests/cases/gm/make_cases.py"

# Made-up prediction at tt, 27 C, 1.8 V, in round numbers so that each log
# below can be checked by hand
PREDICTED = {1e-9: 3.5e-9, 2e-9: 7e-9, 5e-9: 1.7e-8, 10e-9: 3.2e-8, 20e-9: 6.4e-8, 50e-9: 1.55e-7}
SYNTHETIC = {"corner": "tt", "process": "tt", "temp_c": 27.0, "vdd": 1.8}
UNSOLVED = "at tt and 1e-10 A: MN4C source: no solution between 0 and 0.1005 V"

# The signoff logs in this folder ran at tt_vmin, so the record keeps the
# sizer's own rows of that corner
COPIED = {"process": "tt", "temp_c": 27.0, "vdd": 1.62}
KEYS = ("corner", "process", "temp_c", "vdd", "ib", "gm")

HEAD = """Note: Compatibility modes selected: hs a


Circuit: * run at tt, 1.8 v, 27 c
"""
STEP = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
"""
TAIL = "Note: Simulation executed from .control section \n"


def number(value):
    return f"{value:.6G}"


def sweep(ratios=None, first=None):
    """(Ib, Gm) of every step, Gm at the prediction times ratios[step]."""
    ratios = ratios or {}
    currents = ([first] if first else []) + sorted(PREDICTED)
    pairs = []
    for step, bias in enumerate(currents, start=1):
        gm = PREDICTED.get(bias, 3.6 * bias)
        pairs.append((number(bias), number(gm * ratios.get(step, 1.0))))
    return pairs


def log(pairs, drop=(), replace=None):
    replace = replace or {}
    text = HEAD
    for step, (bias, gm) in enumerate(pairs, start=1):
        text += STEP
        for name, value in ((f"ib_{step}", bias), (f"gm_{step}", gm)):
            if name not in drop:
                text += f"{name} = {replace.get(name, value)}\n"
    return text + TAIL


CASES = {
    # one current just inside or just past 20 %, above and below
    "above_1999": log(sweep({3: 1.1999})),
    "above_2001": log(sweep({3: 1.2001})),
    "below_1999": log(sweep({5: 0.8001})),
    "below_2001": log(sweep({5: 0.7999})),
    # 8 % and 3 % of opposite signs, the larger first or last
    "larger_first": log(sweep({1: 0.92, 6: 1.03})),
    "larger_last": log(sweep({1: 1.03, 6: 0.92})),
    "exact": log(sweep()),
    "from_100p": log(sweep(first=1e-10)),
    "garbled": log(sweep(), replace={"gm_3": "1.7E-O8"}),
    "empty": "",
    "no_figures": HEAD + STEP + TAIL,
    "gm_without_ib": log(sweep(), drop={"ib_4"}),
    "ib_without_gm": log(sweep(), drop={"gm_4"}),
    "gm_zero": log(sweep(), replace={"gm_2": "0"}),
    "gm_negative": log(sweep(), replace={"gm_2": "-7E-09"}),
    "gm_nan": log(sweep(), replace={"gm_2": "nan"}),
    "ib_zero": log(sweep(), replace={"ib_2": "0"}),
    "stops_at_20n": log(sweep()[:5]),
    "stuck_current": log([("1E-09", gm) for _, gm in sweep()]),
}


def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main():
    source = json.loads((ROOT / "designs" / "sky130" / "prediction.json").read_text())
    copied = [{key: row[key] for key in KEYS} for row in source["conditions"]
              if "unsolved" not in row and all(row[key] == value for key, value in COPIED.items())]
    rows = [SYNTHETIC | {"ib": 1e-10, "unsolved": UNSOLVED}]
    rows += [SYNTHETIC | {"ib": bias, "gm": gm} for bias, gm in PREDICTED.items()]
    record = {
        "format": 1,
        "kit": "sky130",
        "made_by": f"{COMMAND}, at commit {commit()}; the 1.62 V rows are copied from designs/sky130/prediction.json "
                   f"({source['command']}, at commit {source['commit']})",
        "conditions": rows + copied,
    }
    path = HERE / "designs" / "sky130" / "prediction.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")

    for name, text in CASES.items():
        (HERE / f"{name}.txt").write_text(text)


if __name__ == "__main__":
    main()
