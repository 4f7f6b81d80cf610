"""Sample sigmas of a make yield run, written to a JSON file for the spread tests.

Generator of tests/cases/yield/schematic_500.json:
    python3 tests/cases/yield/make_sample_sigmas.py build/yield/schematic tests/cases/yield/schematic_500.json --samples 500 \
        --runs-made-by "make yield-schematic JOBS=5 at commit faa86ad, seeds 1 to 500"
"""
import argparse
import json
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from pongm import sizer, yields  # noqa: E402
from pongm.measure import gm_error  # noqa: E402


def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def corner_sigmas(folder, corner, count, record):
    samples = yields.samples_of(yields.sample_folder(folder / corner), corner, count)
    offsets = [sample.offset_mv for sample in samples if sample.offset_mv is not None]
    asymmetries = [sample.asymmetry_pct for sample in samples if sample.asymmetry_pct is not None]
    if len(offsets) != count or len(asymmetries) != count:
        raise SystemExit(f"{corner}: {len(offsets)} offsets and {len(asymmetries)} asymmetries of {count} samples")

    # Gm of each sample at each bench current over the sizer's figure there
    condition = next(entry for entry in record["statistics"] if entry["corner"] == corner)
    by_current = {}
    worst = []
    for number in range(1, count + 1):
        text = (yields.sample_folder(folder / corner) / f"{corner}_sample_{number}" / "run.log").read_text()
        errors = []
        for ib, gm in gm_error.measured_pairs(text):
            predicted = sizer.prediction_at(record, condition["process"], condition["temp_c"], condition["vdd"], ib)["gm"]
            errors.append((ib, 100 * (gm / predicted - 1)))
            by_current.setdefault(f"{ib:.3g}", []).append(errors[-1][1])
        worst.append(max(abs(error) for _, error in errors))
    return {
        "samples": count,
        "sigma_offset_mv": statistics.stdev(offsets),
        "sigma_asymmetry_pct": statistics.stdev(asymmetries),
        "sigma_gm_error_by_ib_pct": {ib: statistics.stdev(values) for ib, values in by_current.items()},
        "sigma_gm_error_worst_pct": statistics.stdev(worst),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the folder make yield wrote, build/yield/schematic or build/yield/extracted")
    parser.add_argument("out", type=Path)
    parser.add_argument("--samples", type=int, default=yields.SAMPLES)
    parser.add_argument("--runs-made-by", required=True, help="the command and commit that made the runs")
    arguments = parser.parse_args()
    record = sizer.load_prediction("sky130")
    result = {
        "generator": f"python3 tests/cases/yield/make_sample_sigmas.py {' '.join(sys.argv[1:])}, at commit {commit()}",
        "runs": arguments.runs_made_by,
        "corners": {corner: corner_sigmas(arguments.runs, corner, arguments.samples, record) for corner in yields.CORNERS},
    }
    arguments.out.write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
