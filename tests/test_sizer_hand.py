import math

import pytest

from pongm import mismatch, sizer

# Each kind of figure the sizer reports, worked by hand at tt and the minimum
# supply from the intermediate figures it records. A factor of 2 or a swapped
# sign in the sizer's own sums fails every one of these.
HAND = 0.03


@pytest.fixture(scope="module")
def record():
    return sizer.load_prediction("sky130")


@pytest.fixture(scope="module")
def typical(record):
    vdd = record["inputs"]["vdd_min"]
    return sizer.prediction_at(record, "tt", 27.0, vdd, sizer.MATCHING_IB)


@pytest.fixture(scope="module")
def statistics(record):
    return next(entry for entry in record["statistics"] if entry["process"] == "tt")


def test_transconductance_is_b_times_the_pair(record, typical):
    by_hand = record["ratio"] * typical["pair_gm"]
    assert typical["gm"] == pytest.approx(by_hand, rel=HAND, abs=0)
    assert typical["gm"] == pytest.approx(record["ratio"] * typical["pair_gm_over_id"] * typical["ib"] / 2, rel=HAND, abs=0)


def test_gain_from_the_two_cascoded_sides(typical):
    devices = typical["output_devices"]

    def side(mirror, cascode):
        # gm ro ro of the cascode, its body effect included
        return (devices[cascode]["gm"] + devices[cascode]["gmb"]) / (devices[cascode]["gds"] * devices[mirror]["gds"])

    upper, lower = side("MP3", "MP3C"), side("MN5", "MN5C")
    by_hand = typical["gm"] * upper * lower / (upper + lower)
    assert typical["gain"] == pytest.approx(by_hand, rel=HAND, abs=0)
    assert typical["gain_db"] == pytest.approx(20 * math.log10(typical["gain"]), abs=1e-9)


def test_quiescent_current_adds_its_branches(record, typical):
    currents = typical["currents"]
    ib = typical["ib"]
    by_hand = (ib + currents["tail"] + currents["MP3"] + currents["MP4"] + currents["MB1"] + currents["MBQ"]) / ib
    assert typical["iq_over_ib"] == pytest.approx(by_hand, rel=1e-9, abs=0)
    branches = sum(typical["bias_branches_over_ib"])
    assert typical["iq_over_ib"] == pytest.approx(2 + record["ratio"] + branches, rel=HAND, abs=0)


def test_offset_and_asymmetry_sigma(record, statistics):
    devices = record["devices"]
    mismatch_record = mismatch.load("sky130")
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

    def one_finger(device, name):
        size = devices[name]
        return mismatch.sigma_from(mismatch_record, device, size["width_um"], size["length_um"]).dvt_mv

    # Finger counts by hand: a pair of f fingers each has the one-finger sigma over sqrt(f)
    pair = one_finger(nfet, "M1") / math.sqrt(devices["M1"]["fingers"])
    upper = one_finger(pfet, "MP3") * math.sqrt((1 / devices["MP1"]["fingers"] + 1 / devices["MP3"]["fingers"]) / 2)
    lower = one_finger(nfet, "MN4") / math.sqrt(devices["MN4"]["fingers"])
    assert statistics["sigma_vt_mv"]["pair"] == pytest.approx(pair, rel=1e-9, abs=0)
    assert statistics["sigma_vt_mv"]["pmos_mirror"] == pytest.approx(upper, rel=1e-9, abs=0)
    assert statistics["sigma_vt_mv"]["nmos_mirror"] == pytest.approx(lower, rel=1e-9, abs=0)

    weights = statistics["weights"]
    a = 2 / weights["pair"]
    errors = 2 * (weights["pmos"] * upper) ** 2 + (weights["nmos"] * lower) ** 2
    offset = math.sqrt(pair**2 + (a / 2) ** 2 * errors)
    swing = 2 / (a * math.cosh(0.05 / a) ** 2)
    asymmetry = 100 * record["ratio"] * 1e-3 * math.sqrt(errors + (swing * pair) ** 2)
    assert statistics["sigma_offset_mv"] == pytest.approx(offset, rel=1e-6, abs=0)
    assert statistics["sigma_asymmetry_pct"] == pytest.approx(asymmetry, rel=1e-6, abs=0)


def test_area_from_the_fingers(record):
    width_margin, length_margin = sizer.FINGER_MARGIN_UM
    drawn = sum(size["fingers"] * (size["width_um"] + width_margin) * (size["length_um"] + length_margin)
                for size in record["devices"].values())
    assert record["area_um2"] == pytest.approx(sizer.LAYOUT_FACTOR * drawn, rel=1e-9, abs=0)
    assert record["fingers"] == sum(size["fingers"] for size in record["devices"].values())


def test_every_judged_condition_is_held(record):
    specification = sizer.read_specification("sky130")
    for corner, ib in sizer.conditions(specification, sizer.BENCH_IB):
        row = sizer.prediction_at(record, corner.process, corner.temp_c, corner.vdd, ib)
        assert row["corner"] == corner.name
        assert min(row["mirror_vds_over_vt"].values()) >= sizer.LEAST_MIRROR_VDS
