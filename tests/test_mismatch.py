import copy
import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pongm import cli, kits, lut, mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
AREAS = [0.5, 2, 5, 16, 50]


# Line fit

def test_fit_recovers_exact_slope():
    sigmas = [4.7 / math.sqrt(area) for area in AREAS]
    fit = mismatch.fit_line(AREAS, sigmas, [200] * 5)
    assert fit["value"] == pytest.approx(4.7, rel=1e-12)
    assert fit["standard_error"] == pytest.approx(0, abs=1e-12)
    assert fit["residuals_pct"] == pytest.approx([0] * 5, abs=1e-9)
    assert fit["with_intercept"]["slope"] == pytest.approx(4.7, rel=1e-9)
    assert fit["with_intercept"]["intercept"] == pytest.approx(0, abs=1e-9)


def test_fit_with_intercept_recovers_a_floor():
    sigmas = [0.3 + 4.7 / math.sqrt(area) for area in AREAS]
    check = mismatch.fit_line(AREAS, sigmas, [200] * 5)["with_intercept"]
    assert check["slope"] == pytest.approx(4.7, rel=1e-9)
    assert check["intercept"] == pytest.approx(0.3, rel=1e-9)


def test_fit_on_sampled_sigmas_and_its_error():
    # Pair differences drawn at each area with a known A, fitted many times over
    generator = np.random.default_rng(7)
    slope = 5.0
    pairs = 200
    values, errors, sampling = [], [], []
    for _ in range(400):
        sigmas = [generator.normal(0, slope / math.sqrt(area), pairs).std(ddof=1) for area in AREAS]
        fit = mismatch.fit_line(AREAS, sigmas, [pairs] * 5)
        values.append(fit["value"])
        errors.append(fit["standard_error"])
        sampling.append(fit["sampling_error"])

    # The expected error of the mean of five sigma*sqrt(WL), each known to 1/sqrt(2(N-1))
    expected = slope / math.sqrt(2 * (pairs - 1)) / math.sqrt(5)
    assert np.mean(values) == pytest.approx(slope, rel=0.01)
    assert np.std(values) == pytest.approx(expected, rel=0.15)
    assert np.mean(sampling) == pytest.approx(expected, rel=0.05)
    assert np.sqrt(np.mean(np.square(errors))) == pytest.approx(expected, rel=0.15)
    assert abs(values[0] - slope) < 4 * errors[0]


def test_fit_rejects_bad_input():
    with pytest.raises(mismatch.MismatchError, match="at least two geometries"):
        mismatch.fit_line([1], [1], [10])
    with pytest.raises(mismatch.MismatchError, match="positive areas"):
        mismatch.fit_line([1, -2], [1, 1], [10, 10])
    with pytest.raises(mismatch.MismatchError, match="positive areas"):
        mismatch.fit_line([1, 2], [1, float("nan")], [10, 10])


# Records

NFET = "sky130_fd_pr__nfet_01v8"
NMOS = "sg13_lv_nmos"


def place(tmp_path, kit, text):
    path = tmp_path / kit / "mismatch.json"
    path.parent.mkdir(parents=True)
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    return tmp_path


def committed(kit):
    return json.loads(mismatch.path_of(kit).read_text())


def place_record(tmp_path, record):
    return place(tmp_path, record["kit"], json.dumps(record))


def row_of(record, device, width_um, length_um):
    for row in record["devices"][device]["geometries"]:
        if (row["width_um"], row["length_um"]) == (width_um, length_um):
            return row
    raise AssertionError(f"no row W={width_um} L={length_um}")


@pytest.mark.parametrize("kit", list(kits.KITS))
def test_committed_record_is_complete(kit):
    record = mismatch.load(kit)
    assert record["generator"] == "pongm mismatch"
    assert record["command"].startswith("python3 -m pongm mismatch")
    assert not record["commit"].endswith("-dirty"), "the record was made from a tree with uncommitted changes"
    assert record["ngspice_version"].startswith("ngspice-")
    assert record["model_hashes"] == lut.kit_model_hashes(kits.kit(kit), [mismatch.MISMATCH_PROCESS[kit]], kits.default_pdk_root()), "the model files changed"
    for device in kits.kit(kit).devices:
        entry = record["devices"][device.name]
        assert entry["width_um"] == list(mismatch.grid_of(kit, device.name)["width_um"])
        assert entry["length_um"] == list(mismatch.grid_of(kit, device.name)["length_um"])
        for row in entry["geometries"]:
            assert row["pairs"] == mismatch.PAIRS
            assert row["stepping_notes"] == 0, f"{device.name} W={row['width_um']} L={row['length_um']} needed stepping"
            assert 1.1 < row["weak_slope_factor"] < 2, f"{device.name} W={row['width_um']} L={row['length_um']} is not in weak inversion at its dVT point"


