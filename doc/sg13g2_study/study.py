#!/usr/bin/env python3
"""The SG13G2 OTA topology study: the chosen design and four variants of it at every locked corner and crossing."""
import argparse
import dataclasses
import itertools
import json
import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pongm import kits, lut, spice, startup  # noqa: E402
from pongm.measure import asymmetry  # noqa: E402
from pongm.topology import LV_N, SG13G2_HAND, SG13G2_MIRROR_NODES, check  # noqa: E402

HERE = Path(__file__).resolve().parent
RESULTS = HERE / "results.json"
TABLES = HERE / "tables.rst"
RUNS = ROOT / "build" / "sg13g2_study"
COMMAND = "python3 doc/sg13g2_study/study.py"
MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"

BOLTZMANN_OVER_Q = 8.617333262e-5
QUIESCENT_IB = 10e-9
ASYMMETRY_IB = 1e-9
GAIN_IBS = (1e-9, 50e-9)
HEADROOM_IBS = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9)
PAIR_NODES = ("d1", "tail")


class StudyError(Exception):
    pass


# Candidates

def replaced(devices, changes):
    """The devices with the named ones' fields changed; a name that is not there is refused."""
    names = {device.name for device in devices}
    unknown = set(changes) - names
    if unknown:
        raise StudyError(f"no device {', '.join(sorted(unknown))} in the design")
    return check(tuple(dataclasses.replace(device, **changes.get(device.name, {})) for device in devices))


NMOS_CASCODES = ("MRC", "MTC", "MN4C", "MN5C")
NMOS_MIRRORS = ("MR", "MT", "MN4", "MN5")
PMOS_CASCODES = ("MP1C", "MP2C", "MP3C", "MP4C")
PMOS_MIRRORS = ("MP1", "MP2", "MP3", "MP4")


def thin_cascodes():
    # Same geometry in the thin oxide, so each cascode and the vcn stack keep the current densities of the
    # chosen design, and in weak inversion the mirror Vds under them stays near n Vt ln 320.
    return {name: {"model": LV_N} for name in (*NMOS_CASCODES, "MBN")}


def candidate_a():
    changes = thin_cascodes()
    for name in NMOS_MIRRORS:
        changes[name] = {"model": LV_N, "width_um": 0.15, "length_um": 10, "segments": 20}
    # MB1 twice as long as MR, as in the chosen design, so the vcp branch stays at Ib/8
    changes["MB1"] = {"model": LV_N, "width_um": 0.15, "length_um": 10, "segments": 40}
    changes["MBN"] = {"model": LV_N, "width_um": 0.15, "length_um": 10, "segments": 40}
    return replaced(SG13G2_HAND, changes)


def candidate_b():
    return replaced(SG13G2_HAND, thin_cascodes())


def candidate_c():
    return SG13G2_HAND


def candidate_d():
    return replaced(SG13G2_HAND, {name: {"width_um": 3.3, "length_um": 2} for name in PMOS_CASCODES})


def candidate_e():
    return replaced(SG13G2_HAND, {name: {"width_um": 1, "length_um": 10, "segments": 1} for name in PMOS_MIRRORS})


CANDIDATES = {
    "A": ("thin-oxide throughout: NMOS mirrors, reference and MB1 as 0.15 um stacks of 10 um segments "
          "(20 for MR, MT, MN4, MN5; 40 for MB1), vcn stack MBN 0.15 um x 40 x 10 um, NMOS cascodes as in B",
          candidate_a),
    "B": ("thick-oxide mirrors, thin-oxide NMOS cascodes: MRC, MTC, MN4C, MN5C and MBN in sg13_lv_nmos "
          "at the chosen sizes", candidate_b),
    "C": ("the chosen design, SG13G2_HAND", candidate_c),
    "D": ("C with the PMOS cascodes MP1C to MP4C at 3.3/2 um", candidate_d),
    "E": ("C with each PMOS mirror device MP1 to MP4 one 1/10 um segment", candidate_e),
}


