import hashlib
import json
import math

import pytest

from conftest import ROOT
from pongm import mismatch, spice, stepped

CASES = ROOT / "tests" / "cases" / "stepped"
SMALL = CASES / "small.spice"
NETLIST = ROOT / "build" / "sky130" / "sym_cascode_ota.subckt.spice"
CELL_SOURCES = sorted((ROOT / "xschem" / "sky130").glob("sym_cascode_ota.*"))
PREDICTION = ROOT / "designs" / "sky130" / "prediction.json"
TT_VMIN = stepped.Corner("tt", 27.0, 1.62)
IB = 1e-9


def sized_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists first")
    stale = [source.name for source in CELL_SOURCES if source.stat().st_mtime > NETLIST.stat().st_mtime]
    if stale:
        pytest.fail(f"{NETLIST} is older than {', '.join(stale)}; run make netlists first")
    return NETLIST


def design():
    return json.loads(PREDICTION.read_text())


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split() and line.split()[0] == name]


# Source insertion on a small cell of our own

def test_a_device_found_gets_one_source_on_its_gate():
    text, found = stepped.insert_sources(SMALL.read_text(), ["M1"])
    lines = text.splitlines()
    at = lines.index(lines_of(text, "XM1")[0])
    assert lines[at - 1] == "Vstep_M1 stepped_M1 INP 0"
    assert lines[at].startswith("XM1 VDD stepped_M1 IBIAS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 ")
    assert "ad='int((nf+1)/2) * W/nf * 0.29' mult=4 m=4" in lines[at]
    assert [(instance.name, instance.gate, instance.fingers) for instance in found["M1"]] == [("XM1", "INP", 4)]

    # Nothing else moves
    assert len(lines) == len(SMALL.read_text().splitlines()) + 1
    assert lines_of(text, "XM20") == lines_of(SMALL.read_text(), "XM20")
    assert lines_of(text, "XMP1") == lines_of(SMALL.read_text(), "XMP1")


def test_every_repeated_instance_gets_the_step():
    text, found = stepped.insert_sources(SMALL.read_text(), ["M2", "MP1"])
    assert text.count("Vstep_M2 stepped_M2 INN 0") == 1
    assert lines_of(text, "XM2[1]")[0].startswith("XM2[1] VDD stepped_M2 IBIAS ")
    assert lines_of(text, "XM2[0]")[0] == "XM2[0] VDD stepped_M2 IBIAS VSS sky130_fd_pr__nfet_01v8"
    assert "+ L=8 W=2 nf=1 m=2" in text.splitlines()
    assert lines_of(text, "XM20")[0].startswith("XM20 VDD INN IBIAS ")
    assert sum(instance.fingers for instance in found["M2"]) == 4

    # nf fingers of W/nf each
    assert [(instance.width_um, instance.fingers) for instance in found["MP1"]] == [(2.0, 2)]


def test_a_missing_device_fails():
    with pytest.raises(stepped.SteppedError, match="no instance of M9"):
        stepped.insert_sources(SMALL.read_text(), ["M1", "M9"])


def test_a_device_asked_twice_fails():
    with pytest.raises(stepped.SteppedError, match="more than once"):
        stepped.insert_sources(SMALL.read_text(), ["M1", "m1"])


def test_a_gate_already_stepped_fails():
    text, _ = stepped.insert_sources(SMALL.read_text(), ["M1"])
    with pytest.raises(stepped.SteppedError, match="already stepped"):
        stepped.insert_sources(text, ["M1"])


def test_a_gate_on_another_source_fails():
    text = SMALL.read_text().replace("XM1 VDD INP ", "Vshift gate_m1 INP 0\nXM1 VDD gate_m1 ")
    with pytest.raises(stepped.SteppedError, match="XM1 has its gate on net gate_m1, which a voltage source already holds"):
        stepped.insert_sources(text, ["M1"])


def test_repeated_instances_on_different_gates_fail():
    text = SMALL.read_text().replace("XM2[1] VDD INN ", "XM2[1] VDD INP ")
    with pytest.raises(stepped.SteppedError, match="M2 have their gates on different nets"):
        stepped.insert_sources(text, ["M2"])


