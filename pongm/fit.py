import datetime
import json
import math
import numbers
import sys
from pathlib import Path

import numpy as np

from pongm import kits, lut, model
from pongm.lookup import TableError, load

FORMAT = 4
ROOT = Path(__file__).resolve().parent.parent

# Current bands per finger, the same for every device. A band holds the Vgs
# points whose current at SATURATED_VDS lies between two edges. The lowest
# band is clipped at the gm/id peak, below which the table's id is junction
# leakage. 50 nA through one 1/20 um finger lies in the top band.
BAND_EDGES = (1e-13, 1e-12, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7)
TOP_BAND = len(BAND_EDGES) - 2
MINIMUM_POINTS = 3
THERMAL_VOLTAGES = 4

# n, I0 and the band's Vgs span come from the columns at and above 0.125 V,
# which is above 4 Vt at every corner (0.1227 V at 85 C). Below it id and
# gm/id are evaluated down to VDS_FLOOR with the Early factor of id held at
# its value at SATURATED_VDS. At 5 mV the SG13G2 PMOS at -40 C has id/gds
# below Vds.
SATURATED_VDS = 0.125
VDS_FLOOR = 0.01

# VA is tabulated at these Vds, at every corner alike, and at the table's last
# Vds. Below SATURATED_VDS it holds the drain's diffusion term as well, so
# only gds reads it there.
VA_VDS = (0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1, 0.11, 0.12,
          0.125, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2)

# gds/id grows with the current inside a band, as a line in Isat over the
# band's upper edge. Its slope is limited so that gds/id at the top of the
# band keeps at least this fraction of its value at the bottom.
LEAST_GDS_FACTOR = 0.25

# The top band reaches moderate inversion on a long sky130 pfet, where gm/id
# halves within the decade, so its gm/id carries the EKV factor with its own
# n_gm and Ispec. Ispec is searched as the band's upper edge over this level.
TOP_LEVEL_GRID = np.concatenate([[0.0], np.exp(np.linspace(math.log(1e-4), math.log(1e3), 561))])

# The evaluation blends neighbouring bands over a window around each switch,
# at least LEAST_BLEND either side and wider where the lower band carries more
# than the upper one there, so that log id keeps BLEND_SLOPE_SHARE of the
# smaller slope of the two.
LEAST_BLEND = 0.002
BLEND_SLOPE_SHARE = 0.5
BLEND_ROUNDS = 8

# Below its lowest band an entry follows that band down to Vgs = 0, where the
# tables start, or to the lowest band edge if that lies lower, because the
# gm/id peak that clips the band can lie above the tens of pA per finger of a
# wide cascode. evaluate also follows the last band up to TOP_REACH times its
# upper current, so that a root bracket of the sizer that starts just past
# the top has a value there. gate_voltage still refuses a current above every
# band.
EXTENSION_VGS = 0.0
TOP_REACH = 10.0

# gate_voltage stops when log id is this close to its goal
ROOT_TOLERANCE = 1e-12
ROOT_STEPS = 100

# Residuals from SATURATED_VDS up, and the _low ones from VDS_FLOOR to just below it
QUANTITIES = ("id", "gm_over_id", "gds", "gmb", "id_low", "gm_over_id_low", "gds_low")

# Bounds on the RMS residual of each band, in percent. gm/id sets Gm and gds
# sets the gain, which the sizer must predict within 15 %. An id error of
# 25 % is 0.2 n Vt of Vgs. gmb enters a cascode's resistance beside its gm,
# which is three to eight times larger.
BOUNDS = {
    "id": {"rms": 25.0},
    "gm_over_id": {"rms": 10.0},
    "gds": {"rms": 20.0},
    "gmb": {"rms": 20.0},
    "id_low": {"rms": 25.0},
    "gm_over_id_low": {"rms": 10.0},
    "gds_low": {"rms": 20.0},
}

ENTRY_KEYS = ("corner", "temp_c", "width_um", "length_um", "vsb", "bands")
BAND_KEYS = ("band", "current_range", "n", "i0", "gmb_over_gm", "va", "gds_inversion", "points", "points_low", "residuals")
TOP_BAND_KEYS = ("n_gm", "ispec")
RESIDUAL_KINDS = ("rms", "worst")
ABSOLUTE_ZERO_C = -273.15

# Vgs, Vds and currents within this of a fitted end are inside, so grid
# points read back from the rounded record are not refused.
BIAS_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-9


class FitError(Exception):
    pass


class ModelError(ValueError):
    pass


# Bands

