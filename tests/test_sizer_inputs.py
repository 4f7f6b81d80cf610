import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pongm import sizer

ROOT = Path(__file__).resolve().parent.parent
COMMAND = [sys.executable, "-m", "pongm", "size"]


def size_command(*words, cwd=ROOT):
    return subprocess.run(COMMAND + list(words), cwd=cwd, capture_output=True, text=True)


def assert_refused(result, text):
    assert result.returncode != 0, result.stdout
    assert text in result.stderr, result.stderr
    assert "Traceback" not in result.stderr


def test_unknown_kit():
    assert_refused(size_command("--kit", "nokit", "--gm", "8.8n", "--vdd", "1.62", "--yield", "0.99"), "unknown kit 'nokit'")


def test_kit_without_a_settled_topology():
    assert_refused(size_command("--kit", "ihp-sg13g2", "--gm", "8.8n", "--vdd", "1.08", "--yield", "0.99"),
                   "the ihp-sg13g2 OTA is not settled yet")


@pytest.mark.parametrize("target", ["0", "1", "-0.5", "1.5"])
def test_yield_target_outside_zero_to_one(target):
    assert_refused(size_command("--kit", "sky130", "--gm", "8.8n", "--vdd", "1.62", "--yield", target),
                   "the yield target must lie between 0 and 1")


def test_yield_target_just_inside_is_taken(tmp_path):
    # Past the target's own check, the sizer asks for its records
    with pytest.raises(sizer.SizingError, match="model: no model at"):
        sizer.size("sky130", 8.8e-9, 1.62, 0.999999, designs=tmp_path)


def test_garbled_gm_target():
    result = size_command("--kit", "sky130", "--gm", "8.8nA", "--vdd", "1.62", "--yield", "0.99")
    assert result.returncode == 2
    assert "is not a number" in result.stderr


@pytest.mark.parametrize("supply", ["0", "-1.62"])
def test_supply_that_is_no_supply(supply):
    assert_refused(size_command("--kit", "sky130", "--gm", "8.8n", "--vdd", supply, "--yield", "0.99"),
                   "the supply must be a positive number of volts")


def copy_records(tmp_path):
    folder = tmp_path / "designs"
    shutil.copytree(ROOT / "designs" / "sky130", folder / "sky130")
    return folder


@pytest.mark.parametrize("name, text", [("model.json", "model: no model at"), ("mismatch.json", "mismatch record:"),
                                        ("weights.json", "weights record:")])
def test_missing_record(tmp_path, name, text):
    folder = copy_records(tmp_path)
    (folder / "sky130" / name).unlink()
    assert_refused(size_command("--kit", "sky130", "--gm", "8.8n", "--vdd", "1.62", "--yield", "0.99", "--designs", str(folder)), text)


@pytest.mark.parametrize("name, text", [("model.json", "is not valid JSON"), ("weights.json", "weights record:")])
def test_garbled_record(tmp_path, name, text):
    folder = copy_records(tmp_path)
    path = folder / "sky130" / name
    path.write_text(path.read_text()[:3000])
    assert_refused(size_command("--kit", "sky130", "--gm", "8.8n", "--vdd", "1.62", "--yield", "0.99", "--designs", str(folder)), text)


def test_garbled_mismatch_record(tmp_path):
    folder = copy_records(tmp_path)
    path = folder / "sky130" / "mismatch.json"
    record = json.loads(path.read_text())
    record["format"] = "two"
    path.write_text(json.dumps(record))
    assert_refused(size_command("--kit", "sky130", "--gm", "8.8n", "--vdd", "1.62", "--yield", "0.99", "--designs", str(folder)),
                   "mismatch record:")


def test_specification_without_its_rows(tmp_path):
    limits = tmp_path / "ota_sky130.limits.toml"
    limits.write_text((ROOT / "signoff" / "ota_sky130.limits.toml").read_text().replace('name = "offset_3sigma"', 'name = "offset"'))
    with pytest.raises(sizer.SizingError, match="lacks a corner or a row the sizer needs"):
        sizer.read_specification("sky130", tmp_path)


