import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from pongm.measure import gm_error

CASES = ROOT / "tests" / "cases" / "gm"
DESIGNS = CASES / "designs"

# The made-up logs run at tt, 27 C, 1.8 V and the copied signoff logs at tt_vmin
SYNTHETIC = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
TT_VMIN = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.62"}
CONDITION = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_IB_MIN", "SIGNOFF_DIR")


def limit():
    limits = tomllib.loads((ROOT / "signoff" / "ota_sky130.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "gm_over_ib_error")


@pytest.fixture
def post(tmp_path, monkeypatch, capsys):
    """Run the post script in this process on a case copied in as run.log."""
    def run(case, environment=SYNTHETIC, designs=DESIGNS):
        for name in CONDITION:
            monkeypatch.delenv(name, raising=False)
        for name, value in environment.items():
            monkeypatch.setenv(name, value)
        if case is not None:
            shutil.copy(CASES / f"{case}.txt", tmp_path / "run.log")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        code = gm_error.main(["--designs", str(designs)])
        output = capsys.readouterr()
        return code, printed(output.out), output.err

    return run


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def assert_refused(result, reason):
    code, figures, error = result
    assert code != 0
    assert "err_pct" not in figures
    assert error.count("\n") == 1 and error.startswith("gm_error: ")
    assert reason in error


# one current just inside or past the limit, measured above or below the prediction
@pytest.mark.parametrize(
    "case, step, error, meets",
    [
        ("above_1999", 3, 19.99, True),
        ("above_2001", 3, 20.01, False),
        ("below_1999", 5, 19.99, True),
        ("below_2001", 5, 20.01, False),
    ],
)
def test_just_past_limit(post, case, step, error, meets):
    code, figures, stderr = post(case)
    assert code == 0, stderr
    assert figures["err_pct"] == pytest.approx(error, abs=1e-3)
    assert figures[f"err_pct_{step}"] == figures["err_pct"]
    assert (figures["err_pct"] <= limit()) == meets


# -8 % and +3 % in either order
@pytest.mark.parametrize("case, first, last", [("larger_first", 8, 3), ("larger_last", 3, 8)])
def test_largest_error(post, case, first, last):
    code, figures, stderr = post(case)
    assert code == 0, stderr
    assert figures["err_pct_1"] == pytest.approx(first, abs=1e-3)
    assert figures["err_pct_6"] == pytest.approx(last, abs=1e-3)
    assert figures["err_pct"] == pytest.approx(8, abs=1e-3)
    assert [figures[f"err_pct_{step}"] for step in range(2, 6)] == [0, 0, 0, 0]


def test_exact(post):
    code, figures, stderr = post("exact")
    assert code == 0, stderr
    assert figures == {**{f"err_pct_{step}": 0 for step in range(1, 7)}, "err_pct": 0}


# copied from signoff runs of the bench at tt_vmin; err_pct as signoff printed it
@pytest.mark.parametrize(
    "case, least, expected",
    [
        ("signoff_tt_vmin", None, {"err_pct_1": 0.65575, "err_pct_4": 2.23229, "err_pct": 2.23229}),
        ("signoff_tt_vmin_100p", "100p", {"err_pct_1": 0.046601, "err_pct_5": 2.23229, "err_pct": 2.23229}),
    ],
)
def test_signoff_log(post, case, least, expected):
    environment = TT_VMIN | ({"SIGNOFF_IB_MIN": least} if least else {})
    code, figures, stderr = post(case, environment)
    assert code == 0, stderr
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5)


def test_as_signoff_runs_it(tmp_path):
    shutil.copy(CASES / "signoff_tt_vmin.txt", tmp_path / "run.log")
    environment = {name: value for name, value in os.environ.items() if name not in CONDITION}
    environment |= TT_VMIN | {"SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "pongm.measure.gm_error", "--designs", str(DESIGNS)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^err_pct = 2\.23229$", result.stdout, re.MULTILINE)


def test_refused_as_signoff_runs_it(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "run.log")
    environment = {name: value for name, value in os.environ.items() if name not in CONDITION}
    environment |= SYNTHETIC | {"SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "pongm.measure.gm_error", "--designs", str(DESIGNS)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "err_pct" not in result.stdout
    assert "run.log prints gm_3 as '1.7E-O8', not a number" in result.stderr


# Prediction

def test_missing_prediction(post):
    environment = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.62"}
    assert_refused(post("exact", environment), "prediction.json holds no condition at ss, 85 C, 1.62 V and Ib = 1e-09 A")


def test_unsolved_prediction(post):
    assert_refused(post("from_100p", SYNTHETIC | {"SIGNOFF_IB_MIN": "100p"}),
                   "holds no figures at tt, 27 C, 1.8 V and Ib = 1e-10 A: the sizer could not solve it")


def test_missing_record(post, tmp_path):
    assert_refused(post("exact", designs=tmp_path / "nowhere"), "prediction.json is missing")


@pytest.mark.parametrize("value", [0, -3.5e-9, float("nan"), None])
def test_unusable_predicted_gm(value):
    record = {"conditions": [{"process": "tt", "temp_c": 27.0, "vdd": 1.8, "ib": 1e-9, "gm": value}]}
    with pytest.raises(gm_error.MeasureError, match="not a positive number"):
        gm_error.errors([(1e-9, 3.5e-9)], record, "tt", 27.0, 1.8)


# Log

def test_garbled_log(post):
    assert_refused(post("garbled"), "run.log prints gm_3 as '1.7E-O8', not a number")


@pytest.mark.parametrize("case", ["empty", "no_figures"])
def test_no_current(post, case):
    assert_refused(post(case), "run.log prints no ib_K or gm_K")


def test_missing_log(post):
    assert_refused(post(None), "run.log is missing")


@pytest.mark.parametrize("case, reason", [("gm_without_ib", "run.log lacks ib_4"), ("ib_without_gm", "run.log lacks gm_4")])
def test_unpaired(post, case, reason):
    assert_refused(post(case), reason)


# A swapped input pair gives a negative Gm
@pytest.mark.parametrize(
    "case, reason",
    [
        ("gm_zero", "gm_2 is 0 at Ib = 2e-09 A, not a positive Gm"),
        ("gm_negative", "gm_2 is -7e-09 at Ib = 2e-09 A, not a positive Gm"),
        ("gm_nan", "run.log prints gm_2 as 'nan', not a number"),
        ("ib_zero", "ib_2 is 0, but Ib must be positive"),
    ],
)
def test_unusable_figure(post, case, reason):
    assert_refused(post(case), reason)


def test_listed_current_missing(post):
    assert_refused(post("stops_at_20n"), "run.log holds no Gm at Ib = 5e-08 A")


def test_current_not_swept(post):
    assert_refused(post("stuck_current"), "ib_1 and ib_2 are both 1e-09 A")


def test_least_current_not_run(post):
    assert_refused(post("exact", SYNTHETIC | {"SIGNOFF_IB_MIN": "100p"}), "ib_1 is 1e-09 A, but the run asks for ib_min = 1e-10 A")


# Environment

@pytest.mark.parametrize("name", ["SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_condition_missing(post, name):
    environment = {key: value for key, value in SYNTHETIC.items() if key != name}
    assert_refused(post("exact", environment), f"{name} is not set")


def test_condition_garbled(post):
    assert_refused(post("exact", SYNTHETIC | {"SIGNOFF_VDD": "1.8V"}), "SIGNOFF_VDD is '1.8V', not a number")


def test_folder_missing(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gm_error.main(["--designs", str(DESIGNS)]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_the_kit_chooses_the_prediction(tmp_path, monkeypatch, capsys):
    # The sky130 record sits in DESIGNS; an SG13G2 run must not read it
    for name, value in SYNTHETIC.items():
        monkeypatch.setenv(name, value)
    shutil.copy(CASES / "exact.txt", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gm_error.main(["--designs", str(DESIGNS), "--kit", "ihp-sg13g2"]) == 1
    assert "ihp-sg13g2/prediction.json is missing" in capsys.readouterr().err


def test_an_unknown_kit_is_refused():
    with pytest.raises(SystemExit):
        gm_error.main(["--kit", "nokit"])