@pytest.mark.parametrize("old, new, message", [
    ("mult=4 m=4", "mult=4 m=2", "gives mult=4 and m=2, which must agree"),
    ("L=8 W=2 nf=1 ad=", "L=8 W=2u2 nf=1 ad=", "gives w=2u2, which is not a plain number"),
    ("L=8 W=2 nf=1 ad=", "L=8 nf=1 ad=", "XM1 has no W="),
    ("XM1 VDD INP IBIAS VSS ", "XM1 VDD INP IBIAS ", "XM1 has 3 pins and a model"),
])
def test_a_garbled_instance_fails(old, new, message):
    text = SMALL.read_text()
    assert old in text
    with pytest.raises(stepped.SteppedError, match=message):
        stepped.insert_sources(text.replace(old, new), ["M1"])


# Step sizes from the record at the design's sizes

def small_devices():
    return {
        "M1": {"polarity": "n", "width_um": 2.0, "length_um": 8.0, "fingers": 4},
        "M2": {"polarity": "n", "width_um": 2.0, "length_um": 8.0, "fingers": 4},
    }


def test_each_step_is_one_device_of_the_pair_sigma():
    record = mismatch.load("sky130")
    steps = stepped.step_sizes("sky130", SMALL.read_text(), small_devices(), record, ["M1", "M2"])
    pair = mismatch.device_sigma(record, "sky130_fd_pr__nfet_01v8", 2.0, 8.0, 4).dvt_mv
    assert steps == {"M1": pytest.approx(pair / math.sqrt(2), rel=1e-12), "M2": pytest.approx(pair / math.sqrt(2), rel=1e-12)}
    # Both devices of the pair stepped give back the pair's spread
    assert stepped.quadrature(steps.values()) == pytest.approx(pair, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    ({"fingers": 2}, "draws 4 fingers of M2, the design 2"),
    ({"length_um": 16.0}, "W=2 L=8 um, the design 2/16 um"),
    ({"polarity": "p"}, "is a sky130_fd_pr__nfet_01v8, but the design makes M2 a sky130_fd_pr__pfet_01v8"),
])
def test_a_netlist_unlike_the_design_fails(change, message):
    devices = small_devices()
    devices["M2"] = {**devices["M2"], **change}
    with pytest.raises(stepped.SteppedError, match=message):
        stepped.step_sizes("sky130", SMALL.read_text(), devices, mismatch.load("sky130"), ["M1", "M2"])


def test_a_device_missing_from_the_design_fails():
    devices = small_devices()
    del devices["M2"]
    with pytest.raises(stepped.SteppedError, match="the design has no device M2"):
        stepped.step_sizes("sky130", SMALL.read_text(), devices, mismatch.load("sky130"), ["M1", "M2"])


# Quadrature and the figures of a log

def log_of(figures):
    """Figures as ngspice prints a measure, a text value as it stands."""
    return "\n".join(f"{name:<20}=  {value if isinstance(value, str) else format(value, '.6e')}" for name, value in figures.items()) + "\n"


def figures(offsets_mv, ib=IB):
    """Printed figures with the given offsets in mV per case; Iout of 0.15 Ib and -0.15 Ib plus 1 % of Ib per mV."""
    printed = {}
    for case, offset in offsets_mv.items():
        printed[f"offset_{case}"] = 1e-3 * offset
        printed[f"iout_p50_{case}"] = 0.15 * ib + 0.01 * ib * offset
        printed[f"iout_m50_{case}"] = -0.15 * ib
    return printed


@pytest.mark.parametrize("order", [("m1", "mp3"), ("mp3", "m1")])
def test_the_sigmas_are_the_quadrature_sums(order):
    # Offset shifts of -3 and +4 mV and asymmetry shifts of -3 and +4 %, so both sums are 5
    moved = {"m1": -3.0, "mp3": 4.0}
    log = log_of(figures({"nominal": 0.5, **{case: 0.5 + moved[case] for case in order}}))
    steps = {case.upper(): 1.0 for case in order}
    result = stepped.result_of(stepped.figures_of(log, ["nominal", *order], IB), steps, IB, "deck.sp")
    assert [shift.device for shift in result.shifts] == [case.upper() for case in order]
    assert {shift.device: shift.offset_shift_mv for shift in result.shifts} == {"M1": pytest.approx(-3.0), "MP3": pytest.approx(4.0)}
    assert {shift.device: shift.asymmetry_shift_pct for shift in result.shifts} == {"M1": pytest.approx(-3.0), "MP3": pytest.approx(4.0)}
    assert result.sigma_offset_mv == pytest.approx(5.0, rel=1e-9)
    assert result.sigma_asymmetry_pct == pytest.approx(5.0, rel=1e-9)
    assert result.offset_mv == pytest.approx(0.5)
    assert result.asymmetry_pct == pytest.approx(0.5)