def peak_index(current, gm):
    """Index of the gm/id peak of one column, or None if gm/id is nowhere positive."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where((current > 0) & (gm > 0), gm / current, 0.0)
    if not np.any(ratio > 0):
        return None
    return int(np.argmax(ratio))


def band_masks(reference, floor_index):
    """Vgs mask of each band from the current at SATURATED_VDS, from the gm/id peak up."""
    masks = {}
    above = np.arange(reference.size) >= floor_index
    for band in range(len(BAND_EDGES) - 1):
        low, high = BAND_EDGES[band], BAND_EDGES[band + 1]
        masks[band] = above & (reference >= low) & (reference < high)
    return masks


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


def top_gm_over_id(measured, forward, high, vt):
    """n_gm and Ispec of the EKV gm/id over the top band, Ispec searched as the upper edge over a level."""
    best = None
    for level in TOP_LEVEL_GRID:
        factor = model.inversion_factor(np.sqrt(forward * level / high))
        n_gm = log_mean(factor / (vt * measured))
        cost = np.mean(np.log(factor / (n_gm * vt * measured)) ** 2)
        if best is None or cost < best[0] - 1e-15:
            best = (cost, n_gm, level)
    _, n_gm, level = best
    # A level of zero is the pure exponential, kept as an Ispec far above the band
    ispec = high / level if level > 0 else high / TOP_LEVEL_GRID[1]
    return n_gm, ispec


# One corner, L, W, Vsb and band

def fit_band(band, gates, vgs, vds_axis, current, gm, gds, gmb, temp_c, w_over_l, label="band"):
    """Fit n, I0, VA(Vds), the slope of gds/id and gmb/gm over the Vgs points of one band of one block."""
    vt = float(model.thermal_voltage(temp_c))
    low_edge, high_edge = BAND_EDGES[band], BAND_EDGES[band + 1]
    indices = va_points(vds_axis)
    saturated = [index for index in indices if vds_axis[index] >= SATURATED_VDS - 1e-9]
    if gates.sum() < MINIMUM_POINTS:
        raise FitError(f"{label}: only {gates.sum()} Vgs points in the band")
    masks = {index: gates & (current[index] > 0) & (gds[index] > 0) & (gm[index] > 0) for index in range(vds_axis.size)}
    for index in indices:
        if masks[index].sum() < MINIMUM_POINTS:
            raise FitError(f"{label}: only {masks[index].sum()} points with positive id, gm and gds at Vds = {vds_axis[index]:g} V")

    # VA starts as id/gds - Vds and then becomes the bottom of the line of
    # gds/id against Isat over the band's upper edge, which needs n and I0,
    # so the fit runs more than once. The diffusion term of 2.13 is left
    # inside VA. The top band's drain factor needs its Ispec as well.
    va = {index: 1 / log_mean(gds[index][masks[index]] / current[index][masks[index]]) - vds_axis[index] for index in saturated}
    columns = [index for index in range(vds_axis.size) if vds_axis[index] >= SATURATED_VDS - 1e-9 and masks[index].any()]
    top = {}
    for _ in range(3 if band == TOP_BAND else 2):
        # n and I0 from log id against Vgs over every tabulated Vds from SATURATED_VDS up
        points, logs = [], []
        for index in saturated:
            mask = masks[index]
            vds = vds_axis[index]
            if va[index] <= 0:
                raise FitError(f"{label}: id/gds at Vds = {vds:g} V is below Vds, so VA would not be positive")
            if top:
                level = model.saturation_current(vgs[mask], n, i0, w_over_l, temp_c) / top["ispec"]
                drain = model.ekv_drain_factor(level, vds, temp_c)
            else:
                drain = -np.expm1(-vds / vt)
            logs.append(np.log(current[index][mask]) - np.log(drain) - np.log(1 + vds / va[index]) - np.log(w_over_l))
            points.append(vgs[mask])
        slope, intercept = np.polyfit(np.concatenate(points), np.concatenate(logs), 1)
        if slope <= 0:
            raise FitError(f"{label}: id does not rise with Vgs in the band")
        n = 1 / (slope * vt)
        i0 = math.exp(intercept)

        forward = model.saturation_current(vgs, n, i0, w_over_l, temp_c)
        level = forward / high_edge
        top_level = float(level[gates].max())
        lines = {index: conductance_line(gds[index][masks[index]] / current[index][masks[index]], level[masks[index]],
                                         float(vds_axis[index]), top_level, label) for index in indices}
        va = {index: early for index, (early, _) in lines.items()}

        # gm/id of the top band carries the EKV factor
        if band == TOP_BAND:
            measured = np.concatenate([gm[index][masks[index]] / current[index][masks[index]] for index in columns])
            levels = np.concatenate([forward[masks[index]] for index in columns])
            n_gm, ispec = top_gm_over_id(measured, levels, high_edge, vt)
            top = {"n_gm": float(n_gm), "ispec": float(ispec)}
    va_vds = vds_axis[indices]
    gds_inversion = np.array([lines[index][1] for index in indices])
    va = np.array([va[index] for index in indices])
    if not 1 <= n <= 5:
        raise FitError(f"{label}: n = {n:.3g} is not a subthreshold slope factor")

    body = np.concatenate([gmb[index][masks[index]] / gm[index][masks[index]] for index in columns])
    if not np.all(body > 0):
        raise FitError(f"{label}: gmb is not positive in the band")
    gmb_over_gm = log_mean(body)

    # Residuals at every table Vds from the floor up, VA interpolated between its points
    errors = {quantity: [] for quantity in QUANTITIES}
    for index, vds in enumerate(vds_axis):
        if vds < VDS_FLOOR - 1e-9:
            continue
        early = model.early_voltage(vds, va_vds, va)
        early_id = model.early_voltage(max(vds, SATURATED_VDS), va_vds, va)
        rise = model.early_voltage(vds, va_vds, gds_inversion)
        suffix = "" if vds >= SATURATED_VDS - 1e-9 else "_low"
        mask = gates & (current[index] > 0)
        gm_mask = mask & (gm[index] > 0)
        gds_mask = mask & (gds[index] > 0)
        table_current = current[index]
        if top:
            inversion = forward / top["ispec"]
            drain = model.ekv_drain_factor(inversion, vds, temp_c)
            ratio = model.ekv_gm_over_id(top["n_gm"], temp_c, inversion, vds)
        else:
            drain = np.full(vgs.shape, -math.expm1(-vds / vt))
            ratio = np.full(vgs.shape, float(model.gm_over_id(n, temp_c)))
        predicted = forward[mask] * drain[mask] * (1 + vds / early_id)
        errors["id" + suffix].append(predicted / table_current[mask] - 1)
        errors["gm_over_id" + suffix].append(ratio[gm_mask] * table_current[gm_mask] / gm[index][gm_mask] - 1)
        # gds and gmb at the table's own current, since the sizer sets each current
        errors["gds" + suffix].append(model.inversion_conductance(table_current[gds_mask], vds, early, rise, level[gds_mask])
                                      / gds[index][gds_mask] - 1)
        if not suffix:
            body_mask = gm_mask & (gmb[index] > 0)
            errors["gmb"].append(gmb_over_gm * ratio[body_mask] * table_current[body_mask] / gmb[index][body_mask] - 1)
    empty = [quantity for quantity, parts in errors.items() if sum(part.size for part in parts) == 0]
    if empty:
        raise FitError(f"{label}: no table points for the residuals of {', '.join(empty)}")
    return {
        "band": band,
        "n": float(n),
        "i0": float(i0),
        **top,
        "gmb_over_gm": float(gmb_over_gm),
        "va_vds": [float(value) for value in va_vds],
        "va": [float(value) for value in va],
        "gds_inversion": [float(value) for value in gds_inversion],
        "points": int(sum(part.size for part in errors["id"])),
        "points_low": int(sum(part.size for part in errors["id_low"])),
        "residuals": {quantity: rms_and_worst(parts) for quantity, parts in errors.items()},
    }


def fit_block(vgs, vds_axis, current, gm, gds, gmb, temp_c, w_over_l, label="block"):
    """Fit every band of one (vds, vgs) block of a table; returns the bands and the skipped bands with their reasons."""
    saturated = [index for index in va_points(vds_axis) if vds_axis[index] >= SATURATED_VDS - 1e-9]
    reference = current[saturated[0]]

    # The lowest band starts at the highest gm/id peak of the columns from SATURATED_VDS up
    peaks = [peak_index(current[index], gm[index]) for index in saturated]
    if any(peak is None for peak in peaks):
        raise FitError(f"{label}: gm/id is nowhere positive at some Vds from {SATURATED_VDS:g} V up")
    floor_index = max(peaks)
    bands, skipped = [], []
    for band, gates in band_masks(reference, floor_index).items():
        # Bands wholly below the peak or above the sweep have no points and are not listed
        if not gates.any():
            continue
        band_label = f"{label} band {BAND_EDGES[band]:g} to {BAND_EDGES[band + 1]:g} A"
        try:
            fitted = fit_band(band, gates, vgs, vds_axis, current, gm, gds, gmb, temp_c, w_over_l, band_label)
        except FitError as error:
            skipped.append({"band": band, "reason": str(error).removeprefix(band_label + ": ")})
            continue
        # The band's currents: its edges, clipped at the peak and at the sweep's end
        fitted["current_range"] = [float(max(BAND_EDGES[band], reference[floor_index])),
                                   float(min(BAND_EDGES[band + 1], reference[-1]))]
        bands.append(fitted)
    return bands, skipped


def fit_table(table):
    """Fit every corner, finger width, L, Vsb and band of a table."""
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
                    try:
                        bands, lost = fit_block(
                            table.vgs, table.vds,
                            *(table.quantities[name][block] for name in ("id", "gm", "gds", "gmb")),
                            temp_c, width_um / length_um, label,
                        )
                    except FitError as error:
                        skipped.append({**where, "band": None, "reason": str(error).removeprefix(label + ": ")})
                        continue
                    skipped += [{**where, **item} for item in lost]
                    if not bands:
                        continue
                    # One Vds list per device, so that the VA columns line up
                    for item in bands:
                        band_vds = item.pop("va_vds")
                        if va_vds is None:
                            va_vds = band_vds
                        elif band_vds != va_vds:
                            raise FitError(f"{label}: VA is tabulated at {band_vds}, other bands at {va_vds}")
                    entries.append({"corner": corner, "temp_c": temp_c, **where, "bands": bands})
    widths = sorted({entry["width_um"] for entry in entries})
    lost = [float(width) for width in table.width_um if float(width) not in widths]
    if lost:
        raise FitError(f"{table.device}: no corner, L and Vsb could be fitted at W = {', '.join(f'{width:g}' for width in lost)} um")
    return {"widths_um": widths, "va_vds": va_vds, "entries": entries, "skipped": skipped}


# Kit

def fit_kit(kit, root="build/lut", command="python3 -m pongm fit", names=None):
    """Fit every device of a kit, or the named ones, from their tables and return the model as a dict."""
    kit_data = kits.kit(kit)
    chosen = [kit_data.device(name) for name in names] if names else kit_data.devices
    devices = {}
    for device in chosen:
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
        "commit": lut.git_commit(FIT_FILES),
        "region": {
            "gate": f"bands of the current per finger at {SATURATED_VDS:g} V between the band edges, the lowest from the gm/id peak "
                    f"of the columns from {SATURATED_VDS:g} V up; each band fitted on its own",
            "drain": f"id and gm/id from {VDS_FLOOR:g} V up, with the Early factor of id held at its value at {SATURATED_VDS:g} V below it; "
                     f"VA tabulated at the listed Vds, interpolated linearly between them, and below {SATURATED_VDS:g} V read by gds alone",
            "moderate_inversion": "gm/id = 1/(n Vt) in every band but the top one, whose id and gm/id carry the EKV forward and reverse "
                                  "levels Isat/ispec with their own n_gm",
            "band_edges": list(BAND_EDGES),
            "thermal_voltages": THERMAL_VOLTAGES,
            "vds_floor": VDS_FLOOR,
            "saturated_vds": SATURATED_VDS,
            "width": "every finger width of the table, one entry each; a device of f fingers carries f times one finger",
        },
        "bounds_pct": BOUNDS,
        "devices": devices,
    }


FIT_FILES = ("pongm/fit.py", "pongm/model.py", "pongm/lookup.py", "pongm/lut.py", "pongm/kits.py")
SOURCE_KEYS = ("command", "date", "commit")


def add_devices(kit, names, root="build/lut", path=None, command="python3 -m pongm.fit"):
    """Fit the named devices and put them into the kit's record, whose other devices stay exactly as they are.

    An added device carries its own command, date and commit under "source", since the record's own
    describe the fit of the others. The record must have been fitted with the same region and bounds.
    """
    path = Path(path or model_path(kit))
    if not path.is_file():
        raise FitError(f"no model at {path} to add {', '.join(names)} to; fit the whole kit")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FitError(f"{path} is not valid JSON ({error}); fit the whole kit") from None
    added = fit_kit(kit, root, command, names)
    settings = ("format", "kit", "region", "bounds_pct")
    changed = [key for key in settings if not isinstance(record, dict) or record.get(key) != added[key]]
    if changed:
        raise FitError(f"{path} was fitted with another {', '.join(changed)}; fit the whole kit")

    devices = {}
    for device in kits.kit(kit).devices:
        if device.name in added["devices"]:
            fresh = added["devices"][device.name]
            devices[device.name] = {key: fresh[key] for key in fresh if key not in ("skipped", "entries")}
            devices[device.name]["source"] = {key: added[key] for key in SOURCE_KEYS}
            devices[device.name].update(skipped=fresh["skipped"], entries=fresh["entries"])
        elif device.name in record["devices"]:
            devices[device.name] = record["devices"][device.name]
    return {**record, "devices": devices}


def rounded_band(band):
    significant = lambda value, digits: float(f"{value:.{digits}g}")
    top = {key: significant(band[key], 5) for key in TOP_BAND_KEYS if key in band}
    return {
        "band": band["band"],
        "current_range": [significant(value, 4) for value in band["current_range"]],
        "n": significant(band["n"], 5),
        "i0": significant(band["i0"], 5),
        **top,
        "gmb_over_gm": significant(band["gmb_over_gm"], 4),
        "va": [significant(value, 4) for value in band["va"]],
        "gds_inversion": [significant(value, 4) for value in band["gds_inversion"]],
        "points": band["points"],
        "points_low": band["points_low"],
        "residuals": {
            quantity: {key: round(value, 2) for key, value in figures.items()} for quantity, figures in band["residuals"].items()
        },
    }


def dumps(fitted):
    """JSON with one line per band, so a refit diffs by band."""
    head = {key: value for key, value in fitted.items() if key != "devices"}
    text = json.dumps(head, indent=1)[:-2] + ',\n "devices": {\n'
    blocks = []
    for name, device in fitted["devices"].items():
        fields = {key: value for key, value in device.items() if key not in ("entries", "skipped")}
        inner = json.dumps(fields, indent=1)[:-2].replace("\n", "\n  ")
        skipped = ",\n".join("    " + json.dumps(item) for item in device["skipped"])
        entries = []
        for chosen in device["entries"]:
            where = json.dumps({key: chosen[key] for key in ENTRY_KEYS if key != "bands"})[:-1]
            bands = ",\n".join("     " + json.dumps(rounded_band(band)) for band in chosen["bands"])
            entries.append(f'    {where}, "bands": [\n{bands}\n    ]}}')
        lines = ",\n".join(entries)
        blocks.append(f'  {json.dumps(name)}: {inner},\n   "skipped": [\n{skipped}\n   ],\n   "entries": [\n{lines}\n   ]\n  }}')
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


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def number_list(value, length=None):
    return isinstance(value, list) and (length is None or len(value) == length) and all(finite(item) for item in value)


def increasing(values):
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def check_band(band, where, va_vds, edges):
    if not isinstance(band, dict):
        raise ModelError(f"{where} is not an object")
    lacking = [key for key in BAND_KEYS if key not in band]
    if lacking:
        raise ModelError(f"{where} lacks {', '.join(lacking)}")
    index = band["band"]
    if not whole(index) or not 0 <= index < len(edges) - 1:
        raise ModelError(f"{where}: band is {index!r}, not the index of a band between the {len(edges)} edges")
    top = index == len(edges) - 2
    for key in TOP_BAND_KEYS:
        if top and key not in band:
            raise ModelError(f"{where} lacks {key}, which the top band carries")
        if not top and key in band:
            raise ModelError(f"{where}: {key} belongs to the top band only")
    for key in ("n", "i0", "gmb_over_gm") + (TOP_BAND_KEYS if top else ()):
        if not finite(band[key]):
            raise ModelError(f"{where}: {key} is {band[key]!r}, not a finite number")
        if band[key] <= 0:
            raise ModelError(f"{where}: {key} must be positive, not {band[key]:g}")
    low, high = edges[index], edges[index + 1]
    currents = band["current_range"]
    if not number_list(currents, 2) or not low * (1 - CURRENT_TOLERANCE) <= currents[0] < currents[1] <= high * (1 + CURRENT_TOLERANCE):
        raise ModelError(f"{where}: current_range must be two increasing currents between the band's edges {low:g} and {high:g} A, "
                         f"not {currents!r}")
    va = band["va"]
    if not number_list(va, len(va_vds)) or not all(value > 0 for value in va):
        raise ModelError(f"{where}: va must hold {len(va_vds)} positive numbers, one per va_vds")
    if not number_list(band["gds_inversion"], len(va_vds)):
        raise ModelError(f"{where}: gds_inversion must hold {len(va_vds)} finite numbers, one per va_vds")
    for key in ("points", "points_low"):
        if not whole(band[key]) or band[key] < 1:
            raise ModelError(f"{where}: {key} is {band[key]!r}, not a positive count")
    residuals = band["residuals"]
    if not isinstance(residuals, dict):
        raise ModelError(f"{where}: residuals is {residuals!r}, not an object")
    for quantity in QUANTITIES:
        figures = residuals.get(quantity)
        if not isinstance(figures, dict):
            raise ModelError(f"{where}: residuals lack {quantity}")
        for kind in RESIDUAL_KINDS:
            if not finite(figures.get(kind)) or figures[kind] < 0:
                raise ModelError(f"{where}: residual {quantity} {kind} is {figures.get(kind)!r}, not a finite percentage")


def check_entry(chosen, where, widths, va_vds, edges):
    if not isinstance(chosen, dict):
        raise ModelError(f"{where} is not an object")
    lacking = [key for key in ENTRY_KEYS if key not in chosen]
    if lacking:
        raise ModelError(f"{where} lacks {', '.join(lacking)}")
    if not text(chosen["corner"]):
        raise ModelError(f"{where}: corner is {chosen['corner']!r}, not a corner name")
    for key in ("temp_c", "width_um", "length_um", "vsb"):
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
    bands = chosen["bands"]
    if not isinstance(bands, list) or not bands:
        raise ModelError(f"{where} has no bands")
    for number, band in enumerate(bands):
        check_band(band, f"{where} band {number}", va_vds, edges)
    indices = [band["band"] for band in bands]
    if not increasing(indices):
        raise ModelError(f"{where}: the bands must be listed in rising order, each once, not {indices}")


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
    if "source" in data and (not isinstance(data["source"], dict) or sorted(data["source"]) != sorted(SOURCE_KEYS)
                             or not all(text(value) for value in data["source"].values())):
        raise ModelError(f"{where}: source must give the command, date and commit that fitted the device, as texts")
    table = data["table"]
    if not isinstance(table, dict) or not all(text(table.get(key)) for key in ("path", "sha256", "ngspice_version")) \
            or not isinstance(table.get("model_hashes"), dict):
        raise ModelError(f"{where}: table must name its path, sha256, ngspice_version and model_hashes")
    edges = region_fields["band_edges"]
    skipped = data["skipped"]
    if not isinstance(skipped, list) or not all(
            isinstance(item, dict) and text(item.get("corner")) and text(item.get("reason"))
            and all(finite(item.get(key)) for key in ("width_um", "length_um", "vsb"))
            and "band" in item and (item["band"] is None or (whole(item["band"]) and 0 <= item["band"] < len(edges) - 1))
            for item in skipped):
        raise ModelError(f"{where}: skipped must list blocks by corner, width_um, length_um, vsb and band (null for a whole block), "
                         f"each with its reason")

    entries = data["entries"]
    if not isinstance(entries, list) or not entries:
        raise ModelError(f"{where} has no entries")
    seen = set()
    for number, chosen in enumerate(entries):
        check_entry(chosen, f"{where} entry {number}", widths, va_vds, edges)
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
            or not all(finite(region_fields.get(key)) for key in ("thermal_voltages", "vds_floor", "saturated_vds")):
        raise ModelError(f"{path}: region must describe the gate, drain, moderate inversion and width "
                         f"and give band_edges, thermal_voltages, vds_floor and saturated_vds")
    edges = region_fields.get("band_edges")
    if not number_list(edges) or len(edges) < 2 or not increasing(edges) or edges[0] <= 0:
        raise ModelError(f"{path}: region's band_edges must be at least two increasing positive currents, not {edges!r}")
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


def band_at(fitted, chosen, current):
    """The band of an entry whose edges hold a current per finger."""
    edges = fitted["region"]["band_edges"]
    for band in chosen["bands"]:
        if edges[band["band"]] <= current < edges[band["band"] + 1]:
            return band
    raise ModelError(f"no fitted band holds {current:g} A per finger")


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


# One finger of one band

class Band:
    """One fitted band of one entry, as its id, gm/id and gds/id at any Vgs and Vds."""

    def __init__(self, fitted, data, chosen, band, width_um):
        self.record = band
        self.index = band["band"]
        self.temp_c = chosen["temp_c"]
        self.vt = float(model.thermal_voltage(self.temp_c))
        self.w_over_l = width_um / chosen["length_um"]
        self.va_vds = data["va_vds"]
        self.saturated = fitted["region"]["saturated_vds"]
        self.high_edge = fitted["region"]["band_edges"][self.index + 1]
        self.top = "ispec" in band
        self.n = band["n_gm"] if self.top else band["n"]
        self.low_current, self.high_current = band["current_range"]

    def forward(self, vgs):
        return model.saturation_current(vgs, self.record["n"], self.record["i0"], self.w_over_l, self.temp_c)

    def drain_factor(self, vgs, vds):
        if self.top:
            return model.ekv_drain_factor(self.forward(vgs) / self.record["ispec"], vds, self.temp_c)
        return -np.expm1(-np.asarray(vds, dtype=float) / self.vt)

    def log_current(self, vgs, vds):
        """log id of one finger. Below 4 Vt the tabulated VA holds the drain's
        diffusion term, which the drain factor already gives id, so id keeps
        the VA of the saturated end."""
        early = model.early_voltage(np.maximum(vds, self.saturated), self.va_vds, self.record["va"])
        return np.log(self.forward(vgs)) + np.log(self.drain_factor(vgs, vds)) + np.log1p(vds / early)

    def line(self, vds):
        """log id = offset + slope Vgs at each Vds, outside the top band."""
        early = model.early_voltage(np.maximum(vds, self.saturated), self.va_vds, self.record["va"])
        offset = (math.log(self.record["i0"] * self.w_over_l) + np.log(-np.expm1(-np.asarray(vds, dtype=float) / self.vt))
                  + np.log1p(vds / early))
        return offset, 1 / (self.record["n"] * self.vt)

    def gm_over_id(self, vgs, vds):
        if self.top:
            return model.ekv_gm_over_id(self.record["n_gm"], self.temp_c, self.forward(vgs) / self.record["ispec"], vds)
        return np.full(np.broadcast(vgs, vds).shape, float(model.gm_over_id(self.record["n"], self.temp_c)))

    def gds_over_id(self, vgs, vds):
        early = model.early_voltage(vds, self.va_vds, self.record["va"])
        rise = model.early_voltage(vds, self.va_vds, self.record["gds_inversion"])
        # Held at the band's top edge, since past it the fitted slope can turn gds negative
        return model.inversion_conductance(1.0, vds, early, rise, np.minimum(self.forward(vgs) / self.high_edge, 1.0))

    def gate_at(self, current):
        """Vgs at which one finger carries a current at SATURATED_VDS, which is how the bands are cut."""
        target = math.log(current)
        if not self.top:
            offset, slope = self.line(self.saturated)
            return float((target - offset) / slope)
        return float(bisect(lambda gate: self.log_current(gate, self.saturated), np.array([target]), -2.0, 3.0)[0])


def bisect(function, target, low, high, steps=64):
    """Where a rising function of Vgs reaches each target, between two Vgs that bracket it."""
    low, high = np.full(target.shape, low, dtype=float), np.full(target.shape, high, dtype=float)
    for _ in range(steps):
        middle = (low + high) / 2
        below = function(middle) < target
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    return (low + high) / 2


# Spans of the entries already evaluated, by entry and the fields they read
SPAN_CACHE = {}
SPAN_CACHE_SIZE = 20000


class Spans(list):
    """(band, [low, high]) of each band of an entry in rising Vgs, with the half width of the blend at each shared switch
    against Vds, and the Vgs at the top of the last band, above which gate_voltage refuses."""

    def __init__(self, pairs, windows, vds, ceiling):
        super().__init__(pairs)
        self.windows = windows
        self.vds = vds
        self.ceiling = ceiling

    def half(self, number, vds):
        """Half width of the blend above band number at each Vds, linear between the VA points."""
        return np.interp(vds, self.vds, self.windows[number])


def entry_bands(fitted, data, chosen, width_um):
    """The bands of an entry with the Vgs span each one serves.

    Two fitted neighbours disagree a little at their common edge, so the
    switch is put halfway between the Vgs at which each reaches the edge, and
    the two are blended over a window around it. Where a band between two
    others was skipped, its span is a gap.
    """
    region = fitted["region"]
    fields = (width_um, chosen["temp_c"], chosen["length_um"], tuple(region["band_edges"]), region["saturated_vds"], tuple(data["va_vds"]),
              tuple((band["band"], band["n"], band["i0"], band.get("ispec"), band.get("n_gm"), tuple(band["current_range"]),
                     tuple(band["va"]), tuple(band["gds_inversion"]), band["gmb_over_gm"]) for band in chosen["bands"]))
    key = (id(chosen), fields)
    cached = SPAN_CACHE.get(key)
    # The entry itself is kept with its spans, so that its id is not reused
    if cached is not None and cached[0] is chosen:
        return cached[1]
    if len(SPAN_CACHE) >= SPAN_CACHE_SIZE:
        SPAN_CACHE.clear()
    spans = band_spans(fitted, data, chosen, width_um)
    SPAN_CACHE[key] = (chosen, spans)
    return spans


def band_spans(fitted, data, chosen, width_um):
    bands = [Band(fitted, data, chosen, band, width_um) for band in chosen["bands"]]
    spans = [[band.gate_at(band.low_current), band.gate_at(band.high_current)] for band in bands]
    shared = []
    for number in range(len(bands) - 1):
        lower, upper = bands[number], bands[number + 1]
        if upper.index == lower.index + 1 and math.isclose(lower.high_current, upper.low_current, rel_tol=CURRENT_TOLERANCE):
            switch = (spans[number][1] + spans[number + 1][0]) / 2
            spans[number][1] = spans[number + 1][0] = switch
            shared.append(number)

    # The lowest band carries on below its bottom
    spans[0][0] = min(spans[0][0], EXTENSION_VGS, bands[0].gate_at(fitted["region"]["band_edges"][0]))

    # and the last one above its top, for evaluate only, as far as its id keeps rising at the Vds floor
    ceiling = spans[-1][1]
    gates = np.linspace(ceiling, bands[-1].gate_at(TOP_REACH * bands[-1].high_current), 201)
    rising = np.diff(bands[-1].log_current(gates, data["va_vds"][0])) > 0
    spans[-1][1] = gates[-1] if rising.all() else gates[int(np.argmin(rising))]

    # A window may take all of the narrower band's span, and where the two
    # windows of one band would then meet, both are narrowed in proportion
    widths = [high - low for low, high in spans]
    vds = np.array(data["va_vds"])
    windows = {number: blend_width(bands[number], bands[number + 1], spans[number][1], vds, min(widths[number], widths[number + 1]))
               for number in shared}
    for number, width in enumerate(widths):
        below, above = windows.get(number - 1, 0.0), windows.get(number, 0.0)
        scale = np.minimum(1.0, width / np.maximum(below + above, 1e-300))
        if number - 1 in windows:
            windows[number - 1] = below * scale
        if number in windows:
            windows[number] = above * scale
    return Spans(zip(bands, spans), windows, vds, ceiling)


def blend_width(lower, upper, switch, vds, room):
    """Half width of the blend at a switch at each Vds, wide enough that log id keeps a share of the smaller slope of the two bands.

    Inside the window log id is (1 - t) of the lower band plus t of the upper
    one, t rising linearly across it, so its slope falls short of the bands'
    own by at most the lower band's excess over the upper one divided by the
    window's width. The excess depends on Vds, since the bands' Early
    factors differ and the top band has its own drain factor, so each VA
    point has its own width.
    """
    width = np.full(vds.shape, min(LEAST_BLEND, room))
    across = np.linspace(-1.0, 1.0, 33)
    for _ in range(BLEND_ROUNDS):
        gates = switch + width[:, None] * across[None, :]
        drains = np.broadcast_to(vds[:, None], gates.shape)
        below, above = lower.log_current(gates, drains), upper.log_current(gates, drains)
        excess = np.maximum(np.max(below - above, axis=1), 0.0)
        step = width * (across[1] - across[0])
        slope = np.minimum(np.min(np.diff(below, axis=1), axis=1), np.min(np.diff(above, axis=1), axis=1)) / step
        needed = excess / (2 * (1 - BLEND_SLOPE_SHARE) * slope)
        short = (needed > width) & (width < room)
        if not short.any():
            break
        width = np.where(short, np.minimum(1.1 * needed, room), width)
    return width


def span_text(spans):
    return ", ".join(f"{low:.4g} to {high:.4g} V" for _, (low, high) in spans)


def band_weights(spans, vgs, vds):
    """Share of each band in each Vgs: one inside its span, a linear ramp across the blend at a shared switch."""
    weights = []
    for number, (_, (low, high)) in enumerate(spans):
        below = spans.half(number - 1, vds) if number - 1 in spans.windows else 0.0
        above = spans.half(number, vds) if number in spans.windows else 0.0
        weight = ((vgs >= low - below - BIAS_TOLERANCE) & (vgs <= high + above + BIAS_TOLERANCE)).astype(float)
        if number - 1 in spans.windows:
            weight = np.minimum(weight, np.clip((vgs - (low - below)) / (2 * below), 0.0, 1.0))
        if number in spans.windows:
            weight = np.minimum(weight, np.clip((high + above - vgs) / (2 * above), 0.0, 1.0))
        weights.append(weight)
    return weights


def blended(spans, vgs, vds, where, full=True):
    """log id of one finger of an entry, and with full log gds, log(n Vt gm/id), n and gmb/gm, each blended across the switches."""
    weights = band_weights(spans, vgs, vds)
    total = sum(weights)
    if np.any(total <= 0):
        raise ModelError(f"{where}: Vgs = {vgs[total <= 0].flat[0]:g} V is outside the fitted bands, {span_text(spans)}")
    names = ("id", "gds", "factor", "n", "gmb_over_gm") if full else ("id",)
    parts = {name: np.zeros(vgs.shape) for name in names}
    for (band, _), weight in zip(spans, weights):
        here = weight > 0
        if not here.any():
            continue
        share = weight[here] / total[here]
        gate, drain = vgs[here], vds[here]
        log_current = band.log_current(gate, drain)
        parts["id"][here] += share * log_current
        if full:
            with np.errstate(invalid="ignore"):
                parts["gds"][here] += share * (log_current + np.log(band.gds_over_id(gate, drain)))
            parts["factor"][here] += share * np.log(band.gm_over_id(gate, drain) * band.n * band.vt)
            parts["n"][here] += share * band.n
            parts["gmb_over_gm"][here] += share * band.record["gmb_over_gm"]
    return parts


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


def sides(entries, lower, fraction):
    """Each group of points with the same neighbours: its mask and the (entry, weight) pairs it takes."""
    for index in np.unique(lower):
        at = lower == index
        for kind, points in (("lower", at & (fraction == 0)), ("upper", at & (fraction == 1)), ("both", at & (fraction > 0) & (fraction < 1))):
            if not points.any():
                continue
            weights = {"lower": [(index, 1.0)], "upper": [(index + 1, 1.0)],
                       "both": [(index, 1 - fraction[points]), (index + 1, fraction[points])]}[kind]
            yield points, [(entries[side], weight) for side, weight in weights]


def evaluate(fitted, device, corner, length_um, width_um, fingers, vgs, vds, vsb):
    """id, gm, gds, gmb, gm/id and n of f fingers of one fitted width at any Vsb between the fitted entries.

    Each entry takes the band that serves the Vgs, blended with its
    neighbour near a switch. n is the slope factor of gm/id, which is
    1/(n Vt) in every band but the top one. At a Vsb between two entries,
    log id, log gds, log(n Vt gm/id), n and gmb/gm are interpolated linearly
    in Vsb, and Vgs must lie in the bands of both entries. PMOS biases are
    magnitudes (Vsg, Vsd, Vbs). Arrays broadcast.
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

    results = {name: np.zeros(vgs.shape) for name in ("id", "gds", "factor", "n", "gmb_over_gm")}
    for points, pairs in sides(entries, lower, fraction):
        for chosen, weight in pairs:
            spans = entry_bands(fitted, data, chosen, width_um)
            parts = blended(spans, vgs[points], vds[points], f"{where}, Vsb = {chosen['vsb']:g} V")
            for name in results:
                results[name][points] += weight * parts[name]
    current = fingers * np.exp(results["id"])
    # Every entry of a corner has the corner's temperature
    ratio = np.exp(results["factor"]) / (results["n"] * float(model.thermal_voltage(entries[0]["temp_c"])))
    gm = ratio * current
    values = {
        "id": current,
        "gm": gm,
        "gds": fingers * np.exp(results["gds"]),
        "gmb": results["gmb_over_gm"] * gm,
        "gm_over_id": ratio,
        "n": results["n"],
    }
    # A band's gds slope can turn its gds negative far past its top edge
    for name, value in values.items():
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{where}: the fitted bands give no finite {name} at Vgs = {vgs[~np.isfinite(value)].flat[0]:g} V")
    return {name: float(value[0]) for name, value in values.items()} if scalar else values


