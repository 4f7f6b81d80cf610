import json
import math
import pickle
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pongm import fit, sizer

ROOT = Path(__file__).resolve().parent.parent
PREDICTION = ROOT / "designs" / "sky130" / "prediction.json"


def sized(*words):
    command = [sys.executable, "-m", "pongm", "size", "--kit", "sky130", "--yield", "0.99", "--jobs", "2", "--quiet", *words]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def headline():
    result = sized("--gm", "8.8n", "--vdd", "1.62")
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def record():
    return json.loads(PREDICTION.read_text())


def committed_design(record):
    devices = {name: sizer.Device(name, entry["polarity"], entry["width_um"], entry["length_um"], entry["fingers"])
               for name, entry in record["devices"].items()}
    return sizer.Design(record["ratio"], devices)


# Corners at a supply

def names(corners):
    return [corner.name for corner in corners]


def test_the_locked_minimum_supply_adds_no_corner():
    specification, yield_corners = sizer.at_supply(sizer.read_specification("sky130"), 1.62)
    assert names(yield_corners) == ["tt_vmin", "ss_vmin", "ff_vmin"]
    assert specification.extra == ()


def test_a_locked_supply_with_one_process_takes_that_corner():
    specification, yield_corners = sizer.at_supply(sizer.read_specification("sky130"), 1.8)
    assert names(yield_corners) == ["tt", "ss_1v8", "ff_1v8"]
    assert names(specification.extra) == ["ss_1v8", "ff_1v8", "ss_m40_1v8", "ff_85_1v8"]
    assert [(corner.temp_c, corner.vdd) for corner in specification.extra[:2]] == [(85.0, 1.8), (-40.0, 1.8)]


def test_a_supply_between_the_locks():
    specification, yield_corners = sizer.at_supply(sizer.read_specification("sky130"), 1.7)
    assert names(yield_corners) == ["tt_1v7", "ss_1v7", "ff_1v7"]
    assert [corner.temp_c for corner in yield_corners] == [27.0, 85.0, -40.0]
    assert len(specification.every_corner) == 6 + 2 + 5


@pytest.mark.parametrize("supply", [0.0, -1.62, math.nan, math.inf])
def test_no_supply_is_refused(supply):
    with pytest.raises(sizer.SizingError, match="the supply must be a positive number of volts"):
        sizer.at_supply(sizer.read_specification("sky130"), supply)


def test_between_the_locks_sizes_and_says_what_the_lock_signs_off():
    result = sized("--gm", "8.8n", "--vdd", "1.7")
    assert result.returncode == 0, result.stderr
    assert "tt_1v7, ss_1v7, ff_1v7, ss_m40_1v7, ff_85_1v7 are predicted beside them and are not signed off" in result.stdout
    assert re.search(r"^ff_1v7 +\d", result.stdout, re.MULTILINE)


def test_a_supply_just_too_low_names_the_device():
    # 1.3 V sizes at B = 1/4; at 1.25 V the pair has under 4 Vt at ff, -40 C and 50 nA at every B
    result = sized("--gm", "8.8n", "--vdd", "1.25")
    assert result.returncode == 1
    assert "a supply of 1.25 V is too low to size" in result.stderr
    found = re.findall(r"(M\w+) at (\d+\.\d+) Vt, below 4 Vt, at (\w+) and 5e-08 A \(B = 1/(\d)\)", result.stderr)
    assert [(device, corner, ratio) for device, _, corner, ratio in found] == [("M1", "ff_1v25", "2"), ("M1", "ff_1v25", "3"),
                                                                               ("M1", "ff_1v25", "4")]
    assert all(float(value) < sizer.LEAST_MIRROR_VDS for _, value, _, _ in found)


def test_headroom_errors_cross_process_boundaries():
    error = pickle.loads(pickle.dumps(sizer.HeadroomError("MT", 3.5, "ss_m40_1v3", 5e-8)))
    assert (error.device, error.vds_over_vt, str(error)) == ("MT", 3.5, "MT has at most 3.50 Vt at ss_m40_1v3 and 5e-08 A")


# The locked supply and what is printed

def printed_devices(text):
    rows = re.findall(r"^(M\w+) +([\d.]+) +([\d.]+) +(\d+)", text, re.MULTILINE)
    return {name: (float(width), float(length), int(fingers)) for name, width, length, fingers in rows}


def test_the_locked_supply_gives_the_committed_design(headline, record):
    committed = {name: (entry["width_um"], entry["length_um"], entry["fingers"]) for name, entry in record["devices"].items()}
    assert printed_devices(headline) == committed
    assert "chosen B = 1/4" in headline and record["ratio"] == 0.25


