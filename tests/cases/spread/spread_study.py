"""Why the sky130 OTA's Monte Carlo spreads more than the sizer predicts: gate steps, kit draws and dummies."""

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

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from pongm import spice, yields  # noqa: E402

HERE = Path(__file__).resolve().parent
RESULT = HERE / "spread_sky130.json"
SCHEMATIC = ROOT / "build" / "sky130" / "sym_cascode_ota.subckt.spice"
EXTRACTED = ROOT / "build" / "extracted" / "sym_cascode_ota.spice"
YIELD_RUNS = ROOT / "build" / "yield"
WORK = ROOT / "build" / "spread"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt_vmin": {"process": "tt", "temp": 27, "vdd": 1.62, "rescap": ("nom", "typical")},
    "ss_vmin": {"process": "ss", "temp": 85, "vdd": 1.62, "rescap": ("high", "high")},
    "ff_vmin": {"process": "ff", "temp": -40, "vdd": 1.62, "rescap": ("low", "low")},
    "tt": {"process": "tt", "temp": 27, "vdd": 1.8, "rescap": ("nom", "typical")},
    "ss_vmin_27c": {"process": "ss", "temp": 27, "vdd": 1.62, "rescap": ("high", "high")},
}
IB = 1e-9
SWING = 0.05
STEP_V = 2e-3
PAIRED_SEEDS = 200
GM_STEP_V = 1e-3

# Kit's VT mismatch per device, mV um, from models_global.spice
KIT_MM_MV_UM = {"n": 3.356, "p": 5.856}
MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# The same .spiceinit as signoff's runs, because ngbehavior changes which draw each instance gets
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

GROUPS = {
    "pair": ("M1", "M2"),
    "pmos_mirror_1_3": ("MP1", "MP3"),
    "pmos_mirror_2_4": ("MP2", "MP4"),
    "nmos_mirror": ("MN4", "MN5"),
    "tail_mirror": ("MR", "MT"),
    "cascodes": ("MP1C", "MP2C", "MP3C", "MP4C", "MN4C", "MN5C", "MRC", "MTC"),
    "bias": ("MB1", "MBNA", "MBNB", "MBPA", "MBPB", "MBQA", "MBQB"),
}


class StudyError(Exception):
    pass


# Netlists

def lines_of(text):
    """SPICE lines with their '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def instances(text):
    """(name, drain, gate, source, bulk, polarity, parameters) of every transistor, in netlist order."""
    found = []
    for line in lines_of(text):
        tokens = re.findall(r"(?:[^\s']|'[^']*')+", line)
        if len(tokens) < 6 or not tokens[0].upper().startswith("X") or tokens[5] not in MODEL.values():
            continue
        parameters = {}
        for token in tokens[6:]:
            key, _, value = token.partition("=")
            parameters[key.lower()] = value
        polarity = "n" if tokens[5] == MODEL["n"] else "p"
        found.append((tokens[0], *tokens[1:5], polarity, parameters))
    if not found:
        raise StudyError("no sky130 transistor found in the netlist")
    return found


def merged(text):
    """The extracted netlist with every resistor shorted and every capacitor dropped.

    The transistor lines keep their order, so a seed gives each finger the same draw as in the full netlist.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    body = lines_of(text)
    header = next(line for line in body if line.lower().startswith(".subckt"))
    ports = header.split()[2:]
    for line in body:
        if line[:1].upper() == "R":
            first, second = line.split()[1:3]
            a, b = root(first), root(second)
            if a != b:
                # Keep a port name as the group's name
                if b in ports:
                    a, b = b, a
                parent[b] = a
    kept = [header]
    for line in body:
        if line[:1].upper() == "X":
            tokens = line.split()
            kept.append(" ".join([tokens[0]] + [root(net) for net in tokens[1:5]] + tokens[5:]))
    kept.append(".ends")
    for port in ports:
        if root(port) != port:
            raise StudyError(f"port {port} was merged into {root(port)}")
    return "\n".join(kept) + "\n"