def covered(spans):
    """The Vgs runs an entry serves to gate_voltage without a gap, each with the ends of its spans and blends."""
    runs = []
    for number, (_, (low, high)) in enumerate(spans):
        if number == len(spans) - 1:
            high = spans.ceiling
        window = spans.windows.get(number)
        cuts = [low, high] + ([] if window is None else [high - window.max(), high - window.min(), high + window.min(), high + window.max()])
        if runs and number - 1 in spans.windows:
            runs[-1][1] = high
            runs[-1][2] += cuts
        else:
            runs.append([low, high, cuts])
    return runs


def common_runs(group):
    """Vgs runs that every entry of a group serves, with the cuts inside each: (low, high, cuts) in rising Vgs."""
    runs = [(low, high, cuts) for low, high, cuts in covered(group[0])]
    for spans in group[1:]:
        joined = []
        for low, high, cuts in runs:
            for other_low, other_high, other_cuts in covered(spans):
                start, end = max(low, other_low), min(high, other_high)
                if start < end:
                    joined.append((start, end, cuts + other_cuts))
        runs = joined
    return [(low, high, np.unique(np.clip(cuts + [low, high], low, high))) for low, high, cuts in runs]


def regula_falsi(function, goal, low, high, at_low, at_high):
    """Where a rising function of Vgs reaches each goal between two Vgs that bracket it, by false position with the Illinois step."""
    low, high = low.copy(), high.copy()
    at_low, at_high = at_low - goal, at_high - goal
    side = np.zeros(goal.shape)
    middle = (low + high) / 2
    for _ in range(ROOT_STEPS):
        spread = at_high - at_low
        middle = np.where(spread > 0, (low * at_high - high * at_low) / np.where(spread > 0, spread, 1.0), (low + high) / 2)
        middle = np.clip(middle, low, high)
        at_middle = function(middle) - goal
        if np.all((np.abs(at_middle) <= ROOT_TOLERANCE) | (high - low <= BIAS_TOLERANCE * 1e-3)):
            break
        rising = at_middle < 0
        low, at_low = np.where(rising, middle, low), np.where(rising, at_middle, at_low)
        high, at_high = np.where(rising, high, middle), np.where(rising, at_high, at_middle)
        # A side kept twice in a row has its far end's value halved
        at_high = np.where(rising & (side == 1), at_high / 2, at_high)
        at_low = np.where(~rising & (side == -1), at_low / 2, at_low)
        side = np.where(rising, 1, -1)
    return middle


