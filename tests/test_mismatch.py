import json
import math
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

def place(tmp_path, kit, text):
    path = tmp_path / kit / "mismatch.json"
    path.parent.mkdir(parents=True)
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    return tmp_path


@pytest.mark.parametrize("kit", list(kits.KITS))
def test_committed_record_is_complete(kit):
    record = mismatch.load(kit)
    assert record["generator"] == "pongm mismatch"
    assert record["command"].startswith("python3 -m pongm mismatch")
    assert record["ngspice_version"].startswith("ngspice-")
    assert record["model_hashes"] == lut.model_hashes(kits.kit(kit), [mismatch.MISMATCH_PROCESS[kit]], kits.default_pdk_root()), "the model files changed"
    for device in kits.kit(kit).devices:
        entry = record["devices"][device.name]
        seeds = [seed for row in entry["geometries"] for seed in row["seeds"]]
        assert len(seeds) == len(set(seeds)), "a seed was used twice"
        assert entry["repeat"]["identical"] is True
        for row in entry["geometries"]:
            assert row["pairs"] == record["method"]["pairs_per_geometry"]
            assert row["sigma_dvt_mv"] > 0 and row["sigma_dbeta_pct"] > 0
            assert row["stepping_notes"] == 0, f"{device.name} W={row['width_um']} L={row['length_um']} needed stepping"
        a_vt, a_beta = mismatch.coefficients(kit, device.name)
        assert a_vt > 0 and a_beta > 0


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


def test_record_without_a_vt_fails(tmp_path):
    folder = place(tmp_path, "sky130", (CASES / "no_a_vt.json").read_text())
    with pytest.raises(mismatch.MismatchError, match="sky130_fd_pr__pfet_01v8 a_vt_mv_um needs a finite value and standard_error"):
        mismatch.load("sky130", folder)


def test_record_with_a_text_coefficient_fails(tmp_path):
    record = json.loads(mismatch.path_of("ihp-sg13g2").read_text())
    record["devices"]["sg13_lv_nmos"]["a_beta_pct_um"]["value"] = "0.9"
    folder = place(tmp_path, "ihp-sg13g2", json.dumps(record))
    with pytest.raises(mismatch.MismatchError, match="sg13_lv_nmos a_beta_pct_um needs a finite value"):
        mismatch.load("ihp-sg13g2", folder)


def test_record_of_the_other_kit_fails(tmp_path):
    folder = place(tmp_path, "ihp-sg13g2", mismatch.path_of("sky130").read_text())
    with pytest.raises(mismatch.MismatchError, match="is for kit 'sky130', not ihp-sg13g2"):
        mismatch.load("ihp-sg13g2", folder)


def test_unknown_kit_fails(capsys):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        mismatch.load("nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        mismatch.build("nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        mismatch.plan("nokit", "sky130_fd_pr__nfet_01v8")
    assert cli.main(["mismatch", "--kit", "nokit"]) == 1
    assert "pongm mismatch: unknown kit 'nokit'" in capsys.readouterr().err


def test_unknown_device_fails():
    with pytest.raises(kits.KitError, match="kit sky130 has no device 'sg13_lv_nmos'"):
        mismatch.plan("sky130", "sg13_lv_nmos")


# One small real run

def test_small_run_varies_and_repeats(tmp_path):
    first = mismatch.plan("sky130", "sky130_fd_pr__nfet_01v8", pairs=8, seed=11, geometries=((2, 1),), pairs_per_run=8)[0]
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
