import datetime
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import NamedTuple
from pathlib import Path

import numpy as np

from pongm import kits, lut, model, record_file, spice

ROOT = Path(__file__).resolve().parent.parent
FORMAT = 2

# Statistical sections and bias of the pairs
MISMATCH_PROCESS = {"sky130": "tt_mm", "ihp-sg13g2": "tt_mismatch"}
STRONG_VGS = {"sky130": 1.8, "ihp-sg13g2": 1.2}
TEMP_C = 27.0
VDS = 0.1
WEAK_CURRENT_PER_SQUARE = 1e-9
VGS_START = -0.3
VGS_STEP = 0.005
PAIRS = 1000
PAIRS_PER_RUN = 200
SEED = 1
SEEDS_PER_DEVICE = 1000
THERMAL_VOLTAGE = float(model.thermal_voltage(TEMP_C))

# Measured widths and lengths of one device per kit. They hold the tables' finger widths and lengths, so
# every finger the layout draws sits on a node, and widths up to 10 um for one-device geometries.
GRID = {
    "sky130": {"width_um": (1, 2, 4, 10), "length_um": (0.5, 1, 2, 4, 8, 16, 20)},
    "ihp-sg13g2": {"width_um": (1, 4, 10), "length_um": (0.13, 0.25, 0.5, 1, 2, 4, 10)},
}
DEVICE_GRID = {"sg13_hv_nmos": {"width_um": (1, 4, 10), "length_um": lut.DEVICE_LENGTHS_UM["sg13_hv_nmos"]}}


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    kit: str
    device: str
    width_um: float
    length_um: float
    first_pair: int
    pairs: int
    seed: int

    @property
    def stem(self):
        return f"W{self.width_um:g}_L{self.length_um:g}_seed{self.seed}"


def grid_of(kit, device):
    kits.kit(kit).device(device)
    return DEVICE_GRID.get(device, GRID[kit])


def geometries_of(kit, grid=None, device=None):
    """Every (W, L) of a grid, W first, in the record's order; the device's own grid unless one is given."""
    grid = grid or (grid_of(kit, device) if device else GRID[kits.kit(kit).name])
    return [(width_um, length_um) for width_um in grid["width_um"] for length_um in grid["length_um"]]


def plan(kit, device, pairs=PAIRS, seed=SEED, geometries=None, pairs_per_run=PAIRS_PER_RUN):
    """Runs of one device in their fixed order, each with its own seed."""
    kit_data = kits.kit(kit)
    device_index = [entry.name for entry in kit_data.devices].index(kit_data.device(device).name)
    if pairs < 2:
        raise MismatchError(f"{pairs} pairs cannot give a standard deviation; ask for at least 2")
    runs = []
    index = 0
    for width_um, length_um in geometries or geometries_of(kit, device=device):
        for first in range(0, pairs, pairs_per_run):
            count = min(pairs_per_run, pairs - first)
            runs.append(Plan(kit, device, width_um, length_um, first, count, seed + SEEDS_PER_DEVICE * device_index + index))
            index += 1
    # Each device owns a block of seeds, so no two devices of a kit share a draw
    if index > SEEDS_PER_DEVICE:
        raise MismatchError(f"{index} runs per device would reach the next device's seeds; use fewer geometries or more pairs per run")
    return runs


# Decks

def make_deck(run, pdk_root):
    """Every pair member is its own instance, so each draws its own mismatch; all share one gate sweep."""
    kit_data = kits.kit(run.kit)
    sign = lut.SIGN[kit_data.device(run.device).polarity]
    strong = STRONG_VGS[run.kit]
    members = 2 * run.pairs
    drains = [f"i(vd{member})" for member in range(members)]
    lines = [
        f"* pongm mismatch {run.kit} {run.device} W={run.width_um:g} L={run.length_um:g} pairs={run.pairs} seed={run.seed}",
        kit_data.model_line(MISMATCH_PROCESS[run.kit], pdk_root, run.device),
        f".option seed={run.seed}",
        ".option gmin=1e-15 abstol=1e-15",
        f".temp {TEMP_C:g}",
        ".subckt member d g s b",
        kit_data.instance_line(run.device, run.length_um, run.width_um),
        ".ends member",
    ]
    for member in range(members):
        lines += [f"X{member} d{member} g 0 0 member", f"vd{member} d{member} 0 {sign * VDS:g}"]
    # The gate is driven through 1 kS, as in the lookup decks, because the summed gate tunnelling current
    # in a voltage source's branch does not settle to abstol on large SG13G2 PMOS and forces stepping
    lines += spice.gate_sweep_lines(lut.GATE_SIEMENS, sign * VGS_START, sign * (strong + VGS_STEP), sign * VGS_STEP, ["v(g)"] + drains)
    return "\n".join(lines)


