import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pongm import kits
from pongm.lookup import Table

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DEVICES = [
    ("sky130", "sky130_fd_pr__nfet_01v8", "n"),
    ("sky130", "sky130_fd_pr__pfet_01v8", "p"),
    ("ihp-sg13g2", "sg13_lv_nmos", "n"),
    ("ihp-sg13g2", "sg13_lv_pmos", "p"),
]

# Subthreshold target for the compared point
TARGET_CURRENT = 3e-9
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
THERMAL_VOLTAGE_27C = BOLTZMANN_OVER_CHARGE * 300.15

# Allowed relative errors, all well below a factor of 2
DIRECT_TOLERANCE = 0.02
DIFFERENCE_TOLERANCE = 0.05
GATE_STEP = 1e-3

PRINTED = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="session")
def slices(lut_slice):
    """Load each coarse slice and pick its compared point."""
    built = {}

    def get(kit, device, polarity):
        if device not in built:
            table = Table.load(lut_slice(kit, device))
            assert (table.kit, table.device, table.polarity) == (kit, device, polarity)
            built[device] = table, subthreshold_point(table)
        return built[device]

    return get


def subthreshold_point(table):
    """Pick the Vgs grid point nearest TARGET_CURRENT, with a neighbour on either side."""
    corner, length, width = table.corner[0], table.length_um[0], table.width_um[0]
    vds_index = len(table.vds) - 1
    current = table.quantities["id"][0, 0, 0, 0, vds_index]
    inner = np.arange(1, len(table.vgs) - 1)
    assert inner.size, f"{table.device}: the slice needs at least three Vgs points, has {table.vgs}"
    distance = np.abs(np.log(np.clip(np.abs(current[inner]), 1e-30, None) / TARGET_CURRENT))
    gate_index = int(inner[np.argmin(distance)])
    return {
        "corner": corner,
        "length_um": float(length),
        "width_um": float(width),
        "vsb": float(table.vsb[0]),
        "vds": float(table.vds[vds_index]),
        "vgs": float(table.vgs[gate_index]),
        "gate_index": gate_index,
        "vds_index": vds_index,
    }


def deck(kit, device, polarity, process, temp_c, length_um, width_um, vgs, vds, vsb):
    # Source at ground. PMOS biases are the table's magnitudes with the sign turned.
    # The instance is X1 because the op names of pongm.kits assume it.
    sign = 1 if polarity == "n" else -1
    if kit == "sky130":
        library = f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {process}"
        # one finger's drain and source, 0.29 um long, as the table builder draws them
        area, perimeter = 0.29 * width_um, 2 * (width_um + 0.29)
        instance = f"X1 d g 0 b {device} w={width_um:.6g} l={length_um:.6g} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
    else:
        library = f".lib cornerMOSlv.lib mos_{process}"
        instance = f"X1 d g 0 b {device} w={width_um:.6g}u l={length_um:.6g}u"
    kit_data = kits.kit(kit)
    gm = " + ".join(f"{factor} * {kit_data.op_vector(device, name)}" for factor, name in kit_data.op_names["gm"])

    # Drain current in the conducting sense, at the point and 1 mV either side
    steps = []
    for name, gate in (("id_up", vgs + GATE_STEP), ("id_down", vgs - GATE_STEP)):
        steps += [f"alter vg = {sign * gate:.9g}", "op", f"let {name} = {-sign} * i(vd)", f"print {name}"]
    return "\n".join(
        [
            f"* pongm second simulation of {device}",
            library,
            ".option gmin=1e-15 abstol=1e-15",
            f".temp {temp_c:g}",
            instance,
            f"vg g 0 {sign * vgs:.9g}",
            f"vd d 0 {sign * vds:.9g}",
            f"vb b 0 {-sign * vsb:.9g}",
            ".control",
            "op",
            f"let id_direct = {-sign} * i(vd)",
            f"let gm_direct = {gm}",
            "print id_direct gm_direct",
            *steps,
            ".endc",
            ".end",
            "",
        ]
    )


