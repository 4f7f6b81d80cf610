"""Writes the made-up mc logs, the limits files and designs/sky130/prediction.json of tests/cases/mc (python3 tests/cases/mc/make_cases.py)."""
import json
import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
COMMAND = "python3 tests/cases/mc/make_cases.py"
LOCKED = ROOT / "signoff" / "ota_sky130.limits.toml"

# Made-up prediction at tt, 27 C, 1.8 V in round numbers, as in tests/cases/gm
PREDICTED = {1e-9: 3.5e-9, 2e-9: 7e-9, 5e-9: 1.7e-8, 10e-9: 3.2e-8, 20e-9: 6.4e-8, 50e-9: 1.55e-7}
SYNTHETIC = {"corner": "tt", "process": "tt", "temp_c": 27.0, "vdd": 1.8}

# The copied signoff logs ran at these conditions, so the record keeps the
# sizer's own rows there
COPIED = ({"process": "tt", "temp_c": 27.0, "vdd": 1.62},)
KEYS = ("corner", "process", "temp_c", "vdd", "ib", "gm")

HEAD = """Note: Compatibility modes selected: hs a


Circuit: * run at tt, 1.8 v, 27 c

"""
ANALYSIS = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
"""
TAIL = "Note: Simulation executed from .control section \n"
UNSETTLED = "offset: Iout left after two steps is worth 3.2e-05 V\n"

BIAS = 1e-9
SWING = 1.5e-10


def nominal():
    """Every binding row well inside: asymmetry 0.5 %, Gm 2 % above the prediction, least gain 80 dB, iq 2.4 Ib, offset 0.5 mV."""
    return {"asym_up": 0.5, "asym_down": 0.5, "ratios": {}, "gains": {}, "iq_over_ib": 2.4, "offset_mv": 0.5}


def lines(values):
    """The figure lines of one run in the bench's order, as meas, print and echo write them."""
    def meas(name, value):
        return f"{name:<20}=  {value:.6e}\n"

    def printed(name, value):
        return f"{name} = {value:.10e}\n"

    def echoed(name, value):
        return f"{name} = {value:.6G}\n"

    # Iout(-50 mV) stays at -SWING, so each sweep's sum is its signed asymmetry
    groups = [
        ANALYSIS + meas("iout_up_p50", SWING + values["asym_up"] / 100 * BIAS) + meas("iout_up_m50", -SWING),
        ANALYSIS + meas("iout_down_p50", SWING + values["asym_down"] / 100 * BIAS) + meas("iout_down_m50", -SWING)
        + printed("ib_used", BIAS),
        ANALYSIS + (printed("offset_mv", values["offset_mv"]) if values["offset_mv"] is not None else UNSETTLED),
    ]
    for step, (bias, gm) in enumerate(PREDICTED.items(), start=1):
        gain = values["gains"].get(step, 80 + 0.5 * (step - 1))
        groups.append(ANALYSIS + echoed(f"ib_{step}", bias) + echoed(f"gm_{step}", gm * values["ratios"].get(step, 1.02)))
        groups.append(ANALYSIS + echoed(f"gain_db_{step}", gain))
    groups.append(ANALYSIS + printed("iq_over_ib", values["iq_over_ib"]))
    return groups


def log(reverse=False, drop=(), replace=None, extra="", **changes):
    groups = lines(nominal() | changes)
    if reverse:
        groups.reverse()
    text = "".join(groups) + extra
    for name in drop:
        text, count = re.subn(rf"^{name}\s*=.*\n", "", text, flags=re.MULTILINE)
        assert count == 1, name
    for name, value in (replace or {}).items():
        text, count = re.subn(rf"^({name}\s*=\s*).*$", rf"\g<1>{value}", text, flags=re.MULTILINE)
        assert count == 1, name
    return HEAD + text + TAIL


