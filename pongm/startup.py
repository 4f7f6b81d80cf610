"""Start-up of the OTA: the state 20 ms after a 1 ms supply ramp against the DC operating point."""
import argparse
import math
import os
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pongm import kits, lut, spice
from pongm.spice_numbers import parse

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ota_sg13g2.limits.toml"
NETLIST = ROOT / "build" / "sg13g2" / "sym_cascode_ota.subckt.spice"
MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"

RAMP_S = 1e-3
END_S = 20e-3
LONGEST_STEP_S = 1e-6
ROOM_C = 27
LOWEST_IB = 1e-9
NODES = ("IBIAS", "xdut.vcp", "xdut.vcn", "xdut.d1", "xdut.d2", "xdut.d4", "xdut.tail")
MOST_NODE_ERROR_V = 1e-3
MOST_SUPPLY_ERROR = 0.01


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corners(limits_path=LIMITS):
    """The locked corners, then the crossings (each process extreme at the other temperature extreme) at the least supply."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StartupError(f"cannot read the limits file {limits_path}: {error}") from None
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise StartupError(f"{limits_path} has no [[corner]] entries")
    try:
        found = [Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"])) for entry in entries]
    except (KeyError, TypeError, ValueError):
        raise StartupError(f"{limits_path} has a corner without a name, process, temp and vdd") from None

    coldest = min(corner.temp for corner in found)
    hottest = max(corner.temp for corner in found)
    least_vdd = min(corner.vdd for corner in found)
    seen = {(corner.process, corner.temp) for corner in found}
    for corner in list(found):
        if corner.temp in (coldest, hottest) and coldest != hottest:
            temp = hottest if corner.temp == coldest else coldest
            if (corner.process, temp) not in seen:
                seen.add((corner.process, temp))
                found.append(Corner(f"{corner.process}_{'m' if temp < 0 else ''}{abs(temp):g}", corner.process, temp, least_vdd))
    return found


def deck(corner, netlist, ib, ramp, pdk_root=None, nodes=NODES):
    """A deck that prints each node and the supply current, after the ramp or at the operating point."""
    folder = Path(pdk_root or kits.default_pdk_root()) / MODEL_FOLDER
    if ramp:
        supply = f"PWL(0 0 {RAMP_S:g} {corner.vdd:g})"
        bias = f"PWL(0 0 {RAMP_S:g} {ib:g})"
        half = f"PWL(0 0 {RAMP_S:g} {corner.vdd / 2:g})"
        # The cascodes turn on within a few microseconds during the ramp. With trapezoidal integration, or
        # with longer steps at some corners, the time step collapses there.
        analysis = ["option method=gear", f"tran {LONGEST_STEP_S:g} {END_S:g} 0 {LONGEST_STEP_S:g}"]
    else:
        supply, bias, half = f"{corner.vdd:g}", f"{ib:g}", f"{corner.vdd / 2:g}"
        # A direct operating point fails at ss and -40 C, so the solution is carried from 27 C by a
        # temperature sweep in 1 C steps, and its last point is the reference.
        start = ROOM_C if corner.temp != ROOM_C else ROOM_C + 1
        step = 1 if corner.temp >= start else -1
        analysis = ["option itl1=1000 itl2=1000", f"dc temp {start:g} {corner.temp:g} {step}"]
    vectors = [(f"node_{index}", f"v({node})") for index, node in enumerate(nodes)] + [("supply", "-i(vsupply)")]
    lines = [
        f"* OTA start-up at {corner.name}",
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {folder}/cornerMOShv.lib mos_{corner.process}",
        ".option gmin=1e-16 abstol=1e-15",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        f"Vsupply vdd 0 {supply}",
        f"Ibias vdd IBIAS {bias}",
        f"Vinp inp 0 {half}",
        f"Vinn inn 0 {half}",
        f"Vout out 0 {half}",
        "xdut vdd 0 inp inn out IBIAS sym_cascode_ota",
        ".control",
        *analysis,
        *[f"let {name}_all = {expression}" for name, expression in vectors],
        *[f"let {name} = {name}_all[length({name}_all) - 1]" for name, _ in vectors],
        *[f"print {name}" for name, _ in vectors],
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# When gmin and source stepping both fail, ngspice falls back to a transient, which at ss and -40 C
# can settle in a state other than the working one, so a run that needed it is refused.
FAILED_ANALYSIS = ("source stepping failed", "timestep too small", "simulation(s) aborted")


def failed_analysis(log):
    """The first line that says an analysis failed or fell back to ngspice's transient operating point, or None."""
    for line in log.splitlines():
        if any(words in line.lower() for words in FAILED_ANALYSIS):
            return line.strip()
    return None


