"""Single-finger gm/id at weak currents per corner, measured with ngspice, for the sizer's mismatch weights."""

import argparse
import datetime
import itertools
import json
import math
import os
import queue
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pongm import kits, lut, record_file, spice

ROOT = Path(__file__).resolve().parent.parent
FORMAT = 1

# Grid of the record
WIDTHS_UM = (1, 2)
LENGTHS_UM = {"n": (1, 2, 4, 8, 16), "p": (2, 4, 8, 16)}
VDS = (0.125, 0.5)
VSB = (0, 0.3, 0.6)
CURRENTS = tuple(float(f"{10 ** (-12 + step / 4):.4g}") for step in range(21))

# Gate sweep, as a magnitude (Vsg for PMOS)
VGS_START = -0.4
VGS_STOP = 1.8
VGS_STEP = 0.002

DIGITS = 4
AGREEMENT = 0.01


class WeightsError(Exception):
    pass


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def geometries(polarity):
    return [(width_um, length_um) for width_um in WIDTHS_UM for length_um in LENGTHS_UM[polarity]]


def biases():
    return list(itertools.product(range(len(VDS)), range(len(VSB))))


def nested_vector(kit_data, device, instance, name):
    """The op vector of the kit's device inside our own wrapper instance."""
    head, tail = kit_data.op_vector(device, name).split(".", 1)
    return f"{head}.{instance}.{tail}"


# Decks

def make_deck(kit_data, device, corner, pdk_root):
    """Every geometry at every Vds and Vsb as its own instance and drain source, all on one gate sweep."""
    process, temp = corner
    polarity = kit_data.device(device).polarity
    sign = lut.SIGN[polarity]
    lines = [
        f"* pongm weights {kit_data.name} {device} {lut.corner_name(process, temp)}",
        kit_data.model_line(process, pdk_root, device),
        ".option gmin=1e-16 abstol=1e-15",
        f".temp {temp:g}",
    ]
    shapes = geometries(polarity)
    for index, (width_um, length_um) in enumerate(shapes):
        lines += [f".subckt finger{index} d g s b", kit_data.instance_line(device, length_um, width_um), f".ends finger{index}"]

    vectors = ["v(g)"]
    count = 0
    for shape in range(len(shapes)):
        for vds_index, vsb_index in biases():
            lines += [f"X{count} d{count} g 0 b{vsb_index} finger{shape}", f"vd{count} d{count} 0 {sign * VDS[vds_index]:g}"]
            vectors += [nested_vector(kit_data, device, f"x{count}", name) for name in ("id", "gm")]
            count += 1
    lines += [f"vb{index} b{index} 0 {-sign * vsb:g}" for index, vsb in enumerate(VSB)]

    # The gate is driven through 1 kS, as in the lookup decks
    lines += spice.gate_sweep_lines(lut.GATE_SIEMENS, sign * VGS_START, sign * VGS_STOP, sign * VGS_STEP, vectors)
    return "\n".join(lines), count


def sweep_points():
    return round((VGS_STOP - VGS_START) / VGS_STEP) + 1


def simulate(kit_data, device, corner, folder, pdk_root):
    """Run one deck; return Vgs as a magnitude and, per instance, the channel current and gm (both positive in BSIM4 op values)."""
    sign = lut.SIGN[kit_data.device(device).polarity]
    deck, count = make_deck(kit_data, device, corner, pdk_root)
    (folder / "run.sp").write_text(deck)
    environment = {**os.environ, **kit_data.run_environment(pdk_root)}
    text, data = spice.gate_sweep(folder, environment, sweep_points(), 2 + 2 * count, WeightsError)
    vgs = sign * data[:, 0]
    current = data[:, 2::2]
    gm = data[:, 3::2]
    return vgs, current, gm, len(lut.HELP.findall(text))


# Extraction

