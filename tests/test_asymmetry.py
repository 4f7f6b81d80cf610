import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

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


def test_just_past_limit_reads_past(tmp_path):
    for case in ("up_past_limit", "down_past_limit"):
        figures = printed(run_case(case, tmp_path).stdout)
        assert figures["asym_pct"] > 3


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
