import re
import subprocess
import sys

import pytest

from conftest import ROOT
from pongm import orientation

CASES = ROOT / "tests" / "cases" / "orientation"
SCHEMATIC = CASES / "schematic.spice"
SUMMARY = re.compile(r"orientation: (\d+) forward, (\d+) reversed, (\d+) dummies(?:, (\d+) unmatched)?")


def run(capsys, extracted, schematic=SCHEMATIC):
    code = orientation.main([str(schematic), str(extracted)])
    output = capsys.readouterr()
    return code, output.out, output.err


def summary(stdout):
    match = SUMMARY.fullmatch(stdout.splitlines()[-1])
    assert match, stdout
    forward, reversed_count, dummies, unmatched = match.groups()
    return int(forward), int(reversed_count), int(dummies), int(unmatched or 0)


def test_forward(capsys):
    code, stdout, stderr = run(capsys, CASES / "forward.spice")
    assert code == 0, stderr
    assert stderr == ""
    assert stdout.splitlines() == [
        "XM1: 2 forward, 0 reversed of 2",
        "XMP1: 1 forward, 0 reversed of 1",
        "XMC: 1 forward, 0 reversed of 1",
        "orientation: 4 forward, 0 reversed, 2 dummies",
    ]


# drain and source on one net match both ways
def test_both_ways_is_forward():
    result = orientation.classify(SCHEMATIC, CASES / "forward.spice")
    assert result.kinds == {"X0": "dummy", "X1": "forward", "X2": "forward", "X3": "dummy", "X4": "forward", "X5": "forward"}


@pytest.mark.parametrize(
    "case, reversed_count, found",
    [
        ("one_reversed", 1, {"XM1": (1, 1), "XMP1": (1, 0), "XMC": (1, 0)}),
        ("two_reversed", 2, {"XM1": (1, 1), "XMP1": (0, 1), "XMC": (1, 0)}),
    ],
)
def test_reversed(capsys, case, reversed_count, found):
    code, stdout, stderr = run(capsys, CASES / f"{case}.spice")
    assert code == 1
    assert summary(stdout) == (4 - reversed_count, reversed_count, 2, 0)
    assert stderr.startswith("orientation: reversed fingers XM1 1")
    assert stderr.endswith(f"({reversed_count} in all)\n")

    result = orientation.classify(SCHEMATIC, CASES / f"{case}.spice")
    assert {name: (counts["forward"], counts["reversed"]) for name, counts in result.found.items()} == found


def test_alternating_row(capsys):
    code, stdout, stderr = run(capsys, CASES / "row_alternating.spice", CASES / "row.spice")
    assert code == 1
    assert stdout.splitlines()[:2] == ["XMP1: 2 forward, 2 reversed of 4", "XMP3: 0 forward, 1 reversed of 1"]
    assert summary(stdout) == (2, 3, 2, 0)
    assert stderr == "orientation: reversed fingers XMP1 2, XMP3 1 (3 in all)\n"


@pytest.mark.parametrize(
    "schematic, extracted, message",
    [
        ("schematic", "absent", "absent.spice is missing"),
        ("absent", "forward", "absent.spice is missing"),
        ("schematic", "empty", "empty.spice holds no MOS devices"),
        ("empty", "forward", "empty.spice holds no MOS devices"),
        ("schematic", "garbled_fields", "garbled_fields.spice:5: X2 has 3 fields, not drain, gate, source, body and model"),
        ("schematic", "garbled_model", "garbled_model.spice:5: X2 names no MOS model"),
        ("schematic", "unmatched", "no schematic device matches X2 (d1 INN tail sky130_fd_pr__nfet_01v8)"),
        ("schematic", "finger_short", "finger counts differ from the schematic: XM1 1 of 2 (3 of 4 in all)"),
        ("schematic", "finger_extra", "finger counts differ from the schematic: XM1 3 of 2 (5 of 4 in all)"),
    ],
)
def test_refused(capsys, schematic, extracted, message):
    code, stdout, stderr = run(capsys, CASES / f"{extracted}.spice", CASES / f"{schematic}.spice")
    assert code == 1
    assert message in stderr
    assert len(stderr.splitlines()) == 1


def test_unmatched_counted(capsys):
    code, stdout, stderr = run(capsys, CASES / "unmatched.spice")
    assert code == 1
    assert summary(stdout) == (3, 0, 2, 1)


def test_whole_fingers(tmp_path):
    netlist = tmp_path / "half.spice"
    netlist.write_text("XM1 d1 INP tail VSS sky130_fd_pr__nfet_01v8 L=8 W=2 m=1.5\n")
    with pytest.raises(orientation.OrientationError, match="XM1 has m=1.5, not a whole number"):
        orientation.read_devices(netlist)


def test_extracted_design():
    gds = ROOT / "build" / "sky130" / "sym_cascode_ota.gds"
    schematic = ROOT / "build" / "sky130" / "sym_cascode_ota.spice"
    extracted = ROOT / "build" / "extracted" / "sym_cascode_ota.spice"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing; run make netlists first")
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make layouts first")
    sources = [ROOT / "layout" / "sky130" / "sym_cascode_ota.tcl", schematic]
    stale = [source.name for source in sources if source.stat().st_mtime > gds.stat().st_mtime]
    if stale:
        pytest.fail(f"{gds} is older than {', '.join(stale)}; run make layouts first")

    extraction = subprocess.run(
        ["signoff", "extract", "signoff/ota_sky130.toml"], cwd=ROOT, capture_output=True, text=True
    )
    assert extraction.returncode == 0, extraction.stdout + extraction.stderr

    result = orientation.classify(schematic, extracted)
    total = sum(result.expected.values())
    assert result.unmatched == []
    assert result.total("reversed") == 0
    assert result.total("forward") == total
    assert result.dummies > 0

    check = subprocess.run(
        [sys.executable, "-m", "pongm.orientation", str(schematic), str(extracted)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert check.returncode == 0, check.stderr
    assert check.stdout.splitlines()[-1] == f"orientation: {total} forward, 0 reversed, {result.dummies} dummies"