def at_currents(vgs, current, gm, targets, where):
    """gm/id at each target current, linear in ln(id) between the sweep points around it.

    The ln-derivative of the same current at those points is returned beside it, as a check on the model's gm.
    """
    values, derivatives = [], []
    for target in targets:
        above = np.nonzero(current >= target)[0]
        if len(above) == 0:
            raise WeightsError(f"{where}: the channel current never reaches {target:.4g} A; widen the gate sweep")
        upper = above[0]
        if upper + 1 >= len(vgs):
            raise WeightsError(f"{where}: the channel current reaches {target:.4g} A only at the end of the gate sweep; widen it")
        if upper < 2:
            raise WeightsError(f"{where}: the channel current is already {current[0]:.4g} A at the start of the gate sweep, above {target:.4g} A")
        lower = upper - 1
        if current[lower - 1] <= 0:
            raise WeightsError(f"{where}: the channel current is not positive below {target:.4g} A")
        fraction = math.log(target / current[lower]) / math.log(current[upper] / current[lower])
        values.append((1 - fraction) * gm[lower] / current[lower] + fraction * gm[upper] / current[upper])

        logs = np.log(current[lower - 1:upper + 2])
        steps = vgs[lower - 1:upper + 2]
        slopes = (logs[2:] - logs[:-2]) / (steps[2:] - steps[:-2])
        derivatives.append((1 - fraction) * slopes[0] + fraction * slopes[1])
    return np.array(values), np.array(derivatives)


def measure(kit_data, device, corner, folder, pdk_root):
    """gm/id of every geometry of one device at one corner, as nested lists [W, L][Vds][Vsb][current]."""
    vgs, current, gm, stepping = simulate(kit_data, device, corner, folder, pdk_root)
    polarity = kit_data.device(device).polarity
    values = {}
    deviation = 0.0
    column = 0
    for width_um, length_um in geometries(polarity):
        table = [[None] * len(VSB) for _ in VDS]
        for vds_index, vsb_index in biases():
            where = f"{device} W={width_um:g} L={length_um:g} {lut.corner_name(*corner)} Vds={VDS[vds_index]:g} Vsb={VSB[vsb_index]:g}"
            found, derivative = at_currents(vgs, current[:, column], gm[:, column], CURRENTS, where)
            deviation = max(deviation, float(np.abs(derivative / found - 1).max()))
            table[vds_index][vsb_index] = [rounded(value) for value in found]
            column += 1
        values[width_um, length_um] = table
    return values, deviation, stepping


# Build

def build(kit, folder=None, jobs=1, command=None):
    """Measure every device of the kit at every corner of its limits files; writes <folder>/<kit>/weights.json."""
    kit_data = kits.kit(kit)
    pdk_root = kits.default_pdk_root()
    if not kit_data.library_path(pdk_root).is_file():
        raise WeightsError(f"model library {kit_data.library_path(pdk_root)} is missing")
    corners = lut.read_corners(kit)
    out = Path(folder or ROOT / "designs")
    work = ROOT / "build" / "weights" / kit
    shutil.rmtree(work, ignore_errors=True)

    # One run folder per worker
    jobs = max(1, int(jobs))
    free = queue.Queue()
    for worker in range(jobs):
        free.put(lut.run_folder(work / f"worker{worker}", kit_data, pdk_root))

    tasks = [(device.name, corner) for device in kit_data.devices for corner in corners]

    def work_on(task):
        place = free.get()
        try:
            return measure(kit_data, task[0], task[1], place, pdk_root)
        finally:
            free.put(place)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(tasks, pool.map(work_on, tasks)))

    deviation = max(result[1] for result in results.values())
    if deviation > AGREEMENT:
        raise WeightsError(f"the ln-derivative of id and the model's gm/id differ by {100 * deviation:.2f} % somewhere, past {100 * AGREEMENT:g} %")

    devices = {}
    for device in kit_data.devices:
        rows = []
        for width_um, length_um in geometries(device.polarity):
            rows.append({
                "width_um": width_um,
                "length_um": length_um,
                "gm_over_id": [results[device.name, corner][0][width_um, length_um] for corner in corners],
            })
        devices[device.name] = {"polarity": device.polarity, "geometries": rows}

    record = {
        "generator": "pongm weights",
        "command": command or f"python3 -m pongm.weights --kit {kit} --jobs {jobs}",
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "commit": lut.git_commit(("pongm/weights.py", "pongm/kits.py", "pongm/lut.py", "pongm/spice.py")),
        "format": FORMAT,
        "kit": kit,
        "model_line": kit_data.model_line("{process}", "$PDK_ROOT"),
        "ngspice_version": lut.ngspice_version(),
        "model_hashes": lut.kit_model_hashes(kit_data, sorted({process for process, _ in corners}), pdk_root),
        "method": {
            "quantity": "gm/id of one finger (nf=1, mult=1) from the model's own op values @m[gm]/@m[id], the channel current",
            "sweep": f"dc sweep of Vgs from {VGS_START:g} to {VGS_STOP:g} V in {1e3 * VGS_STEP:g} mV steps, gate driven through 1 kS",
            "options": ".option gmin=1e-16 abstol=1e-15, set num_threads=1",
            "at_current": "linear in ln(id) between the two sweep points around each current",
            "ln_derivative_max_deviation_pct": rounded(100 * deviation),
            "stepping_notes": sum(result[2] for result in results.values()),
            "lookup": "linear in ln(current), Vds and Vsb, clamped to the Vds and Vsb axes; geometry and corner exact",
            "digits": DIGITS,
        },
        "corners": [{"process": process, "temp_c": temp} for process, temp in corners],
        "vds_v": list(VDS),
        "vsb_v": list(VSB),
        "current_a": list(CURRENTS),
        "devices": devices,
    }

    path = path_of(kit, out)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(record, separators=(",", ":")) + "\n")
    os.replace(partial, path)
    shutil.rmtree(work)
    return path