def without_dummies(text, isolate):
    """Dummies (every terminal on one net) removed, or kept with their terminals on a net of their own."""
    out = []
    count = 0
    for line in lines_of(text):
        tokens = line.split()
        if line[:1].upper() == "X" and len(set(tokens[1:5])) == 1:
            count += 1
            if isolate:
                tokens[1:5] = [f"dummy_{count}"] * 4
                out.append(" ".join(tokens))
                out.append(f"Rdummy_{count} dummy_{count} 0 1e12")
            continue
        out.append(line)
    return "\n".join(out) + "\n", count


def mismatch_sigma_mv(polarity, width_um, length_um, mult):
    """sigma(VT) of one instance as the kit's model text draws it."""
    sigma = KIT_MM_MV_UM[polarity] / math.sqrt(length_um * width_um * mult)
    if polarity == "n":
        sigma *= (0.008 * 8 / length_um + 0.992) * (0.035 * 7 / width_um + 0.965) * (0.001 * 56 / (width_um * length_um) + 0.999)
    return sigma


def geometry(parameters):
    width = float(parameters["w"])
    length = float(parameters["l"])
    mult = float(parameters.get("mult", parameters.get("m", "1")).strip("'"))
    return width, length, mult


# Decks

def header(corner, seed, mismatch=True):
    """Model section as signoff writes it for a corner."""
    setting = CORNERS[corner]
    process = setting["process"]
    res, cap = setting["rescap"]
    rescap = "typical__cap_typical" if res == "nom" else f"{res}__cap_{cap}"
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap if res != 'nom' else 'nom'}.spice"]
    includes += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"]
    lines = [f"* spread study at {corner}, seed {seed}",
             f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {PDK / item}" for item in includes]
    lines += [f".option seed={seed} gmin=1e-16 abstol=1e-15", f".temp {setting['temp']:g}",
              f".param vdd={setting['vdd']:g} ib={IB:g}"]
    return lines


BENCH = [
    ".include cells.spice",
    "xdut vdd 0 inp inn out ibias sym_cascode_ota",
    *spice.OTA_SOURCES,
]


def device_path(name, polarity, through="xdut"):
    return f"@m.{through}.{name.lower()}.m{MODEL[polarity]}"


def run_deck(folder, deck, cells):
    # A folder that already holds this exact deck and a clean log is read, not run again
    log_path = folder / "run.log"
    if (folder / "run.sp").is_file() and log_path.is_file() and (folder / "cells.spice").is_file():
        if (folder / "run.sp").read_text() == deck and (folder / "cells.spice").read_text() == cells:
            log = log_path.read_text()
            if "Simulation executed" in log and not re.search(r"\b(error|fatal)\b", log, re.IGNORECASE):
                return log
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"\b(error|fatal)\b", log, re.IGNORECASE):
        raise StudyError(f"ngspice failed in {folder}")
    return log


def printed(log):
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return values


def operating_points(cells, corner, folder):
    """gm/id, id, vds and gds/id of every transistor at Vd = 0."""
    devices = instances(cells)
    control = [".control", "op"]
    for name, *_, polarity, _ in devices:
        path = device_path(name, polarity)
        control += [f"print {path}[gm] {path}[id] {path}[vds] {path}[gds]"]
    deck = "\n".join(header(corner, 1, mismatch=False) + BENCH + control + [".endc", ".end", ""])
    values = printed(run_deck(folder, deck, cells))
    table = {}
    for name, *_, polarity, _ in devices:
        path = device_path(name, polarity).lower()
        current = values[f"{path}[id]"]
        table[name[1:].upper()] = {
            "id_a": abs(current),
            "gm_over_id": values[f"{path}[gm]"] / abs(current),
            "vds_v": values[f"{path}[vds]"],
            "gds_over_id": values[f"{path}[gds]"] / abs(current),
        }
    return table


