import argparse
import os
import stat

import pytest

from pongm import prediction_check, sizer
from pongm.prediction_check import CheckError


# Rows and bands

@pytest.mark.parametrize("ratio, held", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False), (1.0, True)])
def test_a_prediction_must_lie_within_15_percent_either_way(ratio, held):
    assert prediction_check.within("Gm at 1 nA", 2e-9, 2e-9 * ratio).held is held


@pytest.mark.parametrize("ratio, held", [(1.2199, True), (1.2201, False), (0.7801, True), (0.7799, False)])
def test_a_sample_sigma_must_lie_in_the_chi_square_band(ratio, held):
    assert prediction_check.sampled("sigma(offset)", 1.4, 1.4 * ratio).held is held


@pytest.mark.parametrize("predicted, measured", [(None, 1.0), (1.0, None), (float("nan"), 1.0), (1.0, float("inf")),
                                                  (0.0, 1.0), (-1.0, -1.0), ("1", 1.0), (True, 1.0)])
def test_a_missing_or_unusable_figure_fails(predicted, measured):
    with pytest.raises(CheckError):
        prediction_check.within("gain", predicted, measured)


def test_the_verdict_names_every_miss_in_either_order():
    good = prediction_check.within("gain at 1 nA", 100.0, 101.0)
    low = prediction_check.within("Gm at 2 nA", 100.0, 80.0)
    high = prediction_check.within("Gm at 5 nA", 100.0, 130.0)
    for rows in ([good, low, high], [high, good, low]):
        held, text = prediction_check.verdict(rows)
        assert not held
        assert "Gm at 2 nA" in text and "Gm at 5 nA" in text and "gain at 1 nA" not in text
    assert prediction_check.verdict([good]) == (True, "prediction check passed: 1 figures")
    assert prediction_check.verdict([])[0] is False


# Reading the benches

def test_bench_currents_pair_each_figure_with_its_current():
    figures = {"ib_1": 1e-9, "gm_1": 3.4e-9, "ib_2": 2e-9, "gm_2": 6.8e-9}
    assert prediction_check.bench_currents(figures, "gm", "gm bench") == {1e-9: 3.4e-9, 2e-9: 6.8e-9}
    with pytest.raises(CheckError, match="without ib_2"):
        prediction_check.bench_currents({"ib_1": 1e-9, "gm_1": 3.4e-9, "gm_2": 6.8e-9}, "gm", "gm bench")
    with pytest.raises(CheckError, match="no gm_K"):
        prediction_check.bench_currents({"ib_1": 1e-9}, "gm", "gm bench")
    with pytest.raises(CheckError, match="2 figures"):
        prediction_check.at_current({1e-9: 1.0, 1.0000000001e-9: 2.0}, 1e-9, "gm bench")
    with pytest.raises(CheckError, match="0 figures"):
        prediction_check.at_current({1e-9: 1.0}, 50e-9, "gm bench")


def test_logged_reads_only_the_named_figures_and_refuses_garbage():
    text = "Doing analysis at TEMP = 27\ngain_db_1 = 86.5377\ngain_db_2 = 86.79\ngain_db = 86.5377\n"
    assert prediction_check.logged(text, "ac", r"gain_db_\d+") == {"gain_db_1": 86.5377, "gain_db_2": 86.79}
    with pytest.raises(CheckError, match="not a number"):
        prediction_check.logged("gain_db_1 = 86.5x7\n", "ac", r"gain_db_\d+")
    with pytest.raises(CheckError, match="different values"):
        prediction_check.logged("gm_1 = 1n\ngm_1 = 2n\n", "gm", r"(?:gm|ib)_\d+")
    for empty in ("", "garbled line\n"):
        with pytest.raises(CheckError, match="no figure"):
            prediction_check.logged(empty, "ac", r"gain_db_\d+")


def test_signed_asymmetry_by_hand():
    text = "iout_up_p50 = 1.5e-10\niout_up_m50 = -1.4e-10\nib_used = 1e-9\n"
    assert prediction_check.signed_asymmetry(text) == pytest.approx(1.0, abs=1e-12)
    text = "iout_up_p50 = 1.4e-10\niout_up_m50 = -1.5e-10\nib_used = 1e-9\n"
    assert prediction_check.signed_asymmetry(text) == pytest.approx(-1.0, abs=1e-12)
    with pytest.raises(Exception):
        prediction_check.signed_asymmetry("iout_up_p50 = 1.4e-10\nib_used = 1e-9\n")


def test_sample_sigma_by_hand():
    assert prediction_check.sample_sigma([1.0, 3.0], "offset") == pytest.approx(2 ** 0.5)
    with pytest.raises(CheckError):
        prediction_check.sample_sigma([1.0], "offset")


# Runs

@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """A signoff on PATH that fails, as a crashed or refused simulation would."""
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'SIGNOFF ERROR: deliberate failure of a test stand-in' >&2\nexit 2\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    return tool


def test_a_failed_run_fails_the_check(fake_signoff, capsys):
    with pytest.raises(CheckError, match="exited with 2"):
        prediction_check.simulate("sky130", "gm", "tt_vmin")
    arguments = argparse.Namespace(kit="sky130", parts=["gain"])
    assert prediction_check.run(arguments) == 1
    assert "prediction check failed" in capsys.readouterr().out


def test_a_missing_run_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(prediction_check, "ROOT", tmp_path)
    with pytest.raises(CheckError, match="left no"):
        prediction_check.run_log("sky130", "gm", "tt_vmin")


def test_unknown_part_and_kit_are_refused(capsys):
    assert prediction_check.run(argparse.Namespace(kit="sky130", parts=["noise"])) == 2
    assert prediction_check.run(argparse.Namespace(kit="nokit", parts=["gm"])) == 2
    assert "nokit" in capsys.readouterr().err


# The predictions are worked out again, and equal the record

def test_the_check_works_out_the_committed_predictions_again():
    record = sizer.load_prediction("sky130")
    figures = prediction_check.predicted("sky130", ["gm", "gain", "stepped"])
    corner = figures["corner"]
    for ib in sizer.BENCH_IB:
        row = sizer.prediction_at(record, corner.process, corner.temp_c, corner.vdd, ib)
        assert figures["gm"][ib] == pytest.approx(row["gm"], rel=1e-6, abs=0)
        assert figures["gain"][ib] == pytest.approx(row["gain"], rel=1e-6, abs=0)
    statistics = next(entry for entry in record["statistics"] if entry["corner"] == corner.name)
    assert figures["sigma_offset_mv"] == pytest.approx(statistics["sigma_offset_mv"], rel=1e-6)
    assert figures["sigma_asymmetry_pct"] == pytest.approx(statistics["sigma_asymmetry_pct"], rel=1e-6)


def test_a_garbled_design_is_refused():
    with pytest.raises(CheckError, match="no readable design"):
        prediction_check.design_of({"ratio": 0.25, "devices": {"M1": {"polarity": "n"}}})
