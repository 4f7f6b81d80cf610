import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pongm import fit

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_01v8"


def committed(kit="sky130"):
    return json.loads(fit.model_path(kit).read_text())


def every_entry(data):
    return [chosen for device in data["devices"].values() for chosen in device["entries"]]


def set_every(key, value):
    def change(data):
        for chosen in every_entry(data):
            chosen[key] = value
    return change


def first_entry(data):
    return data["devices"][NFET]["entries"][0]


def thesis(folder):
    return subprocess.run([sys.executable, "-m", "pongm", "thesis", "--kit", "sky130", "--models", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


# The cases of the issue, each through the thesis command and through load_model
ISSUE_CASES = {
    "devices_null": (lambda data: data.update(devices=None), "devices is None, not an object"),
    "va_vds_number": (lambda data: data["devices"][NFET].update(va_vds=5), "va_vds must be increasing positive numbers, not 5"),
    "residuals_empty": (lambda data: first_entry(data).update(residuals={}), "entry 0: residuals lack id"),
    "temp_minus_300": (set_every("temp_c", -300.0), "temp_c is -300 C, below absolute zero"),
}


SKIPPED = {"corner": "tt_27", "width_um": 1.0, "length_um": 0.15, "vsb": 0.0, "reason": "only 2 points in the fitted region at Vds = 0.125 V"}


def write(data, folder, kit="sky130"):
    path = folder / kit / "model.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("case", ISSUE_CASES)
def test_the_issues_garbled_models_are_refused_by_the_thesis_command(tmp_path, case):
    change, message = ISSUE_CASES[case]
    data = committed()
    change(data)
    write(data, tmp_path)
    result = thesis(tmp_path)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr and result.stdout == ""
    assert result.stderr.startswith("pongm thesis: ") and message in result.stderr


def test_an_sg13g2_model_under_the_sky130_folder_is_refused(tmp_path):
    path = write(committed("ihp-sg13g2"), tmp_path)
    result = thesis(tmp_path)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr and result.stdout == ""
    assert f"pongm thesis: {path} holds the ihp-sg13g2 model, not the sky130 model asked for" in result.stderr
    with pytest.raises(fit.ModelError, match="holds the ihp-sg13g2 model, not the sky130 model asked for"):
        fit.load_model(path, "sky130")


def test_the_thesis_command_reads_an_unchanged_copy(tmp_path):
    write(committed(), tmp_path)
    result = thesis(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "sky130_fd_pr__nfet_01v8" in result.stdout and "sg13_lv_nmos" not in result.stdout


LOAD_CASES = {
    **ISSUE_CASES,
    "format_text": (lambda data: data.update(format="2"), "format is '2'"),
    "kit_number": (lambda data: data.update(kit=130), "kit is 130, not a kit name"),
    "commit_missing": (lambda data: data.pop("commit"), "lacks commit"),
    "region_list": (lambda data: data.update(region=[]), "region must describe"),
    "region_without_peak_fraction": (lambda data: data["region"].pop("peak_fraction"), "region must describe"),
    "bounds_without_gds": (lambda data: data["bounds_pct"].pop("gds"), "bounds_pct must give an rms bound"),
    "device_null": (lambda data: data["devices"].update({NFET: None}), f"{NFET} is None, not an object"),
    "polarity_swapped": (lambda data: data["devices"][NFET].update(polarity="p"), "polarity is 'p', the kit's device is 'n'"),
    "widths_text": (lambda data: data["devices"][NFET].update(widths_um="1"), "widths_um must be increasing positive numbers"),
    "widths_empty": (lambda data: data["devices"][NFET].update(widths_um=[]), "widths_um must be increasing positive numbers"),
    "widths_from_zero": (lambda data: data["devices"][NFET].update(widths_um=[0.0, 1.0, 2.0]),
                         "widths_um must be increasing positive numbers, not [0.0, 1.0, 2.0]"),
    "widths_repeated": (lambda data: data["devices"][NFET].update(widths_um=[1.0, 1.0, 2.0]), "widths_um must be increasing"),
    "va_vds_falling": (lambda data: data["devices"][NFET]["va_vds"].reverse(), "va_vds must be increasing"),
    "va_vds_repeated": (lambda data: data["devices"][NFET]["va_vds"].__setitem__(1, 0.125), "va_vds must be increasing"),
    "va_vds_from_zero": (lambda data: data["devices"][NFET]["va_vds"].__setitem__(0, 0.0), "va_vds must be increasing positive numbers"),
    "table_null": (lambda data: data["devices"][NFET].update(table=None), "table must name its path"),
    "table_without_model_hashes": (lambda data: data["devices"][NFET]["table"].pop("model_hashes"), "table must name its path"),
    "skipped_without_reason": (lambda data: data["devices"][NFET].update(skipped=[{"corner": "tt_27"}]), "skipped must list blocks"),
    "skipped_without_width": (lambda data: data["devices"][NFET].update(skipped=[{**SKIPPED, "width_um": None}]), "skipped must list blocks"),
    "entries_null": (lambda data: data["devices"][NFET].update(entries=None), f"{NFET} has no entries"),
    "entries_empty": (lambda data: data["devices"][NFET].update(entries=[]), f"{NFET} has no entries"),
    "entry_text": (lambda data: data["devices"][NFET]["entries"].__setitem__(0, "entry"), "entry 0 is not an object"),
    "corner_null": (lambda data: first_entry(data).update(corner=None), "corner is None, not a corner name"),
    "temp_of_another_corner": (lambda data: first_entry(data).update(temp_c=85.0),
                               "temp_c is 85 C, which is not the temperature of corner tt_27"),
    "temp_just_below_absolute_zero": (lambda data: first_entry(data).update(temp_c=-273.16), "below absolute zero"),
    "temp_at_absolute_zero": (lambda data: first_entry(data).update(temp_c=-273.15), "below absolute zero"),
    "temp_text": (lambda data: first_entry(data).update(temp_c="27"), "temp_c is '27', not a finite number"),
    "width_not_listed": (lambda data: first_entry(data).update(width_um=3.0), "W = 3 um is not one of the fitted widths"),
    "width_without_entries": (lambda data: data["devices"][NFET].update(widths_um=[1.0, 2.0, 4.0]), "has no entries at W = 4 um"),
    "entry_repeated": (lambda data: data["devices"][NFET]["entries"].append(dict(first_entry(data))), "repeats tt_27, W = 1 um, L = 0.5 um"),
    "n_text": (lambda data: first_entry(data).update(n="1.4"), "n is '1.4', not a finite number"),
    "i0_negative": (lambda data: first_entry(data).update(i0=-1e-9), "n and i0 must be positive"),
    "i0_zero": (lambda data: first_entry(data).update(i0=0.0), "n and i0 must be positive"),
    "n_negative": (lambda data: first_entry(data).update(n=-1.4), "n and i0 must be positive"),
    "n_zero": (lambda data: first_entry(data).update(n=0.0), "n and i0 must be positive"),
    "length_zero": (lambda data: first_entry(data).update(length_um=0.0), "length_um must be positive"),
    "va_number": (lambda data: first_entry(data).update(va=5.0), "va must hold 22 positive numbers"),
    "va_zero": (lambda data: first_entry(data)["va"].__setitem__(0, 0.0), "va must hold 22 positive numbers"),
    "va_short": (lambda data: first_entry(data)["va"].pop(), "va must hold 22 positive numbers"),
    "gds_inversion_short": (lambda data: first_entry(data)["gds_inversion"].pop(), "gds_inversion must hold 22 finite numbers"),
    "gds_inversion_text": (lambda data: first_entry(data)["gds_inversion"].__setitem__(3, "2"), "gds_inversion must hold 22"),
    "gds_inversion_missing": (lambda data: first_entry(data).pop("gds_inversion"), "entry 0 lacks gds_inversion"),
    "gm_inversion_short": (lambda data: first_entry(data)["gm_inversion"].pop(), "gm_inversion must hold 12 positive numbers"),
    "gm_inversion_zero": (lambda data: first_entry(data)["gm_inversion"].__setitem__(0, 0.0), "gm_inversion must hold 12 positive numbers"),
    "gm_inversion_missing": (lambda data: first_entry(data).pop("gm_inversion"), "entry 0 lacks gm_inversion"),
    "n_gm_text": (lambda data: first_entry(data).update(n_gm="1.4"), "n_gm is '1.4', not a finite number"),
    "n_gm_zero": (lambda data: first_entry(data).update(n_gm=0.0), "n_gm, ispec and gmb_over_gm must be positive"),
    "ispec_negative": (lambda data: first_entry(data).update(ispec=-1e-7), "n_gm, ispec and gmb_over_gm must be positive"),
    "ispec_missing": (lambda data: first_entry(data).pop("ispec"), "entry 0 lacks ispec"),
    "gmb_over_gm_zero": (lambda data: first_entry(data).update(gmb_over_gm=0.0), "n_gm, ispec and gmb_over_gm must be positive"),
    "gmb_over_gm_null": (lambda data: first_entry(data).update(gmb_over_gm=None), "gmb_over_gm is None, not a finite number"),
    "points_low_zero": (lambda data: first_entry(data).update(points_low=0), "points_low is 0, not a positive count"),
    "residual_id_low_missing": (lambda data: first_entry(data)["residuals"].pop("id_low"), "residuals lack id_low"),
    "bounds_without_gds_low": (lambda data: data["bounds_pct"].pop("gds_low"), "bounds_pct must give an rms bound"),
    "region_without_vds_floor": (lambda data: data["region"].pop("vds_floor"), "region must describe"),
    "region_without_moderate_inversion": (lambda data: data["region"].pop("moderate_inversion"), "region must describe"),
    "vds_floor_above_saturated": (lambda data: data["region"].update(vds_floor=0.2), "vds_floor must be positive and below its saturated_vds"),
    "vds_floor_zero": (lambda data: data["region"].update(vds_floor=0.0), "vds_floor must be positive and below its saturated_vds"),
    "va_vds_from_another_floor": (lambda data: data["region"].update(vds_floor=0.02), "va_vds must start at the Vds floor of 0.02 V"),
    "va_vds_without_saturated": (lambda data: data["region"].update(saturated_vds=0.13), "and hold 0.13 V below its last point"),
    "vgs_range_reversed": (lambda data: first_entry(data).update(vgs_range=[0.6, 0.1]), "vgs_range must be two finite numbers, low then high"),
    "vgs_range_text": (lambda data: first_entry(data).update(vgs_range="0.1 to 0.6"), "vgs_range must be two finite numbers"),
    "points_zero": (lambda data: first_entry(data).update(points=0), "points is 0, not a positive count"),
    "points_float": (lambda data: first_entry(data).update(points=12.5), "points is 12.5, not a positive count"),
    "residuals_null": (lambda data: first_entry(data).update(residuals=None), "residuals is None, not an object"),
    "residual_without_worst": (lambda data: first_entry(data)["residuals"]["gds"].pop("worst"), "residual gds worst is None"),
    "residual_text": (lambda data: first_entry(data)["residuals"]["id"].update(rms="5"), "residual id rms is '5'"),
    "residual_negative": (lambda data: first_entry(data)["residuals"]["gds"].update(worst=-0.01), "residual gds worst is -0.01"),
}


@pytest.mark.parametrize("case", LOAD_CASES)
def test_a_garbled_model_is_refused_by_load_model(tmp_path, case):
    change, message = LOAD_CASES[case]
    data = committed()
    change(data)
    path = write(data, tmp_path)
    with pytest.raises(fit.ModelError, match=re.escape(message)) as caught:
        fit.load_model(path, "sky130")
    assert str(caught.value).startswith(str(path))


def test_the_committed_models_load_as_their_own_kit():
    for kit in ("sky130", "ihp-sg13g2"):
        assert fit.load_model(fit.model_path(kit), kit)["kit"] == kit


def test_an_empty_entry_list_is_refused_as_such(tmp_path):
    data = committed()
    data["devices"][NFET]["entries"] = []
    path = write(data, tmp_path)
    with pytest.raises(fit.ModelError) as caught:
        fit.load_model(path, "sky130")
    assert str(caught.value) == f"{path}: {NFET} has no entries"


def test_a_skipped_block_with_every_field_loads(tmp_path):
    data = committed()
    data["devices"][NFET]["skipped"] = [SKIPPED]
    assert fit.load_model(write(data, tmp_path), "sky130")["devices"][NFET]["skipped"] == [SKIPPED]


# Values at the edge of what each field allows
LIMIT_CASES = {
    "points_one": lambda data: first_entry(data).update(points=1),
    "vgs_range_of_one_point": lambda data: first_entry(data).update(vgs_range=[0.3, 0.3]),
    "residuals_zero": lambda data: first_entry(data).update(residuals={quantity: {"rms": 0.0, "worst": 0.0} for quantity in fit.QUANTITIES}),
    "points_low_one": lambda data: first_entry(data).update(points_low=1),
    "gds_inversion_negative": lambda data: first_entry(data).update(gds_inversion=[-3.0] * 22),
    "gm_inversion_below_one": lambda data: first_entry(data).update(gm_inversion=[0.5] * 12),
}


@pytest.mark.parametrize("case", LIMIT_CASES)
def test_a_model_at_the_limit_of_a_field_loads(tmp_path, case):
    data = committed()
    LIMIT_CASES[case](data)
    assert fit.load_model(write(data, tmp_path), "sky130")["devices"][NFET]["entries"][0] == first_entry(data)