def with_gate_sources(cells):
    """A 0 V source in series with the gate of every transistor, Vg_<name> from g_<name> to the gate net."""
    out = []
    for line in lines_of(cells):
        tokens = line.split()
        if line[:1].upper() == "X" and len(tokens) > 5 and tokens[5] in MODEL.values():
            name = tokens[0].lower()
            out.append(f"Vg_{name} g_{name} {tokens[2]} 0")
            tokens[2] = f"g_{name}"
            line = " ".join(tokens)
        out.append(line)
    return "\n".join(out) + "\n"


def sensitivities(cells, corner, folder):
    """Offset (mV) and asymmetry (%) per mV of VT shift (delvto) of every transistor, from gate steps.

    A delvto of +d moves the current as a gate step of -d would, for either polarity, so the step is
    -STEP_V and the shifts are divided by STEP_V.
    """
    devices = instances(cells)
    points = {"m": -SWING, "z": 0.0, "p": SWING}
    control = [".control"]

    def measure(case):
        found = []
        for label, vd in points.items():
            found += [f"alter vd dc = {vd:g}", "op", f"let {label}_{case} = i(vout)", f"print {label}_{case}"]
        return found

    control += measure("nominal")
    control += [f"alter vd dc = {GM_STEP_V:g}", "op", "let gm_above = i(vout)", "print gm_above",
                f"alter vd dc = {-GM_STEP_V:g}", "op", "let gm_below = i(vout)", "print gm_below"]
    for name, *_ in devices:
        source = f"v.xdut.vg_{name.lower()}"
        control += [f"alter {source} dc = {-STEP_V:g}"] + measure(name.lower()) + [f"alter {source} dc = 0"]
    deck = "\n".join(header(corner, 1, mismatch=False) + BENCH + control + [".endc", ".end", ""])
    values = printed(run_deck(folder, deck, with_gate_sources(cells)))
    gm = (values["gm_above"] - values["gm_below"]) / (2 * GM_STEP_V)
    nominal = {label: values[f"{label}_nominal"] for label in points}
    table = {}
    for name, *_ in devices:
        moved = {label: values[f"{label}_{name.lower()}"] for label in points}
        table[name[1:].upper()] = {
            "offset_mv_per_mv": -(moved["z"] - nominal["z"]) / gm / STEP_V,
            "asymmetry_pct_per_mv": 100 * ((moved["p"] + moved["m"]) - (nominal["p"] + nominal["m"])) / IB / (1e3 * STEP_V),
        }
    return {"gm_a_per_v": gm, "nominal_iout_a": nominal, "devices": table}


def draws(cells, corner, seed, folder, vdd=None):
    """delvto of every transistor for one seed, and Iout at Vd = 0, at the corner (vdd may be overridden)."""
    devices = instances(cells)
    control = [".control", "op", "print i(vout)"]
    for name, *_, polarity, _ in devices:
        control.append(f"print {device_path(name, polarity)}[delvto]")
    lines = header(corner, seed)
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    deck = "\n".join(lines + BENCH + control + [".endc", ".end", ""])
    values = printed(run_deck(folder, deck, cells))
    delvto = [values[f"{device_path(name, polarity).lower()}[delvto]"] for name, *_, polarity, _ in devices]
    return values["i(vout)"], delvto


def nominal_delvto(cells, corner, folder):
    devices = instances(cells)
    control = [".control", "op"] + [f"print {device_path(name, polarity)}[delvto]" for name, *_, polarity, _ in devices]
    deck = "\n".join(header(corner, 1, mismatch=False) + BENCH + control + [".endc", ".end", ""])
    values = printed(run_deck(folder, deck, cells))
    return [values[f"{device_path(name, polarity).lower()}[delvto]"] for name, *_, polarity, _ in devices]


def many_draws(cells, corner, seeds, folder, jobs, vdd=None):
    def one(seed):
        return draws(cells, corner, seed, folder / f"seed_{seed}", vdd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(one, seeds))
    return np.array([item[0] for item in found]), np.array([item[1] for item in found])


