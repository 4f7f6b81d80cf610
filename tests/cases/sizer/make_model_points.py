"""Writes model_points.json, the sized sky130 OTA over the model and the tables (python3 tests/cases/sizer/make_model_points.py)."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from pongm import lut, sizer  # noqa: E402

KIT = "sky130"
TABLES = "build/lut"
JOBS = 4
PATH = Path(__file__).resolve().parent / "model_points.json"
COMMAND = "python3 tests/cases/sizer/make_model_points.py"


def figures(point):
    return {
        "iq_over_ib": point["iq_over_ib"],
        "gain_db": point["gain_db"],
        "gm_over_ib": point["gm_over_ib"],
        "mirror_vds_over_vt": point["mirror_vds_over_vt"],
    }


def differences(model, tables):
    """Model against tables: relative Iq/Ib and gm/Ib, gain in dB and the largest mirror Vds/Vt apart."""
    return {
        "iq_over_ib": model["iq_over_ib"] / tables["iq_over_ib"] - 1,
        "gm_over_ib": model["gm_over_ib"] / tables["gm_over_ib"] - 1,
        "gain_db": model["gain_db"] - tables["gain_db"],
        "mirror_vds_over_vt": max((model["mirror_vds_over_vt"][name] - value for name, value in tables["mirror_vds_over_vt"].items()),
                                  key=abs),
    }


def main():
    specification = sizer.read_specification(KIT)
    record = sizer.load_prediction(KIT)
    devices = {name: sizer.Device(name, item["polarity"], item["width_um"], item["length_um"], item["fingers"])
               for name, item in record["devices"].items()}
    design = sizer.Design(record["ratio"], devices)
    pairs = sizer.conditions(specification, sizer.BENCH_IB)

    # Both solves of every condition
    tables = sizer.points_of(sizer.Records.load(KIT, tables=TABLES), design, pairs, JOBS)
    model = sizer.points_of(sizer.Records.load(KIT), design, pairs, JOBS)

    points, worst, failed = [], {}, []
    for (corner, ib), by_tables, by_model in zip(pairs, tables, model):
        if isinstance(by_tables, sizer.SizingError):
            raise SystemExit(f"the tables give no operating point at {corner.name} and {ib:.3g} A: {by_tables}")
        entry = {"corner": corner.name, "ib": ib, "tables": figures(by_tables)}
        if isinstance(by_model, sizer.SizingError):
            failed.append(f"{corner.name} {ib:.3g} A: {by_model}")
        else:
            entry["model"] = figures(by_model)
            for name, value in differences(entry["model"], entry["tables"]).items():
                if name not in worst or abs(value) > abs(worst[name]["value"]):
                    worst[name] = {"value": value, "corner": corner.name, "ib": ib}
        points.append(entry)

    result = {
        "made_by": f"{COMMAND}, at commit {lut.git_commit(('pongm/fit.py', 'pongm/sizer.py', 'designs/sky130/model.json'))}",
        "kit": KIT,
        "tables": TABLES,
        "ratio": record["ratio"],
        "devices": {name: {"polarity": device.polarity, "width_um": device.width_um, "length_um": device.length_um,
                           "fingers": device.fingers} for name, device in devices.items()},
        "model_failures": failed,
        "largest_differences": worst,
        "points": points,
    }
    PATH.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{PATH}: {len(points)} conditions, {len(failed)} failed with the model")
    for name, item in worst.items():
        scale = 100 if name in ("iq_over_ib", "gm_over_ib") else 1
        print(f"{name}: {scale * item['value']:+.3f}{' %' if scale == 100 else ''} at {item['corner']} and {item['ib']:.3g} A")
    for line in failed:
        print(line)


if __name__ == "__main__":
    main()