# Reading

def path_of(kit, folder=None):
    return Path(folder or ROOT / "designs") / kit / "weights.json"


def is_real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_axis(values, name, where, positive=False):
    if not isinstance(values, list) or not values or not all(is_real(value) for value in values):
        raise WeightsError(f"{where}: {name} must list finite numbers, not {values!r}")
    if any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise WeightsError(f"{where}: {name} must rise strictly")
    if values[0] < 0 or (positive and values[0] <= 0):
        raise WeightsError(f"{where}: {name} must not be negative{' or zero' if positive else ''}")


def check_table(table, shape, where, depth=0):
    """Nested lists of the given shape holding gm/id values above zero."""
    if depth == len(shape):
        if not is_real(table) or table <= 0:
            raise WeightsError(f"{where}: gm/id must be a finite number above zero, not {table!r}")
        return
    if not isinstance(table, list) or len(table) != shape[depth]:
        raise WeightsError(f"{where}: gm_over_id must have the shape {' x '.join(map(str, shape))} (corners, Vds, Vsb, currents)")
    for entry in table:
        check_table(entry, shape, where, depth + 1)


def load(kit, folder=None):
    """Read and check a kit's weights.json."""
    try:
        kit_data = kits.kit(kit)
    except kits.KitError as error:
        raise WeightsError(str(error)) from None
    path = path_of(kit, folder)
    record = record_file.read(path, kit, FORMAT, WeightsError, "run make weights")
    missing = [name for name in ("corners", "vds_v", "vsb_v", "current_a", "devices") if name not in record]
    if missing:
        raise WeightsError(f"{path} has no {', '.join(missing)}")

    corners = record["corners"]
    if not isinstance(corners, list) or not corners:
        raise WeightsError(f"{path}: corners must be a list")
    for corner in corners:
        if not isinstance(corner, dict) or not isinstance(corner.get("process"), str) or not is_real(corner.get("temp_c")):
            raise WeightsError(f"{path}: every corner needs a process and a numeric temp_c, not {corner!r}")
    check_axis(record["vds_v"], "vds_v", str(path))
    check_axis(record["vsb_v"], "vsb_v", str(path))
    check_axis(record["current_a"], "current_a", str(path), positive=True)
    shape = (len(corners), len(record["vds_v"]), len(record["vsb_v"]), len(record["current_a"]))

    devices = record["devices"]
    if not isinstance(devices, dict) or not devices:
        raise WeightsError(f"{path} has no devices")
    known = {device.name: device for device in kit_data.devices}
    for name, entry in devices.items():
        if name not in known:
            raise WeightsError(f"{path} holds device {name!r}, which kit {kit} does not have")
        if not isinstance(entry, dict) or entry.get("polarity") != known[name].polarity or not isinstance(entry.get("geometries"), list):
            raise WeightsError(f"{path}: {name} needs its polarity {known[name].polarity!r} and a list of geometries")
        for row in entry["geometries"]:
            if not isinstance(row, dict) or not is_real(row.get("width_um")) or not is_real(row.get("length_um")):
                raise WeightsError(f"{path}: {name} has a geometry without a numeric width_um and length_um")
            check_table(row.get("gm_over_id"), shape, f"{path}: {name} W={row['width_um']:g} L={row['length_um']:g}")
    return record


