import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import ROOT
from pongm import spice
from pongm.measure import asymmetry, gm_error, mc
from pongm.measure.asymmetry import read_figures
from pongm.sizer import load_prediction

CASES = ROOT / "tests" / "cases" / "mc"
DESIGNS = CASES / "designs"
LOCKED = ROOT / "signoff" / "ota_sky130.limits.toml"

# The made-up logs run at tt, 27 C, 1.8 V and the copied signoff log at tt_vmin
SYNTHETIC = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
TT_VMIN = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.62"}
CONDITION = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_IB_MIN", "SIGNOFF_DIR")


def locked_rows():
    return {row["name"]: row for row in tomllib.loads(LOCKED.read_text())["spec"]}


@pytest.fixture
def post(tmp_path, monkeypatch, capsys):
    """Run the post script in this process on a case copied in as run.log."""
    def run(case, environment=SYNTHETIC, designs=DESIGNS, limits=None):
        for name in CONDITION:
            monkeypatch.delenv(name, raising=False)
        for name, value in environment.items():
            monkeypatch.setenv(name, value)
        if case is not None:
            shutil.copy(CASES / f"{case}.txt", tmp_path / "run.log")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        arguments = ["--designs", str(designs)] + (["--limits", str(limits)] if limits else [])
        code = mc.main(arguments)
        output = capsys.readouterr()
        return code, output.out, output.err

    return run


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def failing_line(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("failing rows: ")]
    assert len(lines) <= 1
    if lines:
        assert "=" not in lines[0]
        return lines[0]
    return None


def assert_refused(result, reason):
    code, stdout, error = result
    assert code != 0
    assert "pass_all" not in stdout
    assert error.count("\n") == 1 and error.startswith("mc: ")
    assert reason in error


def test_nominal(post):
    code, stdout, stderr = post("nominal")
    assert code == 0, stderr
    assert printed(stdout) == {"asym_pct": 0.5, "err_pct": 2, "gain_db": 80, "pass_all": 1}
    assert failing_line(stdout) is None


# Each binding row just inside or just past its limit. The case's value sits
# 0.01 (iq: 0.001) from the bound that the locked file gives.
@pytest.mark.parametrize(
    "case, row, bound, value, holds",
    [
        ("asym_up_299", "asymmetry", "max", 2.99, True),
        ("asym_up_301", "asymmetry", "max", 3.01, False),
        ("asym_down_299", "asymmetry", "max", 2.99, True),
        ("asym_down_301", "asymmetry", "max", 3.01, False),
        ("err_above_1999", "gm_over_ib_error", "max", 19.99, True),
        ("err_above_2001", "gm_over_ib_error", "max", 20.01, False),
        ("err_below_2001", "gm_over_ib_error", "max", 20.01, False),
        ("gain_6001", "dc_gain", "min", 60.01, True),
        ("gain_5999", "dc_gain", "min", 59.99, False),
        ("iq_2999", "quiescent", "max", 2.999, True),
        ("iq_3001", "quiescent", "max", 3.001, False),
        ("offset_p1499", "offset_3sigma", "max", 14.99, True),
        ("offset_p1501", "offset_3sigma", "max", 15.01, False),
        ("offset_m1499", "offset_3sigma", "min", -14.99, True),
        ("offset_m1501", "offset_3sigma", "min", -15.01, False),
    ],
)
def test_just_past_limit(post, case, row, bound, value, holds):
    limit = locked_rows()[row][bound]
    assert abs(value - limit) == pytest.approx(0.001 if row == "quiescent" else 0.01)

    code, stdout, stderr = post(case)
    assert code == 0, stderr
    figures = printed(stdout)
    figure = {"asymmetry": "asym_pct", "gm_over_ib_error": "err_pct", "dc_gain": "gain_db"}.get(row)
    if figure:
        assert figures[figure] == pytest.approx(value, abs=1e-6)
    assert figures["pass_all"] == (1 if holds else 0)
    if holds:
        assert failing_line(stdout) is None
    else:
        assert failing_line(stdout).startswith(f"failing rows: {row} (")
        assert f"{value:g}" in failing_line(stdout)


