import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PREDICTION = json.loads((ROOT / "designs" / "sky130" / "prediction.json").read_text())
MEASURED = json.loads((ROOT / "tests" / "cases" / "yield" / "schematic_500.json").read_text())["corners"]
STUDY = json.loads((ROOT / "tests" / "cases" / "spread" / "spread_sky130.json").read_text())["corners"]
STATISTICS = {entry["corner"]: entry for entry in PREDICTION["statistics"]}

# Aims against the 500-sample schematic run
SIGMA_AIM = 0.05
GM_AIM = 0.10

# At 85 C the drain junctions take 4 % of the mirror currents, which the sizer does not see
ASYMMETRY_AT_SS = pytest.param("ss_vmin", marks=pytest.mark.xfail(strict=True, reason="listed in signoff/pending as pongm:sizer:spread"))


@pytest.mark.parametrize("corner", ["tt_vmin", "ss_vmin", "ff_vmin"])
def test_sigma_offset_within_5_percent_of_500_samples(corner):
    ratio = MEASURED[corner]["sigma_offset_mv"] / STATISTICS[corner]["sigma_offset_mv"]
    assert abs(ratio - 1) <= SIGMA_AIM, ratio


@pytest.mark.parametrize("corner", ["tt_vmin", ASYMMETRY_AT_SS, "ff_vmin"])
def test_sigma_asymmetry_within_5_percent_of_500_samples(corner):
    ratio = MEASURED[corner]["sigma_asymmetry_pct"] / STATISTICS[corner]["sigma_asymmetry_pct"]
    assert abs(ratio - 1) <= SIGMA_AIM, ratio


@pytest.mark.parametrize("corner", ["tt_vmin", "ss_vmin", "ff_vmin"])
def test_gm_error_spread_within_10_percent_of_500_samples(corner):
    predicted = STATISTICS[corner]
    for ib, sigma in MEASURED[corner]["sigma_gm_error_by_ib_pct"].items():
        ratio = sigma / predicted["gm_error_sigma_by_ib_pct"][ib]
        assert abs(ratio - 1) <= GM_AIM, (ib, ratio)
    ratio = MEASURED[corner]["sigma_gm_error_worst_pct"] / predicted["gm_error_worst_sigma_pct"]
    assert abs(ratio - 1) <= GM_AIM, ratio


@pytest.mark.parametrize("corner", ["tt_vmin", "ss_vmin", "ff_vmin"])
def test_weights_against_the_operating_point(corner):
    # A second simulation: each gm/id from the schematic's .op in the spread study
    weights = STATISTICS[corner]["weights"]
    measured = STUDY[corner]["op_weights"]
    for name in ("pair", "pmos", "nmos", "tail"):
        assert weights[name] == pytest.approx(measured[name], rel=0.02), name


def test_the_gm_row_enters_the_yield():
    from dataclasses import replace

    from pongm import sizer

    records = sizer.Records.load("sky130")
    specification = sizer.read_specification("sky130")
    devices = {name: sizer.Device(name, entry["polarity"], entry["width_um"], entry["length_um"], entry["fingers"])
               for name, entry in PREDICTION["devices"].items()}
    design = sizer.Design(PREDICTION["ratio"], devices)
    corner = next(corner for corner in specification.corners if corner.name == "ff_vmin")
    point = sizer.operating_point(records, design, corner, sizer.MATCHING_IB)
    with_row = sizer.matching(records, design, point, specification)["yield"]
    without_row = sizer.matching(records, design, point, replace(specification, gm_error_pct=1e6))["yield"]
    tight = sizer.matching(records, design, point, replace(specification, gm_error_pct=3 * 4.685))["yield"]
    quick = sizer.matching(records, design, point, specification, joint=False)["yield"]
    # A 3-sigma Gm limit alone takes about 0.27 % of the samples
    assert without_row - tight == pytest.approx(0.0027, abs=0.0004)
    assert quick <= with_row < without_row
    assert with_row == pytest.approx(PREDICTION["statistics"][2]["yield"], abs=1e-9)
