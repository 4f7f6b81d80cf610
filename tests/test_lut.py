import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from pongm import cli, kits, lut

# The cases are our own output, written by
#   python3 -m pongm lut --slice --out tests/cases/lut
CASES = Path(__file__).resolve().parent / "cases" / "lut"

# A rebuilt slice passes when |new - case| <= RELATIVE * |case| + FLOOR * max |case| for every
# quantity, and for currents never below CURRENT_FLOOR, since ngspice settles currents to abstol only
RELATIVE = 1e-6
FLOOR = 1e-9
CURRENT_FLOOR = 2e-15

DEVICES = [(kit.name, device.name) for kit in kits.KITS.values() for device in kit.devices]
AXES = ("length_um", "width_um", "corner", "process", "temp_c", "vsb", "vds", "vgs")
METADATA = ("kit", "device", "polarity", "format")


# Slices against the cases

def slice_mismatches(case, new):
    """Every way a rebuilt slice differs from its case beyond the limits; an empty list passes."""
    missing = sorted(set(case) ^ set(new))
    found = [f"{name} is in only one of the two" for name in missing]
    for name in AXES + METADATA:
        if name in case and name in new and not np.array_equal(new[name], case[name]):
            found.append(f"{name} differs from the case")
    if "model_hashes" in case and "model_hashes" in new:
        if json.loads(str(new["model_hashes"])) != json.loads(str(case["model_hashes"])):
            found.append("the model files changed")
    for quantity in lut.QUANTITIES:
        if quantity not in case or quantity not in new:
            continue
        expected = case[quantity]
        limit = RELATIVE * np.abs(expected) + FLOOR * np.abs(expected).max()
        if quantity in ("id", "ib"):
            limit = np.maximum(limit, CURRENT_FLOOR)
        worst = (np.abs(new[quantity] - expected) - limit).max()
        if worst > 0:
            found.append(f"{quantity} differs from the case by {worst:.3g} beyond the limit")
    return found


def read_case(kit="sky130", device="sky130_fd_pr__nfet_01v8"):
    with np.load(CASES / kit / f"{device}.npz") as case:
        return {name: case[name] for name in case.files}


@pytest.mark.parametrize("kit, device", DEVICES)
def test_slice_matches_case(kit, device, lut_slice):
    case_path = CASES / kit / f"{device}.npz"
    assert case_path.is_file(), f"{case_path} is missing"
    built = lut_slice(kit, device)
    with np.load(built) as new:
        mismatches = slice_mismatches(read_case(kit, device), {name: new[name] for name in new.files})
    assert not mismatches, "; ".join(mismatches)


# Each limit is hit where it dominates: the relative term at the largest gds,
# the floor at the smallest gm, and the current floor at the smallest id
LIMITS = {
    "relative": ("gds", np.argmax),
    "floor": ("gm", np.argmin),
    "current floor": ("id", np.argmin),
}


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("limit", LIMITS)
def test_one_value_just_past_its_limit(limit, direction):
    case = read_case()
    quantity, pick = LIMITS[limit]
    index = np.unravel_index(pick(np.abs(case[quantity])), case[quantity].shape)
    terms = {
        "relative": RELATIVE * abs(case[quantity][index]),
        "floor": FLOOR * np.abs(case[quantity]).max(),
        "current floor": CURRENT_FLOOR if quantity in ("id", "ib") else 0.0,
    }
    assert max(terms, key=terms.get) == limit
    allowed = terms["relative"] + terms["floor"] if limit != "current floor" else CURRENT_FLOOR

    for factor, expected in ((0.999, []), (1.001, [quantity])):
        moved = {name: value.copy() for name, value in case.items()}
        moved[quantity][index] += direction * factor * allowed
        reported = [message.split()[0] for message in slice_mismatches(case, moved)]
        assert reported == expected, f"{quantity} moved by {factor} of its limit of {allowed:.3g}"


def test_changed_axis_hash_and_missing_array_are_reported():
    case = read_case()
    moved = dict(case, vgs=case["vgs"] + 0.001, model_hashes=np.array(json.dumps({"sky130.lib.spice": "0" * 64})))
    del moved["cgd"]
    assert slice_mismatches(case, moved) == [
        "cgd is in only one of the two",
        "vgs differs from the case",
        "the model files changed",
    ]