CASES = {
    "nominal": log(),
    # asymmetry just inside or past 3 %, in either sweep and of either sign
    "asym_up_299": log(asym_up=2.99),
    "asym_up_301": log(asym_up=3.01),
    "asym_down_299": log(asym_down=-2.99),
    "asym_down_301": log(asym_down=-3.01),
    # Gm error just inside or past 20 %, and the worst current first or last
    "err_above_1999": log(ratios={3: 1.1999}),
    "err_above_2001": log(ratios={3: 1.2001}),
    "err_below_2001": log(ratios={5: 0.7999}),
    "err_worst_first": log(ratios={1: 0.7999, 6: 1.05}),
    "err_worst_last": log(ratios={1: 1.05, 6: 0.7999}),
    # least gain just above or below 60 dB, first or last
    "gain_6001": log(gains={1: 60.01}),
    "gain_5999": log(gains={1: 59.99}),
    "gain_5999_last": log(gains={1: 75, 6: 59.99}),
    "iq_2999": log(iq_over_ib=2.999),
    "iq_3001": log(iq_over_ib=3.001),
    "offset_p1499": log(offset_mv=14.99),
    "offset_p1501": log(offset_mv=15.01),
    "offset_m1499": log(offset_mv=-14.99),
    "offset_m1501": log(offset_mv=-15.01),
    # two rows past, the first row of the list or the last the worse, and
    # the second log printed in reverse order
    "asym_and_offset": log(asym_up=5.0, offset_mv=15.01),
    "offset_and_asym": log(asym_up=3.01, offset_mv=-20.0, reverse=True),
    # unusable logs
    "empty": "",
    "garbled": log(replace={"gain_db_2": "8O.5"}),
    "offset_nan": log(replace={"offset_mv": "nan"}),
    "offset_unsettled": log(offset_mv=None),
    "offset_missing": log(drop=("offset_mv",)),
    "iq_missing": log(drop=("iq_over_ib",)),
    "iq_negative": log(iq_over_ib=-2.4),
    "gain_missing": log(drop=("gain_db_3",)),
    "gain_extra": log(extra=ANALYSIS + "gain_db_7 = 80\n"),
    "gain_0": log(extra=ANALYSIS + "gain_db_0 = 50\n"),
    "gm_missing": log(drop=("gm_4",)),
    "dead": log(replace={"iout_up_p50": "0", "iout_up_m50": "0", "iout_down_p50": "0", "iout_down_m50": "0"}),
}


def blocks(text):
    """The locked limits file split before each [[...]] table."""
    return re.split(r"(?m)^(?=\[\[)", text)


def limits_files():
    text = LOCKED.read_text()
    parts = blocks(text)
    without_gain = "".join(part for part in parts if not re.search(r'(?m)^name = "dc_gain"$', part))
    offset_without_min = "".join(
        re.sub(r"(?m)^min = -15\n", "", part) if re.search(r'(?m)^name = "offset_3sigma"$', part) else part for part in parts)
    garbled = "".join(
        re.sub(r"(?m)^max = 3$", "max = 3 %", part) if re.search(r'(?m)^name = "asymmetry"$', part) else part for part in parts)
    without_spec = "".join(part for part in parts if not part.startswith("[[spec]]"))
    files = {"without_dc_gain": without_gain, "offset_without_min": offset_without_min, "garbled": garbled,
             "without_spec": without_spec}
    for name, changed in files.items():
        assert changed != text, name
    return files


def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def main():
    source = json.loads((ROOT / "designs" / "sky130" / "prediction.json").read_text())
    copied = [{key: row[key] for key in KEYS} for row in source["conditions"]
              if "unsolved" not in row and any(all(row[key] == value for key, value in condition.items()) for condition in COPIED)]
    record = {
        "format": 1,
        "kit": "sky130",
        "made_by": f"{COMMAND}, at commit {commit()}; the 1.62 V rows are copied from designs/sky130/prediction.json "
                   f"({source['command']}, at commit {source['commit']})",
        "conditions": [SYNTHETIC | {"ib": bias, "gm": gm} for bias, gm in PREDICTED.items()] + copied,
    }
    path = HERE / "designs" / "sky130" / "prediction.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")

    for name, text in CASES.items():
        (HERE / f"{name}.txt").write_text(text)
    (HERE / "limits").mkdir(exist_ok=True)
    for name, text in limits_files().items():
        (HERE / "limits" / f"{name}.toml").write_text(text)


if __name__ == "__main__":
    main()
