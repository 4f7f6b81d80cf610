import json
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from pongm import kits, lut, spice, weights

ROOT = weights.ROOT
SPREAD = ROOT / "tests" / "cases" / "spread" / "spread_sky130.json"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def record():
    return weights.load("sky130")


def small_record():
    """Two corners, two Vds, two Vsb and three currents, with gm/id = 10 + 8 Vds + 4 Vsb + log10(I / 1 pA) at tt."""
    currents = [1e-12, 1e-11, 1e-10]
    vds = [0.1, 0.5]
    vsb = [0, 0.4]
    typical = [[[10 + 8 * drain + 4 * bulk + step for step in range(3)] for bulk in vsb] for drain in vds]
    slow = [[[20.0] * 3 for _ in vsb] for _ in vds]
    return {
        "format": weights.FORMAT,
        "kit": "sky130",
        "corners": [{"process": "tt", "temp_c": 27.0}, {"process": "ss", "temp_c": 85.0}],
        "vds_v": vds,
        "vsb_v": vsb,
        "current_a": currents,
        "devices": {NFET: {"polarity": "n", "geometries": [{"width_um": 2, "length_um": 8, "gm_over_id": [typical, slow]}]}},
    }


def write(folder, content):
    path = folder / "sky130" / "weights.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return folder


# Load refusals

def test_load_accepts_a_small_record(tmp_path):
    assert weights.load("sky130", write(tmp_path, small_record()))["kit"] == "sky130"


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(weights.WeightsError, match="is missing"):
        weights.load("sky130", tmp_path)


