import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from pongm import kits, mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
FIXTURE = CASES / "finger_pairs_sky130_nfet_8x2_L4.json"
NFET = "sky130_fd_pr__nfet_01v8"
NMOS = "sg13_lv_nmos"

# The finger lookup must lie within 8 % of the 8-finger pairs. That is three standard errors of the ratio:
# the fixture's sigma is known to 1.6 % (2,000 pairs) and the record's node to 2.2 % (1,000 pairs).
TOLERANCE = 0.08


@pytest.fixture(scope="module")
def sky130():
    return mismatch.load("sky130")


@pytest.fixture(scope="module")
def ihp():
    return mismatch.load("ihp-sg13g2")


def row_of(record, device, width_um, length_um):
    for row in record["devices"][device]["geometries"]:
        if (row["width_um"], row["length_um"]) == (width_um, length_um):
            return row
    raise AssertionError(f"no row W={width_um} L={length_um}")


# Hand values

def test_device_of_four_fingers_by_hand(sky130):
    # Node W=1 L=4: 2.866 mV, so 4 fingers give 1.433 mV, and 2 fingers of 2 segments the same
    row = row_of(sky130, NFET, 1, 4)
    assert row["sigma_dvt_mv"] == pytest.approx(2.866, abs=5e-4)
    assert mismatch.device_sigma(sky130, NFET, 1, 4, 1) == (row["sigma_dvt_mv"], row["sigma_dbeta_pct"])
    four = mismatch.device_sigma(sky130, NFET, 1, 4, fingers=4)
    assert four.dvt_mv == pytest.approx(1.433, abs=5e-4)
    assert four == pytest.approx((row["sigma_dvt_mv"] / 2, row["sigma_dbeta_pct"] / 2), rel=1e-12)
    assert mismatch.device_sigma(sky130, NFET, 1, 4, fingers=2, segments=2) == pytest.approx(four, rel=1e-12)
    assert mismatch.device_sigma(sky130, NFET, 1, 4, fingers=1, segments=4) == pytest.approx(four, rel=1e-12)


def test_beta_spread_takes_the_same_factor(ihp):
    # SG13G2 varies beta on its own, so its dbeta/beta must follow the finger count as well
    row = row_of(ihp, NMOS, 4, 1)
    found = mismatch.device_sigma(ihp, NMOS, 4, 1, fingers=3, segments=3)
    assert found.dvt_mv == pytest.approx(row["sigma_dvt_mv"] / 3, rel=1e-12)
    assert found.dbeta_pct == pytest.approx(row["sigma_dbeta_pct"] / 3, rel=1e-12)