def delvto_against_gate(cells, corner, folder, names=("M1", "MP1", "MP3", "MN4", "MN5", "MT")):
    """Iout at Vd = 0 moved by a delvto step of STEP_V over the move by a gate step of -STEP_V, per device.

    The record measures the kit's draw as a gate voltage at 0.1 V and 27 C, while the OTA sees it at its
    own Vds and corner temperature, so a ratio off 1 would scale that device's share.
    """
    found = instances(cells)
    bases = dict(zip((name[1:].upper() for name, *_ in found), nominal_delvto(cells, corner, folder / "nominal")))
    devices = {name[1:].upper(): (name, polarity) for name, *_, polarity, _ in found}
    control = [".control", "op", "print i(vout)"]
    for name in names:
        instance, polarity = devices[name]
        path = device_path(instance, polarity)
        source = f"v.xdut.vg_{instance.lower()}"
        label = name.lower()
        control += [f"alter {path} delvto = {bases[name] + STEP_V:.12g}", "op", f"let moved_{label} = i(vout)", f"print moved_{label}",
                    f"alter {path} delvto = {bases[name]:.12g}", f"alter {source} dc = {-STEP_V:g}", "op",
                    f"let stepped_{label} = i(vout)", f"print stepped_{label}", f"alter {source} dc = 0"]
    deck = "\n".join(header(corner, 1, mismatch=False) + BENCH + control + [".endc", ".end", ""])
    values = printed(run_deck(folder, deck, with_gate_sources(cells)))
    nominal = values["i(vout)"]
    return {name: (values[f"moved_{name.lower()}"] - nominal) / (values[f"stepped_{name.lower()}"] - nominal) for name in names}


def excess(entry):
    """Expected sigma over the sizer's, split into factors that multiply to it, for both figures."""
    formula = entry["sizer_formula"]
    steps = ["as_committed", "pmos_weight_from_op", "op_weights", "op_weights_kit_sigmas", "op_weights_times_current_kit_sigmas"]
    names = ["pmos_weight", "pair_and_nmos_weights", "kit_sigmas_over_record", "mirror_currents"]
    found = {}
    for figure, expected in (("sigma_offset_mv", "expected_sigma_offset_mv"), ("sigma_asymmetry_pct", "expected_sigma_asymmetry_pct")):
        values = [formula[step][figure] for step in steps] + [entry["schematic"][expected]]
        factors = {name: values[index + 1] / values[index] for index, name in enumerate(names)}
        factors["rest_of_circuit"] = values[-1] / values[-2]
        factors["total"] = values[-1] / values[0]
        realized = entry["schematic"]["realized_sigma_" + figure.split("_", 1)[1]]
        factors["seeds_1_to_500_draw"] = realized / values[-1]
        found[figure] = factors
    return found


def monte_carlo(kind, corner, seeds):
    """Offset and signed asymmetry of every sample of the 500-sample run of make yield(-schematic)."""
    runs = YIELD_RUNS / kind / corner / "spec" / "mc"
    if not runs.is_dir():
        raise StudyError(f"{runs} is missing; run make yield{'-schematic' if kind == 'schematic' else ''} first")
    samples = yields.samples_of(runs, corner, len(seeds))
    missing = [sample.number for sample in samples if sample.offset_mv is None or sample.asymmetry_pct is None]
    if missing:
        raise StudyError(f"{kind} {corner}: samples {missing[:5]} give no offset or asymmetry")
    return (np.array([sample.offset_mv for sample in samples]), np.array([sample.asymmetry_pct for sample in samples]))


