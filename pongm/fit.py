import datetime
import json
import math
import numbers
import sys
from pathlib import Path

import numpy as np

from pongm import kits, lut, model
from pongm.lookup import TableError, load

FORMAT = 2
ROOT = Path(__file__).resolve().parent.parent

# Fitted region: Vgs from the gm/id peak upward while gm/id stays above this
# fraction of the peak, at Vds of at least this many Vt.
PEAK_FRACTION = 0.8
THERMAL_VOLTAGES = 4
MINIMUM_POINTS = 3

# VA is tabulated at these Vds and at the table's last Vds. The first point is
# above 4 Vt at every corner (0.1227 V at 85 C).
VA_VDS = (0.125, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2)

QUANTITIES = ("id", "gm_over_id", "gds")

# Bounds on the RMS residual of each entry over its region, in percent. gm/id
# sets Gm and gds sets the gain, which the sizer must predict within 15 %.
# An id error of 25 % is 0.2 n Vt of Vgs.
BOUNDS = {
    "id": {"rms": 25.0},
    "gm_over_id": {"rms": 10.0},
    "gds": {"rms": 20.0},
}

ENTRY_KEYS = ("corner", "temp_c", "width_um", "length_um", "vsb", "n", "i0", "va", "vgs_range", "points", "residuals")
RESIDUAL_KINDS = ("rms", "worst")
ABSOLUTE_ZERO_C = -273.15

# Vgs and Vds within this of a fitted end are inside, so grid points read back
# from the rounded record are not refused.
BIAS_TOLERANCE = 1e-9


class FitError(Exception):
    pass


class ModelError(ValueError):
    pass


# Region