@pytest.mark.parametrize("values", [(1.0, 2.0, 2.0), (2.0, 2.0, 1.0), (-2.0, 1.0, -2.0)])
def test_quadrature_against_a_hand_sum(values):
    assert stepped.quadrature(values) == pytest.approx(3.0, rel=1e-12)


def test_a_missing_figure_fails():
    printed = figures({"nominal": 0.0, "m1": -1.0})
    del printed["iout_m50_m1"]
    with pytest.raises(stepped.SteppedError, match="iout_m50_m1 was printed 0 times"):
        stepped.figures_of(log_of(printed), ["nominal", "m1"], IB)


def test_a_figure_printed_twice_fails():
    log = log_of(figures({"nominal": 0.0, "m1": -1.0}))
    with pytest.raises(stepped.SteppedError, match="offset_m1 was printed 2 times"):
        stepped.figures_of(log + "offset_m1           =  -1.0e-03\n", ["nominal", "m1"], IB)


def test_a_garbled_figure_fails():
    printed = figures({"nominal": 0.0, "m1": -1.0})
    printed["offset_m1"] = "nan"
    log = log_of(printed)
    assert "offset_m1           =  nan" in log
    with pytest.raises(stepped.SteppedError, match="offset_m1 was printed 0 times"):
        stepped.figures_of(log, ["nominal", "m1"], IB)


def test_no_crossing_fails():
    printed = figures({"nominal": 0.0})
    log = log_of(printed) + "Error: measure  offset_m1  when(WHEN) : out of interval\n meas dc offset_m1 when i(vout)=0 failed!\n"
    with pytest.raises(stepped.SteppedError, match="case m1: Iout does not cross zero between -50 and 50 mV"):
        stepped.figures_of(log, ["nominal", "m1"], IB)


@pytest.mark.parametrize("swing, passes", [(0.0501, True), (0.05, False)])
def test_a_weak_output_fails(swing, passes):
    printed = figures({"nominal": 0.0})
    printed["iout_p50_nominal"] = swing * IB
    if passes:
        stepped.figures_of(log_of(printed), ["nominal"], IB)
    else:
        with pytest.raises(stepped.SteppedError, match="dead, weak or of the wrong sign"):
            stepped.figures_of(log_of(printed), ["nominal"], IB)


# Runs of the small cell

def test_a_failed_run_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(SMALL.read_text().replace("XM20 VDD INN IBIAS VSS sky130_fd_pr__nfet_01v8", "XM20 VDD INN IBIAS VSS no_such_model"))
    with pytest.raises(stepped.SteppedError, match="the stepped run failed"):
        stepped.shifts("sky130", TT_VMIN, IB, broken, {"M1": 1.0}, tmp_path / "run")


def test_a_run_without_crossing_fails(tmp_path):
    # Rout feeds OUT from VDD, so Iout stays near +0.8 nA across the sweep
    with pytest.raises(stepped.SteppedError, match="case nominal: Iout does not cross zero"):
        stepped.shifts("sky130", TT_VMIN, IB, SMALL, {"M1": 1.0}, tmp_path / "run")


def test_another_kit_fails(tmp_path):
    with pytest.raises(stepped.SteppedError, match="sky130 models only"):
        stepped.shifts("ihp-sg13g2", TT_VMIN, IB, SMALL, {"M1": 1.0}, tmp_path / "run")


# The sized OTA at tt, 1.62 V, 27 C and 1 nA

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    netlist = sized_netlist()
    before = hashlib.sha256(netlist.read_bytes()).hexdigest()
    result = stepped.sigmas("sky130", TT_VMIN, IB, netlist, design()["devices"], mismatch.load("sky130"), tmp_path_factory.mktemp("stepped"))
    assert hashlib.sha256(netlist.read_bytes()).hexdigest() == before, "the method wrote into the block's own netlist"
    return result