def test_unequal_devices_by_hand(sky130):
    # 4 fingers against 1: 2.866 * sqrt((1/4 + 1)/2) = 2.266 mV; each device alone is 2.866/sqrt(2 f)
    row = row_of(sky130, NFET, 1, 4)
    found = mismatch.pair_sigma(sky130, NFET, 1, 4, 4, 1)
    assert found.dvt_mv == pytest.approx(2.266, abs=5e-4)
    single = row["sigma_dvt_mv"] / math.sqrt(2)
    assert found.dvt_mv == pytest.approx(math.hypot(single / math.sqrt(4), single), rel=1e-12)
    assert found.dbeta_pct == pytest.approx(row["sigma_dbeta_pct"] * math.sqrt(0.625), rel=1e-12)
    assert mismatch.pair_sigma(sky130, NFET, 1, 4, 4, 1, segments=2).dvt_mv == pytest.approx(found.dvt_mv / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("fingers_a, fingers_b", [(4, 1), (1, 4), (16, 3), (3, 16)])
def test_unequal_devices_in_both_orders(sky130, fingers_a, fingers_b):
    assert mismatch.pair_sigma(sky130, NFET, 2, 8, fingers_a, fingers_b) == mismatch.pair_sigma(sky130, NFET, 2, 8, fingers_b, fingers_a)
    equal = [mismatch.pair_sigma(sky130, NFET, 2, 8, count, count) for count in (fingers_a, fingers_b)]
    found = mismatch.pair_sigma(sky130, NFET, 2, 8, fingers_a, fingers_b).dvt_mv
    assert min(equal).dvt_mv < found < max(equal).dvt_mv


@pytest.mark.parametrize("fingers, segments", [(1, 1), (8, 1), (5, 3)])
def test_equal_devices_give_device_sigma(sky130, fingers, segments):
    assert mismatch.pair_sigma(sky130, NFET, 2, 4, fingers, fingers, segments) == pytest.approx(mismatch.device_sigma(sky130, NFET, 2, 4, fingers, segments), rel=1e-12)


# Refusals

BAD_COUNTS = [0, -1, -8, 1.0, 2.5, True, False, "2", None, float("nan")]


@pytest.mark.parametrize("value", BAD_COUNTS)
def test_bad_finger_count_is_refused(sky130, value):
    with pytest.raises(mismatch.MismatchError, match=rf"fingers must be a whole number of at least 1, not {value!r}"):
        mismatch.device_sigma(sky130, NFET, 2, 4, value)
    with pytest.raises(mismatch.MismatchError, match=r"segments must be a whole number of at least 1"):
        mismatch.device_sigma(sky130, NFET, 2, 4, 2, segments=value)


@pytest.mark.parametrize("value", BAD_COUNTS)
def test_bad_finger_count_of_either_device_is_refused(sky130, value):
    with pytest.raises(mismatch.MismatchError, match=r"fingers_a must be a whole number of at least 1"):
        mismatch.pair_sigma(sky130, NFET, 2, 4, value, 2)
    with pytest.raises(mismatch.MismatchError, match=r"fingers_b must be a whole number of at least 1"):
        mismatch.pair_sigma(sky130, NFET, 2, 4, 2, value)
    with pytest.raises(mismatch.MismatchError, match=r"segments must be a whole number of at least 1"):
        mismatch.pair_sigma(sky130, NFET, 2, 4, 2, 2, segments=value)


@pytest.mark.parametrize("kit, device, width_um", [
    ("sky130", NFET, 4),  # a node of the record, but not a finger width
    ("sky130", NFET, 10),
    ("sky130", NFET, 1.5),  # between nodes
    ("sky130", NFET, 0.999),  # just past the narrowest finger
    ("sky130", NFET, 2.001),
    ("sky130", NFET, True),
    ("sky130", NFET, float("nan")),
    ("sky130", NFET, "2"),
    ("ihp-sg13g2", NMOS, 2),
    ("ihp-sg13g2", NMOS, 10),
])
def test_width_that_is_no_finger_width_is_refused(kit, device, width_um):
    record = mismatch.load(kit)
    length_um = record["devices"][device]["length_um"][2]
    with pytest.raises(mismatch.MismatchError, match=rf"a finger of W = {width_um!r} um is not one of the {kit} tables' finger W values"):
        mismatch.device_sigma(record, device, width_um, length_um, 2)
    with pytest.raises(mismatch.MismatchError, match=r"is not one of the .* tables' finger W values"):
        mismatch.pair_sigma(record, device, width_um, length_um, 2, 3)


@pytest.mark.parametrize("kit, device, length_um", [
    ("sky130", NFET, 3),
    ("sky130", NFET, 4.001),
    ("sky130", NFET, 0.25),  # an SG13G2 length
    ("sky130", NFET, 0),
    ("sky130", NFET, -4),
    ("sky130", NFET, None),
    ("ihp-sg13g2", NMOS, 8),  # a sky130 length
    ("ihp-sg13g2", NMOS, 0.15),
    ("ihp-sg13g2", "sg13_hv_nmos", 0.13),  # a thin-oxide length, below the thick-oxide minimum
    ("ihp-sg13g2", "sg13_hv_nmos", 4),
])
def test_length_that_is_no_table_length_is_refused(kit, device, length_um):
    record = mismatch.load(kit)
    width_um = record["devices"][device]["width_um"][0]
    with pytest.raises(mismatch.MismatchError, match=rf"a finger of L = {length_um!r} um is not one of the {kit} tables' finger L values"):
        mismatch.device_sigma(record, device, width_um, length_um, 2)
    with pytest.raises(mismatch.MismatchError, match=r"is not one of the .* tables' finger L values"):
        mismatch.pair_sigma(record, device, width_um, length_um, 2, 3)


def test_every_table_finger_is_a_node_of_both_records(sky130, ihp):
    for record in (sky130, ihp):
        for device in record["devices"]:
            for width_um in mismatch.lut.widths_um(record["kit"], device):
                for length_um in mismatch.lut.lengths_um(record["kit"], device):
                    row = row_of(record, device, width_um, length_um)
                    assert mismatch.device_sigma(record, device, width_um, length_um, 1) == (row["sigma_dvt_mv"], row["sigma_dbeta_pct"])


def test_record_without_the_finger_node_is_refused(sky130):
    # A record whose width axis holds 2.5 um in place of 2 um must not be read between 1 and 2.5 um
    moved = copy.deepcopy(sky130)
    entry = moved["devices"][NFET]
    entry["width_um"] = [2.5 if width == 2 else width for width in entry["width_um"]]
    for row in entry["geometries"]:
        if row["width_um"] == 2:
            row["width_um"] = 2.5
    with pytest.raises(mismatch.MismatchError, match=r"the record has no node at the finger W=2 L=4 um; run make mismatch"):
        mismatch.device_sigma(moved, NFET, 2, 4, 8)
    with pytest.raises(mismatch.MismatchError, match=r"the record has no node at the finger W=2 L=4 um"):
        mismatch.pair_sigma(moved, NFET, 2, 4, 8, 4)


def test_device_of_another_kit_is_refused(sky130):
    with pytest.raises(kits.KitError, match=r"kit sky130 has no device 'sg13_lv_nmos'"):
        mismatch.device_sigma(sky130, NMOS, 1, 4, 2)
    with pytest.raises(kits.KitError, match=r"kit sky130 has no device 'sg13_lv_nmos'"):
        mismatch.pair_sigma(sky130, NMOS, 1, 4, 2, 1)


# Against a direct Monte Carlo run of 8-finger pairs

def fixture():
    return json.loads(FIXTURE.read_text())


def departure(record, measured):
    """The finger lookup for the fixture's devices over the fixture's sigma, less one."""
    return mismatch.device_sigma(record, NFET, 2, 4, fingers=8).dvt_mv / measured["sigma_dvgs_mv"] - 1


def with_node(record, sigma_dvt_mv):
    copied = copy.deepcopy(record)
    row_of(copied, NFET, 2, 4)["sigma_dvt_mv"] = sigma_dvt_mv
    return copied


def test_finger_pairs_fixture_is_whole(sky130, ihp):
    measured = fixture()
    values = np.array(measured["dvgs_mv"])
    assert (measured["device"], measured["width_um"], measured["length_um"], measured["fingers"]) == (NFET, 2, 4, 8)
    assert measured["current_a"] == pytest.approx(1e-9 * 8 * 2 / 4, rel=1e-12), "not 1 nA per square"
    assert measured["section"] == "tt_mm"
    assert len(values) == measured["pairs"] == 2000 == len(measured["seeds"]) * measured["pairs_per_seed"]
    assert np.std(values, ddof=1) == pytest.approx(measured["sigma_dvgs_mv"], rel=1e-4)
    assert np.mean(values) == pytest.approx(measured["mean_dvgs_mv"], abs=1e-5)
    assert measured["sigma_dvgs_error_mv"] == pytest.approx(measured["sigma_dvgs_mv"] / math.sqrt(2 * 1999), rel=1e-9)
    assert measured["stepping_notes"] == 0
    assert not measured["commit"].endswith("-dirty")

    # Its draws are neither the records' nor the diode pairs'
    used = {seed for record in (sky130, ihp) for entry in record["devices"].values() for row in entry["geometries"] for seed in row["seeds"]}
    used |= set(json.loads((CASES / "diode_pairs_sky130_nfet_W4_L8.json").read_text())["seeds"])
    assert len(set(measured["seeds"])) == len(measured["seeds"])
    assert not used & set(measured["seeds"])


def test_finger_lookup_against_finger_pairs(sky130):
    # 0.640 mV from the node against 0.667 +- 0.011 mV measured, 4.0 % low
    measured = fixture()
    found = departure(sky130, measured)
    assert abs(found) <= TOLERANCE, f"8 fingers of 2/4 um: lookup {100 * found:+.1f} % off the finger pairs"


def test_one_device_of_the_same_area_fails_the_same_check(sky130):
    # Sized as one 8/8 um device the pair would be 0.593 mV (4.74 mV um); the fingers give 0.667 mV (5.34 mV um)
    measured = fixture()
    one_device = mismatch.sigma_from(sky130, NFET, 8, 8).dvt_mv
    assert measured["sigma_dvgs_mv"] / one_device - 1 > TOLERANCE
    assert 8 * measured["sigma_dvgs_mv"] == pytest.approx(5.34, abs=0.01)
    assert 8 * one_device == pytest.approx(4.74, abs=0.01)


@pytest.mark.parametrize("factor", [2, 0.5, math.sqrt(2), 1 / math.sqrt(2)])
def test_record_scaled_fails_the_finger_pairs(sky130, factor):
    scaled = copy.deepcopy(sky130)
    for row in scaled["devices"][NFET]["geometries"]:
        row["sigma_dvt_mv"] *= factor
    assert abs(departure(scaled, fixture())) > TOLERANCE


@pytest.mark.parametrize("ratio, passes", [(1.079, True), (1.081, False), (0.921, True), (0.919, False)])
def test_finger_pairs_check_limit(sky130, ratio, passes):
    measured = fixture()
    made = with_node(sky130, ratio * measured["sigma_dvgs_mv"] * math.sqrt(8))
    assert (abs(departure(made, measured)) <= TOLERANCE) is passes


def test_finger_pair_generator_gives_the_fixture_back(tmp_path):
    # ngspice draws in instance order, so the first pairs of a seed do not depend on how many follow
    specification = importlib.util.spec_from_file_location("finger_pairs", CASES / "finger_pairs.py")
    generator = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(generator)
    measured = fixture()
    differences, stepping, mean_vgs = generator.run(measured["seeds"][0], 3, tmp_path)
    deck = (tmp_path / "run.sp").read_text()
    assert deck.count(f" {NFET} W=2 L=4 nf=1 ") == 3 * 2 * 8
    assert " m=" not in deck
    assert ".option gmin=1e-15 abstol=1e-15" in deck
    assert stepping == 0
    assert 0.2 < mean_vgs < 0.5
    assert differences == pytest.approx(measured["dvgs_mv"][:3], abs=2e-6)