def gate_voltage(fitted, device, corner, length_um, width_um, fingers, current, vds, vsb):
    """The Vgs at which f fingers carry a current, within the fitted bands.

    log id rises strictly with Vgs across the bands and their blends, so
    each current is first placed between two cuts (the ends of spans and
    blends), and then found between them by false position.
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

    target = np.log(current / fingers)
    gate = np.full(current.shape, np.nan)
    for points, pairs in sides(entries, lower, fraction):
        group = [entry_bands(fitted, data, chosen, width_um) for chosen, _ in pairs]
        goal, drain = target[points], vds[points]
        weights = [np.broadcast_to(weight, goal.shape) for _, weight in pairs]

        def log_current(gates, rows):
            drains = np.broadcast_to(drain[rows].reshape((-1,) + (1,) * (gates.ndim - 1)), gates.shape)
            shares = [np.broadcast_to(weight[rows].reshape(drains.shape[:1] + (1,) * (gates.ndim - 1)), gates.shape)
                      for weight in weights]
            return sum(share * blended(spans, gates, drains, where, full=False)["id"] for spans, share in zip(group, shares))

        found = np.full(goal.shape, np.nan)
        runs = common_runs(group)
        ends = []
        everyone = np.arange(goal.size)
        for low, high, cuts in runs:
            levels = log_current(np.broadcast_to(cuts, (goal.size, cuts.size)).copy(), everyone)
            ends.append((low, high, levels[:, 0], levels[:, -1]))
            inside = np.isnan(found) & (goal >= levels[:, 0] - CURRENT_TOLERANCE) & (goal <= levels[:, -1] + CURRENT_TOLERANCE)
            if not inside.any():
                continue
            rows = np.flatnonzero(inside)
            place = np.clip(np.array([np.searchsorted(levels[row], goal[row]) for row in rows]) - 1, 0, cuts.size - 2)
            start, end = cuts[place], cuts[place + 1]
            at_start, at_end = levels[rows, place], levels[rows, place + 1]
            solved = regula_falsi(lambda gates: log_current(gates, rows), goal[rows], start, end, at_start, at_end)
            found[rows] = np.clip(solved, low, high)
        if np.any(np.isnan(found)):
            first = int(np.flatnonzero(np.isnan(found))[0])
            carried = ", ".join(f"{low:.4g} to {high:.4g} V ({fingers * math.exp(start[first]):.4g} to {fingers * math.exp(end[first]):.4g} A)"
                                for low, high, start, end in ends)
            raise ModelError(f"{where}, Vsb = {vsb[points][first]:g} V: {current[points][first]:.4g} A at Vds = {drain[first]:g} V "
                             f"is outside every fitted band, which span {carried}")
        gate[points] = found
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

def every_band(fitted):
    """(device name, entry, band) of every fitted band."""
    for name, data in fitted["devices"].items():
        for chosen in data["entries"]:
            for band in chosen["bands"]:
                yield name, chosen, band


def band_name(fitted, band):
    edges = fitted.get("region", {}).get("band_edges", BAND_EDGES)
    return f"{edges[band['band']]:g} to {edges[band['band'] + 1]:g} A"


def check_residuals(fitted, bounds=BOUNDS):
    """Raise FitError naming every band whose RMS or worst residual is past its bound (in percent)."""
    failures = []
    for name, chosen, band in every_band(fitted):
        for quantity, limits in bounds.items():
            for kind, limit in limits.items():
                value = band["residuals"][quantity][kind]
                if not value <= limit:
                    failures.append(
                        f"{name} {chosen['corner']} W={chosen['width_um']:g} L={chosen['length_um']:g} Vsb={chosen['vsb']:g} "
                        f"band {band_name(fitted, band)}: {quantity} {kind} {value:.2f} % is past {limit:g} %"
                    )
    if failures:
        shown = failures[:20] + ([f"... and {len(failures) - 20} more"] if len(failures) > 20 else [])
        raise FitError(f"{len(failures)} residuals past their bounds:\n" + "\n".join(shown))


def pooled(bands, quantity):
    weight = "points_low" if quantity.endswith("_low") else "points"
    points = sum(band[weight] for band in bands)
    square = sum(band[weight] * band["residuals"][quantity]["rms"] ** 2 for band in bands) / points
    return math.sqrt(square), max(band["residuals"][quantity]["worst"] for band in bands)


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
    """RST table of pooled RMS and worst residuals per device, finger width and band, over every corner, L and Vsb."""
    header = ("device", "W (um)", "band (A)", *(f"{LABELS[quantity]} {kind}" for quantity in quantities for kind in ("RMS", "worst")))
    rows = []
    edges = fitted["region"]["band_edges"]
    for name, data in fitted["devices"].items():
        for width in data["widths_um"]:
            at_width = [band for chosen in data["entries"] if chosen["width_um"] == width for band in chosen["bands"]]
            for index in sorted({band["band"] for band in at_width}) + [None]:
                chosen = [band for band in at_width if index is None or band["band"] == index]
                cells = []
                for quantity in quantities:
                    rms, worst = pooled(chosen, quantity)
                    cells += [f"{rms:.1f} %", f"{worst:.1f} %"]
                label = "all" if index is None else f"{edges[index]:g} to {edges[index + 1]:g}"
                rows.append((f"``{name}``", f"{width:g}", label, *cells))
    return rst_table(header, rows)


def typical_summary(fitted, corner="tt_27", vsb=0.0):
    """RST table of the slope factor of each band, and n_gm and Ispec of the top band, at one corner and Vsb."""
    edges = fitted["region"]["band_edges"]
    count = len(edges) - 1
    header = ("device", "W (um)", "L (um)", *(f"n {edges[index]:g}" for index in range(count)), "top n_gm", "top Ispec (nA)")
    rows = []
    for name, data in fitted["devices"].items():
        for chosen in sorted(data["entries"], key=lambda item: (item["width_um"], item["length_um"])):
            if chosen["corner"] != corner or abs(chosen["vsb"] - vsb) > 1e-9:
                continue
            by_index = {band["band"]: band for band in chosen["bands"]}
            top = by_index.get(count - 1)
            rows.append((f"``{name}``", f"{chosen['width_um']:g}", f"{chosen['length_um']:g}",
                         *(f"{by_index[index]['n']:.3f}" if index in by_index else "" for index in range(count)),
                         f"{top['n_gm']:.3f}" if top else "", f"{top['ispec'] * 1e9:.3g}" if top else ""))
    return rst_table(header, rows)


def residual_count(fitted, bounds=BOUNDS):
    """Number of residuals past their bounds, per device and finger width."""
    counts = {(name, width): 0 for name, data in fitted["devices"].items() for width in data["widths_um"]}
    for name, chosen, band in every_band(fitted):
        past = sum(not band["residuals"][quantity][kind] <= limit
                   for quantity, limits in bounds.items() for kind, limit in limits.items())
        counts[name, chosen["width_um"]] += past
    return counts


# Figures

def fitted_gates(fitted, device, chosen, vgs, width_um):
    """The table's Vgs points that a band of the entry serves."""
    spans = entry_bands(fitted, fitted["devices"][device], chosen, width_um)
    inside = np.zeros(vgs.shape, dtype=bool)
    for number, (band, (low, high)) in enumerate(spans):
        # Not the reach below the lowest band or above the last
        low = band.gate_at(band.low_current) if number == 0 else low
        high = spans.ceiling if number == len(spans) - 1 else high
        inside |= (vgs >= low - BIAS_TOLERANCE) & (vgs <= high + BIAS_TOLERANCE)
    return inside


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
            inside = fitted_gates(fitted, device, chosen, table.vgs, width_um)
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
            # gds against Vds at 1 nA per finger, or the nearest fitted point, at the table's current
            saturated = int(np.argmin(np.abs(table.vds - SATURATED_VDS)))
            candidates = np.flatnonzero(inside)
            gate_index = int(candidates[np.argmin(np.abs(np.log(np.abs(current[saturated, candidates]) / 1e-9)))])
            drain = table.vds >= data["va_vds"][0] - BIAS_TOLERANCE
            predicted = predict(fitted, device, corner, length_um, table.vgs[gate_index], table.vds[drain], width_um)
            model_gds = predicted["gds"] / predicted["id"] * current[drain, gate_index]
            axes[2].semilogy(table.vds, gds[:, gate_index], "-", color=colour, lw=1,
                             label=f"L={length_um:g} um, Vgs={table.vgs[gate_index]:.2f} V")
            axes[2].semilogy(table.vds[drain], model_gds, "o", color=colour, ms=2)
        axes[0].set(xlabel=f"V{sense} (V)", ylabel="|id| (A)", title=f"W = {width_um:g} um, id: lines table, dots model")
        axes[1].set(xlabel=f"V{sense} (V)", ylabel="gm/id (1/V)", title=f"W = {width_um:g} um, gm/id at Vds = {shown_vds[1]:g} V")
        axes[2].set(xlabel=f"V{'sd' if table.polarity == 'p' else 'ds'} (V)", ylabel="gds (S)", title=f"W = {width_um:g} um, gds near 1 nA",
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

FIGURE_LENGTHS_UM = {"sky130": (1, 4, 20), "ihp-sg13g2": (1, 2, 10)}


def run(arguments, argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    command = "python3 -m pongm " + " ".join(words)
    names = getattr(arguments, "device", None)
    chosen_kits = arguments.kit or list(kits.KITS)
    if names:
        try:
            known = {device.name for kit in chosen_kits for device in kits.kit(kit).devices}
        except kits.KitError as error:
            print(f"pongm fit: {error}", file=sys.stderr)
            return 1
        unknown = [name for name in names if name not in known]
        if unknown:
            print(f"pongm fit: no kit of {', '.join(chosen_kits)} has {', '.join(unknown)}", file=sys.stderr)
            return 1
    status = 0
    for kit in chosen_kits:
        try:
            kit_data = kits.kit(kit)
            if names:
                own = [name for name in names if name in [device.name for device in kit_data.devices]]
                if not own:
                    continue
                whole = add_devices(kit, own, arguments.lut, model_path(kit, arguments.out), command)
                path = write_model(whole, model_path(kit, arguments.out))
                fitted = {**whole, "devices": {name: whole["devices"][name] for name in own},
                          **{key: whole["devices"][own[0]]["source"][key] for key in SOURCE_KEYS}}
            else:
                fitted = fit_kit(kit, arguments.lut, command)
                path = write_model(fitted, model_path(kit, arguments.out))
        except (FitError, kits.KitError) as error:
            print(f"pongm fit: {error}", file=sys.stderr)
            return 1
        print(f"{path}: {sum(len(data['entries']) for data in fitted['devices'].values())} entries, "
              f"{sum(len(chosen['bands']) for _, data in fitted['devices'].items() for chosen in data['entries'])} bands, "
              f"{sum(len(data['skipped']) for data in fitted['devices'].values())} skipped, {path.stat().st_size / 1e3:.0f} kB")
        counts = residual_count(fitted)
        for name, data in fitted["devices"].items():
            for width in data["widths_um"]:
                fitted_here = sum(len(item["bands"]) for item in data["entries"] if item["width_um"] == width)
                skipped_here = sum(item["width_um"] == width for item in data["skipped"])
                print(f"{name} W={width:g}: {fitted_here} bands, {skipped_here} skipped, {counts[name, width]} residuals past their bounds")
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


def main(argv=None):
    """python3 -m pongm.fit, the same as pongm fit."""
    from pongm import cli

    return cli.main(["fit", *(sys.argv[1:] if argv is None else argv)])


if __name__ == "__main__":
    sys.exit(main())