@pytest.mark.parametrize("kit, device", [(kit.name, device.name) for kit in kits.KITS.values() for device in kit.devices])
def test_grid_holds_the_tables_fingers_and_lengths(kit, device):
    grid = mismatch.grid_of(kit, device)
    assert set(lut.widths_um(kit, device)) <= set(grid["width_um"])
    assert set(lut.lengths_um(kit, device)) <= set(grid["length_um"])


def test_thick_oxide_nmos_record_names_its_own_library():
    record = mismatch.load("ihp-sg13g2")
    entry = record["devices"]["sg13_hv_nmos"]
    assert entry["model_line"] == ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch"
    assert entry["section"] == "mos_tt_mismatch"
    assert "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib" in record["model_hashes"]
    assert entry["length_um"][0] == 0.45
    assert [row["seeds"][0] for row in entry["geometries"]][:2] == [2001, 2006]
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        assert "model_line" not in record["devices"][name]


def test_thick_oxide_nmos_without_its_model_line_fails(tmp_path):
    record = committed("ihp-sg13g2")
    del record["devices"]["sg13_hv_nmos"]["model_line"]
    folder = place(tmp_path, "ihp-sg13g2", json.dumps(record))
    with pytest.raises(mismatch.MismatchError, match="sg13_hv_nmos has no model_line"):
        mismatch.load("ihp-sg13g2", folder)


def test_grid_holds_the_hand_sized_input_pair():
    grid = mismatch.GRID["sky130"]
    assert 4 in grid["width_um"] and 8 in grid["length_um"]


def test_missing_record_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="mismatch.json is missing; run make mismatch"):
        mismatch.load("sky130", tmp_path)


def test_truncated_record_fails(tmp_path):
    text = mismatch.path_of("sky130").read_text()
    folder = place(tmp_path, "sky130", text[: len(text) // 2])
    with pytest.raises(mismatch.MismatchError, match=r"is not valid JSON \(truncated or garbled\)"):
        mismatch.load("sky130", folder)


def test_garbled_record_fails(tmp_path):
    folder = place(tmp_path, "sky130", (CASES / "garbled.json").read_bytes())
    with pytest.raises(mismatch.MismatchError, match=r"is not valid JSON \(truncated or garbled\)"):
        mismatch.load("sky130", folder)


def test_record_of_the_first_format_fails(tmp_path):
    # One A for every size, as the first format held it
    folder = place(tmp_path, "sky130", (CASES / "format1.json").read_text())
    with pytest.raises(mismatch.MismatchError, match="has format 1, expected 2; run make mismatch"):
        mismatch.load("sky130", folder)
    with pytest.raises(mismatch.MismatchError, match="has format 1"):
        mismatch.coefficients("sky130", NFET, 4, 8, folder)


@pytest.mark.parametrize("value", [1, 3, "2", True], ids=["one", "three", "text", "boolean"])
def test_record_of_another_format_fails(tmp_path, value):
    # The committed record with only its format changed, so the format check alone can refuse it
    record = committed("sky130")
    record["format"] = value
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match=rf"has format {re.escape(repr(value))}, expected 2; run make mismatch"):
        mismatch.load("sky130", folder)
    with pytest.raises(mismatch.MismatchError, match="has format"):
        mismatch.sigma("sky130", NFET, 4, 8, folder)


def test_record_of_the_other_kit_fails(tmp_path):
    folder = place(tmp_path, "ihp-sg13g2", mismatch.path_of("sky130").read_text())
    with pytest.raises(mismatch.MismatchError, match="is for kit 'sky130', not ihp-sg13g2"):
        mismatch.load("ihp-sg13g2", folder)


BAD_VALUES = [
    pytest.param(0, "a finite number above zero", id="zero"),
    pytest.param(-1.2, "a finite number above zero", id="negative"),
    pytest.param(True, "a finite number above zero", id="boolean"),
    pytest.param(float("nan"), "a finite number above zero", id="nan"),
    pytest.param(float("inf"), "a finite number above zero", id="infinite"),
    pytest.param("0.9", "a finite number above zero", id="text"),
    pytest.param(None, "a finite number above zero", id="null"),
]


@pytest.mark.parametrize("value, message", BAD_VALUES)
@pytest.mark.parametrize("field", ["sigma_dvt_mv", "sigma_dbeta_pct", "sigma_dvt_error_mv"])
def test_bad_sigma_fails(tmp_path, field, value, message):
    record = committed("ihp-sg13g2")
    row_of(record, NMOS, 4, 1)[field] = value
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match=rf"sg13_lv_nmos geometry W=4 L=1: {field} must be {message}"):
        mismatch.load("ihp-sg13g2", folder)
    with pytest.raises(mismatch.MismatchError, match=field):
        mismatch.sigma("ihp-sg13g2", NMOS, 4, 1, folder)