def simulate(run, folder, pdk_root):
    """Run one deck in its own folder; return gate voltages and drain currents as magnitudes, and the stepping count."""
    kit_data = kits.kit(run.kit)
    sign = lut.SIGN[kit_data.device(run.device).polarity]
    folder = lut.run_folder(folder, kit_data, pdk_root)
    (folder / "run.sp").write_text(make_deck(run, pdk_root))
    environment = {**os.environ, **kit_data.run_environment(pdk_root)}
    expected = round((STRONG_VGS[run.kit] + VGS_STEP - VGS_START) / VGS_STEP) + 1
    text, data = spice.gate_sweep(folder, environment, expected, 2 + 2 * run.pairs, MismatchError)
    return sign * data[:, 1], -sign * data[:, 2:], len(lut.HELP.findall(text))


# Extraction

def weak_gate_voltage(vgs, current, target):
    """Gate voltage of each member at the target current, interpolated in log current, and the slope there."""
    log_current = np.log(np.maximum(current, 1e-30))
    log_target = math.log(target)
    voltages = np.empty(current.shape[1])
    slopes = np.empty(current.shape[1])
    for member in range(current.shape[1]):
        column = log_current[:, member]
        above = np.nonzero(column >= log_target)[0]
        if len(above) == 0 or above[0] == 0:
            raise MismatchError(f"member {member} does not cross {target:.3g} A inside the gate sweep")
        upper = above[0]
        lower = upper - 1
        slope = (column[upper] - column[lower]) / (vgs[upper] - vgs[lower])
        voltages[member] = vgs[lower] + (log_target - column[lower]) / slope
        slopes[member] = slope
    return voltages, slopes


def extract(run, vgs, current):
    """Per pair: dVT in mV at equal weak-inversion current, dbeta/beta in % from the strong-inversion current."""
    strong = STRONG_VGS[run.kit]
    target = WEAK_CURRENT_PER_SQUARE * run.width_um / run.length_um
    weak, slopes = weak_gate_voltage(vgs, current, target)

    at = int(np.argmin(np.abs(vgs - strong)))
    if abs(vgs[at] - strong) > 1e-6 or at + 1 >= len(vgs):
        raise MismatchError(f"the gate sweep misses {strong} V")
    log_current = np.log(current)
    strong_log = log_current[at]
    gm_over_id = (log_current[at + 1] - log_current[at - 1]) / (vgs[at + 1] - vgs[at - 1])

    # Take out the part of the strong-inversion current ratio that dVT explains
    delta_vt = weak[0::2] - weak[1::2]
    ratio = strong_log[0::2] - strong_log[1::2]
    pair_gm_over_id = 0.5 * (gm_over_id[0::2] + gm_over_id[1::2])
    delta_beta = ratio + pair_gm_over_id * delta_vt
    return {
        "delta_vt_mv": 1e3 * delta_vt,
        "delta_beta_pct": 1e2 * delta_beta,
        "strong_ratio_pct": 1e2 * ratio,
        "weak_slope_factor": float(np.mean(1 / (slopes * THERMAL_VOLTAGE))),
        "strong_gm_over_id": float(np.mean(gm_over_id)),
        "weak_current_a": target,
    }


# Line fit

