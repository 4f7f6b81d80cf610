import os
import re

import numpy as np
import pytest

from pongm import kits, lut, spice
from pongm.lookup import Table

# Points between two Vgs nodes and two Vsb nodes of the full table, with Vds on a node.
# PMOS biases are magnitudes in the conducting sense, so Vsb is the bulk above the source.
POINTS = {
    "sky130": {"device": "sky130_fd_pr__nfet_01v8", "vgs": 0.4637, "vds": 0.3, "vsb": 0.3, "gate_nodes": (0.46, 0.47)},
    "ihp-sg13g2": {"device": "sg13_lv_pmos", "vgs": 0.3037, "vds": 0.1, "vsb": 0.6, "gate_nodes": (0.30, 0.31)},
}
LENGTH_UM = 2
WIDTH_UM = 1
CORNER = ("tt", 27.0)
DRAIN_NODES = (0.05, 0.1, 0.3)
QUANTITIES = ("id", "gm", "gds", "gmb")

# Interpolating in the logarithm still leaves the curvature of log(id) in Vsb, since the
# body effect goes as the square root of 2 phiF + Vsb. That came to 0.2 to 0.4 % at the
# sky130 point and 1.7 to 3.0 % at the SG13G2 point, whose Vsb step is 0.4 V wide. The
# linear step it replaced was 17 to 62 % off.
TOLERANCE = 0.04

PRINTED = re.compile(r"^(\w+)_direct = (\S+)$")


@pytest.fixture(scope="session")
def slices(tmp_path_factory):
    """Build one small table per kit over the full table's Vsb axis, around the point."""
    built = {}

    def get(kit):
        if kit not in built:
            point = POINTS[kit]
            grid = lut.Grid(
                length_um=(LENGTH_UM,),
                width_um=(WIDTH_UM,),
                corners=(CORNER,),
                vsb=lut.VSB,
                vds=DRAIN_NODES,
                vgs=point["gate_nodes"],
            )
            path = tmp_path_factory.mktemp(f"vsb_{kit}") / f"{point['device']}.npz"
            built[kit] = Table.load(lut.build(kit, point["device"], grid, path, jobs=1))
        return built[kit]

    return get


def direct_deck(kit_data, device, vgs, vds, vsb):
    sign = 1 if kit_data.device(device).polarity == "n" else -1
    lets = [f"let id_direct = {-sign} * i(vdrain)"]
    for quantity in QUANTITIES[1:]:
        terms = " + ".join(f"{factor} * {kit_data.op_vector(device, name)}" for factor, name in kit_data.op_names[quantity])
        lets.append(f"let {quantity}_direct = {terms}")
    process, temp = CORNER
    return "\n".join(
        [
            f"* pongm direct op of {device} at Vgs={vgs:g} Vds={vds:g} Vsb={vsb:g}",
            kit_data.model_line(process),
            ".option gmin=1e-15 abstol=1e-15",
            f".temp {temp:g}",
            kit_data.instance_line(device, LENGTH_UM, WIDTH_UM),
            f"vgate g 0 {sign * vgs:.9g}",
            f"vdrain d 0 {sign * vds:.9g}",
            "vsource s 0 0",
            f"vbulk b 0 {-sign * vsb:.9g}",
            ".control",
            "op",
            *lets,
            "print " + " ".join(f"{quantity}_direct" for quantity in QUANTITIES),
            ".endc",
            ".end",
            "",
        ]
    )


def read_direct(log):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [quantity for quantity in QUANTITIES if quantity not in values]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    return values


@pytest.fixture(scope="session")
def direct_ops(tmp_path_factory):
    runs = {}

    def get(kit):
        if kit not in runs:
            kit_data = kits.kit(kit)
            point = POINTS[kit]
            folder = tmp_path_factory.mktemp(f"vsb_op_{kit}")
            spiceinit = kit_data.spiceinit_path()
            (folder / ".spiceinit").write_text((spiceinit.read_text() if spiceinit else "") + "\nset num_threads=1\n")
            (folder / "op.sp").write_text(direct_deck(kit_data, point["device"], point["vgs"], point["vds"], point["vsb"]))
            environment = {**os.environ, **kit_data.run_environment()}
            runs[kit] = read_direct(spice.run_in_folder(folder, "op.sp", environment))
        return runs[kit]

    return get


def check(found, expected, label):
    error = found / expected - 1
    assert abs(error) <= TOLERANCE, f"{label}: table {found:.5g}, op {expected:.5g}, {100 * error:+.2f} %"


def linear_in_bulk(table, quantity, point):
    """The lookup before the repair, from the nodes: log(id) along Vgs only, every other step linear."""
    block = table.quantities[quantity][0, 0, 0]
    drain = DRAIN_NODES.index(point["vds"])
    gate = (point["vgs"] - table.vgs[0]) / (table.vgs[1] - table.vgs[0])
    bulk_index = int(np.clip(np.searchsorted(table.vsb, point["vsb"], side="right") - 1, 0, table.vsb.size - 2))
    bulk = (point["vsb"] - table.vsb[bulk_index]) / (table.vsb[bulk_index + 1] - table.vsb[bulk_index])
    values = []
    for row in block[bulk_index : bulk_index + 2, drain]:
        if quantity == "id":
            values.append(row[0] ** (1 - gate) * row[1] ** gate)
        else:
            values.append((1 - gate) * row[0] + gate * row[1])
    return (1 - bulk) * values[0] + bulk * values[1]


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("kit", POINTS)
def test_point_against_direct_op(slices, direct_ops, kit, quantity):
    table = slices(kit)
    point = POINTS[kit]
    found = table.lookup(quantity, "tt_27", LENGTH_UM, WIDTH_UM, point["vgs"], point["vds"], point["vsb"])
    expected = direct_ops(kit)[quantity]
    label = f"{kit} {point['device']} {quantity}"
    print(f"{label}: table {found:.5g}, op {expected:.5g}, {100 * (found / expected - 1):+.2f} %")
    assert expected > 0, f"{label} of the direct op is {expected:.3g}, not positive in the conducting sense"
    check(found, expected, label)


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("kit", POINTS)
def test_linear_step_in_bulk_falls_outside(slices, direct_ops, kit, quantity):
    table = slices(kit)
    point = POINTS[kit]
    found = linear_in_bulk(table, quantity, point)
    expected = direct_ops(kit)[quantity]
    label = f"{kit} {point['device']} {quantity} linear in Vsb"
    print(f"{label}: {found:.5g}, op {expected:.5g}, {100 * (found / expected - 1):+.2f} %")
    with pytest.raises(AssertionError):
        check(found, expected, label)


@pytest.mark.parametrize("kit", POINTS)
def test_hand_interpolation_at_nodes(slices, kit):
    table = slices(kit)
    point = POINTS[kit]
    for quantity in QUANTITIES:
        stored = table.quantities[quantity][0, 0, 0, :, DRAIN_NODES.index(point["vds"])]
        for bulk, vsb in enumerate(table.vsb):
            for gate, vgs in enumerate(table.vgs):
                assert linear_in_bulk(table, quantity, dict(point, vgs=vgs, vsb=vsb)) == stored[bulk, gate]


@pytest.mark.parametrize("direction", [1, -1])
def test_check_just_past_tolerance(direction):
    check(1 + direction * TOLERANCE * 0.999, 1.0, "just inside")
    with pytest.raises(AssertionError, match=r"[+-]4\.00 %"):
        check(1 + direction * TOLERANCE * 1.001, 1.0, "just past")