# Lookup

def bracket(axis, value):
    """Lower index and fraction towards the next node, clamped to the axis."""
    if value <= axis[0]:
        return 0, 0.0
    if value >= axis[-1]:
        return len(axis) - 1, 0.0
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    raise WeightsError(f"{value} found no interval")


def gm_over_id(record, device, width_um, length_um, process, temp_c, current, vds, vsb):
    """gm/id in 1/V of one finger at a channel current (A, per finger), Vds and Vsb (V, magnitudes).

    It is linear in ln(current), Vds and Vsb between the record's nodes. Vds and Vsb outside their axes
    are clamped to the nearest end, so Vds above 0.5 V reads the 0.5 V values. A current outside the
    record's grid, a geometry, corner or device it does not hold is a WeightsError.
    """
    devices = record["devices"]
    if device not in devices:
        raise WeightsError(f"the {record['kit']} weights record has no device {device!r}; it has {', '.join(devices)}")
    rows = [row for row in devices[device]["geometries"] if row["width_um"] == width_um and row["length_um"] == length_um]
    if not rows:
        held = ", ".join(f"{row['width_um']:g}/{row['length_um']:g}" for row in devices[device]["geometries"])
        raise WeightsError(f"{device}: the weights record has no finger W={width_um!r} L={length_um!r} um; it holds W/L {held} um")
    corners = [(corner["process"], corner["temp_c"]) for corner in record["corners"]]
    if (process, temp_c) not in corners:
        held = ", ".join(lut.corner_name(*corner) for corner in corners)
        raise WeightsError(f"the weights record has no corner {process} at {temp_c!r} C; it holds {held}")
    for name, value in (("current", current), ("vds", vds), ("vsb", vsb)):
        if not is_real(value):
            raise WeightsError(f"{name} must be a finite number, not {value!r}")
    currents = record["current_a"]
    if not currents[0] <= current <= currents[-1]:
        raise WeightsError(f"a current of {current:.4g} A per finger is outside the weights record's {currents[0]:.4g} to {currents[-1]:.4g} A")

    table = np.asarray(rows[0]["gm_over_id"][corners.index((process, temp_c))], dtype=float)
    logs = [math.log(value) for value in currents]
    result = 0.0
    for vds_index, vds_weight in weights_of(record["vds_v"], vds):
        for vsb_index, vsb_weight in weights_of(record["vsb_v"], vsb):
            for current_index, current_weight in weights_of(logs, math.log(current)):
                result += vds_weight * vsb_weight * current_weight * table[vds_index, vsb_index, current_index]
    return float(result)


def weights_of(axis, value):
    index, fraction = bracket(axis, value)
    if fraction == 0:
        return [(index, 1.0)]
    return [(index, 1 - fraction), (index + 1, fraction)]


# Command

def run(arguments, argv=None):
    """Build and check the record of arguments.kit; the pongm weights command and this module's own entry point."""
    words = list(sys.argv[1:] if argv is None else argv)
    command = "python3 -m pongm " + " ".join(words)
    begin = time.monotonic()
    try:
        path = build(arguments.kit, arguments.out, arguments.jobs, command)
        record = load(arguments.kit, arguments.out)
    except (WeightsError, lut.LutError, kits.KitError) as error:
        print(f"pongm weights: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} ({path.stat().st_size / 1e3:.0f} kB) in {time.monotonic() - begin:.1f} s with {arguments.jobs} jobs; "
          f"ln-derivative against gm/id at most {record['method']['ln_derivative_max_deviation_pct']:g} %")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pongm.weights", description="measure single-finger gm/id into designs/<kit>/weights.json")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    parser.add_argument("--out", default=None, help="record folder (default designs)")
    words = list(sys.argv[1:] if argv is None else argv)
    return run(parser.parse_args(words), ["weights"] + words)


if __name__ == "__main__":
    sys.exit(main())
