import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from pongm.measure import asymmetry

CASES = ROOT / "tests" / "cases" / "asymmetry"


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "pongm.measure.asymmetry"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def run_case(name, tmp_path):
    shutil.copy(CASES / f"{name}.txt", tmp_path / "run.log")
    return run_post(tmp_path)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def assert_refused(result, reason):
    assert result.returncode != 0
    assert not re.search(r"^\s*asym_pct\s*=", result.stdout, re.MULTILINE)
    assert reason in result.stderr


# worse direction past the 3 % limit, and the worse sweep in either order
@pytest.mark.parametrize(
    "case, up, down",
    [
        ("up_past_limit", 3.01, 0.07767),
        ("down_past_limit", 0.07767, 3.01),
        ("up_worse", 1.2, 0.5),
        ("down_worse", 0.5, 1.2),
    ],
)
def test_worse_direction(case, up, down, tmp_path):
    result = run_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["asym_up_pct"] == pytest.approx(up, rel=1e-3)
    assert figures["asym_down_pct"] == pytest.approx(down, rel=1e-3)
    assert figures["asym_pct"] == pytest.approx(max(up, down), rel=1e-4)


def test_suffixed_values(tmp_path):
    result = run_case("suffixes", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["asym_up_pct"] == pytest.approx(0.15, rel=1e-6)
    assert figures["asym_down_pct"] == pytest.approx(0.05, rel=1e-6)
    assert figures["asym_pct"] == pytest.approx(0.15, rel=1e-6)


def test_missing_log(tmp_path):
    assert_refused(run_post(tmp_path), "run.log is missing")


def test_missing_folder():
    assert_refused(run_post(None), "SIGNOFF_DIR is not set")


def test_missing_value(tmp_path):
    assert_refused(run_case("missing_down_m50", tmp_path), "lacks iout_down_m50")


def test_garbled_value(tmp_path):
    assert_refused(run_case("garbled", tmp_path), "iout_down_m50 as '-3.06l871e-10'")


@pytest.mark.parametrize("case", ["zero_bias", "negative_bias"])
def test_bias_not_positive(case, tmp_path):
    assert_refused(run_case(case, tmp_path), "Ib must be positive")


def test_empty_log(tmp_path):
    assert_refused(run_case("empty", tmp_path), "run.log lacks iout_up_p50, iout_up_m50, iout_down_p50, iout_down_m50, ib_used")


def test_repeated_name(tmp_path):
    assert_refused(run_case("repeated_differs", tmp_path), "iout_up_p50 more than once, with different values (3.12e-10, 3.05e-10)")

    result = run_case("repeated_same", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["asym_up_pct"] == pytest.approx(1.2, rel=1e-3)


# Output swing: more than 0.05 Ib, with Iout(+50 mV) > 0 and Iout(-50 mV) < 0

def test_dead_output(tmp_path):
    result = run_case("dead", tmp_path)
    assert_refused(result, "iout_up_p50 is 0, not above +5e-11")
    for name in ("iout_up_m50", "iout_down_p50", "iout_down_m50"):
        assert name in result.stderr
    assert "dead, weak or of the wrong sign" in result.stderr


@pytest.mark.parametrize(
    "case, reason",
    [
        ("same_sign_up", "iout_up_m50 is 2.9e-10, not below -5e-11"),
        ("same_sign_down", "iout_down_p50 is -2.9e-10, not above +5e-11"),
    ],
)
def test_same_sign(case, reason, tmp_path):
    assert_refused(run_case(case, tmp_path), reason)


# each case sits 0.02 % of Ib inside the bound on one figure only
@pytest.mark.parametrize(
    "case, reason",
    [
        ("weak_up_p50", "iout_up_p50 is 4.99e-11, not above +5e-11"),
        ("weak_up_m50", "iout_up_m50 is -4.99e-11, not below -5e-11"),
        ("weak_down_p50", "iout_down_p50 is 4.99e-11, not above +5e-11"),
        ("weak_down_m50", "iout_down_m50 is -4.99e-11, not below -5e-11"),
    ],
)
def test_just_inside_swing_bound(case, reason, tmp_path):
    result = run_case(case, tmp_path)
    assert_refused(result, reason)
    assert result.stderr.count("iout_") == 1


def test_just_past_swing_bound(tmp_path):
    result = run_case("least_swing_met", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["asym_up_pct"] == pytest.approx(0.02, rel=1e-3)
    assert figures["asym_down_pct"] == pytest.approx(0.01, rel=1e-3)


def test_nan_in_log(tmp_path):
    assert_refused(run_case("nan", tmp_path), "iout_down_p50 as 'nan', not a number")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("name", asymmetry.NAMES)
def test_not_finite_refused(name, value):
    figures = {"iout_up_p50": 3.12e-10, "iout_up_m50": -3e-10, "iout_down_p50": 3.05e-10, "iout_down_m50": -3e-10, "ib_used": 1e-9}
    assert asymmetry.asymmetry(figures)["up"] == pytest.approx(1.2)
    figures[name] = value
    with pytest.raises(asymmetry.MeasureError, match=f"^{name} is {value}, not a finite number$"):
        asymmetry.asymmetry(figures)