def test_crossings_are_each_process_at_the_other_extreme():
    specification = sizer.read_specification("sky130")
    assert [(corner.process, corner.temp_c, corner.vdd) for corner in specification.crossings] == [("ss", -40.0, 1.62), ("ff", 85.0, 1.62)]


def test_prediction_lookup_refuses_an_absent_condition():
    record = {"conditions": [{"process": "tt", "temp_c": 27.0, "vdd": 1.62, "ib": 1e-9, "gm": 7e-9}]}
    assert sizer.prediction_at(record, "tt", 27, 1.62, 1e-9)["gm"] == 7e-9
    for process, temp_c, vdd, ib in (("ss", 27, 1.62, 1e-9), ("tt", 85, 1.62, 1e-9), ("tt", 27, 1.8, 1e-9), ("tt", 27, 1.62, 2e-9)):
        with pytest.raises(sizer.SizingError, match="holds no condition"):
            sizer.prediction_at(record, process, temp_c, vdd, ib)


def test_gm_target_inside_the_current_range():
    # Gm of 5 /V times Ib, like a pair of gm/id 40 /V at B = 1/4
    ib = sizer.current_for(lambda ib: 5 * ib, 5 * 7e-9)
    assert ib == pytest.approx(7e-9, rel=1e-6, abs=0)


def test_gm_target_below_1_na_of_ib():
    assert sizer.current_for(lambda ib: 5 * ib, 5 * 101e-12) == pytest.approx(101e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("gm_target", [5 * 99e-12, 5 * 50.5e-9])
def test_gm_target_that_needs_ib_outside_100_pa_to_50_na(gm_target):
    with pytest.raises(sizer.OutOfReach, match="needs Ib outside 1e-10 to 5e-08 A; this design gives 5e-10 to 2.5e-07 A/V") as caught:
        sizer.current_for(lambda ib: 5 * ib, gm_target)
    assert caught.value.reach == pytest.approx((5e-10, 2.5e-7))


def test_a_target_out_of_reach_is_one_sentence_with_each_reach():
    corner = sizer.Corner("tt_vmin", "tt", 1.62, 27.0)
    options = [{"ratio": 1 / 2, "error": "", "reach": (0.7e-9, 317e-9)}, {"ratio": 1 / 3, "error": "", "reach": (0.47e-9, 207e-9)},
               {"ratio": 1 / 4, "error": "", "reach": (0.35e-9, 155e-9)}]
    text = str(sizer.out_of_reach(options, 0.05e-9, corner))
    assert text == ("a Gm of 0.05 nA/V needs Ib outside 0.1 to 50 nA at every B; at tt_vmin B = 1/2 0.7 to 317 nA/V, "
                    "B = 1/3 0.47 to 207 nA/V, B = 1/4 0.35 to 155 nA/V")
    assert text.count("needs Ib") == 1


def options_of(*areas):
    return [{"ratio": ratio, "design": object(), "area_um2": area, "quiescent_a": 1e-9 * index}
            for index, (ratio, area) in enumerate(zip(sizer.RATIOS, areas))]


def test_least_area_in_both_orders():
    assert sizer.least_area(options_of(9000, 8000, 8500), None)["area_um2"] == 8000
    assert sizer.least_area(options_of(8000, 9000, 8500), None)["area_um2"] == 8000


def test_area_cap_just_above_the_least_area_is_met():
    assert sizer.least_area(options_of(9000, 8000, 8500), 8000.5)["ratio"] == sizer.RATIOS[1]


def test_area_cap_below_the_least_area_names_it():
    with pytest.raises(sizer.SizingError, match="the least area that meets the yield target is 8000 um2 .B = 1/3., above the area cap of 7999 um2"):
        sizer.least_area(options_of(9000, 8000, 8500), 7999)


def test_no_ratio_gives_a_design():
    options = [{"ratio": ratio, "error": f"failed at 1/{round(1 / ratio)}"} for ratio in sizer.RATIOS]
    with pytest.raises(sizer.SizingError, match="no mirror ratio gives a design: failed at 1/2; failed at 1/3; failed at 1/4"):
        sizer.least_area(options, None)