# The worst current or sweep first or last
@pytest.mark.parametrize(
    "case, figure, value",
    [
        ("asym_up_301", "asym_pct", 3.01),
        ("asym_down_301", "asym_pct", 3.01),
        ("err_worst_first", "err_pct", 20.01),
        ("err_worst_last", "err_pct", 20.01),
        ("gain_5999", "gain_db", 59.99),
        ("gain_5999_last", "gain_db", 59.99),
    ],
)
def test_worst_in_either_order(post, case, figure, value):
    code, stdout, stderr = post(case)
    assert code == 0, stderr
    # 0.7999 of the predicted 155 nA/V prints as 123.984 nA/V, 20.0103 % off
    assert printed(stdout)[figure] == pytest.approx(value, abs=1e-3)
    assert printed(stdout)["pass_all"] == 0


# Asymmetry and offset past, each the worse once; the second log is printed
# in reverse order
@pytest.mark.parametrize(
    "case, asym, offset",
    [("asym_and_offset", 5, "offset_mv 15.01 above 15"), ("offset_and_asym", 3.01, "offset_mv -20 below -15")],
)
def test_two_rows(post, case, asym, offset):
    code, stdout, stderr = post(case)
    assert code == 0, stderr
    assert printed(stdout)["pass_all"] == 0
    assert printed(stdout)["asym_pct"] == pytest.approx(asym, abs=1e-6)
    assert failing_line(stdout) == f"failing rows: asymmetry (asym_pct {asym:g} above 3), offset_3sigma ({offset})"


# copied from a signoff run of the bench at tt_vmin; figures as its post.log printed them
def test_signoff_log(post):
    code, stdout, stderr = post("signoff_tt_vmin_sample_1", TT_VMIN)
    assert code == 0, stderr
    assert printed(stdout) == {"asym_pct": 1.92643, "err_pct": 2.38026, "gain_db": 87.4591, "pass_all": 1}


def test_as_signoff_runs_it(tmp_path):
    shutil.copy(CASES / "asym_up_301.txt", tmp_path / "run.log")
    environment = {name: value for name, value in os.environ.items() if name not in CONDITION}
    environment |= SYNTHETIC | {"SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "pongm.measure.mc", "--designs", str(DESIGNS)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "asym_pct = 3.01",
        "err_pct = 2",
        "gain_db = 80",
        "failing rows: asymmetry (asym_pct 3.01 above 3)",
        "pass_all = 0",
    ]


# Log

@pytest.mark.parametrize(
    "case, reason",
    [
        ("empty", "run.log lacks iout_up_p50, iout_up_m50, iout_down_p50, iout_down_m50, ib_used"),
        ("garbled", "run.log prints gain_db_2 as '8O.5', not a number"),
        ("offset_nan", "run.log prints offset_mv as 'nan', not a number"),
        ("offset_unsettled", "the two chord steps left Iout unsettled"),
        ("offset_missing", "run.log lacks offset_mv"),
        ("iq_missing", "run.log lacks iq_over_ib"),
        ("iq_negative", "iq_over_ib is -2.4, but the OTA must draw current"),
        ("gain_missing", "run.log lacks gain_db_3"),
        ("gain_extra", "run.log prints gain_db_7, but the Gm sweep has 6 steps"),
        ("gain_0", "run.log prints gain_db_0, but the Gm sweep has 6 steps"),
        ("gm_missing", "run.log lacks gm_4"),
        ("dead", "so the output is dead, weak or of the wrong sign"),
    ],
)
def test_unusable_log(post, case, reason):
    assert_refused(post(case), reason)


def test_missing_log(post):
    assert_refused(post(None), "run.log is missing")