def region(current, gm):
    """Mask of the Vgs points fitted in one column: from the gm/id peak up to the last point above PEAK_FRACTION of it."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where((current > 0) & (gm > 0), gm / current, 0.0)
    mask = np.zeros(ratio.shape, dtype=bool)
    if not np.any(ratio > 0):
        return mask
    peak = int(np.argmax(ratio))
    for index in range(peak, ratio.size):
        if not ratio[index] >= PEAK_FRACTION * ratio[peak]:
            break
        mask[index] = True
    return mask


def va_points(vds_axis, temp_c):
    """Indices of the table Vds at which VA is tabulated."""
    lowest = THERMAL_VOLTAGES * float(model.thermal_voltage(temp_c))
    indices = []
    for value in VA_VDS + (float(vds_axis[-1]),):
        if value < lowest or value > vds_axis[-1] + 1e-9:
            continue
        matches = np.flatnonzero(np.abs(vds_axis - value) <= 1e-9)
        if matches.size != 1:
            raise FitError(f"Vds = {value:g} V is not on the table's Vds axis")
        if int(matches[0]) not in indices:
            indices.append(int(matches[0]))
    if len(indices) < 2:
        raise FitError(f"the table has fewer than two Vds points above {lowest:.3f} V for the Early voltage")
    return indices


# One corner, L, W and Vsb

def fit_block(vgs, vds_axis, current, gm, gds, temp_c, w_over_l, label="block"):
    """Fit n, I0 and VA(Vds) to one (vds, vgs) block of a table."""
    vt = float(model.thermal_voltage(temp_c))
    indices = va_points(vds_axis, temp_c)
    va_vds = vds_axis[indices]

    # VA at each tabulated Vds as id/gds - Vds, the value a constant VA would
    # give. The ideal diffusion term of 2.13 overstates gds near 4 Vt (0.31 /V
    # of 0.34 /V in all for a long sky130 nfet at 0.125 V, and more than all
    # of it at 85 C), so it is left inside VA rather than added apart.
    va = []
    masks = {}
    for index in indices:
        mask = region(current[index], gm[index]) & (gds[index] > 0)
        if mask.sum() < MINIMUM_POINTS:
            raise FitError(f"{label}: only {mask.sum()} points in the fitted region at Vds = {vds_axis[index]:g} V")
        masks[index] = mask
        mean_ratio = math.exp(np.mean(np.log(gds[index][mask] / current[index][mask])))
        va.append(1 / mean_ratio - vds_axis[index])
        if va[-1] <= 0:
            raise FitError(f"{label}: id/gds at Vds = {vds_axis[index]:g} V is below Vds, so VA would not be positive")
    va = np.array(va)

    # n and I0 from log id against Vgs over every tabulated Vds
    gates, logs = [], []
    for position, index in enumerate(indices):
        mask = masks[index]
        vds = vds_axis[index]
        logs.append(np.log(current[index][mask]) - np.log(-np.expm1(-vds / vt)) - np.log(1 + vds / va[position]) - np.log(w_over_l))
        gates.append(vgs[mask])
    slope, intercept = np.polyfit(np.concatenate(gates), np.concatenate(logs), 1)
    if slope <= 0:
        raise FitError(f"{label}: id does not rise with Vgs in the fitted region")
    n = 1 / (slope * vt)
    i0 = math.exp(intercept)

    # Residuals at every table Vds from 4 Vt up, VA interpolated between its points
    errors = {quantity: [] for quantity in QUANTITIES}
    low_gate, high_gate = np.inf, -np.inf
    for index, vds in enumerate(vds_axis):
        if vds < va_vds[0] - 1e-9:
            continue
        mask = region(current[index], gm[index]) & (gds[index] > 0)
        if not mask.any():
            continue
        low_gate = min(low_gate, vgs[mask].min())
        high_gate = max(high_gate, vgs[mask].max())
        early = model.early_voltage(vds, va_vds, va)
        table_current = current[index][mask]
        predicted = model.drain_current(vgs[mask], vds, n, i0, w_over_l, temp_c, early)
        errors["id"].append(predicted / table_current - 1)
        errors["gm_over_id"].append(model.gm_over_id(n, temp_c) * table_current / gm[index][mask] - 1)
        # gds at the table's own current, since the sizer sets each current
        errors["gds"].append(model.output_conductance(table_current, vds, temp_c, early, diffusion=False) / gds[index][mask] - 1)
    residuals = {}
    for quantity, parts in errors.items():
        values = np.concatenate(parts)
        residuals[quantity] = {"rms": float(100 * np.sqrt(np.mean(values**2))), "worst": float(100 * np.max(np.abs(values)))}
    return {
        "n": float(n),
        "i0": float(i0),
        "va_vds": [float(value) for value in va_vds],
        "va": [float(value) for value in va],
        "vgs_range": [float(low_gate), float(high_gate)],
        "points": int(np.concatenate(errors["id"]).size),
        "residuals": residuals,
    }


def fit_table(table):
    """Fit every corner, finger width, L and Vsb of a table."""
    entries = []
    skipped = []
    va_vds = None
    for corner_index, corner in enumerate(table.corner):
        temp_c = float(table.temp_c[corner_index])
        for width_index, width_um in enumerate(table.width_um):
            width_um = float(width_um)
            for length_index, length_um in enumerate(table.length_um):
                for vsb_index, vsb in enumerate(table.vsb):
                    block = (corner_index, length_index, width_index, vsb_index)
                    label = f"{table.device} {corner} W={width_um:g} L={length_um:g} Vsb={vsb:g}"
                    where = {"corner": corner, "width_um": width_um, "length_um": float(length_um), "vsb": float(vsb)}
                    # A block the thesis's form cannot hold is listed with its reason
                    try:
                        result = fit_block(
                            table.vgs, table.vds,
                            table.quantities["id"][block], table.quantities["gm"][block], table.quantities["gds"][block],
                            temp_c, width_um / length_um, label,
                        )
                    except FitError as error:
                        skipped.append({**where, "reason": str(error).removeprefix(label + ": ")})
                        continue
                    # One Vds list per device, so that the VA columns line up
                    entry_vds = result.pop("va_vds")
                    if va_vds is None:
                        va_vds = entry_vds
                    elif entry_vds != va_vds:
                        raise FitError(f"{label}: VA is tabulated at {entry_vds}, other entries at {va_vds}")
                    entries.append({"corner": corner, "temp_c": temp_c, **where, **result})
    widths = sorted({entry["width_um"] for entry in entries})
    lost = [float(width) for width in table.width_um if float(width) not in widths]
    if lost:
        raise FitError(f"{table.device}: no corner, L and Vsb could be fitted at W = {', '.join(f'{width:g}' for width in lost)} um")
    return {"widths_um": widths, "va_vds": va_vds, "entries": entries, "skipped": skipped}


# Kit

def fit_kit(kit, root="build/lut", command="python3 -m pongm fit"):
    """Fit every device of a kit from its tables and return the model as a dict."""
    kit_data = kits.kit(kit)
    devices = {}
    for device in kit_data.devices:
        try:
            table = load(kit, device.name, root)
        except TableError as error:
            raise FitError(f"{error}; run make lut first") from None
        fitted = fit_table(table)
        devices[device.name] = {
            "polarity": device.polarity,
            "widths_um": fitted["widths_um"],
            "va_vds": fitted["va_vds"],
            "table": {
                "path": f"{Path(root).name}/{kit}/{device.name}.npz",
                "sha256": lut.file_hash(table.path),
                "ngspice_version": table.ngspice_version,
                "model_hashes": table.model_hashes,
            },
            "skipped": fitted["skipped"],
            "entries": fitted["entries"],
        }
    return {
        "format": FORMAT,
        "kit": kit,
        "command": command,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        "commit": lut.git_commit(("pongm/fit.py", "pongm/model.py", "pongm/lookup.py", "pongm/lut.py")),
        "region": {
            "gate": f"from the gm/id peak of each Vgs column upward while gm/id is at least {PEAK_FRACTION:g} of that peak",
            "drain": f"Vds of at least {THERMAL_VOLTAGES} Vt; VA tabulated at the listed Vds and held beyond either end",
            "peak_fraction": PEAK_FRACTION,
            "thermal_voltages": THERMAL_VOLTAGES,
            "width": "every finger width of the table, one entry each; a device of f fingers carries f times one finger",
        },
        "bounds_pct": BOUNDS,
        "devices": devices,
    }


def rounded(entry):
    significant = lambda value, digits: float(f"{value:.{digits}g}")
    return {
        "corner": entry["corner"],
        "temp_c": entry["temp_c"],
        "width_um": entry["width_um"],
        "length_um": entry["length_um"],
        "vsb": entry["vsb"],
        "n": significant(entry["n"], 5),
        "i0": significant(entry["i0"], 5),
        "va": [significant(value, 4) for value in entry["va"]],
        "vgs_range": [round(value, 3) for value in entry["vgs_range"]],
        "points": entry["points"],
        "residuals": {
            quantity: {key: round(value, 2) for key, value in figures.items()} for quantity, figures in entry["residuals"].items()
        },
    }


def dumps(fitted):
    """JSON with one line per entry, so a refit diffs by entry."""
    head = {key: value for key, value in fitted.items() if key != "devices"}
    text = json.dumps(head, indent=1)[:-2] + ',\n "devices": {\n'
    blocks = []
    for name, device in fitted["devices"].items():
        fields = {key: value for key, value in device.items() if key != "entries"}
        inner = json.dumps(fields, indent=1)[:-2].replace("\n", "\n  ")
        lines = ",\n".join("    " + json.dumps(rounded(entry)) for entry in device["entries"])
        blocks.append(f'  {json.dumps(name)}: {inner},\n   "entries": [\n{lines}\n   ]\n  }}')
    return text + ",\n".join(blocks) + "\n }\n}\n"


def write_model(fitted, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = dumps(fitted)
    json.loads(text)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
    return path


# Reading

def finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def text(value):
    return isinstance(value, str) and value != ""


def number_list(value, length=None):
    return isinstance(value, list) and (length is None or len(value) == length) and all(finite(item) for item in value)


def increasing(values):
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def check_entry(chosen, where, widths, va_vds):
    if not isinstance(chosen, dict):
        raise ModelError(f"{where} is not an object")
    lacking = [key for key in ENTRY_KEYS if key not in chosen]
    if lacking:
        raise ModelError(f"{where} lacks {', '.join(lacking)}")
    if not text(chosen["corner"]):
        raise ModelError(f"{where}: corner is {chosen['corner']!r}, not a corner name")
    for key in ("temp_c", "width_um", "length_um", "vsb", "n", "i0"):
        if not finite(chosen[key]):
            raise ModelError(f"{where}: {key} is {chosen[key]!r}, not a finite number")

    # Temperature, from the corner name as the tables spell it
    if chosen["temp_c"] <= ABSOLUTE_ZERO_C:
        raise ModelError(f"{where}: temp_c is {chosen['temp_c']:g} C, below absolute zero")
    process = chosen["corner"].rpartition("_")[0]
    if lut.corner_name(process, chosen["temp_c"]) != chosen["corner"]:
        raise ModelError(f"{where}: temp_c is {chosen['temp_c']:g} C, which is not the temperature of corner {chosen['corner']}")

    if chosen["width_um"] not in widths:
        raise ModelError(f"{where}: W = {chosen['width_um']:g} um is not one of the fitted widths {widths}")
    if chosen["length_um"] <= 0 or chosen["vsb"] < 0:
        raise ModelError(f"{where}: length_um must be positive and vsb at least zero")
    if chosen["n"] <= 0 or chosen["i0"] <= 0:
        raise ModelError(f"{where}: n and i0 must be positive")
    va = chosen["va"]
    if not number_list(va, len(va_vds)) or not all(value > 0 for value in va):
        raise ModelError(f"{where}: va must hold {len(va_vds)} positive numbers, one per va_vds")
    if not number_list(chosen["vgs_range"], 2) or chosen["vgs_range"][1] < chosen["vgs_range"][0]:
        raise ModelError(f"{where}: vgs_range must be two finite numbers, low then high, not {chosen['vgs_range']!r}")
    points = chosen["points"]
    if not isinstance(points, int) or isinstance(points, bool) or points < 1:
        raise ModelError(f"{where}: points is {points!r}, not a positive count")

    residuals = chosen["residuals"]
    if not isinstance(residuals, dict):
        raise ModelError(f"{where}: residuals is {residuals!r}, not an object")
    for quantity in QUANTITIES:
        figures = residuals.get(quantity)
        if not isinstance(figures, dict):
            raise ModelError(f"{where}: residuals lack {quantity}")
        for kind in RESIDUAL_KINDS:
            if not finite(figures.get(kind)) or figures[kind] < 0:
                raise ModelError(f"{where}: residual {quantity} {kind} is {figures.get(kind)!r}, not a finite percentage")


def check_device(data, where, polarity):
    if not isinstance(data, dict):
        raise ModelError(f"{where} is {data!r}, not an object")
    for key in ("polarity", "widths_um", "va_vds", "table", "skipped", "entries"):
        if key not in data:
            raise ModelError(f"{where} lacks {key}")
    if data["polarity"] != polarity:
        raise ModelError(f"{where}: polarity is {data['polarity']!r}, the kit's device is {polarity!r}")
    widths = data["widths_um"]
    if not number_list(widths) or not widths or not increasing(widths) or widths[0] <= 0:
        raise ModelError(f"{where}: widths_um must be increasing positive numbers, not {widths!r}")
    va_vds = data["va_vds"]
    if not number_list(va_vds) or not va_vds or not increasing(va_vds) or va_vds[0] <= 0:
        raise ModelError(f"{where}: va_vds must be increasing positive numbers, not {va_vds!r}")
    table = data["table"]
    if not isinstance(table, dict) or not all(text(table.get(key)) for key in ("path", "sha256", "ngspice_version")) \
            or not isinstance(table.get("model_hashes"), dict):
        raise ModelError(f"{where}: table must name its path, sha256, ngspice_version and model_hashes")
    skipped = data["skipped"]
    if not isinstance(skipped, list) or not all(
            isinstance(item, dict) and text(item.get("corner")) and text(item.get("reason"))
            and all(finite(item.get(key)) for key in ("width_um", "length_um", "vsb")) for item in skipped):
        raise ModelError(f"{where}: skipped must list blocks by corner, width_um, length_um and vsb, each with its reason")

    entries = data["entries"]
    if not isinstance(entries, list) or not entries:
        raise ModelError(f"{where} has no entries")
    seen = set()
    for number, chosen in enumerate(entries):
        check_entry(chosen, f"{where} entry {number}", widths, va_vds)
        key = (chosen["corner"], chosen["width_um"], chosen["length_um"], chosen["vsb"])
        if key in seen:
            raise ModelError(f"{where} entry {number} repeats {chosen['corner']}, W = {chosen['width_um']:g} um, "
                             f"L = {chosen['length_um']:g} um, Vsb = {chosen['vsb']:g} V")
        seen.add(key)
    empty = [width for width in widths if not any(chosen["width_um"] == width for chosen in entries)]
    if empty:
        raise ModelError(f"{where} has no entries at W = {', '.join(f'{width:g}' for width in empty)} um")


def validate(fitted, kit, path="model"):
    """Check every field of a model record, and that it is the model of the kit asked for."""
    if not isinstance(fitted, dict):
        raise ModelError(f"{path}: the top level must be an object")
    missing = [key for key in ("format", "kit", "command", "date", "commit", "region", "bounds_pct", "devices") if key not in fitted]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    if type(fitted["format"]) is not int or fitted["format"] != FORMAT:
        raise ModelError(f"{path}: format is {fitted['format']!r}, this reader takes format {FORMAT}")
    if not text(fitted["kit"]):
        raise ModelError(f"{path}: kit is {fitted['kit']!r}, not a kit name")
    try:
        kit_data = kits.kit(fitted["kit"])
    except kits.KitError as error:
        raise ModelError(f"{path}: {error}") from None
    if fitted["kit"] != kit:
        raise ModelError(f"{path} holds the {fitted['kit']} model, not the {kit} model asked for")
    for key in ("command", "date", "commit"):
        if not text(fitted[key]):
            raise ModelError(f"{path}: {key} is {fitted[key]!r}, not a text")
    region_fields = fitted["region"]
    if not isinstance(region_fields, dict) or not all(text(region_fields.get(key)) for key in ("gate", "drain", "width")) \
            or not all(finite(region_fields.get(key)) for key in ("peak_fraction", "thermal_voltages")):
        raise ModelError(f"{path}: region must describe the gate, drain and width and give peak_fraction and thermal_voltages")
    bounds = fitted["bounds_pct"]
    if not isinstance(bounds, dict) or not all(isinstance(bounds.get(quantity), dict) and finite(bounds[quantity].get("rms"))
                                               for quantity in QUANTITIES):
        raise ModelError(f"{path}: bounds_pct must give an rms bound for each of {', '.join(QUANTITIES)}")

    devices = fitted["devices"]
    if not isinstance(devices, dict):
        raise ModelError(f"{path}: devices is {devices!r}, not an object")
    for device in kit_data.devices:
        if device.name not in devices:
            raise ModelError(f"{path} has no device {device.name}")
        check_device(devices[device.name], f"{path}: {device.name}", device.polarity)
    return fitted


def load_model(path, kit):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model at {path}; run make fit")
    try:
        fitted = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not valid JSON, perhaps truncated or garbled ({error})") from None
    return validate(fitted, kit, path)


def model_path(kit, root=ROOT / "designs"):
    return Path(root) / kit / "model.json"


def finger_entries(fitted, device, width_um):
    if device not in fitted["devices"]:
        raise ModelError(f"the {fitted['kit']} model has no device {device!r}")
    widths = fitted["devices"][device]["widths_um"]
    if not finite(width_um) or not any(abs(width - width_um) < 1e-9 for width in widths):
        listed = ", ".join(f"{width:g}" for width in widths)
        asked = f"{width_um:g}" if finite(width_um) else repr(width_um)
        raise ModelError(f"{device} was fitted at W = {listed} um only, not at W = {asked} um; "
                         f"a wider device is a number of fitted fingers")
    return [candidate for candidate in fitted["devices"][device]["entries"] if abs(candidate["width_um"] - width_um) < 1e-9]


def entry(fitted, device, corner, length_um, vsb=0.0, *, width_um):
    """The fitted entry of one device, corner, finger width, L and Vsb."""
    if not finite(length_um) or not finite(vsb):
        raise ModelError(f"L and Vsb must be finite numbers, not {length_um!r} and {vsb!r}")
    entries = finger_entries(fitted, device, width_um)
    for candidate in entries:
        if candidate["corner"] == corner and abs(candidate["length_um"] - length_um) < 1e-9 and abs(candidate["vsb"] - vsb) < 1e-9:
            return candidate
    lengths = sorted({candidate["length_um"] for candidate in entries})
    raise ModelError(f"{device} has no entry at {corner}, W = {width_um:g} um, L = {length_um:g} um, Vsb = {vsb:g} V; "
                     f"lengths at this width are {lengths}")


def vsb_entries(fitted, device, corner, length_um, width_um):
    """The entries of one device, corner, L and finger width, in order of Vsb."""
    if not finite(length_um):
        raise ModelError(f"L must be a finite number, not {length_um!r}")
    entries = finger_entries(fitted, device, width_um)
    found = [candidate for candidate in entries if candidate["corner"] == corner and abs(candidate["length_um"] - length_um) < 1e-9]
    if not found:
        lengths = sorted({candidate["length_um"] for candidate in entries})
        raise ModelError(f"{device} has no entry at {corner}, W = {width_um:g} um, L = {length_um:g} um; "
                         f"lengths at this width are {lengths}")
    return sorted(found, key=lambda candidate: candidate["vsb"])


def check_fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise ModelError(f"fingers is {fingers!r}; it must be a positive whole number")


def describe(device, corner, width_um, length_um, vsb=None):
    place = f"{device} at {corner}, W = {width_um:g} um, L = {length_um:g} um"
    return place if vsb is None else f"{place}, Vsb = {vsb:g} V"


def vds_span(data):
    return data["va_vds"][0], data["va_vds"][-1]


def check_vds(vds, data, where):
    lowest, highest = vds_span(data)
    outside = ~((vds >= lowest - BIAS_TOLERANCE) & (vds <= highest + BIAS_TOLERANCE))
    if np.any(outside):
        raise ModelError(f"{where}: Vds = {vds[outside].flat[0]:g} V is outside the fitted range, {lowest:g} to {highest:g} V")


def check_vgs(vgs, chosen, where):
    low, high = chosen["vgs_range"]
    outside = ~((vgs >= low - BIAS_TOLERANCE) & (vgs <= high + BIAS_TOLERANCE))
    if np.any(outside):
        raise ModelError(f"{where}: Vgs = {vgs[outside].flat[0]:g} V is outside the fitted region, {low:g} to {high:g} V")


def entry_logs(chosen, data, vds, width_um):
    """One finger at one entry: log id = offset + slope Vgs, and gds/id, at each Vds."""
    temp_c = chosen["temp_c"]
    vt = float(model.thermal_voltage(temp_c))
    early = model.early_voltage(vds, data["va_vds"], chosen["va"])
    slope = 1 / (chosen["n"] * vt)
    offset = (math.log(chosen["i0"] * width_um / chosen["length_um"]) + np.log(-np.expm1(-vds / vt))
              + np.log1p(vds / early))
    return offset, slope, model.gds_over_id(vds, temp_c, early, diffusion=False)


def entry_ratio(chosen, vgs):
    """gm/id and the slope factor n of one entry at each Vgs."""
    n = chosen["n"] * np.ones_like(vgs)
    return model.gm_over_id(n, chosen["temp_c"]), n


def bracket(entries, vsb, where):
    """Index of the lower neighbour of each Vsb and the fraction of the way to the next."""
    nodes = np.array([candidate["vsb"] for candidate in entries])
    outside = ~((vsb >= nodes[0] - BIAS_TOLERANCE) & (vsb <= nodes[-1] + BIAS_TOLERANCE))
    if np.any(outside):
        span = f"{nodes[0]:g} to {nodes[-1]:g} V" if nodes.size > 1 else f"{nodes[0]:g} V only"
        raise ModelError(f"{where}: Vsb = {vsb[outside].flat[0]:g} V is outside the fitted entries, Vsb = {span}")
    if nodes.size == 1:
        return np.zeros(vsb.shape, dtype=int), np.zeros(vsb.shape)
    lower = np.clip(np.searchsorted(nodes, vsb + BIAS_TOLERANCE, side="right") - 1, 0, nodes.size - 2)
    fraction = np.clip((vsb - nodes[lower]) / (nodes[lower + 1] - nodes[lower]), 0.0, 1.0)
    # A Vsb on a node takes that entry alone
    fraction = np.where(np.abs(vsb - nodes[lower]) <= BIAS_TOLERANCE, 0.0, fraction)
    fraction = np.where(np.abs(vsb - nodes[lower + 1]) <= BIAS_TOLERANCE, 1.0, fraction)
    return lower, fraction


def biases(vgs, vds, vsb):
    for name, value in (("Vgs", vgs), ("Vds", vds), ("Vsb", vsb)):
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise ModelError(f"{name} must be finite, not {value!r}")
    return np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))


def evaluate(fitted, device, corner, length_um, width_um, fingers, vgs, vds, vsb):
    """id, gm, gds, gmb, gm/id and n of f fingers of one fitted width at any Vsb between the fitted entries.

    At a Vsb between two entries, log id, log gds, gm/id and n are
    interpolated linearly in Vsb, and Vgs must lie in both entries' fitted
    regions. PMOS biases are magnitudes (Vsg, Vsd, Vbs). Arrays broadcast.
    """
    check_fingers(fingers)
    vgs, vds, vsb = biases(vgs, vds, vsb)
    scalar = vgs.ndim == 0
    vgs, vds, vsb = (np.atleast_1d(value) for value in (vgs, vds, vsb))
    where = describe(device, corner, width_um, length_um)
    entries = vsb_entries(fitted, device, corner, length_um, width_um)
    data = fitted["devices"][device]
    check_vds(vds, data, where)
    lower, fraction = bracket(entries, vsb, where)

    results = {name: np.zeros(vgs.shape) for name in ("id", "gds", "gm_over_id", "n", "gmb_over_gm")}
    for index in np.unique(lower):
        for side, weights in ((index, 1 - fraction), (index + 1, fraction)):
            points = (lower == index) & (weights > 0)
            if not points.any():
                continue
            chosen = entries[side]
            check_vgs(vgs[points], chosen, f"{where}, Vsb = {chosen['vsb']:g} V")
            offset, slope, gds_over_id = entry_logs(chosen, data, vds[points], width_um)
            ratio, n = entry_ratio(chosen, vgs[points])
            weight = weights[points]
            results["id"][points] += weight * (offset + slope * vgs[points])
            results["gds"][points] += weight * (offset + slope * vgs[points] + np.log(gds_over_id))
            results["gm_over_id"][points] += weight * ratio
            results["n"][points] += weight * n
    current = fingers * np.exp(results["id"])
    gm = results["gm_over_id"] * current
    values = {
        "id": current,
        "gm": gm,
        "gds": fingers * np.exp(results["gds"]),
        "gmb": (results["n"] - 1) * gm,
        "gm_over_id": results["gm_over_id"],
        "n": results["n"],
    }
    return {name: float(value[0]) for name, value in values.items()} if scalar else values


def gate_voltage(fitted, device, corner, length_um, width_um, fingers, current, vds, vsb):
    """The Vgs at which f fingers carry a current, within the fitted region.

    log id is linear in Vgs at each entry and so also between two entries,
    which gives Vgs in closed form.
    """
    check_fingers(fingers)
    current, vds, vsb = biases(current, vds, vsb)
    scalar = current.ndim == 0
    current, vds, vsb = (np.atleast_1d(value) for value in (current, vds, vsb))
    where = describe(device, corner, width_um, length_um)
    if not np.all(current > 0):
        raise ModelError(f"{where}: the current must be positive, not {current[~(current > 0)].flat[0]:g} A")
    entries = vsb_entries(fitted, device, corner, length_um, width_um)
    data = fitted["devices"][device]
    check_vds(vds, data, where)
    lower, fraction = bracket(entries, vsb, where)

    offset, slope = np.zeros(current.shape), np.zeros(current.shape)
    low, high = np.full(current.shape, -np.inf), np.full(current.shape, np.inf)
    for index in np.unique(lower):
        for side, weights in ((index, 1 - fraction), (index + 1, fraction)):
            points = (lower == index) & (weights > 0)
            if not points.any():
                continue
            chosen = entries[side]
            part_offset, part_slope, _ = entry_logs(chosen, data, vds[points], width_um)
            offset[points] += weights[points] * part_offset
            slope[points] += weights[points] * part_slope
            low[points] = np.maximum(low[points], chosen["vgs_range"][0])
            high[points] = np.minimum(high[points], chosen["vgs_range"][1])
    gate = (np.log(current / fingers) - offset) / slope
    outside = ~((gate >= low - BIAS_TOLERANCE) & (gate <= high + BIAS_TOLERANCE))
    if np.any(outside):
        first = int(np.flatnonzero(outside)[0])
        lowest = fingers * math.exp(offset[first] + slope[first] * low[first])
        highest = fingers * math.exp(offset[first] + slope[first] * high[first])
        raise ModelError(f"{where}, Vsb = {vsb[first]:g} V: {current[first]:.4g} A at Vds = {vds[first]:g} V needs "
                         f"Vgs = {gate[first]:.4g} V, outside the fitted region {low[first]:g} to {high[first]:g} V, "
                         f"which carries {lowest:.4g} to {highest:.4g} A")
    return float(gate[0]) if scalar else gate


def predict(fitted, device, corner, length_um, vgs, vds, width_um, fingers=1, vsb=0.0):
    """id, gm/id and gds of a device of fingers in parallel, each of one fitted width, at one corner, L and Vsb.

    Vsb must be that of a fitted entry; evaluate takes any Vsb between them.
    """
    check_fingers(fingers)
    entry(fitted, device, corner, length_um, vsb, width_um=width_um)
    values = evaluate(fitted, device, corner, length_um, width_um, fingers, vgs, vds, vsb)
    return {name: np.asarray(values[name]) for name in ("id", "gm_over_id", "gds")}


# Residual checks and summaries

def check_residuals(fitted, bounds=BOUNDS):
    """Raise FitError naming every entry whose RMS or worst residual is past its bound (in percent)."""
    failures = []
    for name, data in fitted["devices"].items():
        for chosen in data["entries"]:
            for quantity, limits in bounds.items():
                for kind, limit in limits.items():
                    value = chosen["residuals"][quantity][kind]
                    if not value <= limit:
                        failures.append(
                            f"{name} {chosen['corner']} W={chosen['width_um']:g} L={chosen['length_um']:g} Vsb={chosen['vsb']:g}: "
                            f"{quantity} {kind} {value:.2f} % is past {limit:g} %"
                        )
    if failures:
        shown = failures[:20] + ([f"... and {len(failures) - 20} more"] if len(failures) > 20 else [])
        raise FitError(f"{len(failures)} residuals past their bounds:\n" + "\n".join(shown))


def pooled(entries, quantity):
    points = sum(chosen["points"] for chosen in entries)
    square = sum(chosen["points"] * chosen["residuals"][quantity]["rms"] ** 2 for chosen in entries) / points
    return math.sqrt(square), max(chosen["residuals"][quantity]["worst"] for chosen in entries)


def rst_table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def residual_summary(fitted):
    """RST table of pooled RMS and worst residuals per device, finger width and L, over every corner and Vsb."""
    header = ("device", "W (um)", "L (um)", "id RMS", "id worst", "gm/id RMS", "gm/id worst", "gds RMS", "gds worst")
    rows = []
    for name, data in fitted["devices"].items():
        for width in data["widths_um"]:
            at_width = [item for item in data["entries"] if item["width_um"] == width]
            lengths = sorted({item["length_um"] for item in at_width})
            for length in lengths + [None]:
                chosen = [item for item in at_width if length is None or item["length_um"] == length]
                cells = []
                for quantity in QUANTITIES:
                    rms, worst = pooled(chosen, quantity)
                    cells += [f"{rms:.1f} %", f"{worst:.1f} %"]
                rows.append((f"``{name}``", f"{width:g}", "all" if length is None else f"{length:g}", *cells))
    return rst_table(header, rows)


def typical_summary(fitted, corner="tt_27", vsb=0.0):
    """RST table of n, the Vgs range and VA at the tabulated Vds, at one corner and Vsb."""
    rows = []
    header = None
    for name, data in fitted["devices"].items():
        va_vds = data["va_vds"]
        header = ("device", "W (um)", "L (um)", "n", "Vgs (V)", *(f"VA@{value:g}" for value in va_vds))
        for chosen in sorted(data["entries"], key=lambda item: (item["width_um"], item["length_um"])):
            if chosen["corner"] != corner or abs(chosen["vsb"] - vsb) > 1e-9:
                continue
            low, high = chosen["vgs_range"]
            rows.append((f"``{name}``", f"{chosen['width_um']:g}", f"{chosen['length_um']:g}", f"{chosen['n']:.3f}",
                         f"{low:.2f}–{high:.2f}", *(f"{value:.2f}" for value in chosen["va"])))
    return rst_table(header, rows)


def residual_count(fitted, bounds=BOUNDS):
    """Number of residuals past their bounds, per device and finger width."""
    counts = {}
    for name, data in fitted["devices"].items():
        for chosen in data["entries"]:
            past = sum(not chosen["residuals"][quantity][kind] <= limit
                       for quantity, limits in bounds.items() for kind, limit in limits.items())
            key = (name, chosen["width_um"])
            counts[key] = counts.get(key, 0) + past
    return counts


# Figures

def plot_device(fitted, table, device, path, lengths_um, corner="tt_27", label=""):
    """Model against table at one corner and Vsb = 0, one row per finger width: id and gm/id against Vgs, gds against Vds."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = fitted["devices"][device]
    widths = data["widths_um"]
    corner_index = table.corner_index(corner)
    temp_c = float(table.temp_c[corner_index])
    figure, rows = plt.subplots(len(widths), 3, figsize=(10.5, 3.2 * len(widths)), dpi=72, squeeze=False)
    colours = ("tab:blue", "tab:red", "tab:green")
    shown_vds = (0.2, 1.0)
    sense = "sg" if table.polarity == "p" else "gs"
    for axes, width_um in zip(rows, widths):
        width_index = table.size_index("width_um", width_um)
        for colour, length_um in zip(colours, lengths_um):
            chosen = entry(fitted, device, corner, length_um, width_um=width_um)
            block = (corner_index, table.size_index("length_um", length_um), width_index, 0)
            current, gm, gds = (table.quantities[name][block] for name in ("id", "gm", "gds"))
            low, high = chosen["vgs_range"]
            inside = (table.vgs >= low - BIAS_TOLERANCE) & (table.vgs <= high + BIAS_TOLERANCE)
            for style, vds in zip(("-", "--"), shown_vds):
                index = int(np.argmin(np.abs(table.vds - vds)))
                predicted = predict(fitted, device, corner, length_um, table.vgs[inside], table.vds[index], width_um)
                axes[0].semilogy(table.vgs, np.abs(current[index]), style, color=colour, lw=1,
                                 label=f"L={length_um:g} um, Vds={table.vds[index]:g} V")
                axes[0].semilogy(table.vgs[inside], predicted["id"], "o", color=colour, ms=2)
                if style == "--":
                    with np.errstate(divide="ignore", invalid="ignore"):
                        axes[1].plot(table.vgs, gm[index] / current[index], style, color=colour, lw=1, label=f"L={length_um:g} um")
                    axes[1].plot(table.vgs[inside], predicted["gm_over_id"], "o", color=colour, ms=2)
            # gds against Vds at the middle of the fitted Vgs range
            gate_index = int(np.argmin(np.abs(table.vgs - (low + high) / 2)))
            drain = table.vds >= data["va_vds"][0] - BIAS_TOLERANCE
            early = model.early_voltage(table.vds[drain], data["va_vds"], chosen["va"])
            model_gds = model.output_conductance(current[drain, gate_index], table.vds[drain], temp_c, early, diffusion=False)
            axes[2].semilogy(table.vds, gds[:, gate_index], "-", color=colour, lw=1,
                             label=f"L={length_um:g} um, Vgs={table.vgs[gate_index]:.2f} V")
            axes[2].semilogy(table.vds[drain], model_gds, "o", color=colour, ms=2)
        axes[0].set(xlabel=f"V{sense} (V)", ylabel="|id| (A)", title=f"W = {width_um:g} um, id: lines table, dots model")
        axes[1].set(xlabel=f"V{sense} (V)", ylabel="gm/id (1/V)", title=f"W = {width_um:g} um, gm/id at Vds = {shown_vds[1]:g} V")
        axes[2].set(xlabel=f"V{'sd' if table.polarity == 'p' else 'ds'} (V)", ylabel="gds (S)", title=f"W = {width_um:g} um, gds")
        axes[0].set_ylim(1e-15, None)
        for axis in axes:
            axis.grid(True, lw=0.3)
            axis.legend(fontsize=6)
    figure.suptitle(f"{fitted['kit']} {device}, one finger, {corner}, Vsb = 0. {label}", fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=72)
    plt.close(figure)
    return path