@pytest.mark.parametrize("kit, device", DEVICES)
def test_case_schema(kit, device):
    with np.load(CASES / kit / f"{device}.npz") as case:
        grid = lut.slice_grid(kit, device)
        for quantity in lut.QUANTITIES:
            assert case[quantity].shape == grid.shape
            assert case[quantity].dtype == np.float64
        assert str(case["corner"][0]) == "tt_27"
        assert int(case["format"]) == lut.FORMAT
        assert str(case["polarity"]) == kits.device(kit, device).polarity
        assert str(case["ngspice_version"]).startswith("ngspice-")

        # Conducting sense: current and conductances grow with Vgs at Vds above zero
        current = case["id"][0, 0, 0, 0, 1:]
        assert (current > 0).all() and (np.diff(current, axis=-1) > 0).all()
        for quantity in ("gm", "gds", "gmb", "cgg", "cgs", "cgd"):
            assert (case[quantity][0, 0, 0, 0, 1:] > 0).all(), f"{quantity} is not positive"


# A failed run

def test_failed_run_stops_the_build_and_names_its_log(tmp_path, monkeypatch):
    grid = dataclasses.replace(lut.slice_grid("ihp-sg13g2", "sg13_lv_nmos"), length_um=(0.5, 1, 2))

    # Deliberate test bug: a copy of the IHP kit whose device names a subcircuit that does not exist
    ihp = kits.kit("ihp-sg13g2")
    planted = dataclasses.replace(ihp, devices=(kits.Device("sg13_planted_bad_nmos", "n"),))
    monkeypatch.setitem(kits.KITS, "ihp-sg13g2", planted)
    path = tmp_path / "planted.npz"
    with pytest.raises(lut.LutError, match=r"see (\S+\.log)") as failure:
        lut.build("ihp-sg13g2", "sg13_planted_bad_nmos", grid, path, jobs=2)

    log = Path(str(failure.value).rsplit("see ", 1)[1])
    assert log.is_file()
    assert "sg13_planted_bad_nmos" in log.read_text()
    assert not path.exists()


def test_large_sg13g2_pmos_needs_no_stepping(tmp_path, capfd):
    # With the gate on a voltage source these points fell back to gmin stepping or a transient op
    grid = dataclasses.replace(
        lut.slice_grid("ihp-sg13g2", "sg13_lv_pmos"), length_um=(10,), width_um=(4,), vds=(0.45, 1.0)
    )
    lut.build("ihp-sg13g2", "sg13_lv_pmos", grid, tmp_path / "large.npz")
    assert "stepping" not in capfd.readouterr().err


def test_short_sweep_fails(tmp_path):
    grid = lut.slice_grid("ihp-sg13g2", "sg13_lv_nmos")
    sweep = tmp_path / "vsb0.txt"
    rows = len(grid.vds) * len(grid.vgs) - 1
    np.savetxt(sweep, np.zeros((rows, 9)))
    with pytest.raises(lut.LutError, match=f"stopped after {rows} of {rows + 1} points; see run.log"):
        lut.read_sweep(sweep, grid, 1, "run.log")


def test_off_grid_bias_fails(tmp_path):
    grid = lut.slice_grid("ihp-sg13g2", "sg13_lv_nmos")
    data = np.zeros((len(grid.vds) * len(grid.vgs), 9))
    data[:, 3] = np.tile(grid.vgs, len(grid.vds)) + 0.001
    data[:, 4] = np.repeat(grid.vds, len(grid.vgs))
    sweep = tmp_path / "vsb0.txt"
    np.savetxt(sweep, data)
    with pytest.raises(lut.LutError, match="off the grid"):
        lut.read_sweep(sweep, grid, 1, "run.log")


# Corners from the limits files

def test_corners_of_both_kits():
    expected = (("tt", 27.0), ("ss", 85.0), ("ff", -40.0), ("ss", -40.0), ("ff", 85.0))
    for kit in ("sky130", "ihp-sg13g2"):
        corners = lut.read_corners(kit)
        assert corners == expected
        assert [lut.corner_name(*corner) for corner in corners] == ["tt_27", "ss_85", "ff_m40", "ss_m40", "ff_85"]


def write_limits(folder, name, text):
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.limits.toml").write_text(text)


