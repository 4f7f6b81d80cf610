import hashlib
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from pongm import lut, mismatch

MESSAGE = "ngspice is not installed or not on PATH"


@pytest.fixture
def bare_path(tmp_path):
    """A PATH that holds python3 and nothing else."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").symlink_to(sys.executable)
    assert shutil.which("ngspice", path=str(folder)) is None
    return folder


def pongm(words, folder, cwd):
    environment = {**os.environ, "PATH": str(folder)}
    return subprocess.run([str(folder / "python3"), "-m", "pongm", *words], cwd=cwd, env=environment, capture_output=True, text=True)


def assert_clear_failure(result, command):
    assert result.returncode != 0
    assert f"pongm {command}: {MESSAGE}" in result.stderr
    assert "Traceback" not in result.stderr


def test_version_without_ngspice(bare_path, monkeypatch):
    monkeypatch.setenv("PATH", str(bare_path))
    with pytest.raises(lut.LutError, match=MESSAGE):
        lut.ngspice_version()


def test_lut_without_ngspice(bare_path, tmp_path):
    out = tmp_path / "lut"
    result = pongm(["lut", "--kit", "sky130", "--device", "sky130_fd_pr__nfet_01v8", "--slice", "--out", str(out), "--quiet"], bare_path, ROOT)
    assert_clear_failure(result, "lut")
    assert not out.exists()


def test_mismatch_without_ngspice(bare_path, tmp_path):
    # The mismatch work folder sits under the package's parent, so we run a
    # copy of the package to keep build/mismatch of the checkout untouched.
    shutil.copytree(ROOT / "pongm", tmp_path / "pongm", ignore=shutil.ignore_patterns("__pycache__"))
    record = mismatch.path_of("sky130")
    before = hashlib.sha256(record.read_bytes()).hexdigest()

    out = tmp_path / "out"
    result = pongm(["mismatch", "--kit", "sky130", "--pairs", "2", "--out", str(out), "--quiet", "--jobs", "1"], bare_path, tmp_path)
    assert_clear_failure(result, "mismatch")

    # no deck ran and no record was written
    assert not out.exists()
    assert not (tmp_path / "designs").exists()
    assert hashlib.sha256(record.read_bytes()).hexdigest() == before
    runs = sorted((tmp_path / "build" / "mismatch" / "sky130").iterdir())
    assert runs and (runs[0] / "run.sp").is_file()
    assert not any((run / "run.log").exists() for run in runs)