@pytest.mark.parametrize("value, message", BAD_VALUES)
@pytest.mark.parametrize("field", ["width_um", "length_um"])
def test_bad_geometry_row_fails(tmp_path, field, value, message):
    record = committed("sky130")
    row_of(record, NFET, 2, 4)[field] = value
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match=rf"sky130_fd_pr__nfet_01v8 geometry W=2 L=4: {field} must be {message}"):
        mismatch.load("sky130", folder)


@pytest.mark.parametrize("value, message", BAD_VALUES)
def test_bad_grid_axis_fails(tmp_path, value, message):
    record = committed("sky130")
    record["devices"][NFET]["length_um"][3] = value
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="sky130_fd_pr__nfet_01v8: length_um must hold finite numbers above zero"):
        mismatch.load("sky130", folder)


@pytest.mark.parametrize("value, message", BAD_VALUES)
def test_bad_summary_coefficient_fails(tmp_path, value, message):
    # The Pelgrom summary is not used for sizing, yet a record holding a zero or a boolean there is garbled
    record = committed("sky130")
    record["devices"]["sky130_fd_pr__pfet_01v8"]["pelgrom_summary"]["a_vt_mv_um"]["value"] = value
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match=rf"pfet_01v8 pelgrom_summary a_vt_mv_um: value must be {message}"):
        mismatch.load("sky130", folder)


@pytest.mark.parametrize("value", [0, 1, True, 2.0, "1000", float("nan")])
def test_bad_pair_count_fails(tmp_path, value):
    record = committed("sky130")
    row_of(record, NFET, 1, 0.5)["pairs"] = value
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="W=1 L=0.5: pairs must be a whole number of at least 2"):
        mismatch.load("sky130", folder)


def test_pair_count_other_than_the_method_fails(tmp_path):
    record = committed("sky130")
    row_of(record, NFET, 1, 0.5)["pairs"] = 999
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="999 pairs, the method says 1000"):
        mismatch.load("sky130", folder)


def test_correlation_past_one_fails(tmp_path):
    record = committed("sky130")
    row_of(record, NFET, 1, 0.5)["correlation_dvt_dbeta"] = -1.0001
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="correlation_dvt_dbeta must be a number from -1 to 1"):
        mismatch.load("sky130", folder)


def test_missing_sigma_fails(tmp_path):
    record = committed("sky130")
    del row_of(record, NFET, 10, 20)["sigma_dvt_mv"]
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="W=10 L=20 has no sigma_dvt_mv"):
        mismatch.load("sky130", folder)
    with pytest.raises(mismatch.MismatchError, match="W=10 L=20 has no sigma_dvt_mv"):
        mismatch.coefficients("sky130", NFET, 4, 8, folder)


def test_unknown_field_fails(tmp_path):
    record = committed("sky130")
    row_of(record, NFET, 10, 20)["a_vt_mv_um"] = 4.8
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="W=10 L=20 has unknown fields a_vt_mv_um"):
        mismatch.load("sky130", folder)


def test_missing_geometry_fails(tmp_path):
    record = committed("sky130")
    rows = record["devices"][NFET]["geometries"]
    rows.remove(row_of(record, NFET, 4, 8))
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="the grid of 4 widths and 7 lengths needs 28 geometries, found 27"):
        mismatch.load("sky130", folder)


@pytest.mark.parametrize("count", [1, 27, 29], ids=["single", "last_missing", "extra"])
def test_geometry_count_off_the_grid_fails(tmp_path, count):
    # Residuals and seeds stay consistent with the rows, so only the count against the grid can refuse them
    record = committed("sky130")
    entry = record["devices"][NFET]
    rows = entry["geometries"][:count]
    if count > len(rows):
        extra = copy.deepcopy(rows[-1])
        extra["seeds"] = [1 + max(seed for row in rows for seed in row["seeds"])]
        rows.append(extra)
    entry["geometries"] = rows
    for summary in entry["pelgrom_summary"].values():
        summary["residuals_pct"] = (summary["residuals_pct"] + [0.0])[:count]
    folder = place_record(tmp_path, record)
    message = f"the grid of 4 widths and 7 lengths needs 28 geometries, found {count}$"
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.load("sky130", folder)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.coefficients("sky130", NFET, 1, 0.5, folder)