def test_folder_missing(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mc.main(["--designs", str(DESIGNS)]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Limits

def test_project_limits_read():
    limits = mc.read_limits(mc.LIMITS)
    rows = locked_rows()
    assert mc.LIMITS == LOCKED
    assert limits == {name: {bound: rows[name][bound] for bound in bounds} for name, _, bounds in mc.ROWS}


@pytest.mark.parametrize(
    "limits, reason",
    [
        ("nowhere.toml", "nowhere.toml is missing, so there are no limits to judge by"),
        ("garbled.toml", "garbled.toml is not valid TOML"),
        ("without_dc_gain.toml", "without_dc_gain.toml holds 0 rows named dc_gain, not one"),
        ("offset_without_min.toml", "row offset_3sigma of"),
        ("without_spec.toml", "without_spec.toml holds no [[spec]] rows"),
    ],
)
def test_unusable_limits(post, limits, reason):
    assert_refused(post("nominal", limits=CASES / "limits" / limits), reason)


# Prediction

def test_missing_prediction(post, tmp_path):
    assert_refused(post("nominal", designs=tmp_path / "nowhere"), "prediction.json is missing")


def test_condition_not_predicted(post):
    environment = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.62"}
    assert_refused(post("nominal", environment), "prediction.json holds no condition at ss, 85 C, 1.62 V and Ib = 1e-09 A")


def test_condition_missing(post):
    environment = {key: value for key, value in SYNTHETIC.items() if key != "SIGNOFF_VDD"}
    assert_refused(post("nominal", environment), "SIGNOFF_VDD is not set")


# Second simulation: the mc deck and the op, iout, offset, gm and ac benches
# with one mismatch draw. The draw follows the seed, the kit's mismatch
# section and the order of the devices, so every deck with the same seed
# sees the same sample, as signoff's sample K of every bench does.

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = LIBRARY.parent.parent / "ngspice" / "spinit"
MP3 = re.compile(r"^(XMP3 s3 d1 VDD VDD sky130_fd_pr__pfet_01v8 L=16 )W=2 ", re.MULTILINE)

# Bench and its parameters; quiescent current at 10 nA, the rest at 1 nA
BENCHES = {"mc": {}, "op": {"ib": "10n"}, "iout": {"ib": "1n"}, "offset": {"ib": "1n"}, "gm": {}, "ac": {}}


@dataclass(frozen=True)
class Sample:
    name: str
    process: str
    temp: float
    vdd: float
    seed: int
    fault: bool
    failing: tuple


# Seed 386 gives the largest asymmetry and offset of 500 samples at tt_vmin,
# seed 41 the largest Gm error of 500 at ff_vmin; none of the 1500 fails. The
# failing sample is a copy with MP3 at twice its width.
SAMPLES = [
    Sample("tt_vmin_seed_386", "tt", 27, 1.62, 386, False, ()),
    Sample("ff_vmin_seed_41", "ff", -40, 1.62, 41, False, ()),
    Sample("tt_vmin_seed_1_mp3_double_width", "tt", 27, 1.62, 1, True, ("asymmetry",)),
]


def mismatch_section(process):
    """The kit's PROCESS_mm section, its includes made absolute."""
    text = LIBRARY.read_text()
    match = re.search(rf"^\.lib {process}_mm\n(.*?)^\.endl {process}_mm$", text, re.MULTILINE | re.DOTALL)
    assert match, f"{LIBRARY} has no section {process}_mm"
    return re.sub(r"^\.include (\S+)", lambda found: f".include {LIBRARY.parent / found.group(1)}", match.group(1), flags=re.MULTILINE)


def simulate(sample, netlist, folder):
    text = netlist.read_text()
    if sample.fault:
        text, count = MP3.subn(r"\g<1>W=4 ", text)
        assert count == 1, f"{netlist} has no MP3 at W=2"

    # The section's own lines in place of .lib, which makes ngspice read every
    # section's files and takes ten times as long
    deck = spice.make_deck(text, sample.process, sample.temp, sample.vdd, BENCHES[netlist.stem])
    library = [line for line in deck.splitlines() if line.startswith(".lib ")]
    assert len(library) == 1
    deck = deck.replace(library[0] + "\n", mismatch_section(sample.process) + f".option seed={sample.seed}\n")

    # The kit's ngspice settings (ngbehavior=hsa), as signoff runs sky130
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPINIT.read_text() + "set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run([spice.find_ngspice(), "-b", "run.sp"], cwd=folder, capture_output=True, text=True, errors="replace")
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not [line for line in log.splitlines() if spice.TROUBLE.search(line)], log[-2000:]
    return log


@pytest.fixture
def sample_logs(bench_netlist, tmp_path):
    def run(sample):
        netlists = [bench_netlist(name) for name in BENCHES]
        with ThreadPoolExecutor(max_workers=2) as pool:
            logs = pool.map(lambda netlist: simulate(sample, netlist, tmp_path / netlist.stem), netlists)
            return dict(zip(BENCHES, logs))

    return run


def separate_figures(logs, record, sample):
    """Each binding row's figure from its own bench."""
    pairs = gm_error.measured_pairs(logs["gm"])
    gm_error.check_currents(pairs)
    return {
        "asym_pct": max(asymmetry.asymmetry(read_figures(logs["iout"], asymmetry.NAMES)).values()),
        "err_pct": max(gm_error.errors(pairs, record, sample.process, sample.temp, sample.vdd)),
        "gain_db": read_figures(logs["ac"], ["gain_db"])["gain_db"],
        "iq_over_ib": read_figures(logs["op"], ["iq_over_ib"])["iq_over_ib"],
        "offset_mv": read_figures(logs["offset"], ["offset_mv"])["offset_mv"],
    }


def missed_rows(figures):
    rows = locked_rows()
    checks = [
        ("asymmetry", figures["asym_pct"] <= rows["asymmetry"]["max"]),
        ("gm_over_ib_error", figures["err_pct"] <= rows["gm_over_ib_error"]["max"]),
        ("dc_gain", figures["gain_db"] >= rows["dc_gain"]["min"]),
        ("quiescent", figures["iq_over_ib"] <= rows["quiescent"]["max"]),
        ("offset_3sigma", rows["offset_3sigma"]["min"] <= figures["offset_mv"] <= rows["offset_3sigma"]["max"]),
    ]
    return tuple(name for name, holds in checks if not holds)


@pytest.mark.parametrize("sample", SAMPLES, ids=[sample.name for sample in SAMPLES])
def test_second_simulation(sample, sample_logs):
    logs = sample_logs(sample)
    record = load_prediction("sky130")

    # Raw figures: the same DC points, offset by chord steps against a sweep crossing
    combined = read_figures(logs["mc"], asymmetry.NAMES + ["offset_mv", "iq_over_ib"])
    for name in asymmetry.NAMES:
        assert combined[name] == pytest.approx(read_figures(logs["iout"], [name])[name], rel=1e-3), name
    assert combined["offset_mv"] == pytest.approx(read_figures(logs["offset"], ["offset_mv"])["offset_mv"], abs=0.01)
    assert combined["iq_over_ib"] == pytest.approx(read_figures(logs["op"], ["iq_over_ib"])["iq_over_ib"], rel=1e-3)
    pairs = gm_error.measured_pairs(logs["mc"])
    alone = gm_error.measured_pairs(logs["gm"])
    assert [bias for bias, _ in pairs] == [bias for bias, _ in alone]
    assert [gm for _, gm in pairs] == pytest.approx([gm for _, gm in alone], rel=1e-3)
    names = [f"gain_db_{step}" for step in range(1, len(pairs) + 1)]
    assert read_figures(logs["mc"], names) == pytest.approx(read_figures(logs["ac"], names), abs=0.05)

    # Row figures and the verdict
    measured = mc.measure(logs["mc"], record, sample.process, sample.temp, sample.vdd)
    separate = separate_figures(logs, record, sample)
    assert measured["asym_pct"] == pytest.approx(separate["asym_pct"], abs=0.05)
    assert measured["err_pct"] == pytest.approx(separate["err_pct"], abs=0.1)
    assert measured["gain_db"] == pytest.approx(separate["gain_db"], abs=0.05)
    assert measured["iq_over_ib"] == pytest.approx(separate["iq_over_ib"], rel=1e-3)
    assert measured["offset_mv"] == pytest.approx(separate["offset_mv"], abs=0.01)

    missed = [text.split(" ")[0] for text in mc.failures(measured, mc.read_limits(LOCKED))]
    assert tuple(missed) == missed_rows(separate) == sample.failing


def test_the_kit_chooses_the_prediction(tmp_path, monkeypatch, capsys):
    # The sky130 record sits in DESIGNS; an SG13G2 sample must not read it
    for name, value in SYNTHETIC.items():
        monkeypatch.setenv(name, value)
    shutil.copy(CASES / "asym_up_299.txt", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    limits = ROOT / "signoff" / "ota_sg13g2.limits.toml"
    assert mc.main(["--designs", str(DESIGNS), "--kit", "ihp-sg13g2", "--limits", str(limits)]) == 1
    assert "ihp-sg13g2/prediction.json is missing" in capsys.readouterr().err