def subcircuit(devices):
    """The OTA as a subcircuit, each series segment its own instance and the parallel count as the kit device's m."""
    lines = [".subckt sym_cascode_ota VDD VSS INP INN OUT IBIAS"]
    for device in devices:
        for name, drain, gate, source in device.instances():
            lines.append(f"X{name} {drain} {gate} {source} {device.bulk} {device.model} {device.spice_parameters()}")
    lines.append(".ends sym_cascode_ota")
    return "\n".join(lines)


# Decks

ROOM_C = 27


def nets(devices):
    """Every net inside the subcircuit, segment nodes included."""
    found = {net for device in devices for instance in device.instances() for net in instance[1:]}
    return sorted(found - {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS"})


def state_lines(devices, corner, carried=True):
    # Every state is carried from 27 C by a temperature sweep in 1 C steps, as pongm.startup does, so it is
    # the state the OTA holds at room temperature and never one that a cold start finds at the corner.
    # Where a step of the sweep still needs the transient, a direct operating point is tried instead.
    vectors = [("iq", "-i(vsupply)"), ("node_ibias", "v(ibias)")]
    vectors += [(f"node_{net}", f"v(xdut.{net})") for net in nets(devices)]
    if not carried:
        return ["op"] + [line for name, expression in vectors for line in (f"let {name} = {expression}", f"print {name}")]
    start = ROOM_C if corner.temp != ROOM_C else ROOM_C + 1
    step = 1 if corner.temp >= start else -1
    lines = [f"dc temp {start:g} {corner.temp:g} {step}"]
    for name, expression in vectors:
        lines += [f"let {name}_all = {expression}", f"let {name} = {name}_all[length({name}_all) - 1]", f"print {name}"]
    return lines


def ac_lines(devices, corner):
    # Gm with the input driven and OUT held, then the output conductance with OUT driven and the input held
    return [
        "op",
        "let iq = -i(vsupply)",
        "print iq",
        "alter vd acmag = 1",
        "alter vout acmag = 0",
        "ac lin 1 1m 1m",
        "let gm = real(i(vout))",
        "print gm",
        "alter vd acmag = 0",
        "alter vout acmag = 1",
        "ac lin 1 1m 1m",
        "let gout = -real(i(vout))",
        "print gout",
    ]


def asymmetry_lines(devices, corner):
    up, down = asymmetry.SWEEPS["up"], asymmetry.SWEEPS["down"]
    return [
        "dc vd -0.1 0.1 0.005",
        f"meas dc {up[0]} find i(vout) at=0.05",
        f"meas dc {up[1]} find i(vout) at=-0.05",
        "meas dc supply_up find i(vsupply) at=0",
        "dc vd 0.1 -0.1 -0.005",
        f"meas dc {down[0]} find i(vout) at=0.05",
        f"meas dc {down[1]} find i(vout) at=-0.05",
        "meas dc supply_down find i(vsupply) at=0",
        f"let {asymmetry.BIAS} = @ibias[dc]",
        f"print {asymmetry.BIAS}",
    ]


ANALYSES = {"op": state_lines, "op direct": lambda devices, corner: state_lines(devices, corner, False),
            "ac": ac_lines, "asym": asymmetry_lines}


def deck(devices, corner, ib, analysis, state=None, pdk_root=None):
    """A deck of one analysis; state (net to volts) starts the ac and asymmetry runs in the working state."""
    folder = Path(pdk_root or kits.default_pdk_root()) / MODEL_FOLDER
    nodeset = []
    if state is not None:
        nodeset = [".nodeset " + " ".join(f"v({'ibias' if net == 'ibias' else 'xdut.' + net})={volts:.9g}"
                                          for net, volts in sorted(state.items()))]
    lines = [
        f"* sym_cascode_ota study, {analysis} at {corner.name}, Ib = {ib:g} A",
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {folder}/cornerMOShv.lib mos_{corner.process}",
        ".option gmin=1e-16 abstol=1e-15",
        ".option seed=1",
        # More Newton iterations before ngspice turns to stepping, whose last resort is a transient
        # that at ss and -40 C settles in a state drawing about 100 Ib
        ".option itl1=1000 itl2=1000",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} ib={ib:g}",
        subcircuit(devices),
        *spice.OTA_SOURCES,
        "xdut vdd 0 inp inn out ibias sym_cascode_ota",
        *nodeset,
        ".control",
        *ANALYSES[analysis](devices, corner),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Reading a run

def figures(log, names):
    """The named figures of a log, each printed exactly once as a finite number."""
    found = spice.read_figures(log)
    values = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise StudyError(f"the run printed {name} {len(printed)} times, expected once")
        if not math.isfinite(printed[0]):
            raise StudyError(f"the run printed {name} as {printed[0]}")
        values[name] = printed[0]
    return values


# ngspice's last resort after gmin and source stepping fail is a transient, which at ss and -40 C settles
# in a state far from the working one, so a run that needed it is refused.
FALLBACK = ("source stepping failed", "transient op", "timestep too small", "simulation(s) aborted")
SAME_STATE = 0.01


def refuse_fallback(log):
    failed = [line.strip() for line in log.splitlines() if any(text in line.lower() for text in FALLBACK)]
    if failed:
        raise StudyError(f"the operating point failed: {failed[0]}")


def read_state(log, devices, corner, ib):
    names = ["iq", "node_ibias", *(f"node_{net}" for net in nets(devices))]
    values = figures(log, names)
    vt = BOLTZMANN_OVER_Q * (corner.temp + 273.15)

    def voltage(node):
        return corner.vdd if node == "VDD" else 0.0 if node == "VSS" else values[f"node_{node}"]

    return {
        "iq_over_ib": values["iq"] / ib,
        "mirror_vds_over_vt": {name: (voltage(high) - voltage(low)) / vt for name, (high, low) in SG13G2_MIRROR_NODES.items()},
        "pair_vds_over_vt": (voltage(PAIR_NODES[0]) - voltage(PAIR_NODES[1])) / vt,
        "nets": {name[len("node_"):]: value for name, value in values.items() if name.startswith("node_")},
        "iq": values["iq"],
    }


def same_state(supply, state, where):
    """Refuse a run whose supply current is off the carried state's by more than 1 %, so it found another state."""
    if not abs(supply / state["iq"] - 1) <= SAME_STATE:
        raise StudyError(f"{where} draws {supply:.4g} A against {state['iq']:.4g} A in the carried state")


def read_ac(log, ib, state):
    values = figures(log, ["iq", "gm", "gout"])
    same_state(values["iq"], state, "the operating point")
    if values["gout"] == 0:
        raise StudyError("the output conductance printed as zero")
    return {"gm_over_ib": values["gm"] / ib, "gain_db": 20 * math.log10(abs(values["gm"]) / abs(values["gout"])),
            "gm": values["gm"], "gout": values["gout"]}


def read_asymmetry(log, state):
    values = figures(log, [*asymmetry.NAMES, "supply_up", "supply_down"])
    for direction in ("up", "down"):
        same_state(-values[f"supply_{direction}"], state, f"the {direction}ward sweep at 0 V")
    try:
        percent = asymmetry.asymmetry(values)
    except asymmetry.MeasureError as error:
        raise StudyError(str(error)) from None
    return {"asymmetry_pct": max(percent.values()), "by_direction_pct": percent}


# Running

class Workers:
    """One run folder for each worker thread, with the kit's .spiceinit on one thread."""

    def __init__(self, root, pdk_root=None):
        self.root = Path(root)
        self.pdk_root = pdk_root
        self.kit = kits.kit("ihp-sg13g2")
        self.environment = {**os.environ, **self.kit.run_environment(pdk_root)}
        self.local = threading.local()
        self.count = itertools.count()
        self.lock = threading.Lock()

    def folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                index = next(self.count)
            self.local.folder = lut.run_folder(self.root / f"worker_{index}", self.kit, self.pdk_root)
        return self.local.folder


def run_one(workers, candidate, corner, analysis, ib, state=None):
    """One deck's figures, or {"failed": reason}. The ac and asymmetry runs start from the carried state at their Ib."""
    stem = f"{candidate}_{corner.name}_{analysis.replace(' ', '_')}_{ib * 1e9:g}n"
    if analysis.startswith("op"):
        state = None
    elif "failed" in state:
        return {"failed": f"{stem}: no working state at {ib * 1e9:g} nA to start from"}
    folder = workers.folder()
    devices = CANDIDATES[candidate][1]()
    (folder / f"{stem}.sp").write_text(deck(devices, corner, ib, analysis, state and state["nets"], workers.pdk_root))
    try:
        log = spice.run_in_folder(folder, f"{stem}.sp", workers.environment)
        refuse_fallback(log)
        if analysis == "op":
            return {**read_state(log, devices, corner, ib), "route": "carried from 27 C"}
        if analysis == "op direct":
            return {**read_state(log, devices, corner, ib), "route": "direct"}
        if analysis == "ac":
            return read_ac(log, ib, state)
        return read_asymmetry(log, state)
    except (spice.SpiceError, StudyError) as error:
        if analysis == "op":
            second = run_one(workers, candidate, corner, "op direct", ib)
            if "failed" not in second:
                return {**second, "carried": f"failed: {error}"}
            return {"failed": f"{stem}: {error}; {second['failed']}"}
        return {"failed": f"{stem}: {error}"}


def states_plan(candidates, corners):
    for candidate in candidates:
        for corner in corners:
            for ib in HEADROOM_IBS:
                yield candidate, corner, "op", ib


def measurements_plan(candidates, corners):
    for candidate in candidates:
        for corner in corners:
            for ib in GAIN_IBS:
                yield candidate, corner, "ac", ib
            yield candidate, corner, "asym", ASYMMETRY_IB


# Summary of one condition

def least_headroom(points):
    """(value, device, Ib) of the least mirror Vds/Vt over every Ib, or None if any run failed."""
    if any("failed" in point for point in points.values()):
        return None
    return min(((value, name, ib) for ib, point in points.items() for name, value in point["mirror_vds_over_vt"].items()),
               key=lambda entry: entry[0])


def least_pair(points):
    if any("failed" in point for point in points.values()):
        return None
    return min(((point["pair_vds_over_vt"], ib) for ib, point in points.items()), key=lambda entry: entry[0])


def summarize(runs):
    """The table's figures of one condition from its runs; a failed run leaves None and its reason."""
    points = {ib: runs["op", ib] for ib in HEADROOM_IBS}
    summary, failures = {}, []

    def take(key, run, field):
        if "failed" in run:
            summary[key] = None
            failures.append(run["failed"])
        else:
            summary[key] = run[field]

    take("iq_over_ib", runs["op", QUIESCENT_IB], "iq_over_ib")
    take("asymmetry_pct", runs["asym", ASYMMETRY_IB], "asymmetry_pct")
    for ib in GAIN_IBS:
        take(f"gain_db_{ib * 1e9:g}n", runs["ac", ib], "gain_db")
        take(f"gm_over_ib_{ib * 1e9:g}n", runs["ac", ib], "gm_over_ib")
    headroom = least_headroom(points)
    summary["least_mirror"] = None if headroom is None else {"vds_over_vt": headroom[0], "device": headroom[1], "ib": headroom[2]}
    pair = least_pair(points)
    summary["least_pair"] = None if pair is None else {"vds_over_vt": pair[0], "ib": pair[1]}
    failures += [point["failed"] for point in points.values() if "failed" in point and point is not runs["op", QUIESCENT_IB]]
    summary["failed"] = sorted(set(failures))
    return summary


# Tables

COLUMNS = ("Condition", "Iq/Ib", "Asymmetry (%)", "Gain 1 nA (dB)", "Gain 50 nA (dB)", "Gm/Ib 1 nA (1/V)",
           "Gm/Ib 50 nA (1/V)", "Least mirror Vds/Vt", "Least pair Vds/Vt")
FAILED = "failed"


def cell(value, digits):
    return FAILED if value is None else f"{value:.{digits}f}"


def row(corner, summary):
    mirror, pair = summary["least_mirror"], summary["least_pair"]
    return [
        f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
        cell(summary["iq_over_ib"], 3),
        cell(summary["asymmetry_pct"], 3),
        cell(summary["gain_db_1n"], 1),
        cell(summary["gain_db_50n"], 1),
        cell(summary["gm_over_ib_1n"], 3),
        cell(summary["gm_over_ib_50n"], 3),
        FAILED if mirror is None else f"{mirror['vds_over_vt']:.2f} ({mirror['device']}, {mirror['ib'] * 1e9:g} nA)",
        FAILED if pair is None else f"{pair['vds_over_vt']:.2f} ({pair['ib'] * 1e9:g} nA)",
    ]


def grid_table(rows):
    widths = [max(len(line[index]) for line in rows) for index in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head_rule = rule.replace("-", "=")

    def text(line):
        return "| " + " | ".join(entry.ljust(width) for entry, width in zip(line, widths)) + " |"

    lines = [rule, text(rows[0]), head_rule]
    for line in rows[1:]:
        lines += [text(line), rule]
    return lines


def tables_text(results, corners):
    lines = [f".. Generated by {COMMAND} at commit {results['commit']}; do not edit by hand.", ""]
    for candidate, entry in results["candidates"].items():
        rows = [list(COLUMNS)] + [row(corner, entry["conditions"][corner.name]) for corner in corners]
        lines += [f".. table:: Candidate {candidate}: {entry['description']}", ""]
        lines += ["   " + line for line in grid_table(rows)]
        lines.append("")
    return "\n".join(lines)


# Provenance

def commit():
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def uncommitted():
    """Files under pongm/ and this script that differ from the commit, since the candidates are built from them."""
    status = subprocess.run(["git", "status", "--porcelain", "--", "pongm", str(Path(__file__).relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return sorted(line[3:] for line in status.splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--candidates", default="".join(CANDIDATES), help="letters of the candidates to run, for a partial look")
    arguments = parser.parse_args(argv)

    unknown = set(arguments.candidates) - set(CANDIDATES)
    if unknown:
        parser.error(f"unknown candidate {', '.join(sorted(unknown))}")
    chosen = [name for name in CANDIDATES if name in arguments.candidates]
    corners = startup.corners()
    workers = Workers(RUNS)
    runs = {}
    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        jobs = list(states_plan(chosen, corners))
        for (candidate, corner, analysis, ib), outcome in zip(jobs, pool.map(lambda job: run_one(workers, *job), jobs)):
            runs.setdefault(candidate, {}).setdefault(corner.name, {})[analysis, ib] = outcome
        jobs = [(*job, runs[job[0]][job[1].name]["op", job[3]]) for job in measurements_plan(chosen, corners)]
        for (candidate, corner, analysis, ib, _), outcome in zip(jobs, pool.map(lambda job: run_one(workers, *job), jobs)):
            runs[candidate][corner.name][analysis, ib] = outcome

    results = {
        "command": f"{COMMAND} --jobs {arguments.jobs}"
                   + ("" if arguments.candidates == "".join(CANDIDATES) else f" --candidates {arguments.candidates}"),
        "commit": commit(),
        "uncommitted": uncommitted(),
        "models": "cornerMOSlv.lib and cornerMOShv.lib, section mos_<process>",
        "options": "gmin=1e-16 abstol=1e-15, num_threads=1",
        "candidates": {},
    }
    for candidate in chosen:
        conditions, raw = {}, {}
        for corner in corners:
            corner_runs = runs[candidate][corner.name]
            conditions[corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                       **summarize(corner_runs)}
            raw[corner.name] = {f"{analysis} {ib:g}": {key: value for key, value in outcome.items() if key != "nets"}
                                for (analysis, ib), outcome in corner_runs.items()}
        results["candidates"][candidate] = {
            "description": CANDIDATES[candidate][0],
            "devices": [dataclasses.asdict(device) for device in CANDIDATES[candidate][1]()],
            "conditions": conditions,
            "runs": raw,
        }

    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    TABLES.write_text(tables_text(results, corners))
    failed = sum(len(entry["failed"]) for candidate in results["candidates"].values() for entry in candidate["conditions"].values())
    print(f"wrote {RESULTS.relative_to(ROOT)} and {TABLES.relative_to(ROOT)}; {failed} runs failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