def read_values(log, count=len(NODES)):
    """The printed nodes and supply current; a failed analysis, or a missing or unparsed value, is an error."""
    failed = failed_analysis(log)
    if failed:
        raise StartupError(f"the analysis failed: {failed}")
    values = {}
    for line in log.splitlines():
        match = spice.FIGURE.match(line)
        if match and (match.group(1).startswith("node_") or match.group(1) == "supply"):
            try:
                values[match.group(1)] = parse(match.group(2))
            except ValueError:
                raise StartupError(f"unparsed value in line {line.strip()!r}") from None
    wanted = [f"node_{index}" for index in range(count)] + ["supply"]
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        raise StartupError(f"the run printed no value for {', '.join(missing)}")
    return values


def judge(steady, ramped):
    """The ways in which the state after the ramp differs from the operating point, as sentences."""
    misses = []
    for index, node in enumerate(NODES):
        error = ramped[f"node_{index}"] - steady[f"node_{index}"]
        if not abs(error) <= MOST_NODE_ERROR_V:
            misses.append(f"{node} at {ramped[f'node_{index}']:.4f} V against {steady[f'node_{index}']:.4f} V")
    if not steady["supply"] > 0:
        misses.append(f"the operating point draws {steady['supply']:.4g} A from the supply")
    elif not abs(ramped["supply"] / steady["supply"] - 1) <= MOST_SUPPLY_ERROR:
        misses.append(f"supply current {ramped['supply']:.4g} A against {steady['supply']:.4g} A")
    return misses


def run_corner(corner, netlist, ib, pdk_root=None):
    kit_data = kits.kit("ihp-sg13g2")
    environment = {**os.environ, **kit_data.run_environment(pdk_root)}
    results = {}
    with tempfile.TemporaryDirectory(prefix="pongm_startup_") as folder:
        lut.run_folder(folder, kit_data, pdk_root)
        for ramp in (False, True):
            name = "ramp.sp" if ramp else "op.sp"
            Path(folder, name).write_text(deck(corner, netlist, ib, ramp, pdk_root))
            try:
                log = spice.run_in_folder(folder, name, environment)
            except spice.SpiceError as error:
                log = Path(folder, name).with_suffix(".log")
                trouble = [line.strip() for line in log.read_text(errors="replace").splitlines()
                           if spice.TROUBLE.search(line) or "too small" in line] if log.is_file() else []
                raise StartupError(f"{corner.name}, {name}: {error}: {' | '.join(trouble[:3])}") from None
            results[ramp] = read_values(log)
    return results[False], results[True]


def check(netlist=NETLIST, limits_path=LIMITS, ib=LOWEST_IB, jobs=2, pdk_root=None):
    """(corner, operating point, ramped state, misses) at every corner."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StartupError(f"netlist {netlist} is missing (make netlists)")
    chosen = corners(limits_path)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        states = list(pool.map(lambda corner: run_corner(corner, netlist, ib, pdk_root), chosen))
    return [(corner, steady, ramped, judge(steady, ramped)) for corner, (steady, ramped) in zip(chosen, states)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pongm.startup")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--ib", type=parse, default=LOWEST_IB)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.netlist, ib=arguments.ib, jobs=arguments.jobs)
    except StartupError as error:
        print(f"start-up check could not run: {error}")
        return 1
    print(f"{'corner':<10} {'vcp':>8} {'vcn':>8} {'IBIAS':>8} {'Iq/Ib':>7}  after a {RAMP_S * 1e3:g} ms ramp, at {END_S * 1e3:g} ms")
    failed = 0
    for corner, steady, ramped, misses in results:
        print(f"{corner.name:<10} {ramped['node_1']:8.4f} {ramped['node_2']:8.4f} {ramped['node_0']:8.4f} "
              f"{ramped['supply'] / arguments.ib:7.3f}  " + ("started" if not misses else "did not start: " + "; ".join(misses)))
        failed += bool(misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
