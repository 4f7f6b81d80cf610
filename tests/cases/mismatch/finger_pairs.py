#!/usr/bin/env python3
"""Makes finger_pairs_sky130_nfet_8x2_L4.json: sigma of the Vgs difference of diode pairs built of 8 fingers each."""
import argparse
import datetime
import json
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
import diode_pairs  # noqa: E402

ROOT = HERE.parents[2]
OUTPUT = HERE / "finger_pairs_sky130_nfet_8x2_L4.json"
DEVICE = diode_pairs.DEVICE
WIDTH_UM = 2
LENGTH_UM = 4
FINGERS = 8
# 1 nA per square of the whole device, as the record and the diode pairs take it
CURRENT_A = 1e-9 * FINGERS * WIDTH_UM / LENGTH_UM
# Run time grows faster than the instance count, so each run holds 50 pairs (800 instances)
PAIRS_PER_RUN = 50
# The record's runs take seeds 1 to 1140 and the diode pairs 7001 to 7005, so these draws are new ones
SEEDS = tuple(range(7101, 7141))
SHAPE = {"width_um": WIDTH_UM, "length_um": LENGTH_UM, "current_a": CURRENT_A, "fingers": FINGERS}


def run(seed, pairs, folder):
    """Vgs difference of every pair in mV, the stepping notes and the mean Vgs of one seed's run."""
    return diode_pairs.run(seed, pairs, folder, **SHAPE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "finger_pairs"), help="run folders")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    arguments = parser.parse_args()

    begin = time.monotonic()
    differences, stepping, mean_vgs = diode_pairs.measure(SEEDS, PAIRS_PER_RUN, arguments.work, arguments.jobs, **SHAPE)
    wall_time = time.monotonic() - begin
    mean, sigma, error = diode_pairs.spread(differences)
    record = {
        "generator": "tests/cases/mismatch/finger_pairs.py",
        "command": "python3 tests/cases/mismatch/finger_pairs.py " + " ".join(sys.argv[1:]),
        "commit": diode_pairs.commit(__file__, diode_pairs.__file__),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "ngspice_version": diode_pairs.ngspice_version(),
        "method": "Vgs difference of diode pairs, each member 8 finger instances in parallel fed by its own current source, one op point per run",
        "device": DEVICE,
        "section": "tt_mm",
        "width_um": WIDTH_UM,
        "length_um": LENGTH_UM,
        "fingers": FINGERS,
        "current_a": CURRENT_A,
        "temp_c": diode_pairs.TEMP_C,
        "seeds": list(SEEDS),
        "pairs_per_seed": PAIRS_PER_RUN,
        "pairs": len(differences),
        "wall_time_s": round(wall_time, 1),
        "mean_vgs_v": round(mean_vgs, 6),
        "stepping_notes": stepping,
        "sigma_dvgs_mv": sigma,
        "sigma_dvgs_error_mv": error,
        "mean_dvgs_mv": mean,
        "dvgs_mv": [round(value, 6) for value in differences],
    }
    OUTPUT.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{len(differences)} pairs in {wall_time:.0f} s: sigma(dVgs) = {sigma:.4f} +- {error:.4f} mV; wrote {OUTPUT}")


if __name__ == "__main__":
    main()