def test_geometry_off_the_grid_fails(tmp_path):
    record = committed("sky130")
    row_of(record, NFET, 4, 8)["length_um"] = 7
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="W=4 L=8: found W=4 L=7 in its place"):
        mismatch.load("sky130", folder)


def test_geometries_out_of_order_fail(tmp_path):
    record = committed("sky130")
    rows = record["devices"][NFET]["geometries"]
    rows[0], rows[1] = rows[1], rows[0]
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="W=1 L=0.5: found W=1 L=1 in its place"):
        mismatch.load("sky130", folder)


def test_axis_that_does_not_rise_fails(tmp_path):
    record = committed("sky130")
    lengths = record["devices"][NFET]["length_um"]
    lengths[0], lengths[1] = lengths[1], lengths[0]
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="length_um must rise strictly"):
        mismatch.load("sky130", folder)


def test_seed_used_twice_fails(tmp_path):
    record = committed("sky130")
    rows = record["devices"][NFET]["geometries"]
    rows[1]["seeds"][0] = rows[0]["seeds"][0]
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="a seed is used twice"):
        mismatch.load("sky130", folder)


def test_repeat_that_differed_fails(tmp_path):
    record = committed("sky130")
    record["devices"][NFET]["repeat"]["identical"] = False
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="the repeated run did not give the same draws"):
        mismatch.load("sky130", folder)


def test_missing_device_fails(tmp_path):
    record = committed("ihp-sg13g2")
    del record["devices"]["sg13_lv_pmos"]
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="has no entry for sg13_lv_pmos"):
        mismatch.load("ihp-sg13g2", folder)


def test_record_without_the_other_device_fails(tmp_path):
    # Asking for the nfet still reads the whole record, so one that lost the pfet is refused
    record = committed("sky130")
    del record["devices"]["sky130_fd_pr__pfet_01v8"]
    folder = place_record(tmp_path, record)
    with pytest.raises(mismatch.MismatchError, match="has no entry for sky130_fd_pr__pfet_01v8"):
        mismatch.coefficients("sky130", NFET, 4, 8, folder)