def test_load_refuses_a_garbled_file(tmp_path):
    text = json.dumps(small_record())
    with pytest.raises(weights.WeightsError, match="not valid JSON"):
        weights.load("sky130", write(tmp_path, text[: len(text) // 2]))


def test_load_refuses_another_kit(tmp_path):
    other = small_record()
    other["kit"] = "nokit"
    with pytest.raises(weights.WeightsError, match="is for kit 'nokit'"):
        weights.load("sky130", write(tmp_path, other))
    with pytest.raises(weights.WeightsError, match="unknown kit 'nokit'"):
        weights.load("nokit", tmp_path)


def test_load_refuses_another_format(tmp_path):
    other = small_record()
    other["format"] = weights.FORMAT + 1
    with pytest.raises(weights.WeightsError, match="has format 2, expected 1"):
        weights.load("sky130", write(tmp_path, other))


def test_load_refuses_a_short_table(tmp_path):
    other = small_record()
    other["devices"][NFET]["geometries"][0]["gm_over_id"][1][0][0].pop()
    with pytest.raises(weights.WeightsError, match="shape 2 x 2 x 2 x 3"):
        weights.load("sky130", write(tmp_path, other))


def test_load_refuses_a_value_that_is_not_a_positive_number(tmp_path):
    for value in (0, -3.2, "27", True):
        other = small_record()
        other["devices"][NFET]["geometries"][0]["gm_over_id"][0][1][1][2] = value
        with pytest.raises(weights.WeightsError, match="gm/id must be a finite number above zero"):
            weights.load("sky130", write(tmp_path, other))


# Extraction from a sweep

def test_gm_over_id_from_an_exponential_sweep():
    vgs = np.arange(0, 0.5001, 0.002)
    current = 1e-13 * np.exp(vgs / 0.04)
    found, derivative = weights.at_currents(vgs, current, current / 0.04, [1e-12, 3e-10], "test")
    assert found == pytest.approx([25, 25], rel=1e-12)
    assert derivative == pytest.approx([25, 25], rel=1e-9)


def test_currents_past_the_ends_of_a_sweep_are_refused():
    vgs = np.arange(0, 0.5001, 0.002)
    current = 1e-13 * np.exp(vgs / 0.04)
    with pytest.raises(weights.WeightsError, match="never reaches"):
        weights.at_currents(vgs, current, current / 0.04, [current[-1] * 1.001], "test")
    with pytest.raises(weights.WeightsError, match="at the start of the gate sweep"):
        weights.at_currents(vgs, current, current / 0.04, [current[0] * 0.999], "test")


# Lookup

def test_interpolation_by_hand(tmp_path):
    small = weights.load("sky130", write(tmp_path, small_record()))

    # Nodes, then halfway in log current, Vds and Vsb
    assert weights.gm_over_id(small, NFET, 2, 8, "tt", 27.0, 1e-11, 0.1, 0) == pytest.approx(11.8)
    assert weights.gm_over_id(small, NFET, 2, 8, "tt", 27.0, math.sqrt(1e-12 * 1e-11), 0.1, 0) == pytest.approx(11.3)
    assert weights.gm_over_id(small, NFET, 2, 8, "tt", 27.0, 1e-11, 0.3, 0.2) == pytest.approx(10 + 2.4 + 0.8 + 1)
    assert weights.gm_over_id(small, NFET, 2, 8, "tt", 27.0, 10 ** -10.75, 0.4, 0.1) == pytest.approx(10 + 3.2 + 0.4 + 1.25)
    assert weights.gm_over_id(small, NFET, 2, 8, "ss", 85.0, 3e-11, 0.2, 0.3) == pytest.approx(20)


def test_vds_and_vsb_are_clamped(tmp_path):
    small = weights.load("sky130", write(tmp_path, small_record()))
    assert weights.gm_over_id(small, NFET, 2, 8, "tt", 27.0, 1e-10, 0.9, 0.7) == pytest.approx(10 + 4 + 1.6 + 2)
    assert weights.gm_over_id(small, NFET, 2, 8, "tt", 27.0, 1e-10, 0.02, 0) == pytest.approx(12.8)


def test_committed_record_between_two_currents(record):
    low, high = record["current_a"][8:10]
    row = next(row for row in record["devices"][PFET]["geometries"] if (row["width_um"], row["length_um"]) == (2, 16))
    values = row["gm_over_id"][0][0][0][8:10]
    assert values[0] != values[1]
    middle = weights.gm_over_id(record, PFET, 2, 16, "tt", 27.0, math.sqrt(low * high), 0.125, 0)
    assert middle == pytest.approx(sum(values) / 2, rel=1e-12)


def test_currents_just_past_each_end_are_refused(record):
    low, high = record["current_a"][0], record["current_a"][-1]
    assert (low, high) == (1e-12, 1e-7)
    for current in (low, high):
        assert weights.gm_over_id(record, NFET, 2, 8, "tt", 27.0, current, 0.125, 0) > 0
    for current in (low * (1 - 1e-6), high * (1 + 1e-6)):
        with pytest.raises(weights.WeightsError, match="outside the weights record's 1e-12 to 1e-07 A"):
            weights.gm_over_id(record, NFET, 2, 8, "tt", 27.0, current, 0.125, 0)


def test_absent_geometry_corner_and_device_are_refused(record):
    with pytest.raises(weights.WeightsError, match="no finger W=2 L=3"):
        weights.gm_over_id(record, NFET, 2, 3, "tt", 27.0, 1e-10, 0.125, 0)
    with pytest.raises(weights.WeightsError, match="no finger W=1 L=1"):
        weights.gm_over_id(record, PFET, 1, 1, "tt", 27.0, 1e-10, 0.125, 0)
    with pytest.raises(weights.WeightsError, match="no corner tt at 85.0 C"):
        weights.gm_over_id(record, NFET, 2, 8, "tt", 85.0, 1e-10, 0.125, 0)
    with pytest.raises(weights.WeightsError, match="no device 'sg13_lv_nmos'"):
        weights.gm_over_id(record, "sg13_lv_nmos", 2, 8, "tt", 27.0, 1e-10, 0.125, 0)


# Committed record

def test_committed_record_covers_the_grid(record):
    assert [(corner["process"], corner["temp_c"]) for corner in record["corners"]] == list(lut.read_corners("sky130"))
    assert record["vds_v"] == [0.125, 0.5] and record["vsb_v"] == [0, 0.3, 0.6]
    assert len(record["current_a"]) == 21
    for name, lengths in ((NFET, [1, 2, 4, 8, 16]), (PFET, [2, 4, 8, 16])):
        held = [(row["width_um"], row["length_um"]) for row in record["devices"][name]["geometries"]]
        assert held == [(width, length) for width in (1, 2) for length in lengths]
    assert weights.path_of("sky130").stat().st_size < 300e3
    assert re.fullmatch(r"[0-9a-f]{7,}", record["commit"])


@pytest.mark.parametrize("corner", ["tt_vmin", "ss_vmin", "ff_vmin"])
def test_record_at_the_ota_bias_of_mp3(record, corner):
    """MP3 (one pfet 2/16 um finger) at its own current and Vds in the spread study's .op, against its gm/id there."""
    study = json.loads(SPREAD.read_text())["corners"][corner]["op"]["MP3"]
    process, temp = {"tt_vmin": ("tt", 27.0), "ss_vmin": ("ss", 85.0), "ff_vmin": ("ff", -40.0)}[corner]
    found = weights.gm_over_id(record, PFET, 2, 16, process, temp, study["id_a"], abs(study["vds_v"]), 0)
    assert found == pytest.approx(study["gm_over_id"], rel=0.02)


# Second simulation

def test_record_against_a_direct_op(record, tmp_path):
    """One pfet 2/16 um finger at tt, 27 C, Vds = 0.125 V, Vsb = 0, by .op at three gate voltages 1 mV apart."""
    kit_data = kits.kit("sky130")
    vector = kit_data.op_vector(PFET, "id")
    gm = kit_data.op_vector(PFET, "gm")
    lines = [
        "* pongm weights second simulation",
        kit_data.model_line("tt"),
        ".option gmin=1e-16 abstol=1e-15",
        ".temp 27",
        kit_data.instance_line(PFET, 16, 2),
        "vdrain d 0 -0.125",
        "vgate g 0 -0.73",
        "vsource s 0 0",
        "vbulk b 0 0",
        ".control",
        "op",
        f"print {vector} {gm}",
    ]
    for label, gate in (("below", -0.729), ("above", -0.731)):
        lines += [f"alter vgate dc = {gate}", "op", f"let id_{label} = {vector}", f"print id_{label}"]
    lines += [".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    (tmp_path / "run.sp").write_text("\n".join(lines))
    result = subprocess.run([spice.find_ngspice(), "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {name.lower(): float(value) for name, value in re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)}

    current = figures[vector.lower()]
    direct = figures[gm.lower()] / current
    derivative = math.log(figures["id_above"] / figures["id_below"]) / 2e-3
    assert 50e-12 < current < 300e-12
    assert derivative == pytest.approx(direct, rel=0.01)
    assert weights.gm_over_id(record, PFET, 2, 16, "tt", 27.0, current, 0.125, 0) == pytest.approx(direct, rel=0.01)


def test_the_command_refuses_an_unknown_kit():
    result = subprocess.run([sys.executable, "-m", "pongm", "weights", "--kit", "nokit", "--jobs", "1"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "pongm weights: unknown kit 'nokit'" in result.stderr


def test_a_device_deck_loads_that_device_s_own_library():
    from pongm import kits, weights

    deck, _ = weights.make_deck(kits.kit("ihp-sg13g2"), "sg13_hv_nmos", ("tt", 27.0), "/pdk")
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt" in deck.splitlines()