def corner(process, temp):
    return f'[[corner]]\nname = "{process}"\nprocess = "{process}"\nvdd = 1.8\ntemp = {temp}\n\n'


def test_corners_are_deduplicated_in_order(tmp_path):
    write_limits(tmp_path, "a", 'kit = "sky130"\n' + corner("tt", 27) + corner("ss", 85) + corner("ff", -40))
    write_limits(tmp_path, "b", 'kit = "sky130"\n' + corner("ss", 85) + corner("tt", 27))
    write_limits(tmp_path, "c", 'kit = "ihp-sg13g2"\n' + corner("tt", 0))
    assert lut.read_corners("sky130", tmp_path) == (("tt", 27), ("ss", 85), ("ff", -40), ("ss", -40), ("ff", 85))
    assert lut.read_corners("ihp-sg13g2", tmp_path) == (("tt", 0),)


def test_garbled_limits_file_fails(tmp_path):
    write_limits(tmp_path, "a", 'kit = "sky130"\n' + corner("tt", 27))
    write_limits(tmp_path, "garbled", 'kit = "sky130"\n[[corner]\nprocess = tt\n')
    with pytest.raises(lut.LutError, match="garbled.limits.toml is not valid TOML"):
        lut.read_corners("sky130", tmp_path)


def test_limits_file_without_kit_fails(tmp_path):
    write_limits(tmp_path, "a", corner("tt", 27))
    with pytest.raises(lut.LutError, match="a.limits.toml has no kit key"):
        lut.read_corners("sky130", tmp_path)


def test_corner_without_temp_fails(tmp_path):
    write_limits(tmp_path, "a", 'kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(lut.LutError, match="a corner without a process and a numeric temp"):
        lut.read_corners("sky130", tmp_path)


def test_kit_without_limits_fails(tmp_path):
    write_limits(tmp_path, "a", 'kit = "ihp-sg13g2"\n' + corner("tt", 27))
    with pytest.raises(lut.LutError, match="no limits file .* is for kit sky130"):
        lut.read_corners("sky130", tmp_path)
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        lut.read_corners("nokit", tmp_path)


# Grids

@pytest.mark.parametrize("kit, device", DEVICES)
def test_default_grid(kit, device):
    grid = lut.default_grid(kit, device)
    assert grid.table_bytes < 150e6
    assert grid.corners == lut.read_corners(kit)
    assert grid.vds[0] == 0 and grid.vds[-1] == kits.kit(kit).vdd_max
    fine = [value for value in grid.vds if value <= 0.2]
    assert np.allclose(np.diff(fine), 0.005)
    assert np.allclose(np.diff(grid.vgs), 0.01)
    assert grid.vsb[0] == 0


def test_sg13g2_nmos_reaches_below_zero():
    assert lut.default_grid("ihp-sg13g2", "sg13_lv_nmos").vgs[0] < 0
    assert lut.slice_grid("ihp-sg13g2", "sg13_lv_nmos").vgs[0] < 0


def test_sg13g2_thick_oxide_nmos_grid():
    grid = lut.default_grid("ihp-sg13g2", "sg13_hv_nmos")
    assert grid.length_um == (0.45, 1, 2, 5, 10, 20) and grid.width_um == (1, 4)
    assert (grid.vgs[0], grid.vgs[-1]) == (-0.1, 1.2)
    assert lut.default_grid("ihp-sg13g2", "sg13_lv_nmos").length_um == (0.13, 0.25, 0.5, 1, 2, 4, 10)
    hashes = json.loads(str(read_case("ihp-sg13g2", "sg13_hv_nmos")["model_hashes"]))
    assert "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" in hashes
    assert not any("moslv" in name or "cornerMOSlv" in name for name in hashes)


def test_grid_checks_its_axes():
    grid = lut.slice_grid("sky130", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(lut.LutError, match="vds must be strictly increasing"):
        dataclasses.replace(grid, vds=(0.1, 0.1))
    with pytest.raises(lut.LutError, match="must not be negative"):
        dataclasses.replace(grid, vsb=(-0.1,))
    with pytest.raises(lut.LutError, match="corners is empty"):
        dataclasses.replace(grid, corners=())


def test_cli_unknown_kit_fails(capsys):
    assert cli.main(["lut", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