def fit_line(areas_um2, sigmas, samples):
    """Pelgrom line sigma = A/sqrt(WL) through the origin, weighted for equal relative error at every area.

    With weights 1/x^2 the slope is the mean of sigma*sqrt(WL) over the geometries. The standard error
    comes from the scatter of those values; the sampling error from the spread of each sigma estimate.
    """
    areas = np.asarray(areas_um2, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if not (len(areas) == len(sigmas) == len(samples)) or len(areas) < 2:
        raise MismatchError("the line fit needs at least two geometries with one sigma and one count each")
    if np.any(areas <= 0) or np.any(samples < 2) or not np.all(np.isfinite(sigmas)):
        raise MismatchError("the line fit needs positive areas, at least two samples and finite sigmas")
    x = 1 / np.sqrt(areas)
    coefficients = sigmas / x
    slope = float(coefficients.mean())
    count = len(areas)
    standard_error = float(coefficients.std(ddof=1) / math.sqrt(count))
    sampling_error = float(math.sqrt(np.sum(coefficients**2 / (2 * (samples - 1)))) / count)
    residuals_pct = 100 * (sigmas - slope * x) / (slope * x) if slope else np.zeros(count)

    # Same weights with an intercept, as a check on the origin
    weights = 1 / x**2
    design = np.stack([np.ones(count), x], axis=1) * np.sqrt(weights)[:, None]
    solution, _, _, _ = np.linalg.lstsq(design, sigmas * np.sqrt(weights), rcond=None)
    scatter = np.sum((design @ solution - sigmas * np.sqrt(weights)) ** 2) / max(count - 2, 1)
    covariance = scatter * np.linalg.inv(design.T @ design)
    return {
        "value": slope,
        "standard_error": standard_error,
        "sampling_error": sampling_error,
        "residuals_pct": [float(value) for value in residuals_pct],
        "with_intercept": {
            "slope": float(solution[1]),
            "slope_error": float(math.sqrt(covariance[1, 1])),
            "intercept": float(solution[0]),
            "intercept_error": float(math.sqrt(covariance[0, 0])),
        },
    }


def spread(values):
    values = np.asarray(values)
    count = len(values)
    sigma = float(values.std(ddof=1))
    return {"mean": float(values.mean()), "sigma": sigma, "sigma_error": sigma / math.sqrt(2 * (count - 1))}


# Build

def run_all(runs, folder, jobs, pdk_root, progress):
    """Simulate the runs, each in its own folder, and return their extractions in the order given."""
    meter = lut.Progress(f"{runs[0].kit} mismatch", len(runs), 0, progress)

    def work(item):
        index, run = item
        vgs, current, stepping = simulate(run, Path(folder) / f"{index:03d}_{run.device}_{run.stem}", pdk_root)
        result = extract(run, vgs, current)
        result["stepping"] = stepping
        meter.step()
        return result

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        return list(pool.map(work, enumerate(runs)))


def check_repeat(run, first, folder, pdk_root):
    """Run one deck again with its seed: the draws must come back exactly."""
    vgs, current, _ = simulate(run, folder, pdk_root)
    again = extract(run, vgs, current)
    identical = bool(np.array_equal(again["delta_vt_mv"], first["delta_vt_mv"]) and np.array_equal(again["delta_beta_pct"], first["delta_beta_pct"]))
    if not identical:
        raise MismatchError(f"{run.device} seed {run.seed} gave other draws on a second run; see {folder}")
    return {"seed": run.seed, "width_um": run.width_um, "length_um": run.length_um, "identical": identical}


def build(kit, out=None, pairs=PAIRS, seed=SEED, jobs=1, command=None, progress=False, grid=None):
    """Monte Carlo of device pairs for every device of the kit on its grid; writes <out>/<kit>/mismatch.json."""
    kit_data = kits.kit(kit)
    grids = {device.name: grid or grid_of(kit, device.name) for device in kit_data.devices}
    pdk_root = kits.default_pdk_root()
    for device in kit_data.devices:
        library = kit_data.library_path(pdk_root, device.name)
        if not library.is_file():
            raise MismatchError(f"model library {library} is missing")
    process = MISMATCH_PROCESS[kit]
    out = Path(out or ROOT / "designs")
    work = ROOT / "build" / "mismatch" / kit
    shutil.rmtree(work, ignore_errors=True)

    plans = {device.name: plan(kit, device.name, pairs, seed, geometries_of(kit, grids[device.name])) for device in kit_data.devices}
    ordered = [run for device in kit_data.devices for run in plans[device.name]]
    results = run_all(ordered, work, jobs, pdk_root, progress)

    devices = {}
    position = 0
    for device in kit_data.devices:
        runs = plans[device.name]
        found = results[position:position + len(runs)]
        position += len(runs)

        repeat = check_repeat(runs[0], found[0], work / f"repeat_{device.name}", pdk_root)
        if len(runs) > 1 and np.array_equal(found[0]["delta_vt_mv"], found[1]["delta_vt_mv"]):
            raise MismatchError(f"{device.name}: seeds {runs[0].seed} and {runs[1].seed} gave the same draws")

        rows = []
        for width_um, length_um in geometries_of(kit, grids[device.name]):
            members = [(run, result) for run, result in zip(runs, found) if (run.width_um, run.length_um) == (width_um, length_um)]
            delta_vt = np.concatenate([result["delta_vt_mv"] for _, result in members])
            delta_beta = np.concatenate([result["delta_beta_pct"] for _, result in members])
            ratio = np.concatenate([result["strong_ratio_pct"] for _, result in members])
            vt = spread(delta_vt)
            beta = spread(delta_beta)
            if vt["sigma"] <= 0 or beta["sigma"] <= 0:
                raise MismatchError(f"{device.name} at W={width_um:g} L={length_um:g}: the draws do not vary")
            rows.append({
                "width_um": width_um,
                "length_um": length_um,
                "area_um2": width_um * length_um,
                "pairs": len(delta_vt),
                "seeds": [run.seed for run, _ in members],
                "sigma_dvt_mv": vt["sigma"],
                "sigma_dvt_error_mv": vt["sigma_error"],
                "mean_dvt_mv": vt["mean"],
                "sigma_dbeta_pct": beta["sigma"],
                "sigma_dbeta_error_pct": beta["sigma_error"],
                "mean_dbeta_pct": beta["mean"],
                "sigma_strong_ratio_pct": spread(ratio)["sigma"],
                "correlation_dvt_dbeta": float(np.corrcoef(delta_vt, delta_beta)[0, 1]),
                "weak_current_a": members[0][1]["weak_current_a"],
                "weak_slope_factor": float(np.mean([result["weak_slope_factor"] for _, result in members])),
                "strong_gm_over_id": float(np.mean([result["strong_gm_over_id"] for _, result in members])),
                "stepping_notes": sum(result["stepping"] for _, result in members),
            })

        areas = [row["area_um2"] for row in rows]
        counts = [row["pairs"] for row in rows]
        own = {}
        if kit_data.own_library(device.name):
            own = {"model_line": kit_data.model_line(process, "$PDK_ROOT", device.name), "section": kit_data.section_name(process, device.name)}
        devices[device.name] = {
            "polarity": device.polarity,
            **own,
            "width_um": list(grids[device.name]["width_um"]),
            "length_um": list(grids[device.name]["length_um"]),
            "geometries": rows,
            "pelgrom_summary": {
                "a_vt_mv_um": fit_line(areas, [row["sigma_dvt_mv"] for row in rows], counts),
                "a_beta_pct_um": fit_line(areas, [row["sigma_dbeta_pct"] for row in rows], counts),
            },
            "repeat": repeat,
        }

    record = {
        "generator": "pongm mismatch",
        "command": command or f"python3 -m pongm mismatch --kit {kit} --pairs {pairs} --seed {seed}",
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "commit": lut.git_commit(("pongm/mismatch.py", "pongm/kits.py", "pongm/lut.py")),
        "format": FORMAT,
        "kit": kit,
        "model_line": kit_data.model_line(process, "$PDK_ROOT"),
        "section": kit_data.section.format(process=process),
        "ngspice_version": lut.ngspice_version(),
        "model_hashes": lut.kit_model_hashes(kit_data, [process], pdk_root),
        "method": {
            "pairs_per_geometry": pairs,
            "pairs_per_run": PAIRS_PER_RUN,
            "base_seed": seed,
            "temp_c": TEMP_C,
            "vds_v": VDS,
            "weak_current_per_square_a": WEAK_CURRENT_PER_SQUARE,
            "strong_vgs_v": STRONG_VGS[kit],
            "gate_step_v": VGS_STEP,
            "delta_vt": "gate voltage difference at equal weak-inversion current",
            "delta_beta": "log ratio of strong-inversion currents plus gm/ID times delta VT",
            "lookup": "A = sigma*sqrt(WL) bilinear in log W and log L between grid nodes, refused outside the grid",
            "summary_fit": "sigma = A/sqrt(WL) through the origin, weights 1/x^2, a summary only",
        },
        "devices": devices,
    }

    path = out / kit / "mismatch.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, path)
    shutil.rmtree(work)
    return path


# Reading

def path_of(kit, folder=None):
    kits.kit(kit)
    return Path(folder or ROOT / "designs") / kit / "mismatch.json"


# Field checks. A measured figure is a real number, never a boolean (JSON true reads as 1 in Python).
def is_real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


KINDS = {
    "positive": (lambda value: is_real(value) and value > 0, "a finite number above zero"),
    "real": (is_real, "a finite number"),
    "correlation": (lambda value: is_real(value) and -1 <= value <= 1, "a number from -1 to 1"),
    "count": (lambda value: isinstance(value, int) and not isinstance(value, bool) and value >= 0, "a whole number"),
    "pairs": (lambda value: isinstance(value, int) and not isinstance(value, bool) and value >= 2, "a whole number of at least 2"),
    "text": (lambda value: isinstance(value, str) and value != "", "a text"),
}

RECORD_FIELDS = {
    "generator": "text", "command": "text", "date": "text", "commit": "text", "format": None, "kit": None,
    "model_line": "text", "section": "text", "ngspice_version": "text", "model_hashes": None, "method": None, "devices": None,
}
METHOD_FIELDS = {
    "pairs_per_geometry": "pairs", "pairs_per_run": "pairs", "base_seed": "count", "temp_c": "real", "vds_v": "positive",
    "weak_current_per_square_a": "positive", "strong_vgs_v": "positive", "gate_step_v": "positive",
    "delta_vt": "text", "delta_beta": "text", "lookup": "text", "summary_fit": "text",
}
DEVICE_FIELDS = ("polarity", "width_um", "length_um", "geometries", "pelgrom_summary", "repeat")
OWN_LIBRARY_FIELDS = {"model_line": "text", "section": "text"}
ROW_FIELDS = {
    "width_um": "positive", "length_um": "positive", "area_um2": "positive", "pairs": "pairs", "seeds": None,
    "sigma_dvt_mv": "positive", "sigma_dvt_error_mv": "positive", "mean_dvt_mv": "real",
    "sigma_dbeta_pct": "positive", "sigma_dbeta_error_pct": "positive", "mean_dbeta_pct": "real",
    "sigma_strong_ratio_pct": "positive", "correlation_dvt_dbeta": "correlation", "weak_current_a": "positive",
    "weak_slope_factor": "positive", "strong_gm_over_id": "positive", "stepping_notes": "count",
}
SUMMARY_FIELDS = {"value": "positive", "standard_error": "positive", "sampling_error": "positive", "residuals_pct": None, "with_intercept": None}
INTERCEPT_FIELDS = {"slope": "real", "slope_error": "positive", "intercept": "real", "intercept_error": "positive"}
REPEAT_FIELDS = {"seed": "count", "width_um": "positive", "length_um": "positive", "identical": None}


def check_fields(table, fields, where):
    """Every field present, none unknown, and each of its kind."""
    if not isinstance(table, dict):
        raise MismatchError(f"{where} is not an object")
    missing = [name for name in fields if name not in table]
    unknown = [name for name in table if name not in fields]
    if missing:
        raise MismatchError(f"{where} has no {', '.join(missing)}")
    if unknown:
        raise MismatchError(f"{where} has unknown fields {', '.join(unknown)}")
    for name, kind in fields.items():
        if kind is None:
            continue
        test, wanted = KINDS[kind]
        if not test(table[name]):
            raise MismatchError(f"{where}: {name} must be {wanted}, not {table[name]!r}")


def check_axis(axis, name, where):
    if not isinstance(axis, list) or len(axis) < 2:
        raise MismatchError(f"{where}: {name} must list at least two values, not {axis!r}")
    for value in axis:
        if not KINDS["positive"][0](value):
            raise MismatchError(f"{where}: {name} must hold finite numbers above zero, not {value!r}")
    if any(upper <= lower for lower, upper in zip(axis, axis[1:])):
        raise MismatchError(f"{where}: {name} must rise strictly, not {axis!r}")


def check_device(entry, device, pairs, where, own_library=False):
    check_fields(entry, {**dict.fromkeys(DEVICE_FIELDS), **(OWN_LIBRARY_FIELDS if own_library else {})}, where)
    if entry["polarity"] != device.polarity:
        raise MismatchError(f"{where}: polarity {entry['polarity']!r}, expected {device.polarity!r}")
    widths, lengths = entry["width_um"], entry["length_um"]
    check_axis(widths, "width_um", where)
    check_axis(lengths, "length_um", where)

    # Rows form the full grid, W first
    rows = entry["geometries"]
    expected = [(width, length) for width in widths for length in lengths]
    if not isinstance(rows, list) or len(rows) != len(expected):
        count = len(rows) if isinstance(rows, list) else rows
        raise MismatchError(f"{where}: the grid of {len(widths)} widths and {len(lengths)} lengths needs {len(expected)} geometries, found {count}")
    seeds = []
    for row, (width, length) in zip(rows, expected):
        place = f"{where} geometry W={width:g} L={length:g}"
        check_fields(row, ROW_FIELDS, place)
        if (row["width_um"], row["length_um"]) != (width, length):
            raise MismatchError(f"{place}: found W={row['width_um']!r} L={row['length_um']!r} in its place; the rows must form the grid, W first")
        if not math.isclose(row["area_um2"], width * length, rel_tol=1e-12):
            raise MismatchError(f"{place}: area_um2 {row['area_um2']!r} is not W*L")
        if row["pairs"] != pairs:
            raise MismatchError(f"{place}: {row['pairs']} pairs, the method says {pairs}")
        if not isinstance(row["seeds"], list) or not row["seeds"] or not all(KINDS["count"][0](seed) for seed in row["seeds"]):
            raise MismatchError(f"{place}: seeds must be a list of whole numbers, not {row['seeds']!r}")
        seeds += row["seeds"]
    if len(seeds) != len(set(seeds)):
        raise MismatchError(f"{where}: a seed is used twice")

    summaries = entry["pelgrom_summary"]
    check_fields(summaries, dict.fromkeys(("a_vt_mv_um", "a_beta_pct_um")), f"{where} pelgrom_summary")
    for name, summary in summaries.items():
        check_fields(summary, SUMMARY_FIELDS, f"{where} pelgrom_summary {name}")
        residuals = summary["residuals_pct"]
        if not isinstance(residuals, list) or len(residuals) != len(rows) or not all(is_real(value) for value in residuals):
            raise MismatchError(f"{where} pelgrom_summary {name}: residuals_pct must hold one finite number per geometry")
        check_fields(summary["with_intercept"], INTERCEPT_FIELDS, f"{where} pelgrom_summary {name} with_intercept")

    check_fields(entry["repeat"], REPEAT_FIELDS, f"{where} repeat")
    if entry["repeat"]["identical"] is not True:
        raise MismatchError(f"{where}: the repeated run did not give the same draws")


def load(kit, folder=None):
    """Read and check a kit's mismatch.json; any missing, extra or out-of-range part is an error."""
    kit_data = kits.kit(kit)
    path = path_of(kit, folder)
    record = record_file.read(path, kit, FORMAT, MismatchError, "run make mismatch")
    check_fields(record, RECORD_FIELDS, str(path))
    hashes = record["model_hashes"]
    if not isinstance(hashes, dict) or not hashes or not all(isinstance(key, str) and KINDS["text"][0](value) for key, value in hashes.items()):
        raise MismatchError(f"{path}: model_hashes must map every model file to its hash")
    check_fields(record["method"], METHOD_FIELDS, f"{path} method")

    devices = record["devices"]
    if not isinstance(devices, dict):
        raise MismatchError(f"{path} has no devices")
    unknown = [name for name in devices if name not in [device.name for device in kit_data.devices]]
    if unknown:
        raise MismatchError(f"{path} holds devices that kit {kit} does not have: {', '.join(unknown)}")
    for device in kit_data.devices:
        if device.name not in devices:
            raise MismatchError(f"{path} has no entry for {device.name}")
        check_device(devices[device.name], device, record["method"]["pairs_per_geometry"], f"{path}: {device.name}", kit_data.own_library(device.name))
    return record


# Lookup

class Sigma(NamedTuple):
    dvt_mv: float
    dbeta_pct: float


class Coefficients(NamedTuple):
    a_vt_mv_um: float
    a_beta_pct_um: float


def bracket(axis, value, name, device):
    """Index of the lower node and the fraction towards the next one, in log scale."""
    if not is_real(value) or value <= 0:
        raise MismatchError(f"{device}: {name} must be a finite number of um above zero, not {value!r}")
    if not axis[0] <= value <= axis[-1]:
        raise MismatchError(
            f"{device}: {name} = {value:g} um is outside the measured {name} of {axis[0]:g} to {axis[-1]:g} um; "
            "add it to the grid of pongm mismatch and run it again"
        )
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index, math.log(value / axis[index]) / math.log(axis[index + 1] / axis[index])
    raise MismatchError(f"{device}: {name} = {value:g} um found no interval")


def nodes(record, device, width_um, length_um):
    """Grid rows around W and L with their bilinear weights in log W and log L; a node alone has weight 1."""
    kits.kit(record["kit"]).device(device)
    entry = record["devices"][device]
    widths, lengths = entry["width_um"], entry["length_um"]
    across, across_fraction = bracket(widths, width_um, "W", device)
    along, along_fraction = bracket(lengths, length_um, "L", device)
    found = []
    for width_index, width_weight in ((across, 1 - across_fraction), (across + 1, across_fraction)):
        for length_index, length_weight in ((along, 1 - along_fraction), (along + 1, along_fraction)):
            if width_weight * length_weight:
                found.append((width_weight * length_weight, entry["geometries"][width_index * len(lengths) + length_index]))
    return found


def interpolate(found):
    """A_VT and A_beta from the weighted rows; a node gives its own row's values."""
    a_vt = a_beta = 0.0
    for weight, row in found:
        root = math.sqrt(row["area_um2"])
        a_vt += weight * row["sigma_dvt_mv"] * root
        a_beta += weight * row["sigma_dbeta_pct"] * root
    return Coefficients(a_vt, a_beta)


def sigma_from(record, device, width_um, length_um):
    """sigma(dVT) in mV and sigma(dbeta/beta) in % of a pair of one device of W by L, from a loaded record."""
    found = nodes(record, device, width_um, length_um)
    if len(found) == 1:
        row = found[0][1]
        return Sigma(row["sigma_dvt_mv"], row["sigma_dbeta_pct"])
    root = math.sqrt(width_um * length_um)
    looked_up = interpolate(found)
    return Sigma(looked_up.a_vt_mv_um / root, looked_up.a_beta_pct_um / root)


def sigma(kit, device, width_um, length_um, folder=None):
    """sigma(dVT) in mV and sigma(dbeta/beta) in % of a pair of one device of W by L, from the committed record."""
    kits.kit(kit).device(device)
    return sigma_from(load(kit, folder), device, width_um, length_um)


def coefficients(kit, device, width_um, length_um, folder=None):
    """A_VT in mV um and A_beta in % um looked up at W and L: sigma times sqrt(WL) of that geometry."""
    kits.kit(kit).device(device)
    return interpolate(nodes(load(kit, folder), device, width_um, length_um))


# Devices built from fingers

def check_count(value, name):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise MismatchError(f"{name} must be a whole number of at least 1, not {value!r}")


def finger_sigma(record, device, width_um, length_um):
    """Pair sigma of one finger of W by L, which must be a finger width and a length of the lookup tables.

    The sky130 geometry factor follows the finger, so the sigma of a device of several fingers comes from
    its finger's own node and never from the grid between nodes.
    """
    kit = record["kit"]
    kits.kit(kit).device(device)
    for value, name, table in ((width_um, "W", lut.widths_um(kit, device)), (length_um, "L", lut.lengths_um(kit, device))):
        if not is_real(value) or value not in table:
            listed = ", ".join(f"{entry:g}" for entry in table)
            raise MismatchError(f"{device}: a finger of {name} = {value!r} um is not one of the {kit} tables' finger {name} values ({listed} um)")
    entry = record["devices"][device]
    if width_um not in entry["width_um"] or length_um not in entry["length_um"]:
        raise MismatchError(f"{device}: the record has no node at the finger W={width_um:g} L={length_um:g} um; run make mismatch")
    return sigma_from(record, device, width_um, length_um)


def device_sigma(record, device, width_um, length_um, fingers, segments=1):
    """sigma(dVT) in mV and sigma(dbeta/beta) in % of a pair of equal devices, from a loaded record.

    Each device is fingers fingers in parallel, each finger segments segments in series, and every segment
    is W by L. The pair sigma of one finger at its node is divided by sqrt(fingers * segments).
    """
    check_count(fingers, "fingers")
    check_count(segments, "segments")
    finger = finger_sigma(record, device, width_um, length_um)
    root = math.sqrt(fingers * segments)
    return Sigma(finger.dvt_mv / root, finger.dbeta_pct / root)


def pair_sigma(record, device, width_um, length_um, fingers_a, fingers_b, segments=1):
    """sigma(dVT) in mV and sigma(dbeta/beta) in % of the difference of two devices of the same finger.

    The devices have fingers_a and fingers_b fingers of segments segments each. One device alone has
    the finger's pair sigma over sqrt(2 * fingers * segments), and the difference adds the two variances,
    so the result is the finger's pair sigma times sqrt((1/fingers_a + 1/fingers_b) / 2) / sqrt(segments).
    Equal counts give device_sigma.
    """
    check_count(fingers_a, "fingers_a")
    check_count(fingers_b, "fingers_b")
    check_count(segments, "segments")
    finger = finger_sigma(record, device, width_um, length_um)
    scale = math.sqrt((1 / fingers_a + 1 / fingers_b) / 2 / segments)
    return Sigma(finger.dvt_mv * scale, finger.dbeta_pct * scale)


# Command

def run(arguments, argv=None):
    """The pongm mismatch command: one record per kit, and a table of the coefficients."""
    names = arguments.kit or list(kits.KITS)
    for name in names:
        kits.kit(name)
    words = list(sys.argv[1:] if argv is None else argv)
    command = "python3 -m pongm " + " ".join(words)
    begin = time.monotonic()
    try:
        for name in names:
            path = build(name, arguments.out, arguments.pairs, arguments.seed, arguments.jobs, command, not arguments.quiet)
            record = load(name, arguments.out)
            for device, entry in record["devices"].items():
                values = [row["sigma_dvt_mv"] * math.sqrt(row["area_um2"]) for row in entry["geometries"]]
                summary = entry["pelgrom_summary"]["a_vt_mv_um"]
                print(
                    f"{name} {device}: {len(values)} geometries, sigma*sqrt(WL) of dVT from {min(values):.2f} to {max(values):.2f} mV um, "
                    f"Pelgrom summary {summary['value']:.2f} +- {summary['standard_error']:.2f} mV um"
                )
            print(f"wrote {path}")
    except (MismatchError, lut.LutError) as error:
        print(f"pongm mismatch: {error}", file=sys.stderr)
        return 1
    print(f"mismatch: {len(names)} kits in {time.monotonic() - begin:.1f} s with {arguments.jobs} jobs")
    return 0
