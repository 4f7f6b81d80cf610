import datetime
import json
import math
import numbers
import sys
from pathlib import Path

import numpy as np

from pongm import kits, lut, model
from pongm.lookup import TableError, load

FORMAT = 3
ROOT = Path(__file__).resolve().parent.parent

# Fitted region: Vgs from the gm/id peak of each Vds column upward while gm/id
# stays above this fraction of the peak, in the columns from SATURATED_VDS up.
PEAK_FRACTION = 0.8
THERMAL_VOLTAGES = 4
MINIMUM_POINTS = 3

# n, I0 and the region come from the columns at and above 0.125 V, which is
# above 4 Vt at every corner (0.1227 V at 85 C). Below it id and gm/id are
# evaluated down to VDS_FLOOR with the Early factor of id held at its value
# at SATURATED_VDS. At 5 mV the SG13G2 PMOS at -40 C has id/gds below Vds.
SATURATED_VDS = 0.125
VDS_FLOOR = 0.01

# VA is tabulated at these Vds, at every corner alike, and at the table's last
# Vds. Below SATURATED_VDS it holds the drain's diffusion term as well, so
# only gds reads it there.
VA_VDS = (0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.11, 0.12,
          0.125, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2)

# Below SATURATED_VDS gm/id falls further into moderate inversion than in
# saturation. The level Isat/Ispec of the EKV factor is raised by a factor
# fitted at each VA point below it, searched on this grid.
GM_INVERSION_GRID = np.exp(np.linspace(math.log(0.25), math.log(100), 481))

# gds/id grows with the inversion level Isat/Ispec, three times over the
# region at 80 mV and 85 C. Its slope is limited so that gds/id at the top of
# the region keeps at least this fraction of its weak-inversion value.
LEAST_GDS_FACTOR = 0.25

# I/Ispec at which the EKV gm/id has fallen to PEAK_FRACTION of 1/(n Vt), 0.2155
TOP_INVERSION = model.inversion_level(PEAK_FRACTION)

# Residuals from SATURATED_VDS up, and the _low ones from VDS_FLOOR to just below it
QUANTITIES = ("id", "gm_over_id", "gds", "gmb", "id_low", "gm_over_id_low", "gds_low")

# Bounds on the RMS residual of each entry over its region, in percent. gm/id
# sets Gm and gds sets the gain, which the sizer must predict within 15 %.
# An id error of 25 % is 0.2 n Vt of Vgs. gmb enters a cascode's resistance
# beside its gm, which is three to eight times larger.
BOUNDS = {
    "id": {"rms": 25.0},
    "gm_over_id": {"rms": 10.0},
    "gds": {"rms": 20.0},
    "gmb": {"rms": 20.0},
    "id_low": {"rms": 25.0},
    "gm_over_id_low": {"rms": 10.0},
    "gds_low": {"rms": 20.0},
}

ENTRY_KEYS = ("corner", "temp_c", "width_um", "length_um", "vsb", "n", "i0", "n_gm", "ispec", "gmb_over_gm", "va",
              "gds_inversion", "gm_inversion", "vgs_range", "points", "points_low", "residuals")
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


def top_crossing(vgs, current, gm, mask):
    """Vgs at which gm/id crosses PEAK_FRACTION of its peak above the region, linear between the grid points; None at the sweep's end."""
    last = int(np.flatnonzero(mask)[-1])
    if last + 1 >= vgs.size or not (current[last + 1] > 0 and gm[last + 1] > 0):
        return None
    ratio = gm[[last, last + 1]] / current[[last, last + 1]]
    target = PEAK_FRACTION * np.max(gm[mask] / current[mask])
    fraction = (ratio[0] - target) / (ratio[0] - ratio[1])
    return float(vgs[last] + fraction * (vgs[last + 1] - vgs[last]))


