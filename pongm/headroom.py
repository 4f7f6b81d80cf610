"""Vds over Vt of every mirror device and of the input pair at each corner and tail current, on a netlist."""
import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pongm import kits, lut, spice, startup, topology

BOLTZMANN_OVER_Q = 8.617333262e-5
LEAST_VDS_OVER_VT = 4.0
CURRENTS = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9)
PAIR = ("d1", "tail")


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def inner_nodes(mirrors=topology.SG13G2_MIRROR_NODES):
    names = {node for pair in [*mirrors.values(), PAIR] for node in pair if node not in ("VDD", "VSS")}
    return tuple(sorted(names))


def vds_over_vt(voltages, vdd, temp_c, mirrors=topology.SG13G2_MIRROR_NODES):
    """Each mirror device's Vds and the pair's (as "M1") over Vt, from node voltages; a missing node is an error."""
    def voltage(node):
        if node == "VDD":
            return vdd
        if node == "VSS":
            return 0.0
        if node not in voltages or not math.isfinite(voltages[node]):
            raise startup.StartupError(f"no voltage for node {node}")
        return voltages[node]

    vt = thermal_voltage(temp_c)
    result = {name: (voltage(high) - voltage(low)) / vt for name, (high, low) in mirrors.items()}
    result["M1"] = (voltage(PAIR[0]) - voltage(PAIR[1])) / vt
    return result


def least(points):
    """The least Vds over Vt of each device over points of (corner, ib, figures), with where it was."""
    found = {}
    for corner, ib, figures in points:
        for name, value in figures.items():
            if name not in found or value < found[name][0]:
                found[name] = (value, corner, ib)
    return found


def run_corner(corner, netlist, currents=CURRENTS, pdk_root=None):
    nodes = inner_nodes()
    probes = tuple(f"xdut.{node}" for node in nodes)
    kit_data = kits.kit("ihp-sg13g2")
    environment = {**os.environ, **kit_data.run_environment(pdk_root)}
    points = []
    with tempfile.TemporaryDirectory(prefix="pongm_headroom_") as folder:
        lut.run_folder(folder, kit_data, pdk_root)
        for ib in currents:
            Path(folder, "op.sp").write_text(startup.deck(corner, netlist, ib, False, pdk_root, probes))
            try:
                log = spice.run_in_folder(folder, "op.sp", environment)
            except spice.SpiceError as error:
                raise startup.StartupError(f"{corner.name} at {ib:g} A: {error}") from None
            try:
                values = startup.read_values(log, len(probes))
            except startup.StartupError as error:
                raise startup.StartupError(f"{corner.name} at {ib:g} A: {error}") from None
            voltages = {node: values[f"node_{index}"] for index, node in enumerate(nodes)}
            points.append((corner.name, ib, vds_over_vt(voltages, corner.vdd, corner.temp)))
    return points


def check(netlist=startup.NETLIST, limits_path=startup.LIMITS, currents=CURRENTS, jobs=2, pdk_root=None):
    """(corner, ib, figures) at every corner of the limits file and its crossings, and every tail current."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise startup.StartupError(f"netlist {netlist} is missing (make netlists)")
    chosen = startup.corners(limits_path)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return [point for points in pool.map(lambda corner: run_corner(corner, netlist, currents, pdk_root), chosen) for point in points]


def main(argv=None):
    try:
        points = check(jobs=int(argv[0]) if argv else 2)
    except startup.StartupError as error:
        print(f"headroom check could not run: {error}")
        return 1
    print(f"{'device':<8} {'least Vds/Vt':>12}  where")
    short = 0
    for name, (value, corner, ib) in sorted(least(points).items()):
        mark = "" if value >= LEAST_VDS_OVER_VT else f"  below {LEAST_VDS_OVER_VT:g} Vt"
        short += bool(mark)
        print(f"{name:<8} {value:12.2f}  {corner}, {ib * 1e9:g} nA{mark}")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