def simulate(kit, device, polarity, folder, **bias):
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT)
    spiceinit = "set num_threads=1\n"
    if kit == "ihp-sg13g2":
        environment["PDK"] = "ihp-sg13g2"
        kit_spiceinit = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        spiceinit = kit_spiceinit.read_text() + "\n" + spiceinit
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "op.sp").write_text(deck(kit, device, polarity, **bias))
    result = subprocess.run(
        ["ngspice", "-b", "op.sp"], cwd=folder, env=environment, capture_output=True, text=True, errors="replace"
    )
    log = result.stdout + result.stderr
    (folder / "op.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log[-2000:]}"

    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    wanted = ("id_direct", "gm_direct", "id_up", "id_down")
    missing = [name for name in wanted if name not in values]
    assert not missing, f"ngspice printed no {', '.join(missing)}:\n{log[-2000:]}"
    return values


@pytest.fixture(scope="session")
def direct_ops(slices, tmp_path_factory):
    """Run the direct op of each device once per run."""
    runs = {}

    def get(kit, device, polarity):
        if device not in runs:
            table, point = slices(kit, device, polarity)
            bias = {name: point[name] for name in ("length_um", "width_um", "vgs", "vds", "vsb")}
            folder = tmp_path_factory.mktemp(f"op_{device}")
            values = simulate(
                kit, device, polarity, folder, process=table.process[0], temp_c=table.temp_c[0], **bias
            )
            values["gm_difference"] = (values["id_up"] - values["id_down"]) / (2 * GATE_STEP)
            runs[device] = values
        return runs[device]

    return get


def table_value(table, point, quantity):
    return table.lookup(
        quantity, point["corner"], point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"]
    )


def describe(table, point):
    return (
        f"{table.kit} {table.device} {point['corner']} L={point['length_um']:g} W={point['width_um']:g} "
        f"Vgs={point['vgs']:g} Vds={point['vds']:g} Vsb={point['vsb']:g}"
    )


@pytest.mark.parametrize("kit, device, polarity", DEVICES)
def test_point_in_weak_inversion(slices, kit, device, polarity):
    table, point = slices(kit, device, polarity)
    current = table_value(table, point, "id")
    thermal_voltage = BOLTZMANN_OVER_CHARGE * (table.temp_c[0] + 273.15)
    slope = current / (table_value(table, point, "gm") * thermal_voltage)
    print(f"{describe(table, point)}: id {current:.4g} A, id/(gm Vt) {slope:.4f}")
    assert 1 < slope < 2, f"{describe(table, point)} is not in weak inversion, id/(gm Vt) = {slope:.3f}"


@pytest.mark.parametrize("kit, device, polarity", DEVICES)
def test_direct_gm_matches_own_difference(slices, direct_ops, kit, device, polarity):
    table, point = slices(kit, device, polarity)
    direct = direct_ops(kit, device, polarity)
    ratio = direct["gm_direct"] / direct["gm_difference"]
    print(f"{describe(table, point)}: op gm {direct['gm_direct']:.5g} S, 1 mV difference {direct['gm_difference']:.5g} S")
    assert abs(ratio - 1) < 0.01, f"op gm of {table.device} is {ratio:.4f} of its own 1 mV difference"


@pytest.mark.parametrize("quantity", ["id", "gm"])
@pytest.mark.parametrize("kit, device, polarity", DEVICES)
def test_table_against_direct_op(slices, direct_ops, kit, device, polarity, quantity):
    table, point = slices(kit, device, polarity)
    direct = direct_ops(kit, device, polarity)
    found = table_value(table, point, quantity)
    expected = direct[f"{quantity}_direct"]
    ratio = found / expected
    print(f"{describe(table, point)}: {quantity} table {found:.5g}, op {expected:.5g}, ratio {ratio:.5f}")
    assert found > 0, f"{quantity} of {table.device} is {found:.3g} in the table, not positive in the conducting sense"
    assert abs(ratio - 1) < DIRECT_TOLERANCE, f"{quantity} of {table.device}: table/op = {ratio:.4f}"


@pytest.mark.parametrize("kit, device, polarity", DEVICES)
def test_gm_against_table_difference(slices, kit, device, polarity):
    table, point = slices(kit, device, polarity)
    current = table.quantities["id"][0, 0, 0, 0, point["vds_index"]]
    gate = point["gate_index"]
    difference = (current[gate + 1] - current[gate - 1]) / (table.vgs[gate + 1] - table.vgs[gate - 1])
    found = table_value(table, point, "gm")
    ratio = found / difference
    print(f"{describe(table, point)}: gm table {found:.5g}, centred difference {difference:.5g}, ratio {ratio:.5f}")
    assert abs(ratio - 1) < DIFFERENCE_TOLERANCE, f"gm of {table.device}: table/difference = {ratio:.4f}"


def test_slope_factor_sky130_nmos(slices):
    # The slice gave n = 1.425 at L = W = 1 um, Vgs = 0.40 V, Vds = 1 V (id 3.2 nA)
    table, point = slices(*DEVICES[0])
    assert point["corner"] == "tt_27"
    slope = table_value(table, point, "id") / (table_value(table, point, "gm") * THERMAL_VOLTAGE_27C)
    print(f"{describe(table, point)}: n = {slope:.4f}")
    assert 1.1 < slope < 1.8, f"slope factor n = {slope:.3f} from the table"