def test_the_sized_ota_is_stepped_on_every_matched_device(sized):
    print(f"offset {sized.offset_mv:.4f} mV, asymmetry {sized.asymmetry_pct:.4f} %")
    for shift in sized.shifts:
        print(f"{shift.device}: step {shift.step_mv:.4f} mV, offset {shift.offset_shift_mv:+.4f} mV, asymmetry {shift.asymmetry_shift_pct:+.4f} %")
    print(f"sigma offset {sized.sigma_offset_mv:.4f} mV, sigma asymmetry {sized.sigma_asymmetry_pct:.4f} %")

    assert [shift.device for shift in sized.shifts] == list(stepped.MATCHED)
    copy = (sized.deck.parent / stepped.COPY_NAME).read_text()
    for device in stepped.MATCHED:
        assert copy.count(f"Vstep_{device} stepped_{device} ") == 1
    assert sized.sigma_offset_mv == pytest.approx(stepped.quadrature(shift.offset_shift_mv for shift in sized.shifts), rel=1e-12)
    assert sized.sigma_asymmetry_pct == pytest.approx(stepped.quadrature(shift.asymmetry_shift_pct for shift in sized.shifts), rel=1e-12)


def test_each_pair_moves_the_figures_apart(sized):
    moved = {shift.device: shift for shift in sized.shifts}
    for first, second in (("M1", "M2"), ("MP1", "MP2"), ("MP3", "MP4"), ("MN4", "MN5")):
        assert moved[first].step_mv == moved[second].step_mv
        assert moved[first].offset_shift_mv * moved[second].offset_shift_mv < 0
        assert moved[first].asymmetry_shift_pct * moved[second].asymmetry_shift_pct < 0
        assert abs(moved[first].offset_shift_mv) == pytest.approx(abs(moved[second].offset_shift_mv), rel=0.02)
    # An input device moves the offset by its own step, against its sign
    assert moved["M1"].offset_shift_mv == pytest.approx(-moved["M1"].step_mv, rel=0.02)
    assert moved["M2"].offset_shift_mv == pytest.approx(moved["M2"].step_mv, rel=0.02)


# Sign and scale against a hand calculation and an operating point

@pytest.fixture(scope="module")
def hand_steps(tmp_path_factory):
    return stepped.shifts("sky130", TT_VMIN, IB, sized_netlist(), {"M1": 2.0, "MP3": 2.0}, tmp_path_factory.mktemp("hand"))


def test_a_step_on_m1_moves_the_offset_down_by_the_step(hand_steps):
    # M1's gate sits at V(INP) + step, so Iout is zero again once Vd is the step lower
    moved = {shift.device: shift for shift in hand_steps.shifts}["M1"]
    print(f"offset {hand_steps.offset_mv:.5f} mV, moved by {moved.offset_shift_mv:.5f} mV")
    assert moved.offset_shift_mv == pytest.approx(-2.0, rel=0.02)


def test_a_step_on_mp3_moves_the_asymmetry_by_b_gm_over_id(hand_steps, tmp_path):
    deck = tmp_path / "op.spice"
    device = "@m.xdut.xmp3.msky130_fd_pr__pfet_01v8"
    deck.write_text("\n".join([
        "* operating point of MP3",
        f".include {sized_netlist()}",
        "xdut vdd 0 inp inn out ibias sym_cascode_ota",
        "Vsupply vdd 0 {vdd}",
        "Ibias vdd ibias {ib}",
        "Vinp inp 0 {vdd/2}",
        "Vinn inn 0 {vdd/2}",
        "Vout out 0 {vdd/2}",
        ".control",
        "op",
        f"let gm_over_id_mp3 = {device}[gm] / abs({device}[id])",
        "print gm_over_id_mp3",
        ".endc",
    ]))
    gm_over_id = spice.run(deck, "tt", 27.0, 1.62, params={"ib": IB}).figure("gm_over_id_mp3")
    ratio = design()["ratio"]
    assert ratio == 0.25

    # A higher PMOS gate draws less current into OUT at +50 mV and at -50 mV, where MP3 carries B Ib in all
    expected = -ratio * gm_over_id * 2e-3 * 100
    moved = {shift.device: shift for shift in hand_steps.shifts}["MP3"]
    print(f"gm/id {gm_over_id:.3f} /V, expected {expected:.4f} %, moved {moved.asymmetry_shift_pct:.4f} %")
    assert moved.asymmetry_shift_pct == pytest.approx(expected, rel=0.10)