def test_unknown_kit_fails(capsys):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        mismatch.load("nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        mismatch.build("nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        mismatch.plan("nokit", NFET)
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        mismatch.sigma("nokit", NFET, 4, 8)
    assert cli.main(["mismatch", "--kit", "nokit"]) == 1
    assert "pongm mismatch: unknown kit 'nokit'" in capsys.readouterr().err


def test_unknown_device_fails():
    with pytest.raises(kits.KitError, match="kit sky130 has no device 'sg13_lv_nmos'"):
        mismatch.plan("sky130", NMOS)
    with pytest.raises(kits.KitError, match="kit sky130 has no device 'sg13_lv_nmos'"):
        mismatch.sigma("sky130", NMOS, 4, 8)


def test_too_many_runs_for_the_seed_blocks_fail():
    with pytest.raises(mismatch.MismatchError, match="would reach the next device's seeds"):
        mismatch.plan("sky130", NFET, pairs=2, geometries=[(1, 1)] * 1001, pairs_per_run=2)


# Lookup

def known_surface(width_um, length_um):
    # A bilinear in log W and log L, which the lookup must give back exactly between nodes
    across, along = math.log(width_um), math.log(length_um)
    return 5 + 0.3 * across - 0.2 * along + 0.05 * across * along, 0.4 - 0.02 * across + 0.03 * along - 0.01 * across * along


@pytest.fixture
def surface_record(tmp_path):
    record = committed("sky130")
    for row in record["devices"][NFET]["geometries"]:
        a_vt, a_beta = known_surface(row["width_um"], row["length_um"])
        root = math.sqrt(row["width_um"] * row["length_um"])
        row["sigma_dvt_mv"], row["sigma_dbeta_pct"] = a_vt / root, a_beta / root
    return place_record(tmp_path, record)


@pytest.mark.parametrize("kit", list(kits.KITS))
def test_nodes_come_back_exactly(kit):
    record = mismatch.load(kit)
    for device, entry in record["devices"].items():
        for row in entry["geometries"]:
            found = mismatch.sigma(kit, device, row["width_um"], row["length_um"])
            assert found == (row["sigma_dvt_mv"], row["sigma_dbeta_pct"])
            assert found.dvt_mv == row["sigma_dvt_mv"] and found.dbeta_pct == row["sigma_dbeta_pct"]


@pytest.mark.parametrize("width_um, length_um", [(1.3, 0.7), (3, 8), (4, 9.5), (7.7, 19), (2, 0.6), (1, 17.2), (10, 1.5), (6.1, 20)])
def test_between_nodes_interpolates_in_log(surface_record, width_um, length_um):
    a_vt, a_beta = known_surface(width_um, length_um)
    root = math.sqrt(width_um * length_um)
    found = mismatch.sigma("sky130", NFET, width_um, length_um, surface_record)
    assert found.dvt_mv == pytest.approx(a_vt / root, rel=1e-12)
    assert found.dbeta_pct == pytest.approx(a_beta / root, rel=1e-12)
    assert mismatch.coefficients("sky130", NFET, width_um, length_um, surface_record) == pytest.approx((a_vt, a_beta), rel=1e-12)


def test_geometric_midpoint_takes_the_mean_of_a(surface_record):
    record = mismatch.load("sky130", surface_record)
    low = mismatch.coefficients("sky130", NFET, 4, 4, surface_record).a_vt_mv_um
    high = mismatch.coefficients("sky130", NFET, 4, 8, surface_record).a_vt_mv_um
    assert mismatch.coefficients("sky130", NFET, 4, math.sqrt(32), surface_record).a_vt_mv_um == pytest.approx((low + high) / 2, rel=1e-12)
    assert low != high
    assert mismatch.sigma_from(record, NFET, 4, math.sqrt(32)) == mismatch.sigma("sky130", NFET, 4, math.sqrt(32), surface_record)


def test_coefficients_are_sigma_times_root_area():
    for width_um, length_um in ((4, 8), (3, 8), (1.5, 0.7)):
        found = mismatch.sigma("sky130", NFET, width_um, length_um)
        a_vt, a_beta = mismatch.coefficients("sky130", NFET, width_um, length_um)
        root = math.sqrt(width_um * length_um)
        assert a_vt == pytest.approx(found.dvt_mv * root, rel=1e-12)
        assert a_beta == pytest.approx(found.dbeta_pct * root, rel=1e-12)


def test_small_devices_get_a_larger_a_than_large_ones():
    # The sky130 nfet's geometry factor: one A for every size is what the record must no longer give
    small = mismatch.coefficients("sky130", NFET, 1, 0.5).a_vt_mv_um
    large = mismatch.coefficients("sky130", NFET, 4, 8).a_vt_mv_um
    assert small > 1.25 * large


@pytest.mark.parametrize("kit, device", [("sky130", NFET), ("ihp-sg13g2", NMOS)])
def test_grid_edges_are_inside_and_just_past_them_is_refused(kit, device):
    widths, lengths = mismatch.GRID[kit]["width_um"], mismatch.GRID[kit]["length_um"]
    for width_um in (widths[0], widths[-1]):
        for length_um in (lengths[0], lengths[-1]):
            assert mismatch.sigma(kit, device, width_um, length_um).dvt_mv > 0
    middle = lengths[len(lengths) // 2]
    with pytest.raises(mismatch.MismatchError, match=rf"W = {widths[0] * 0.999:g} um is outside the measured W of {widths[0]:g} to {widths[-1]:g} um"):
        mismatch.sigma(kit, device, widths[0] * 0.999, middle)
    with pytest.raises(mismatch.MismatchError, match=rf"W = {widths[-1] * 1.001:g} um is outside the measured W"):
        mismatch.sigma(kit, device, widths[-1] * 1.001, middle)
    with pytest.raises(mismatch.MismatchError, match=rf"L = {lengths[0] * 0.999:g} um is outside the measured L of {lengths[0]:g} to {lengths[-1]:g} um"):
        mismatch.sigma(kit, device, widths[0], lengths[0] * 0.999)
    with pytest.raises(mismatch.MismatchError, match=rf"L = {lengths[-1] * 1.001:g} um is outside the measured L"):
        mismatch.coefficients(kit, device, widths[0], lengths[-1] * 1.001)


@pytest.mark.parametrize("value", [0, -4, True, float("nan"), float("inf"), "4", None])
def test_bad_size_is_refused(value):
    with pytest.raises(mismatch.MismatchError, match="W must be a finite number of um above zero"):
        mismatch.sigma("sky130", NFET, value, 8)
    with pytest.raises(mismatch.MismatchError, match="L must be a finite number of um above zero"):
        mismatch.coefficients("sky130", NFET, 4, value)


# The hand-sized input pair against a second method

def test_input_pair_sigma_against_diode_pairs():
    fixture = json.loads((CASES / "diode_pairs_sky130_nfet_W4_L8.json").read_text())
    found = mismatch.sigma("sky130", NFET, 4, 8).dvt_mv
    expected = fixture["sigma_dvgs_mv"]
    assert abs(found / expected - 1) <= 0.05, f"W=4 L=8: record {found:.4f} mV, diode pairs {expected:.4f} mV"


def test_diode_pairs_fixture_is_whole():
    fixture = json.loads((CASES / "diode_pairs_sky130_nfet_W4_L8.json").read_text())
    values = np.array(fixture["dvgs_mv"])
    assert (fixture["device"], fixture["width_um"], fixture["length_um"], fixture["current_a"]) == (NFET, 4, 8, 0.5e-9)
    assert len(values) == fixture["pairs"] == 1000 == len(fixture["seeds"]) * fixture["pairs_per_seed"]
    assert np.std(values, ddof=1) == pytest.approx(fixture["sigma_dvgs_mv"], rel=1e-4)
    assert fixture["sigma_dvgs_error_mv"] == pytest.approx(fixture["sigma_dvgs_mv"] / math.sqrt(2 * 999), rel=1e-9)
    assert fixture["stepping_notes"] == 0
    assert not fixture["commit"].endswith("-dirty")

    # Its draws are not the record's
    record = mismatch.load("sky130")
    used = {seed for entry in record["devices"].values() for row in entry["geometries"] for seed in row["seeds"]}
    assert not used & set(fixture["seeds"])


def test_diode_pair_generator_gives_the_fixture_back(tmp_path):
    # ngspice draws in instance order, so the first pairs of a seed do not depend on how many follow
    specification = importlib.util.spec_from_file_location("diode_pairs", CASES / "diode_pairs.py")
    generator = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(generator)
    fixture = json.loads((CASES / "diode_pairs_sky130_nfet_W4_L8.json").read_text())
    differences, stepping, _ = generator.run(fixture["seeds"][0], 4, tmp_path)
    assert stepping == 0
    assert differences == pytest.approx(fixture["dvgs_mv"][:4], abs=2e-6)

# One small real run

def test_small_run_varies_and_repeats(tmp_path):
    first = mismatch.plan("sky130", NFET, pairs=8, seed=11, geometries=((2, 1),), pairs_per_run=8)[0]
    other = mismatch.Plan(**{**first.__dict__, "seed": first.seed + 1})
    results = mismatch.run_all([first, first, other], tmp_path, 2, kits.default_pdk_root(), False)

    deck = (tmp_path / f"000_{first.device}_{first.stem}" / "run.sp").read_text()
    assert f".option seed={first.seed}" in deck
    assert ".option gmin=1e-15 abstol=1e-15" in deck
    assert "set num_threads=1" in (tmp_path / f"000_{first.device}_{first.stem}" / ".spiceinit").read_text()

    same, again, changed = results
    assert len(same["delta_vt_mv"]) == 8
    assert np.std(same["delta_vt_mv"], ddof=1) > 0.5, "the pairs do not draw their own mismatch"
    assert np.std(same["delta_beta_pct"], ddof=1) > 0
    assert np.array_equal(same["delta_vt_mv"], again["delta_vt_mv"])
    assert np.array_equal(same["delta_beta_pct"], again["delta_beta_pct"])
    assert not np.array_equal(same["delta_vt_mv"], changed["delta_vt_mv"])
    assert 1.2 < same["weak_slope_factor"] < 2, "the weak-inversion point is not in weak inversion"


def test_failed_run_names_its_log(tmp_path, monkeypatch):
    run = mismatch.plan("ihp-sg13g2", "sg13_lv_nmos", pairs=2, geometries=((2, 1),))[0]
    monkeypatch.setattr(mismatch, "MISMATCH_PROCESS", {"ihp-sg13g2": "no_such_section"})
    with pytest.raises(mismatch.MismatchError, match=r"see .*run\.log"):
        mismatch.simulate(run, tmp_path / "run", kits.default_pdk_root())