# Command

FIGURE_LENGTHS_UM = {"sky130": (1, 2), "ihp-sg13g2": (1, 2)}


def run(arguments, argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    command = "python3 -m pongm " + " ".join(words)
    status = 0
    for kit in arguments.kit or list(kits.KITS):
        try:
            kits.kit(kit)
            fitted = fit_kit(kit, arguments.lut, command)
            path = write_model(fitted, model_path(kit, arguments.out))
        except (FitError, kits.KitError) as error:
            print(f"pongm fit: {error}", file=sys.stderr)
            return 1
        print(f"{path}: {sum(len(data['entries']) for data in fitted['devices'].values())} entries, "
              f"{sum(len(data['skipped']) for data in fitted['devices'].values())} skipped")
        counts = residual_count(fitted)
        for name, data in fitted["devices"].items():
            for width in data["widths_um"]:
                fitted_here = sum(item["width_um"] == width for item in data["entries"])
                skipped_here = sum(item["width_um"] == width for item in data["skipped"])
                print(f"{name} W={width:g}: {fitted_here} entries, {skipped_here} skipped, {counts[name, width]} residuals past their bounds")
        print(residual_summary(fitted))
        print(typical_summary(fitted))

        if not arguments.no_figures:
            try:
                import matplotlib  # noqa: F401
            except ImportError:
                print("pongm fit: the figures need matplotlib (pip install -e '.[plot]'), or pass --no-figures", file=sys.stderr)
                return 1
            label = f"{command}, {fitted['date']}, commit {fitted['commit']}"
            for device in fitted["devices"]:
                table = load(kit, device, arguments.lut)
                figure = plot_device(fitted, table, device, Path(arguments.figures) / f"fit_{kit}_{device}.png",
                                     FIGURE_LENGTHS_UM[kit], label=label)
                print(f"{figure}: {figure.stat().st_size / 1e3:.0f} kB")

        try:
            check_residuals(fitted)
        except FitError as error:
            print(f"pongm fit: {kit}: {error}", file=sys.stderr)
            status = 1
    return status
