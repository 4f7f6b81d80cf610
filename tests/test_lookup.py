import json

import numpy as np
import pytest

from pongm import lookup
from pongm.lookup import Table, TableError

KIT = "sky130"
DEVICE = "sky130_fd_pr__nfet_01v8"
SLOPE = 0.035  # volts per e-fold of id along Vgs
BODY = 0.1  # volts per e-fold of id along Vsb
CURRENT = 1e-9
CURRENT_LIKE = ("id", "gm", "gds", "gmb")
LINEAR = ("ib", "cgg", "cgs", "cgd")


def synthetic_axes():
    return {
        "corner": np.array(["tt_27", "ss_85"]),
        "process": np.array(["tt", "ss"]),
        "temp_c": np.array([27.0, 85.0]),
        "length_um": np.array([1.0, 4.0]),
        "width_um": np.array([2.0]),
        "vsb": np.array([0.0, 0.2, 0.4]),
        "vds": np.array([0.0, 0.05, 0.2, 0.6]),
        "vgs": np.array([-0.1, 0.0, 0.1, 0.2, 0.3]),
    }


def synthetic_arrays():
    """Quantities with known shapes: id, gm, gds and gmb exponential in Vgs and Vsb, the rest multilinear."""
    axes = synthetic_axes()
    corner = np.arange(2.0).reshape(2, 1, 1, 1, 1, 1)
    length = axes["length_um"].reshape(1, 2, 1, 1, 1, 1)
    vsb = axes["vsb"].reshape(1, 1, 1, 3, 1, 1)
    vds = axes["vds"].reshape(1, 1, 1, 1, 4, 1)
    vgs = axes["vgs"].reshape(1, 1, 1, 1, 1, 5)
    shape = (2, 2, 1, 3, 4, 5)

    scale = (1 + corner) / length
    current = scale * CURRENT * np.exp(vgs / SLOPE) * (1 - np.exp(-vds / 0.026)) * np.exp(-vsb / BODY)
    linear = scale * (1 + 2 * vgs + 3 * vds + 4 * vsb + 5 * vgs * vds * vsb)
    arrays = dict(axes)
    for factor, name in enumerate(CURRENT_LIKE):
        arrays[name] = np.broadcast_to(current * 10.0**-factor, shape).copy()
    for factor, name in enumerate(LINEAR):
        arrays[name] = np.broadcast_to(linear * (factor + 1), shape).copy()
    arrays.update(
        kit=np.array(KIT),
        device=np.array(DEVICE),
        polarity=np.array("n"),
        ngspice_version=np.array("45"),
        model_hashes=np.array(json.dumps({"sky130.lib.spice": "0" * 64})),
        format=np.array(1),
    )
    return arrays


def write(path, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)
    return path


@pytest.fixture
def table_path(tmp_path):
    return write(tmp_path / KIT / f"{DEVICE}.npz", synthetic_arrays())


@pytest.fixture
def table(table_path):
    return Table.load(table_path)


# Loading
def test_load_by_kit_and_device(table_path, tmp_path):
    table = lookup.load(KIT, DEVICE, root=tmp_path)
    assert (table.kit, table.device, table.polarity) == (KIT, DEVICE, "n")
    assert table.corner == ["tt_27", "ss_85"]
    assert table.shape == (2, 2, 1, 3, 4, 5)


def test_unknown_kit(tmp_path):
    with pytest.raises(TableError, match="unknown kit 'nokit'; known kits are sky130, ihp-sg13g2"):
        lookup.load("nokit", DEVICE, root=tmp_path)


def test_unknown_device(tmp_path):
    with pytest.raises(TableError, match="kit sky130 has no device 'nodevice'; it has sky130_fd_pr__nfet_01v8"):
        lookup.load(KIT, "nodevice", root=tmp_path)


@pytest.mark.parametrize(
    "key, value, message",
    [
        ("device", "sky130_fd_pr__pfet_01v8", r"holds sky130 sky130_fd_pr__pfet_01v8 \(n\), not sky130 sky130_fd_pr__nfet_01v8"),
        ("polarity", "p", r"sky130_fd_pr__nfet_01v8 \(p\), not sky130 sky130_fd_pr__nfet_01v8 \(n\)"),
    ],
)
def test_table_of_another_device(tmp_path, key, value, message):
    arrays = synthetic_arrays()
    arrays[key] = np.array(value)
    write(tmp_path / KIT / f"{DEVICE}.npz", arrays)
    with pytest.raises(TableError, match=message):
        lookup.load(KIT, DEVICE, root=tmp_path)


# Broken files
def test_missing_file(tmp_path):
    with pytest.raises(TableError, match="no table at .*sky130_fd_pr__nfet_01v8.npz"):
        lookup.load(KIT, DEVICE, root=tmp_path)


