import json
import math
from pathlib import Path

import pytest

from pongm import fit, model, sizer

CASE = Path(__file__).resolve().parent / "cases" / "sizer" / "model_points.json"

# Points solved again with the committed model: the corner and current of
# each old failure kind (MN5/MN5C and MBNA/MBNB at 1 nA, MRC below its lowest
# band at ff_85 and 5 nA, MT/MTC and MP3/MP3C past the top band at 50 and
# 20 nA), and the typical point
CHOSEN = [("tt", 1e-9), ("ss_vmin", 1e-9), ("ff_85_vmin", 5e-9), ("ff_vmax", 2e-8), ("tt", 5e-8)]

# Model against tables: Iq/Ib and gm/Ib relative, gain in dB, mirror Vds in Vt
LIMITS = {"iq_over_ib": 0.03, "gm_over_ib": 0.03, "gain_db": 1.0, "mirror_vds_over_vt": 0.3}


@pytest.fixture(scope="module")
def case():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def records():
    return sizer.Records.load("sky130")


def design_of(case):
    devices = {name: sizer.Device(name, item["polarity"], item["width_um"], item["length_um"], item["fingers"])
               for name, item in case["devices"].items()}
    return sizer.Design(case["ratio"], devices)


def corner_of(name):
    specification = sizer.read_specification("sky130")
    return next(corner for corner in specification.corners + specification.crossings if corner.name == name)


def tables_at(case, corner, ib):
    return next(point["tables"] for point in case["points"] if point["corner"] == corner and point["ib"] == ib)


def differences(found, expected):
    """Model against tables for each figure; the mirror Vds is the one furthest apart."""
    return {
        "iq_over_ib": found["iq_over_ib"] / expected["iq_over_ib"] - 1,
        "gm_over_ib": found["gm_over_ib"] / expected["gm_over_ib"] - 1,
        "gain_db": found["gain_db"] - expected["gain_db"],
        "mirror_vds_over_vt": max((found["mirror_vds_over_vt"][name] - value for name, value in expected["mirror_vds_over_vt"].items()),
                                  key=abs),
    }


def past_limits(found, expected):
    return {name: value for name, value in differences(found, expected).items() if not abs(value) <= LIMITS[name]}


def test_the_case_covers_every_bench_condition(case):
    specification = sizer.read_specification("sky130")
    wanted = {(corner.name, ib) for corner, ib in sizer.conditions(specification, sizer.BENCH_IB)}
    assert {(point["corner"], point["ib"]) for point in case["points"]} == wanted
    assert case["made_by"].startswith("python3 tests/cases/sizer/make_model_points.py")
    assert case["model_failures"] == []


@pytest.mark.parametrize("corner, ib", CHOSEN, ids=[f"{corner}_{ib * 1e9:g}n" for corner, ib in CHOSEN])
def test_the_model_solves_as_the_tables_do(case, records, corner, ib):
    point = sizer.operating_point(records, design_of(case), corner_of(corner), ib)
    expected = tables_at(case, corner, ib)
    found = {key: point[key] for key in ("iq_over_ib", "gm_over_ib", "gain_db", "mirror_vds_over_vt")}
    print(corner, ib, differences(found, expected))
    assert past_limits(found, expected) == {}


def test_every_condition_met_the_limits_when_the_case_was_made(case):
    missed = {f"{point['corner']} {point['ib']:.3g}": past_limits(point["model"], point["tables"]) for point in case["points"]}
    assert {key: value for key, value in missed.items() if value} == {}


# The comparison itself

def test_each_figure_just_past_its_limit_is_caught(case):
    expected = tables_at(case, "tt", 1e-9)
    for name, limit in LIMITS.items():
        for sign in (1, -1):
            inside, outside = json.loads(json.dumps(expected)), json.loads(json.dumps(expected))
            if name == "mirror_vds_over_vt":
                inside[name]["MP4"] += sign * 0.99 * limit
                outside[name]["MP4"] += sign * 1.01 * limit
            elif name == "gain_db":
                inside[name] += sign * 0.99 * limit
                outside[name] += sign * 1.01 * limit
            else:
                inside[name] *= 1 + sign * 0.99 * limit
                outside[name] *= 1 + sign * 1.01 * limit
            assert past_limits(inside, expected) == {}
            assert list(past_limits(outside, expected)) == [name]


def test_the_mirror_furthest_apart_is_taken_in_either_order(case):
    expected = tables_at(case, "tt", 1e-9)
    for first, second in (("MN4", "MP4"), ("MP4", "MN4")):
        found = json.loads(json.dumps(expected))
        found["mirror_vds_over_vt"][first] += 0.1
        found["mirror_vds_over_vt"][second] -= 0.4
        assert differences(found, expected)["mirror_vds_over_vt"] == pytest.approx(-0.4)


def test_a_missing_or_garbled_figure_fails(case):
    expected = tables_at(case, "tt", 1e-9)
    missing = {key: value for key, value in expected.items() if key != "gain_db"}
    with pytest.raises(KeyError):
        past_limits(missing, expected)
    garbled = {**expected, "gm_over_ib": float("nan")}
    assert "gm_over_ib" in past_limits(garbled, expected)


def test_the_tables_figures_against_a_hand_calculation(case, records):
    # At tt and 1 nA the supply carries Ib, the tail (MT is MR's copy, so
    # about Ib), the two output branches at B Ib/2 each and the two bias
    # branches, about a tenth of Ib each: 2 + B plus about 0.2
    expected = tables_at(case, "tt", 1e-9)
    ratio = case["ratio"]
    assert expected["iq_over_ib"] == pytest.approx(2 + ratio + 0.2, abs=0.1)

    # Gm = B gm of one pair device at Ib/2, with gm/id = 1/(n Vt) of the band
    # that holds Ib/2 over the pair's fingers (0.125 nA per 2/8 um finger), at
    # the entry of Vsb = 0.4 V, near the tail node
    pair = case["devices"]["M1"]
    chosen = fit.entry(records.fitted, records.devices["n"], "tt_27", pair["length_um"], 0.4, width_um=pair["width_um"])
    n = fit.band_at(records.fitted, chosen, 0.5e-9 / pair["fingers"])["n"]
    assert n == pytest.approx(1.42, abs=0.05)
    hand = ratio * float(model.gm_over_id(n, 27.0)) / 2
    assert expected["gm_over_ib"] == pytest.approx(hand, rel=0.05)
    assert math.isfinite(expected["gain_db"]) and 60 < expected["gain_db"] < 110