def va_points(vds_axis):
    """Indices of the table Vds at which VA is tabulated, the same at every corner."""
    indices = []
    for value in VA_VDS + (float(vds_axis[-1]),):
        if value > vds_axis[-1] + 1e-9:
            continue
        matches = np.flatnonzero(np.abs(vds_axis - value) <= 1e-9)
        if matches.size != 1:
            raise FitError(f"Vds = {value:g} V is not on the table's Vds axis")
        if int(matches[0]) not in indices:
            indices.append(int(matches[0]))
    if sum(vds_axis[index] >= SATURATED_VDS - 1e-9 for index in indices) < 2:
        raise FitError(f"the table has fewer than two Vds points from {SATURATED_VDS:g} V up for the Early voltage")
    return indices


def log_mean(values):
    return math.exp(np.mean(np.log(values)))


def conductance_line(ratio, level, vds, top_level, label):
    """VA and the slope c of gds/id = (1 + c level)/(VA + Vds), least squares in the relative error."""
    rows = np.stack([1 / ratio, level / ratio], axis=1)
    (intercept, rise), *_ = np.linalg.lstsq(rows, np.ones_like(ratio), rcond=None)
    slope = rise / intercept if intercept > 0 else 0.0
    least = (LEAST_GDS_FACTOR - 1) / top_level
    if not slope >= least:
        slope = least
    # The intercept again at the slope kept
    scaled = (1 + slope * level) / ratio
    intercept = np.sum(scaled) / np.sum(scaled**2)
    early = 1 / intercept - vds
    if early <= 0:
        raise FitError(f"{label}: id/gds at Vds = {vds:g} V is below Vds, so VA would not be positive")
    return early, slope


def rms_and_worst(parts):
    values = np.concatenate(parts)
    return {"rms": float(100 * np.sqrt(np.mean(values**2))), "worst": float(100 * np.max(np.abs(values)))}


# One corner, L, W and Vsb

