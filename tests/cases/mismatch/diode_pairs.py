#!/usr/bin/env python3
"""Makes diode_pairs_sky130_nfet_W4_L8.json: sigma of the Vgs difference of diode pairs at a fixed current."""
import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
OUTPUT = HERE / "diode_pairs_sky130_nfet_W4_L8.json"
DEVICE = "sky130_fd_pr__nfet_01v8"
WIDTH_UM = 4
LENGTH_UM = 8
CURRENT_A = 0.5e-9
TEMP_C = 27
PAIRS_PER_RUN = 200
# The record's runs take seeds 1 to 1140, so these draws are new ones
SEEDS = (7001, 7002, 7003, 7004, 7005)
STEPPING = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping|^Note: Transient op started", re.MULTILINE)


def deck(seed, pairs, width_um=WIDTH_UM, length_um=LENGTH_UM, current_a=CURRENT_A, fingers=1):
    # Each member is its own instance, so it draws its own mismatch, and each is a diode fed by its own source.
    # A member of several fingers has one instance per finger, never m= or nf=, so every finger draws as well.
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    shape = f"W={width_um} L={length_um}" + (f" fingers={fingers}" if fingers > 1 else "")
    lines = [
        f"* diode pairs {DEVICE} {shape} at {current_a:g} A, seed {seed}",
        f".lib {library} tt_mm",
        f".option seed={seed}",
        ".option gmin=1e-15 abstol=1e-15",
        f".temp {TEMP_C}",
    ]
    diffusion = f"ad={0.29 * width_um:g} as={0.29 * width_um:g} pd={2 * (width_um + 0.29):g} ps={2 * (width_um + 0.29):g}"
    for member in range(2 * pairs):
        names = [f"X{member}"] if fingers == 1 else [f"X{member}_{finger}" for finger in range(fingers)]
        lines += [f"{name} g{member} g{member} 0 0 {DEVICE} W={width_um} L={length_um} nf=1 {diffusion}" for name in names]
        lines.append(f"I{member} 0 g{member} {current_a:g}")
    nodes = " ".join(f"v(g{member})" for member in range(2 * pairs))
    lines += [".control", "set numdgt=12", "op", f"print {nodes}", ".endc", ".end", ""]
    return "\n".join(lines)


def run(seed, pairs, folder, **shape):
    """Vgs difference of every pair in mV, the stepping notes of the run and the mean Vgs; shape goes to deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck(seed, pairs, **shape))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"\b(error|fatal)\b", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed; see {folder / 'run.log'}")

    voltages = {}
    for name, value in re.findall(r"^v\(g(\d+)\)\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE):
        voltages[int(name)] = float(value)
    if sorted(voltages) != list(range(2 * pairs)):
        raise RuntimeError(f"the log holds {len(voltages)} of {2 * pairs} gate voltages; see {folder / 'run.log'}")
    if not all(0.1 < value < 1.0 for value in voltages.values()):
        raise RuntimeError(f"a diode sits outside 0.1 to 1 V; see {folder / 'run.log'}")
    differences = [1e3 * (voltages[2 * pair] - voltages[2 * pair + 1]) for pair in range(pairs)]
    return differences, len(STEPPING.findall(log)), sum(voltages.values()) / len(voltages)


def commit(*generators):
    """Short hash of HEAD, marked dirty when a generator file differs from it."""
    files = [str(Path(path).relative_to(ROOT)) for path in generators or (__file__,)]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *files], cwd=ROOT).returncode
    return head + ("-dirty" if dirty else "")


def measure(seeds, pairs, work, jobs, **shape):
    """Every seed's run in its own folder: the differences in seed order, the stepping notes and the mean Vgs."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda seed: run(seed, pairs, Path(work) / f"seed{seed}", **shape), seeds))
    differences = [value for found, _, _ in results for value in found]
    return differences, sum(notes for _, notes, _ in results), sum(mean_vgs for _, _, mean_vgs in results) / len(results)


def spread(differences):
    """Mean, sigma and the sigma's standard error of the differences."""
    count = len(differences)
    mean = sum(differences) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in differences) / (count - 1))
    return mean, sigma, sigma / math.sqrt(2 * (count - 1))


def ngspice_version():
    return re.search(r"ngspice-\S+", subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout).group(0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "diode_pairs"), help="run folders")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    arguments = parser.parse_args()

    differences, stepping, mean_vgs = measure(SEEDS, PAIRS_PER_RUN, arguments.work, arguments.jobs)
    count = len(differences)
    mean, sigma, error = spread(differences)
    record = {
        "generator": "tests/cases/mismatch/diode_pairs.py",
        "command": "python3 tests/cases/mismatch/diode_pairs.py " + " ".join(sys.argv[1:]),
        "commit": commit(),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "ngspice_version": ngspice_version(),
        "method": "Vgs difference of diode pairs, each member fed by its own current source, one op point per run",
        "device": DEVICE,
        "section": "tt_mm",
        "width_um": WIDTH_UM,
        "length_um": LENGTH_UM,
        "current_a": CURRENT_A,
        "temp_c": TEMP_C,
        "seeds": list(SEEDS),
        "pairs_per_seed": PAIRS_PER_RUN,
        "pairs": count,
        "mean_vgs_v": round(mean_vgs, 6),
        "stepping_notes": stepping,
        "sigma_dvgs_mv": sigma,
        "sigma_dvgs_error_mv": error,
        "mean_dvgs_mv": mean,
        "dvgs_mv": [round(value, 6) for value in differences],
    }
    OUTPUT.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{count} pairs: sigma(dVgs) = {sigma:.4f} +- {record['sigma_dvgs_error_mv']:.4f} mV; wrote {OUTPUT}")


if __name__ == "__main__":
    main()