def test_truncated_file(table_path):
    content = table_path.read_bytes()
    table_path.write_bytes(content[: len(content) // 2])
    with pytest.raises(TableError, match="is not a readable npz table"):
        Table.load(table_path)


def test_garbled_file(table_path):
    table_path.write_bytes(np.random.default_rng(20240).bytes(4096))
    with pytest.raises(TableError, match=r"is not an npz table \(it has no zip header\)"):
        Table.load(table_path)


def test_empty_file(table_path):
    table_path.write_bytes(b"")
    with pytest.raises(TableError, match="is not an npz table"):
        Table.load(table_path)


def test_garbled_middle(table_path):
    content = bytearray(table_path.read_bytes())
    middle = len(content) // 2
    content[middle : middle + 64] = bytes(64)
    table_path.write_bytes(bytes(content))
    with pytest.raises(TableError, match="is not a readable npz table"):
        Table.load(table_path)


def test_single_array_file(tmp_path):
    path = tmp_path / "table.npz"
    with open(path, "wb") as handle:
        np.save(handle, np.zeros(3))
    with pytest.raises(TableError, match="is not an npz table"):
        Table.load(path)


@pytest.mark.parametrize("name", ["gm", "vgs", "corner", "temp_c", "model_hashes", "format"])
def test_missing_array(tmp_path, name):
    arrays = synthetic_arrays()
    del arrays[name]
    path = write(tmp_path / "table.npz", arrays)
    with pytest.raises(TableError, match=f"lacks {name}$"):
        Table.load(path)


def broken(name, value):
    arrays = synthetic_arrays()
    arrays[name] = value
    return arrays


@pytest.mark.parametrize(
    "arrays, message",
    [
        (broken("gds", np.zeros((2, 2, 1, 3, 4, 4))), r"gds has shape \(2, 2, 1, 3, 4, 4\), the axes give \(2, 2, 1, 3, 4, 5\)"),
        (broken("vgs", np.array([-0.1, 0.0, 0.1, 0.1, 0.3])), "axis vgs is not strictly increasing"),
        (broken("vds", np.array([0.0, 0.2, 0.05, 0.6])), "axis vds is not strictly increasing"),
        (broken("length_um", np.array([4.0, 1.0])), "axis length_um is not strictly increasing"),
        (broken("vsb", np.array([-0.2, 0.0, 0.2])), "axis vsb starts below zero"),
        (broken("temp_c", np.array([27.0])), "temp_c has 1 entries for 2 corners"),
        (broken("corner", np.array(["tt_27", "tt_27"])), "corner names repeat"),
        (broken("format", np.array(2)), "this reader takes format 1"),
        (broken("polarity", np.array("x")), "polarity is 'x'"),
        (broken("model_hashes", np.array("{not json")), "model_hashes is not JSON"),
        (broken("kit", np.array(3.0)), "metadata kit must be a single string"),
    ],
)
def test_invalid_table(tmp_path, arrays, message):
    path = write(tmp_path / "table.npz", arrays)
    with pytest.raises(TableError, match=message):
        Table.load(path)


def test_not_finite_quantity(tmp_path):
    arrays = synthetic_arrays()
    arrays["gm"][0, 0, 0, 0, 0, 0] = np.nan
    path = write(tmp_path / "table.npz", arrays)
    with pytest.raises(TableError, match="gm must hold finite floats"):
        Table.load(path)


# Grid points
@pytest.mark.parametrize("quantity", lookup.QUANTITIES)
def test_grid_points_exact(table, quantity):
    stored = table.quantities[quantity]
    vsb, vds, vgs = np.meshgrid(table.vsb, table.vds, table.vgs, indexing="ij")
    for corner_index, corner in enumerate(table.corner):
        for length_index, length in enumerate(table.length_um):
            found = table.lookup(quantity, corner, length, 2.0, vgs, vds, vsb)
            assert np.array_equal(found, stored[corner_index, length_index, 0])


def test_scalar_grid_point(table):
    value = table.lookup("id", "ss_85", 4.0, 2.0, vgs=0.2, vds=0.6, vsb=0.4)
    assert isinstance(value, float)
    assert value == table.quantities["id"][1, 1, 0, 2, 3, 3]


# Interpolation
def expected_current(quantity, vgs, vds, vsb, corner=0, length=1.0):
    """The synthetic current-like quantity, exact along Vgs and Vsb."""
    factor = 10.0 ** -CURRENT_LIKE.index(quantity)
    return (1 + corner) / length * factor * CURRENT * np.exp(vgs / SLOPE) * (1 - np.exp(-vds / 0.026)) * np.exp(-vsb / BODY)


@pytest.mark.parametrize("quantity", CURRENT_LIKE)
def test_exponential_recovered(table, quantity):
    vgs, vsb = np.meshgrid(np.linspace(-0.1, 0.3, 41), np.linspace(0, 0.4, 21), indexing="ij")
    found = table.lookup(quantity, "tt_27", 1.0, 2.0, vgs, vds=0.6, vsb=vsb)
    expected = expected_current(quantity, vgs, 0.6, vsb)
    assert np.max(np.abs(found / expected - 1)) < 1e-6


def test_exponential_not_linear(table):
    # A linear step would sit 2.2 times too high halfway between 0.1 V and 0.2 V
    found = table.lookup("id", "tt_27", 1.0, 2.0, vgs=0.15, vds=0.6)
    below, above = (table.lookup("id", "tt_27", 1.0, 2.0, vgs=vgs, vds=0.6) for vgs in (0.1, 0.2))
    assert found == pytest.approx(np.sqrt(below * above), rel=1e-12, abs=0)
    assert found < 0.8 * (below + above) / 2


@pytest.mark.parametrize("quantity", CURRENT_LIKE)
def test_exponential_not_linear_along_bulk(table, quantity):
    # Two e-folds apart, so a linear step would sit 54 % high halfway between 0.2 V and 0.4 V
    found = table.lookup(quantity, "tt_27", 1.0, 2.0, vgs=0.1, vds=0.2, vsb=0.3)
    below, above = (table.lookup(quantity, "tt_27", 1.0, 2.0, vgs=0.1, vds=0.2, vsb=vsb) for vsb in (0.2, 0.4))
    assert found == pytest.approx(np.sqrt(below * above), rel=1e-12, abs=0)
    assert found < 0.7 * (below + above) / 2


@pytest.mark.parametrize("quantity", LINEAR)
def test_multilinear_recovered(table, quantity):
    vgs, vds, vsb = np.meshgrid(np.linspace(-0.1, 0.3, 9), np.linspace(0, 0.6, 7), np.linspace(0, 0.4, 5), indexing="ij")
    factor = LINEAR.index(quantity) + 1
    expected = 2 / 4 * factor * (1 + 2 * vgs + 3 * vds + 4 * vsb + 5 * vgs * vds * vsb)
    found = table.lookup(quantity, "ss_85", 4.0, 2.0, vgs, vds, vsb)
    assert np.allclose(found, expected, rtol=1e-12, atol=0)


@pytest.mark.parametrize("quantity", CURRENT_LIKE)
def test_current_like_linear_along_drain(table, quantity):
    # Vgs and Vsb off the grid as well, so the logarithmic steps around the linear one are checked by hand
    def node(vgs, vds, vsb):
        return table.lookup(quantity, "tt_27", 1.0, 2.0, vgs=vgs, vds=vds, vsb=vsb)

    drain = 1 / 3
    gate = 0.25
    bulk = 0.75
    logarithm = {}
    for vsb in (0.0, 0.2):
        values = [(1 - drain) * node(vgs, 0.05, vsb) + drain * node(vgs, 0.2, vsb) for vgs in (0.1, 0.2)]
        logarithm[vsb] = (1 - gate) * np.log(values[0]) + gate * np.log(values[1])
    expected = np.exp((1 - bulk) * logarithm[0.0] + bulk * logarithm[0.2])
    assert node(0.125, 0.1, 0.15) == pytest.approx(expected, rel=1e-12, abs=0)

    # On this coarse synthetic grid the linear step sits 7.8 % below the curved 1 - exp(-Vds/Vt)
    exact = expected_current(quantity, 0.1, 0.1, 0.0)
    assert node(0.1, 0.1, 0.0) == pytest.approx(exact * 0.9221, rel=1e-4, abs=0)


@pytest.mark.parametrize("axis", ["vgs", "vsb"])
def test_linear_where_not_positive(tmp_path, axis):
    arrays = synthetic_arrays()
    # Below zero (leakage at the foot of Vgs, or GIDL) against a positive neighbour
    low, high = (0, 0, 0, 0, 1, 0), (0, 0, 0, 0, 1, 1)
    if axis == "vsb":
        high = (0, 0, 0, 1, 1, 0)
    for quantity in CURRENT_LIKE:
        arrays[quantity][low] = -2e-15
        arrays[quantity][high] = 6e-15
    table = Table.load(write(tmp_path / "table.npz", arrays))
    point = {"vgs": -0.075, "vds": 0.05, "vsb": 0.0} if axis == "vgs" else {"vgs": -0.1, "vds": 0.05, "vsb": 0.05}
    for quantity in CURRENT_LIKE:
        assert table.lookup(quantity, "tt_27", 1.0, 2.0, **point) == pytest.approx(0.0, abs=1e-27)
    assert table.lookup("id", "tt_27", 1.0, 2.0, vgs=0.05, vds=0.0) == 0.0
    assert table.lookup("id", "tt_27", 1.0, 2.0, vgs=0.05, vds=0.0, vsb=0.1) == 0.0


# A zero neighbour must take the linear step as a negative one does, since exp(log(0)) gives 0 however near the
# other node the point lies. Each case sets the two nodes around one point, on one side or the other.
@pytest.mark.parametrize("value", [0.0, -1e-15], ids=["zero", "negative"])
@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("axis", ["vgs", "vsb"])
def test_linear_where_one_neighbour_is_not_positive(tmp_path, axis, side, value):
    arrays = synthetic_arrays()
    if axis == "vgs":
        nodes = (0, 0, 0, 0, 1, 0), (0, 0, 0, 0, 1, 1)
        point = {"vgs": -0.075, "vds": 0.05, "vsb": 0.0}
    else:
        nodes = (0, 0, 0, 0, 1, 0), (0, 0, 0, 1, 1, 0)
        point = {"vgs": -0.1, "vds": 0.05, "vsb": 0.05}
    below, above = (value, 6e-15) if side == "below" else (6e-15, value)
    for quantity in CURRENT_LIKE:
        arrays[quantity][nodes[0]] = below
        arrays[quantity][nodes[1]] = above
    table = Table.load(write(tmp_path / "table.npz", arrays))

    # A quarter of the way from the lower node. The approx comparisons of this file set abs, because the
    # default absolute tolerance of 1e-12 would pass any of these femtoampere figures, 0 included.
    expected = 0.75 * below + 0.25 * above
    for quantity in CURRENT_LIKE:
        found = table.lookup(quantity, "tt_27", 1.0, 2.0, **point)
        assert found == pytest.approx(expected, rel=1e-12, abs=0), f"{quantity} along {axis}"


def test_axis_ends_included(table):
    for vgs, vds, vsb in [(-0.1, 0.0, 0.0), (0.3, 0.6, 0.4)]:
        assert np.isfinite(table.lookup("gm", "tt_27", 1.0, 2.0, vgs, vds, vsb))


# Points outside the table
@pytest.mark.parametrize(
    "axis, value",
    [
        ("vgs", -0.100001),
        ("vgs", 0.300001),
        ("vds", -0.000001),
        ("vds", 0.600001),
        ("vsb", -0.000001),
        ("vsb", 0.400001),
    ],
)
def test_outside_swept_axes(table, axis, value):
    point = {"vgs": 0.1, "vds": 0.2, "vsb": 0.2, axis: value}
    low, high = table.axes[axis][0], table.axes[axis][-1]
    message = f"{axis} = {value:g} V is outside the table, {low:g} to {high:g} V"
    with pytest.raises(TableError, match=message):
        table.lookup("gm", "tt_27", 1.0, 2.0, **point)


def test_outside_in_an_array(table):
    with pytest.raises(TableError, match="vgs = 0.31 V is outside"):
        table.lookup("id", "tt_27", 1.0, 2.0, vgs=[0.1, 0.2, 0.31], vds=0.2)


def test_not_finite_point(table):
    with pytest.raises(TableError, match="vds must be finite"):
        table.lookup("id", "tt_27", 1.0, 2.0, vgs=0.1, vds=np.nan)


def test_size_within_tolerance(table):
    assert table.lookup("gm", "tt_27", 1.0 + 5e-10, 2.0 - 5e-10, 0.1, 0.2) == table.lookup("gm", "tt_27", 1.0, 2.0, 0.1, 0.2)


@pytest.mark.parametrize(
    "corner, length, width, message",
    [
        ("ff_m40", 1.0, 2.0, "corner 'ff_m40' is not in the table; it has tt_27, ss_85"),
        ("tt", 1.0, 2.0, "corner 'tt' is not in the table"),
        ("tt_27", 2.0, 2.0, "length_um 2 is not in the table; it has 1, 4"),
        ("tt_27", 1.0 + 2e-9, 2.0, "length_um 1 is not in the table; it has 1, 4"),
        ("tt_27", 1.0, 3.0, "width_um 3 is not in the table; it has 2"),
    ],
)
def test_size_or_corner_not_in_table(table, corner, length, width, message):
    with pytest.raises(TableError, match=message):
        table.lookup("id", corner, length, width, vgs=0.1, vds=0.2)


def test_unknown_quantity(table):
    with pytest.raises(TableError, match="unknown quantity 'vth'"):
        table.lookup("vth", "tt_27", 1.0, 2.0, vgs=0.1, vds=0.2)
