import os
import re
from pathlib import Path

import numpy as np
import pytest

from pongm import kits, spice
from pongm.lookup import Table

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DEVICES = [
    ("sky130", "sky130_fd_pr__nfet_01v8", "n"),
    ("sky130", "sky130_fd_pr__pfet_01v8", "p"),
    ("ihp-sg13g2", "sg13_lv_nmos", "n"),
    ("ihp-sg13g2", "sg13_lv_pmos", "p"),
    ("ihp-sg13g2", "sg13_hv_nmos", "n"),
]
# SG13G2 libraries by device, found on the sourcepath of the kit's .spiceinit
SG13G2_LIBRARY = {"sg13_lv_nmos": "cornerMOSlv.lib", "sg13_lv_pmos": "cornerMOSlv.lib", "sg13_hv_nmos": "cornerMOShv.lib"}

# Subthreshold target for the compared point
TARGET_CURRENT = 3e-9
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
THERMAL_VOLTAGE_27C = BOLTZMANN_OVER_CHARGE * 300.15

# Allowed relative errors, all well below a factor of 2. At a grid node the table and a
# direct op agreed to five digits. A centred difference of an exponential over +-h is high
# by about (h/(n Vt))^2/6, which is 0.5 to 1.6 % over the slice's 10 mV steps and a
# hundredth of that over the op's own 1 mV steps.
DIRECT_TOLERANCE = 0.02
DIFFERENCE_TOLERANCE = 0.05
OWN_DIFFERENCE_TOLERANCE = 0.01
GATE_STEP = 1e-3

# id/(gm Vt) in weak inversion, and the slope factor n of the sky130 nfet slice
WEAK_INVERSION = (1, 2)
SLOPE_FACTOR = (1.1, 1.8)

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
        library = f".lib {SG13G2_LIBRARY[device]} mos_{process}"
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
    return run(kit, folder, deck(kit, device, polarity, **bias))


def run(kit, folder, text):
    """Run one deck in its folder and return the printed values; a return code or an error line fails."""
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT)
    spiceinit = "set num_threads=1\n"
    if kit == "ihp-sg13g2":
        environment["PDK"] = "ihp-sg13g2"
        kit_spiceinit = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        spiceinit = kit_spiceinit.read_text() + "\n" + spiceinit
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "op.sp").write_text(text)
    log = spice.run_in_folder(folder, "op.sp", environment)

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


def check_ratio(found, expected, tolerance, label):
    ratio = found / expected
    assert abs(ratio - 1) < tolerance, f"{label} = {ratio:.4f}, allowed 1 +- {tolerance:g}"


def check_between(value, bounds, label):
    low, high = bounds
    assert low < value < high, f"{label} = {value:.3f}, outside {low:g} to {high:g}"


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
    check_between(slope, WEAK_INVERSION, f"{describe(table, point)} is not in weak inversion, id/(gm Vt)")


@pytest.mark.parametrize("kit, device, polarity", DEVICES)
def test_direct_gm_matches_own_difference(slices, direct_ops, kit, device, polarity):
    table, point = slices(kit, device, polarity)
    direct = direct_ops(kit, device, polarity)
    print(f"{describe(table, point)}: op gm {direct['gm_direct']:.5g} S, 1 mV difference {direct['gm_difference']:.5g} S")
    label = f"op gm of {table.device} over its own 1 mV difference"
    check_ratio(direct["gm_direct"], direct["gm_difference"], OWN_DIFFERENCE_TOLERANCE, label)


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
    check_ratio(found, expected, DIRECT_TOLERANCE, f"{quantity} of {table.device}: table/op")


@pytest.mark.parametrize("kit, device, polarity", DEVICES)
def test_gm_against_table_difference(slices, kit, device, polarity):
    table, point = slices(kit, device, polarity)
    current = table.quantities["id"][0, 0, 0, 0, point["vds_index"]]
    gate = point["gate_index"]
    difference = (current[gate + 1] - current[gate - 1]) / (table.vgs[gate + 1] - table.vgs[gate - 1])
    found = table_value(table, point, "gm")
    ratio = found / difference
    print(f"{describe(table, point)}: gm table {found:.5g}, centred difference {difference:.5g}, ratio {ratio:.5f}")
    check_ratio(found, difference, DIFFERENCE_TOLERANCE, f"gm of {table.device}: table/difference")


def test_slope_factor_sky130_nmos(slices):
    # The slice gave n = 1.425 at L = W = 1 um, Vgs = 0.40 V, Vds = 1 V (id 3.2 nA)
    table, point = slices(*DEVICES[0])
    assert point["corner"] == "tt_27"
    slope = table_value(table, point, "id") / (table_value(table, point, "gm") * THERMAL_VOLTAGE_27C)
    print(f"{describe(table, point)}: n = {slope:.4f}")
    check_between(slope, SLOPE_FACTOR, "slope factor n from the table")


# The checks themselves

@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("tolerance", [DIRECT_TOLERANCE, DIFFERENCE_TOLERANCE, OWN_DIFFERENCE_TOLERANCE])
def test_ratio_just_past_tolerance(tolerance, direction):
    expected = 3.2e-9
    check_ratio(expected * (1 + direction * 0.999 * tolerance), expected, tolerance, "just inside")
    with pytest.raises(AssertionError, match="just past"):
        check_ratio(expected * (1 + direction * 1.001 * tolerance), expected, tolerance, "just past")


@pytest.mark.parametrize("bounds", [WEAK_INVERSION, SLOPE_FACTOR])
def test_value_just_past_bounds(bounds):
    for bound, inward in zip(bounds, (1, -1)):
        check_between(bound * (1 + inward * 1e-3), bounds, "just inside")
        with pytest.raises(AssertionError, match="just past"):
            check_between(bound * (1 - inward * 1e-3), bounds, "just past")


def sg13g2_deck(**changes):
    bias = dict(process="tt", temp_c=27, length_um=1, width_um=1, vgs=0.1, vds=1.0, vsb=0.0, **changes)
    return deck("ihp-sg13g2", "sg13_lv_nmos", "n", **bias)


def test_simulate_runs_a_clean_deck(tmp_path):
    values = run("ihp-sg13g2", tmp_path, sg13g2_deck())
    assert values["id_up"] > values["id_direct"] > values["id_down"] > 0


def test_simulate_fails_on_an_unknown_model(tmp_path):
    text = sg13g2_deck().replace("sg13_lv_nmos", "sg13_lv_nosuch")
    with pytest.raises(spice.SpiceError, match="ngspice (exited|reported)"):
        run("ihp-sg13g2", tmp_path, text)


def test_simulate_fails_on_an_error_line(tmp_path):
    # ngspice answers an alter of a missing source with an error line but exits with 0,
    # and every value is still printed
    text = sg13g2_deck().replace(".endc", "alter vnosuch = 0\n.endc")
    with pytest.raises(spice.SpiceError, match="no such device"):
        run("ihp-sg13g2", tmp_path, text)


def test_simulate_fails_when_a_value_is_not_printed(tmp_path):
    text = sg13g2_deck().replace("print id_up", "echo no id_up")
    with pytest.raises(AssertionError, match="ngspice printed no id_up"):
        run("ihp-sg13g2", tmp_path, text)