def test_the_printed_result_gives_the_bias_gm_and_sigmas(headline, record):
    rows = re.findall(r"^(\w+_vmin) +([\d.]+) +([\d.]+) +([\d.]+) +([\d.]+) +([\d.]+) +([\d.]+)$", headline, re.MULTILINE)
    assert [row[0] for row in rows] == ["tt_vmin", "ss_vmin", "ff_vmin"]
    statistics = {entry["corner"]: entry for entry in record["statistics"]}
    chosen = {entry["corner"]: entry for entry in record["at_chosen_ib"]}
    for corner, gm, vcn, vcp, sigma_offset, sigma_asymmetry, sigma_gm in rows:
        assert float(gm) == pytest.approx(1e9 * chosen[corner]["gm"], abs=6e-4)
        assert float(vcn) == pytest.approx(chosen[corner]["vcn"], abs=6e-4)
        assert float(vcp) == pytest.approx(chosen[corner]["vcp_below_vdd"], abs=6e-4)
        assert float(sigma_offset) == pytest.approx(statistics[corner]["sigma_offset_mv"], abs=6e-4)
        assert float(sigma_asymmetry) == pytest.approx(statistics[corner]["sigma_asymmetry_pct"], abs=6e-4)
        assert float(sigma_gm) == pytest.approx(statistics[corner]["sigma_gm_error_pct"], abs=6e-3)
    # The Gm target holds at tt at the chosen Ib
    assert float(rows[0][1]) == pytest.approx(8.8, abs=2e-3)
    assert "vcn is made by MB1's copy MBQA/MBQB into the stack MBNA/MBNB, vcp by MB1 into the stack MBPA/MBPB" in headline


def test_the_delta_band_is_sized_below_1_na():
    result = sized("--gm", "1.1n", "--vdd", "1.62")
    assert result.returncode == 0, result.stderr
    ib = float(re.search(r"chosen B = 1/4, Ib = ([\d.]+) nA for Gm = 1.1 nA/V", result.stdout).group(1))
    assert 0.1 < ib < 1
    assert "Ib is below 1 nA: the binding rows hold from 1 to 50 nA, and the stretch rows judge 100 pA" in result.stdout
    # The same devices as the alpha band, since the target sets Ib alone
    assert printed_devices(result.stdout)["MP3"] == (2.0, 16.0, 1)


# The stretch current

def test_every_corner_solves_at_100_pa(record):
    design = committed_design(record)
    specification = sizer.read_specification("sky130")
    records = sizer.Records.load("sky130")
    for corner in specification.every_corner:
        point = sizer.operating_point(records, design, corner, sizer.STRETCH_IB)
        assert point["gm"] > 0


def test_below_the_floor_the_current_follows_the_drain_factor(record):
    records = sizer.Records.load("sky130")
    corner = sizer.Corner("ss_vmin", "ss", 1.62, 85.0)
    bench = sizer.Bench(records, committed_design(record), corner)
    at_floor = bench.evaluate("MN4C", 0.2, fit.VDS_FLOOR)
    low = bench.evaluate("MN4C", 0.2, 0.002)
    # By hand: (1 - exp(-2 mV/Vt)) / (1 - exp(-10 mV/Vt)) at 85 C
    vt = 8.617333e-5 * (85 + 273.15)
    assert low["id"] / at_floor["id"] == pytest.approx((1 - math.exp(-0.002 / vt)) / (1 - math.exp(-0.01 / vt)), rel=1e-6)
    assert bench.gate("MN4C", low["id"], 0.002) == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(sizer.SizingError, match="outside the fitted range"):
        bench.evaluate("MN4C", 0.2, 0.4 * sizer.LEAST_VDS)


# Headroom

def committed_bench(record, corner):
    return sizer.Bench(sizer.Records.load("sky130"), committed_design(record), corner)


def test_a_mirror_without_room_under_its_drain_names_itself(record):
    corner = sizer.Corner("ss_m40_1v3", "ss", 1.3, -40.0)
    bench = committed_bench(record, corner)
    with pytest.raises(sizer.HeadroomError) as caught:
        sizer.mirror_output(bench, "MT", "MTC", 0.4, 0.5, 0.05)
    # The drain less the cascode's least Vds, over Vt at -40 C
    assert caught.value.device == "MT"
    assert caught.value.vds_over_vt == pytest.approx((0.05 - fit.VDS_FLOOR) / bench.vt, rel=1e-9)


@pytest.mark.parametrize("common, drain, device", [(0.3, 0.9, "MT"), (0.8, 0.02, "M1")])
def test_a_pair_without_room_names_the_tail_or_itself(record, common, drain, device):
    corner = sizer.Corner("ff_1v25", "ff", 1.25, -40.0)
    bench = committed_bench(record, corner)
    with pytest.raises(sizer.HeadroomError, match=f"^{device} has at most -?\\d+\\.\\d+ Vt at ff_1v25 and 5e-08 A$") as caught:
        sizer.pair_source(bench, common, drain, 25e-9, "ff_1v25", 5e-8)
    assert caught.value.vds_over_vt < sizer.LEAST_MIRROR_VDS


def test_an_unsolved_yield_corner_is_kept_with_its_reason(record):
    records = sizer.Records.load("sky130")
    corners = [sizer.Corner("tt_0v6", "tt", 0.6, 27.0), sizer.Corner("tt_vmin", "tt", 1.62, 27.0)]
    found = sizer.at_current(records, committed_design(record), corners, 2.587e-9)
    assert "unsolved" in found[0] and "gm" not in found[0]
    assert found[1]["gm"] == pytest.approx(8.8e-9, rel=1e-3)
    assert found[1]["vcp_below_vdd"] == pytest.approx(1.62 - found[1]["vcp"], abs=1e-12)