def fit_block(vgs, vds_axis, current, gm, gds, gmb, temp_c, w_over_l, label="block"):
    """Fit n, I0, VA(Vds), Ispec, the slope factor of gm/id and gmb/gm to one (vds, vgs) block of a table."""
    vt = float(model.thermal_voltage(temp_c))
    indices = va_points(vds_axis)
    va_vds = vds_axis[indices]
    saturated = [index for index in indices if vds_axis[index] >= SATURATED_VDS - 1e-9]

    # Region and its top in each column from SATURATED_VDS up
    columns = {}
    crossings = []
    for index, vds in enumerate(vds_axis):
        if vds < SATURATED_VDS - 1e-9:
            continue
        mask = region(current[index], gm[index]) & (gds[index] > 0)
        if index in saturated and mask.sum() < MINIMUM_POINTS:
            raise FitError(f"{label}: only {mask.sum()} points in the fitted region at Vds = {vds:g} V")
        if not mask.any():
            continue
        columns[index] = mask
        crossing = top_crossing(vgs, current[index], gm[index], region(current[index], gm[index]))
        if crossing is not None:
            crossings.append(crossing)
    if not crossings:
        raise FitError(f"{label}: gm/id stays above {PEAK_FRACTION:g} of its peak to the end of the Vgs sweep, so Ispec cannot be found")
    low_gate = min(vgs[mask].min() for mask in columns.values())
    high_gate = max(vgs[mask].max() for mask in columns.values())
    inside = (vgs >= low_gate - BIAS_TOLERANCE) & (vgs <= high_gate + BIAS_TOLERANCE)
    masks = {index: columns[index] if index in saturated else inside & (current[index] > 0) & (gds[index] > 0) for index in indices}
    for index in indices:
        if masks[index].sum() < MINIMUM_POINTS:
            raise FitError(f"{label}: only {masks[index].sum()} points with positive id and gds in the region at Vds = {vds_axis[index]:g} V")

    # VA starts as id/gds - Vds, the value a constant VA would give, and then
    # becomes the weak-inversion end of the line of gds/id against Isat/Ispec,
    # which needs n, I0 and Ispec, so the fit runs twice. The ideal diffusion
    # term of 2.13 overstates gds near 4 Vt (0.31 /V of 0.34 /V in all for a
    # long sky130 nfet at 0.125 V, and more than all of it at 85 C), so it is
    # left inside VA rather than added apart.
    va = {index: 1 / log_mean(gds[index][masks[index]] / current[index][masks[index]]) - vds_axis[index] for index in saturated}
    for _ in range(2):
        # n and I0 from log id against Vgs over every tabulated Vds
        gates, logs = [], []
        for index in saturated:
            mask = masks[index]
            vds = vds_axis[index]
            if va[index] <= 0:
                raise FitError(f"{label}: id/gds at Vds = {vds:g} V is below Vds, so VA would not be positive")
            logs.append(np.log(current[index][mask]) - np.log(-np.expm1(-vds / vt)) - np.log(1 + vds / va[index]) - np.log(w_over_l))
            gates.append(vgs[mask])
        slope, intercept = np.polyfit(np.concatenate(gates), np.concatenate(logs), 1)
        if slope <= 0:
            raise FitError(f"{label}: id does not rise with Vgs in the fitted region")
        n = 1 / (slope * vt)
        i0 = math.exp(intercept)

        ispec = log_mean(model.saturation_current(np.array(crossings), n, i0, w_over_l, temp_c)) / TOP_INVERSION
        level = model.saturation_current(vgs, n, i0, w_over_l, temp_c) / ispec
        top_level = float(model.saturation_current(high_gate, n, i0, w_over_l, temp_c) / ispec)
        lines = {index: conductance_line(gds[index][masks[index]] / current[index][masks[index]], level[masks[index]],
                                         float(vds_axis[index]), top_level, label) for index in indices}
        va = {index: early for index, (early, _) in lines.items()}
    gds_inversion = np.array([lines[index][1] for index in indices])
    va = np.array([va[index] for index in indices])

    # Slope factor of gm/id with the EKV factor, and gmb/gm, over the region
    measured = np.concatenate([gm[index][mask] / current[index][mask] for index, mask in columns.items()])
    levels = np.concatenate([level[mask] for mask in columns.values()])
    n_gm = log_mean(model.inversion_factor(np.sqrt(levels)) / (vt * measured))
    body = np.concatenate([gmb[index][mask] / gm[index][mask] for index, mask in columns.items()])
    if not np.all(body > 0):
        raise FitError(f"{label}: gmb is not positive over the fitted region")
    gmb_over_gm = log_mean(body)

    # Factor on the inversion level of gm/id at each VA point below SATURATED_VDS
    gm_inversion = []
    for index in indices:
        if index in saturated:
            continue
        mask = inside & (current[index] > 0) & (gm[index] > 0)
        logs = np.log(gm[index][mask] / current[index][mask] * vt * n_gm)
        costs = [np.mean((np.log(model.inversion_factor(np.sqrt(factor * level[mask]))) - logs) ** 2) for factor in GM_INVERSION_GRID]
        gm_inversion.append(float(GM_INVERSION_GRID[int(np.argmin(costs))]))
    low_vds = [float(vds_axis[index]) for index in indices if index not in saturated] + [SATURATED_VDS]

    # Residuals at every table Vds from the floor up, VA interpolated between its points
    errors = {quantity: [] for quantity in QUANTITIES}
    for index, vds in enumerate(vds_axis):
        if vds < VDS_FLOOR - 1e-9:
            continue
        early = model.early_voltage(vds, va_vds, va)
        early_id = model.early_voltage(max(vds, SATURATED_VDS), va_vds, va)
        rise = model.early_voltage(vds, va_vds, gds_inversion)
        if vds >= SATURATED_VDS - 1e-9:
            if index not in columns:
                continue
            mask = gm_mask = gds_mask = columns[index]
            suffix = ""
        else:
            # Below 4 Vt the column's own gm/id peak can sit in the leakage at
            # femtoamps, so the region's Vgs span is used instead.
            mask = inside & (current[index] > 0)
            gm_mask = mask & (gm[index] > 0)
            gds_mask = mask & (gds[index] > 0)
            suffix = "_low"
        table_current = current[index]
        predicted = model.drain_current(vgs[mask], vds, n, i0, w_over_l, temp_c, early_id)
        errors["id" + suffix].append(predicted / table_current[mask] - 1)
        raised = level * float(np.interp(vds, low_vds, gm_inversion + [1.0]))
        ratio = model.moderate_gm_over_id(n_gm, temp_c, raised, 1.0)
        errors["gm_over_id" + suffix].append(ratio[gm_mask] * table_current[gm_mask] / gm[index][gm_mask] - 1)
        # gds and gmb at the table's own current, since the sizer sets each current
        errors["gds" + suffix].append(model.inversion_conductance(table_current[gds_mask], vds, early, rise, level[gds_mask])
                                      / gds[index][gds_mask] - 1)
        if not suffix:
            errors["gmb"].append(gmb_over_gm * ratio[mask] * table_current[mask] / gmb[index][mask] - 1)
    empty = [quantity for quantity, parts in errors.items() if sum(part.size for part in parts) == 0]
    if empty:
        raise FitError(f"{label}: no table points for the residuals of {', '.join(empty)}")
    return {
        "n": float(n),
        "i0": float(i0),
        "n_gm": float(n_gm),
        "ispec": float(ispec),
        "gmb_over_gm": float(gmb_over_gm),
        "va_vds": [float(value) for value in va_vds],
        "va": [float(value) for value in va],
        "gds_inversion": [float(value) for value in gds_inversion],
        "gm_inversion": gm_inversion,
        "vgs_range": [float(low_gate), float(high_gate)],
        "points": int(sum(part.size for part in errors["id"])),
        "points_low": int(sum(part.size for part in errors["id_low"])),
        "residuals": {quantity: rms_and_worst(parts) for quantity, parts in errors.items()},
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
                            *(table.quantities[name][block] for name in ("id", "gm", "gds", "gmb")),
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
            "gate": f"from the gm/id peak of each Vgs column upward while gm/id is at least {PEAK_FRACTION:g} of that peak, "
                    f"in the columns from {SATURATED_VDS:g} V up",
            "drain": f"id and gm/id from {VDS_FLOOR:g} V up, with the Early factor of id held at its value at {SATURATED_VDS:g} V below it; "
                     f"VA tabulated at the listed Vds, interpolated linearly between them, and below {SATURATED_VDS:g} V read by gds alone",
            "moderate_inversion": f"gm/id = (1/(n_gm Vt)) (1 - exp(-q))/q with q = sqrt(Isat/ispec); ispec puts the region's top, "
                                  f"where gm/id is {PEAK_FRACTION:g} of its peak, at {TOP_INVERSION:.4f} ispec",
            "peak_fraction": PEAK_FRACTION,
            "thermal_voltages": THERMAL_VOLTAGES,
            "vds_floor": VDS_FLOOR,
            "saturated_vds": SATURATED_VDS,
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
        "n_gm": significant(entry["n_gm"], 5),
        "ispec": significant(entry["ispec"], 5),
        "gmb_over_gm": significant(entry["gmb_over_gm"], 4),
        "va": [significant(value, 4) for value in entry["va"]],
        "gds_inversion": [significant(value, 4) for value in entry["gds_inversion"]],
        "gm_inversion": [significant(value, 4) for value in entry["gm_inversion"]],
        "vgs_range": [round(value, 3) for value in entry["vgs_range"]],
        "points": entry["points"],
        "points_low": entry["points_low"],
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


def check_entry(chosen, where, widths, va_vds, saturated):
    if not isinstance(chosen, dict):
        raise ModelError(f"{where} is not an object")
    lacking = [key for key in ENTRY_KEYS if key not in chosen]
    if lacking:
        raise ModelError(f"{where} lacks {', '.join(lacking)}")
    if not text(chosen["corner"]):
        raise ModelError(f"{where}: corner is {chosen['corner']!r}, not a corner name")
    for key in ("temp_c", "width_um", "length_um", "vsb", "n", "i0", "n_gm", "ispec", "gmb_over_gm"):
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
    if chosen["n_gm"] <= 0 or chosen["ispec"] <= 0 or chosen["gmb_over_gm"] <= 0:
        raise ModelError(f"{where}: n_gm, ispec and gmb_over_gm must be positive")
    va = chosen["va"]
    if not number_list(va, len(va_vds)) or not all(value > 0 for value in va):
        raise ModelError(f"{where}: va must hold {len(va_vds)} positive numbers, one per va_vds")
    if not number_list(chosen["gds_inversion"], len(va_vds)):
        raise ModelError(f"{where}: gds_inversion must hold {len(va_vds)} finite numbers, one per va_vds")
    below = va_vds.index(saturated)
    if not number_list(chosen["gm_inversion"], below) or not all(value > 0 for value in chosen["gm_inversion"]):
        raise ModelError(f"{where}: gm_inversion must hold {below} positive numbers, one per va_vds below {saturated:g} V")
    if not number_list(chosen["vgs_range"], 2) or chosen["vgs_range"][1] < chosen["vgs_range"][0]:
        raise ModelError(f"{where}: vgs_range must be two finite numbers, low then high, not {chosen['vgs_range']!r}")
    for key in ("points", "points_low"):
        points = chosen[key]
        if not isinstance(points, int) or isinstance(points, bool) or points < 1:
            raise ModelError(f"{where}: {key} is {points!r}, not a positive count")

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


def check_device(data, where, polarity, region_fields):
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
    floor, saturated = region_fields["vds_floor"], region_fields["saturated_vds"]
    if va_vds[0] != floor or saturated not in va_vds[1:-1]:
        raise ModelError(f"{where}: va_vds must start at the Vds floor of {floor:g} V and hold {saturated:g} V below its last point, "
                         f"not {va_vds!r}")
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
        check_entry(chosen, f"{where} entry {number}", widths, va_vds, saturated)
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
    if not isinstance(region_fields, dict) or not all(text(region_fields.get(key)) for key in ("gate", "drain", "moderate_inversion", "width")) \
            or not all(finite(region_fields.get(key)) for key in ("peak_fraction", "thermal_voltages", "vds_floor", "saturated_vds")):
        raise ModelError(f"{path}: region must describe the gate, drain, moderate inversion and width "
                         f"and give peak_fraction, thermal_voltages, vds_floor and saturated_vds")
    if not 0 < region_fields["vds_floor"] < region_fields["saturated_vds"]:
        raise ModelError(f"{path}: region's vds_floor must be positive and below its saturated_vds")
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
        check_device(devices[device.name], f"{path}: {device.name}", device.polarity, region_fields)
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
    """Vds from the floor, where VA is first tabulated, to the table's last point."""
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


def entry_logs(fitted, chosen, data, vds, width_um):
    """One finger at one entry: log id = offset + slope Vgs at each Vds."""
    vt = float(model.thermal_voltage(chosen["temp_c"]))
    # Below 4 Vt the tabulated VA holds the drain's diffusion term, which
    # 1 - exp(-Vds/Vt) already gives id, so id keeps the VA of the saturated end.
    early_id = model.early_voltage(np.maximum(vds, fitted["region"]["saturated_vds"]), data["va_vds"], chosen["va"])
    slope = 1 / (chosen["n"] * vt)
    offset = (math.log(chosen["i0"] * width_um / chosen["length_um"]) + np.log(-np.expm1(-vds / vt))
              + np.log1p(vds / early_id))
    return offset, slope


def entry_conductance(chosen, data, vds, level):
    """gds/id of one entry at each Vds and inversion level Isat/Ispec."""
    early = model.early_voltage(vds, data["va_vds"], chosen["va"])
    rise = model.early_voltage(vds, data["va_vds"], chosen["gds_inversion"])
    return model.inversion_conductance(1.0, vds, early, rise, level)


def inversion_log(fitted, chosen, data, vgs, vds, width_um):
    """log of the inversion level Isat/Ispec of one finger, and of the level gm/id reads, raised below SATURATED_VDS."""
    forward = model.saturation_current(vgs, chosen["n"], chosen["i0"], width_um / chosen["length_um"], chosen["temp_c"])
    saturated = fitted["region"]["saturated_vds"]
    low_vds = data["va_vds"][:data["va_vds"].index(saturated) + 1]
    raised = np.interp(vds, low_vds, chosen["gm_inversion"] + [1.0])
    level = np.log(forward / chosen["ispec"])
    return level, level + np.log(raised)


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

    n is the slope factor of gm/id, which is (1/(n Vt)) (1 - exp(-q))/q with
    q = sqrt(Isat/Ispec), and gmb is the entry's gmb/gm times gm. At a Vsb
    between two entries, log id, log gds, log(Isat/Ispec), n and gmb/gm are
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

    results = {name: np.zeros(vgs.shape) for name in ("id", "gds", "inversion", "n", "gmb_over_gm")}
    for index in np.unique(lower):
        for side, weights in ((index, 1 - fraction), (index + 1, fraction)):
            points = (lower == index) & (weights > 0)
            if not points.any():
                continue
            chosen = entries[side]
            check_vgs(vgs[points], chosen, f"{where}, Vsb = {chosen['vsb']:g} V")
            offset, slope = entry_logs(fitted, chosen, data, vds[points], width_um)
            level, inversion = inversion_log(fitted, chosen, data, vgs[points], vds[points], width_um)
            gds_over_id = entry_conductance(chosen, data, vds[points], np.exp(level))
            weight = weights[points]
            results["id"][points] += weight * (offset + slope * vgs[points])
            results["gds"][points] += weight * (offset + slope * vgs[points] + np.log(gds_over_id))
            results["inversion"][points] += weight * inversion
            results["n"][points] += weight * chosen["n_gm"]
            results["gmb_over_gm"][points] += weight * chosen["gmb_over_gm"]
    current = fingers * np.exp(results["id"])
    # Every entry of a corner has the corner's temperature
    ratio = model.moderate_gm_over_id(results["n"], entries[0]["temp_c"], np.exp(results["inversion"]), 1.0)
    gm = ratio * current
    values = {
        "id": current,
        "gm": gm,
        "gds": fingers * np.exp(results["gds"]),
        "gmb": results["gmb_over_gm"] * gm,
        "gm_over_id": ratio,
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
            part_offset, part_slope = entry_logs(fitted, chosen, data, vds[points], width_um)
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
    weight = "points_low" if quantity.endswith("_low") else "points"
    points = sum(chosen[weight] for chosen in entries)
    square = sum(chosen[weight] * chosen["residuals"][quantity]["rms"] ** 2 for chosen in entries) / points
    return math.sqrt(square), max(chosen["residuals"][quantity]["worst"] for chosen in entries)


def rst_table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


LABELS = {"id": "id", "gm_over_id": "gm/id", "gds": "gds", "gmb": "gmb",
          "id_low": "id low", "gm_over_id_low": "gm/id low", "gds_low": "gds low"}
SATURATED_QUANTITIES = ("id", "gm_over_id", "gds", "gmb")
LOW_QUANTITIES = ("id_low", "gm_over_id_low", "gds_low")


def residual_summary(fitted, quantities=SATURATED_QUANTITIES):
    """RST table of pooled RMS and worst residuals per device, finger width and L, over every corner and Vsb."""
    header = ("device", "W (um)", "L (um)", *(f"{LABELS[quantity]} {kind}" for quantity in quantities for kind in ("RMS", "worst")))
    rows = []
    for name, data in fitted["devices"].items():
        for width in data["widths_um"]:
            at_width = [item for item in data["entries"] if item["width_um"] == width]
            lengths = sorted({item["length_um"] for item in at_width})
            for length in lengths + [None]:
                chosen = [item for item in at_width if length is None or item["length_um"] == length]
                cells = []
                for quantity in quantities:
                    rms, worst = pooled(chosen, quantity)
                    cells += [f"{rms:.1f} %", f"{worst:.1f} %"]
                rows.append((f"``{name}``", f"{width:g}", "all" if length is None else f"{length:g}", *cells))
    return rst_table(header, rows)


SHOWN_VA_VDS = (0.02, 0.06, 0.1, 0.125, 0.2, 0.4, 1.0)


def typical_summary(fitted, corner="tt_27", vsb=0.0):
    """RST table of n, n_gm, Ispec, gmb/gm, the Vgs range and VA at a few Vds, at one corner and Vsb."""
    rows = []
    header = ("device", "W (um)", "L (um)", "n", "n_gm", "Ispec (nA)", "gmb/gm", "Vgs (V)", *(f"VA@{value:g}" for value in SHOWN_VA_VDS))
    for name, data in fitted["devices"].items():
        for chosen in sorted(data["entries"], key=lambda item: (item["width_um"], item["length_um"])):
            if chosen["corner"] != corner or abs(chosen["vsb"] - vsb) > 1e-9:
                continue
            low, high = chosen["vgs_range"]
            va = model.early_voltage(SHOWN_VA_VDS, data["va_vds"], chosen["va"])
            rows.append((f"``{name}``", f"{chosen['width_um']:g}", f"{chosen['length_um']:g}", f"{chosen['n']:.3f}",
                         f"{chosen['n_gm']:.3f}", f"{chosen['ispec'] * 1e9:.3g}", f"{chosen['gmb_over_gm']:.3f}",
                         f"{low:.2f} to {high:.2f}", *(f"{value:.3g}" for value in va)))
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
    figure, rows = plt.subplots(len(widths), 3, figsize=(10.5, 3.2 * len(widths)), dpi=72, squeeze=False)
    colours = ("tab:blue", "tab:red", "tab:green")
    shown_vds = (0.02, 1.0)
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
            # gds against Vds at the middle of the fitted Vgs range, at the table's current
            gate_index = int(np.argmin(np.abs(table.vgs - (low + high) / 2)))
            drain = table.vds >= data["va_vds"][0] - BIAS_TOLERANCE
            predicted = predict(fitted, device, corner, length_um, table.vgs[gate_index], table.vds[drain], width_um)
            model_gds = predicted["gds"] / predicted["id"] * current[drain, gate_index]
            axes[2].semilogy(table.vds, gds[:, gate_index], "-", color=colour, lw=1,
                             label=f"L={length_um:g} um, Vgs={table.vgs[gate_index]:.2f} V")
            axes[2].semilogy(table.vds[drain], model_gds, "o", color=colour, ms=2)
        axes[0].set(xlabel=f"V{sense} (V)", ylabel="|id| (A)", title=f"W = {width_um:g} um, id: lines table, dots model")
        axes[1].set(xlabel=f"V{sense} (V)", ylabel="gm/id (1/V)", title=f"W = {width_um:g} um, gm/id at Vds = {shown_vds[1]:g} V")
        axes[2].set(xlabel=f"V{'sd' if table.polarity == 'p' else 'ds'} (V)", ylabel="gds (S)", title=f"W = {width_um:g} um, gds",
                    xscale="log")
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
        print(residual_summary(fitted, LOW_QUANTITIES))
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
