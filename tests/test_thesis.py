import copy

import pytest

from pongm import fit, model, thesis
from pongm.cli import main


@pytest.fixture(scope="module")
def models():
    return thesis.load_models()


def test_ratio_is_that_of_table_4_1():
    assert thesis.DELTA_RATIO == pytest.approx(0.925)


def test_delta_band_uses_the_input_nmos_at_2_um(models):
    for fitted in models:
        row = thesis.delta_band(fitted)
        assert row["length_um"] == 2.0 and row["width_um"] == 1.0 and row["corner"] == "tt_27"
        chosen = fit.entry(fitted, row["device"], "tt_27", 2.0, width_um=1.0)
        n = thesis.input_band(fitted, chosen, 46e-12)["n"]
        vt = float(model.thermal_voltage(27.0))
        assert row["gm"] == pytest.approx(0.925 * 92e-12 / (2 * n * vt))


def test_thesis_own_n_gives_0_935_na_per_v():
    # 0.925 x 92 pA / (2 x 1.76 x 25.865 mV)
    assert thesis.thesis_own() == pytest.approx(0.935e-9, rel=1e-3)


def test_nearest_length_when_2_um_is_missing(models):
    fitted = copy.deepcopy(models[0])
    device = thesis.INPUT_DEVICE[fitted["kit"]]
    entries = fitted["devices"][device]["entries"]
    fitted["devices"][device]["entries"] = [entry for entry in entries if entry["length_um"] != 2.0]
    # 1 and 4 um are listed on sky130, and 1 um is the nearer
    assert thesis.input_length(fitted, device) == 1.0


def listed(*lengths, width_um=1.0):
    entries = [{"length_um": length, "width_um": width_um} for length in lengths]
    return {"kit": "sky130", "devices": {"sky130_fd_pr__nfet_01v8": {"entries": entries}}}


@pytest.mark.parametrize(
    "lengths, chosen",
    [
        ((1.0, 2.5), 2.5),
        ((2.5, 1.0), 2.5),
        ((1.5, 4.0), 1.5),
        ((4.0, 1.5), 1.5),
        ((1.0, 3.0), 1.0),
        ((3.0, 1.0), 1.0),
    ],
)
def test_nearest_length_above_below_and_tied(lengths, chosen):
    # A tie goes to the shorter length
    assert thesis.input_length(listed(*lengths), "sky130_fd_pr__nfet_01v8") == chosen


def test_input_length_counts_only_the_input_width():
    fitted = listed(1.0, 2.0)
    fitted["devices"]["sky130_fd_pr__nfet_01v8"]["entries"][1]["width_um"] = 2.0
    assert thesis.input_length(fitted, "sky130_fd_pr__nfet_01v8") == 1.0
    with pytest.raises(fit.ModelError, match="no sky130_fd_pr__nfet_01v8 entry at W = 1 um"):
        thesis.input_length(listed(2.0, width_um=2.0), "sky130_fd_pr__nfet_01v8")


def test_thesis_command_prints_both_kits(capsys):
    assert main(["thesis"]) == 0
    text = capsys.readouterr().out
    assert "for comparison only" in text
    assert "sky130_fd_pr__nfet_01v8" in text and "sg13_lv_nmos" in text


def test_thesis_command_reports_a_missing_model(tmp_path, capsys):
    assert main(["thesis", "--models", str(tmp_path)]) == 1
    assert "no model at" in capsys.readouterr().err


def bands(*ranges):
    return {"bands": [{"band": number, "current_range": list(currents), "n": 1.0 + number / 10} for number, currents in enumerate(ranges)]}


@pytest.mark.parametrize(
    "current, chosen",
    [(46e-12, 1), (5e-12, 0), (2e-10, 1), (1e-9, 2), (0.5e-9, 2), (1e-7, 2)],
    ids=["inside", "below_all", "between_nearer_lower", "at_an_edge", "between_nearer_upper", "above_all"],
)
def test_the_input_band_holds_the_current_or_is_the_nearest(current, chosen):
    # 10 to 30 pA, 40 to 100 pA and 1 to 10 nA, with gaps between them
    entry = bands((10e-12, 30e-12), (40e-12, 100e-12), (1e-9, 10e-9))
    assert thesis.input_band({}, entry, current)["band"] == chosen