def same_draws(kind, seeds, iout):
    """Largest gap between our Iout at Vd = 0 and the yield run's, as a share of its spread; must be under 1 %."""
    theirs = []
    for seed in seeds:
        log = YIELD_RUNS / kind / "tt_vmin" / "spec" / "mc" / f"tt_vmin_sample_{seed}" / "run.log"
        if not log.is_file():
            raise StudyError(f"{log} is missing")
        found = re.search(r"^iout_zero\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
        if not found:
            raise StudyError(f"{log} holds no iout_zero")
        theirs.append(float(found.group(1)))
    theirs = np.array(theirs)
    gap = float(np.max(np.abs(iout - theirs)) / theirs.std(ddof=1))
    if gap > 0.01:
        raise StudyError(f"{kind}: Iout at Vd = 0 differs from the yield run's by {100 * gap:.2g} % of its sigma, so the draws are not the same")
    return gap


# Sizer's formula, as pongm.sizer.matching has it

def sizer_sigmas(weights, sigmas_mv, swing=SWING):
    a = 2 / weights["pair"]
    slope = 2 / math.cosh(swing / a) ** 2 / a
    vos = (1e-3 * sigmas_mv["pair"]) ** 2
    errors = 2 * (weights["pmos"] * 1e-3 * sigmas_mv["pmos_mirror"]) ** 2 + (weights["nmos"] * 1e-3 * sigmas_mv["nmos_mirror"]) ** 2
    offset = math.sqrt(vos + (a / 2) ** 2 * errors)
    error = math.sqrt(errors + slope**2 * vos)
    return 1e3 * offset, 100 * 0.25 * error


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(values.std(ddof=1))


# Study

def study(jobs, seeds):
    schematic = SCHEMATIC.read_text()
    extracted_full = EXTRACTED.read_text()
    extracted = merged(extracted_full)
    prediction = json.loads((ROOT / "designs" / "sky130" / "prediction.json").read_text())
    predicted = {entry["corner"]: entry for entry in prediction["statistics"]}
    record = json.loads((ROOT / "designs" / "sky130" / "mismatch.json").read_text())
    result = {"generator": "tests/cases/spread/spread_study.py", "run": run_note(), "seeds": [seeds[0], seeds[-1]], "corners": {}}

    netlists = {"schematic": schematic, "extracted": extracted}
    devices = {kind: instances(text) for kind, text in netlists.items()}
    kit_sigma = {kind: {name[1:].upper(): mismatch_sigma_mv(polarity, *geometry(parameters))
                        for name, *_, polarity, parameters in found} for kind, found in devices.items()}
    result["kit_sigma_mv"] = kit_sigma["schematic"]
    result["record_finger_pair_sigma_mv"] = finger_record(record)
    result["extracted_counts"] = {"transistors": len(devices["extracted"]),
                                  "dummies": sum(1 for item in devices["extracted"] if len(set(item[1:5])) == 1)}
    result["device_comparison"] = compare_devices(devices["schematic"], devices["extracted"])

    # Draws at tt, the same at every corner
    draw_sets = {}
    for kind, text in netlists.items():
        iout, delvto = many_draws(text, "tt_vmin", seeds, WORK / kind / "draws", jobs)
        result.setdefault("same_draws_as_yield_runs", {})[kind] = same_draws(kind, seeds, iout)
        base = np.array(nominal_delvto(text, "tt_vmin", WORK / kind / "draws_nominal"))
        draw_sets[kind] = 1e3 * (delvto - base)
        names = [name[1:].upper() for name, *_ in devices[kind]]
        realized = draw_sets[kind].std(axis=0, ddof=1)
        expected = np.array([kit_sigma[kind][name] for name in names])
        result.setdefault("draw_check", {})[kind] = {
            "realized_over_kit_mean": float(np.mean(realized / expected)),
            "realized_over_kit_min": float(np.min(realized / expected)),
            "realized_over_kit_max": float(np.max(realized / expected)),
            "largest_correlation": float(np.max(np.abs(np.corrcoef(draw_sets[kind].T) - np.eye(len(names))))),
        }

    for corner in ("tt_vmin", "ss_vmin", "ff_vmin"):
        entry = {"predicted": {key: predicted[corner][key] for key in ("sigma_offset_mv", "sigma_asymmetry_pct", "weights", "sigma_vt_mv")}}
        op = operating_points(schematic, corner, WORK / "schematic" / f"op_{corner}")
        entry["op"] = op
        entry["delvto_over_gate_step"] = delvto_against_gate(schematic, corner, WORK / "schematic" / f"delvto_{corner}")
        entry["op_weights"] = {"pair": op["M1"]["gm_over_id"], "pmos": op["MP3"]["gm_over_id"], "nmos": op["MN5"]["gm_over_id"],
                               "pmos_input": op["MP1"]["gm_over_id"], "nmos_input": op["MN4"]["gm_over_id"],
                               "tail": op["MT"]["gm_over_id"]}

        for kind, text in netlists.items():
            found = sensitivities(text, corner, WORK / kind / f"steps_{corner}")
            names = [name[1:].upper() for name, *_ in devices[kind]]
            offset_s = np.array([found["devices"][name]["offset_mv_per_mv"] for name in names])
            asymmetry_s = np.array([found["devices"][name]["asymmetry_pct_per_mv"] for name in names])
            sigma = np.array([kit_sigma[kind][name] for name in names])
            linear = {
                "expected_sigma_offset_mv": float(np.sqrt(np.sum((offset_s * sigma) ** 2))),
                "expected_sigma_asymmetry_pct": float(np.sqrt(np.sum((asymmetry_s * sigma) ** 2))),
            }
            groups = {}
            for group, members in GROUPS.items():
                chosen = [index for index, name in enumerate(names) if strip_finger(kind, devices[kind][index], name) in members]
                groups[group] = {
                    "offset_variance_mv2": float(np.sum((offset_s[chosen] * sigma[chosen]) ** 2)),
                    "asymmetry_variance_pct2": float(np.sum((asymmetry_s[chosen] * sigma[chosen]) ** 2)),
                }
            linear["groups"] = groups

            # Same draws as the 500-sample runs, summed through the gate steps
            offsets = draw_sets[kind] @ offset_s
            asymmetries = draw_sets[kind] @ asymmetry_s
            linear["realized_sigma_offset_mv"] = sample_sigma(offsets)
            linear["realized_sigma_asymmetry_pct"] = sample_sigma(asymmetries)
            measured_offset, measured_asymmetry = monte_carlo(kind, corner, seeds)
            linear["monte_carlo_sigma_offset_mv"] = sample_sigma(measured_offset)
            linear["monte_carlo_sigma_asymmetry_pct"] = sample_sigma(measured_asymmetry)
            linear["correlation_offset"] = float(np.corrcoef(offsets, measured_offset)[0, 1])
            linear["correlation_asymmetry"] = float(np.corrcoef(asymmetries, measured_asymmetry)[0, 1])
            linear["residual_sigma_offset_mv"] = sample_sigma(measured_offset - offsets)
            linear["residual_sigma_asymmetry_pct"] = sample_sigma(measured_asymmetry - asymmetries)
            dummies = [abs(found["devices"][name]["offset_mv_per_mv"]) for index, name in enumerate(names)
                       if strip_finger(kind, devices[kind][index], name) == "dummy"]
            if dummies:
                linear["largest_dummy_offset_mv_per_mv"] = max(dummies)
            linear["gm_a_per_v"] = found["gm_a_per_v"]
            linear["sensitivities"] = found["devices"]
            entry[kind] = linear

        # The sizer's formula with measured weights and the kit's own finger sigmas
        record_sigmas = predicted[corner]["sigma_vt_mv"]
        kit_sigmas = {
            "pair": math.sqrt(2) * kit_sigma["schematic"]["M1"],
            "pmos_mirror": math.sqrt(kit_sigma["schematic"]["MP1"] ** 2 + kit_sigma["schematic"]["MP3"] ** 2),
            "nmos_mirror": math.sqrt(2) * kit_sigma["schematic"]["MN4"],
        }
        weights = predicted[corner]["weights"]
        measured_weights = {key: entry["op_weights"][key] for key in ("pair", "pmos", "nmos")}
        # Each mirror's weight scaled by its current over the share the sizer gives it, B*Ib/2
        share = 0.25 * IB / 2
        scaled = {"pair": measured_weights["pair"], "pmos": measured_weights["pmos"] * op["MP3"]["id_a"] / share,
                  "nmos": measured_weights["nmos"] * op["MN5"]["id_a"] / share}
        pmos_only = dict(weights, pmos=measured_weights["pmos"])
        variants = {
            "as_committed": (weights, record_sigmas),
            "op_weights": (measured_weights, record_sigmas),
            "op_weights_kit_sigmas": (measured_weights, kit_sigmas),
            "op_weights_times_current": (scaled, record_sigmas),
            "op_weights_times_current_kit_sigmas": (scaled, kit_sigmas),
            "pmos_weight_from_op": (pmos_only, record_sigmas),
        }
        entry["sizer_formula"] = {name: {"weights": chosen, "sigma_offset_mv": sizer_sigmas(chosen, sigmas)[0],
                                         "sigma_asymmetry_pct": sizer_sigmas(chosen, sigmas)[1]}
                                  for name, (chosen, sigmas) in variants.items()}
        entry["sizer_formula"]["kit_sigmas"] = kit_sigmas
        entry["excess"] = excess(entry)
        result["corners"][corner] = entry

    # The ss mirror currents at 27 C, to tell the 85 C leakage from the process
    cool = operating_points(schematic, "ss_vmin_27c", WORK / "schematic" / "op_ss_vmin_27c")
    hot = result["corners"]["ss_vmin"]["op"]
    result["ss_vmin_currents_a"] = {name: {"85c": hot[name]["id_a"], "27c": cool[name]["id_a"]} for name in ("MR", "MT", "M1", "MP1", "MP3", "MN4", "MN5")}
    return result


def strip_finger(kind, device, name):
    """Schematic device a transistor belongs to; extracted fingers are told by their nets."""
    if kind == "schematic":
        return name
    return EXTRACTED_ROLE.get(tuple(net.split("__")[0] for net in device[1:5]), "dummy")


# Extracted fingers by drain, gate, source and bulk (either orientation)
EXTRACTED_ROLE = {}
for _name, _nets in {
    "M1": ("d1", "INP", "tail", "VSS"), "M2": ("d2", "INN", "tail", "VSS"),
    "MR": ("ref", "IBIAS", "VSS", "VSS"), "MT": ("tc", "IBIAS", "VSS", "VSS"),
    "MRC": ("IBIAS", "vcn", "ref", "VSS"), "MTC": ("tail", "vcn", "tc", "VSS"),
    "MN4": ("n4", "d4", "VSS", "VSS"), "MN5": ("n5", "d4", "VSS", "VSS"),
    "MN4C": ("d4", "vcn", "n4", "VSS"), "MN5C": ("OUT", "vcn", "n5", "VSS"),
    "MB1": ("vcp", "IBIAS", "VSS", "VSS"), "MBNA": ("vcn", "vcn", "xbn", "VSS"), "MBNB": ("xbn", "vcn", "VSS", "VSS"),
    "MP1": ("s1", "d1", "VDD", "VDD"), "MP2": ("s2", "d2", "VDD", "VDD"),
    "MP3": ("s3", "d1", "VDD", "VDD"), "MP4": ("s4", "d2", "VDD", "VDD"),
    "MP1C": ("d1", "vcp", "s1", "VDD"), "MP2C": ("d2", "vcp", "s2", "VDD"),
    "MP3C": ("OUT", "vcp", "s3", "VDD"), "MP4C": ("d4", "vcp", "s4", "VDD"),
    "MBPA": ("xbp", "vcp", "VDD", "VDD"), "MBPB": ("vcp", "vcp", "xbp", "VDD"),
    "MBQA": ("xbq", "vcp", "VDD", "VDD"), "MBQB": ("vcn", "vcp", "xbq", "VDD"),
}.items():
    _drain, _gate, _source, _bulk = _nets
    EXTRACTED_ROLE[(_drain, _gate, _source, _bulk)] = _name
    EXTRACTED_ROLE[(_source, _gate, _drain, _bulk)] = _name


def compare_devices(schematic, extracted):
    """Per schematic device: its W, L and mult against the extracted fingers on its nets, and the dummies."""
    table = {}
    for name, *_, polarity, parameters in schematic:
        width, length, mult = geometry(parameters)
        table[name[1:].upper()] = {"schematic": {"w": width, "l": length, "mult": mult}, "extracted": {"count": 0, "sizes": [], "ad_as_um2": 0.0}}
    dummies = []
    for device in extracted:
        role = strip_finger("extracted", device, device[0])
        width, length, mult = geometry(device[-1])
        if role == "dummy":
            dummies.append({"model": MODEL[device[5]], "w": width, "l": length, "net": device[1].split("__")[0]})
            continue
        found = table[role]["extracted"]
        found["count"] += 1
        if [width, length, mult] not in found["sizes"]:
            found["sizes"].append([width, length, mult])
        found["ad_as_um2"] += float(device[-1].get("ad", 0)) + float(device[-1].get("as", 0))
    return {"devices": table, "dummies": dummies}


def finger_record(record):
    """The record's pair sigma of each finger the design draws, with the kit text's pair sigma beside it."""
    found = {}
    for name, device in record["devices"].items():
        polarity = device["polarity"]
        for row in device["geometries"]:
            key = (row["width_um"], row["length_um"])
            if key in ((2, 8), (2, 16), (2, 4), (2, 1), (1, 16), (1, 20)):
                text = math.sqrt(2) * mismatch_sigma_mv(polarity, key[0], key[1], 1)
                found[f"{name} {key[0]:g}/{key[1]:g}"] = {"record_mv": row["sigma_dvt_mv"], "error_mv": row["sigma_dvt_error_mv"],
                                                          "kit_text_mv": text, "record_over_text": row["sigma_dvt_mv"] / text}
    return found


def dummy_test(extracted, count, jobs):
    """sigma of Iout at Vd = 0, tt, 1.8 V, 1 nA with the dummies kept, isolated (same draws) and removed."""
    seeds = list(range(1, count + 1))
    variants = {"kept": extracted, "isolated": without_dummies(extracted, True)[0], "removed": without_dummies(extracted, False)[0]}
    # The isolated copy draws as the kept one does, so a few seeds show any electrical effect
    paired = seeds[:PAIRED_SEEDS]
    currents = {}
    for name, text in variants.items():
        currents[name], _ = many_draws(text, "tt", paired if name == "isolated" else seeds, WORK / "dummies" / name, jobs)
    found = {"seeds": [1, count], "isolated_seeds": [1, len(paired)], "dummies": without_dummies(extracted, False)[1]}
    for name, values in currents.items():
        found[name] = {"sigma_iout_pa": 1e12 * sample_sigma(values), "samples": len(values),
                       "sigma_error_pa": 1e12 * sample_sigma(values) / math.sqrt(2 * (len(values) - 1))}
        if len(values) >= 800:
            found[name]["sigma_iout_by_400_pa"] = [1e12 * sample_sigma(values[first:first + 400]) for first in range(0, len(values) - 399, 400)]
    found["kept_minus_isolated_largest_pa"] = 1e12 * float(np.max(np.abs(currents["kept"][:len(paired)] - currents["isolated"])))
    found["kept_removed_correlation"] = float(np.corrcoef(currents["kept"], currents["removed"])[0, 1])
    return found


def run_note():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return {"command": "python3 " + " ".join(["tests/cases/spread/spread_study.py"] + sys.argv[1:]), "commit": commit,
            "date": datetime.date.today().isoformat()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=("main", "dummies"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--seeds", type=int, default=500)
    arguments = parser.parse_args()
    if arguments.part == "main":
        result = study(arguments.jobs, list(range(1, arguments.seeds + 1)))
    else:
        if not RESULT.is_file():
            raise StudyError(f"{RESULT} is missing; run the main part first")
        result = json.loads(RESULT.read_text())
        extracted = merged(EXTRACTED.read_text())
        result["dummies"] = dummy_test(extracted, arguments.seeds, arguments.jobs)
        result["dummies"]["run"] = run_note()
    RESULT.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {RESULT}")


if __name__ == "__main__":
    main()
