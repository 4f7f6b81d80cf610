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


def first_band(data):
    return first_entry(data)["bands"][0]


def top_band(data):
    return next(band for band in first_entry(data)["bands"] if band["band"] == fit.TOP_BAND)


def thesis(folder):
    return subprocess.run([sys.executable, "-m", "pongm", "thesis", "--kit", "sky130", "--models", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


# The cases of the issue, each through the thesis command and through load_model
ISSUE_CASES = {
    "devices_null": (lambda data: data.update(devices=None), "devices is None, not an object"),
    "va_vds_number": (lambda data: data["devices"][NFET].update(va_vds=5), "va_vds must be increasing positive numbers, not 5"),
    "residuals_empty": (lambda data: first_band(data).update(residuals={}), "entry 0 band 0: residuals lack id"),
    "temp_minus_300": (set_every("temp_c", -300.0), "temp_c is -300 C, below absolute zero"),
}


SKIPPED = {"corner": "tt_27", "width_um": 1.0, "length_um": 0.15, "vsb": 0.0, "band": 2, "reason": "only 2 Vgs points in the band"}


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
    "region_without_thermal_voltages": (lambda data: data["region"].pop("thermal_voltages"), "region must describe"),
    "band_edges_missing": (lambda data: data["region"].pop("band_edges"), "band_edges must be at least two increasing positive currents"),
    "band_edges_falling": (lambda data: data["region"]["band_edges"].reverse(), "band_edges must be at least two increasing"),
    "band_edges_one": (lambda data: data["region"].update(band_edges=[1e-9]), "band_edges must be at least two"),
    "band_edges_from_zero": (lambda data: data["region"]["band_edges"].__setitem__(0, 0.0), "band_edges must be at least two increasing positive"),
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
    "skipped_without_band": (lambda data: data["devices"][NFET].update(skipped=[{key: value for key, value in SKIPPED.items() if key != "band"}]),
                             "skipped must list blocks"),
    "skipped_band_past_the_top": (lambda data: data["devices"][NFET].update(skipped=[{**SKIPPED, "band": 6}]), "skipped must list blocks"),
    "skipped_band_text": (lambda data: data["devices"][NFET].update(skipped=[{**SKIPPED, "band": "2"}]), "skipped must list blocks"),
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
    "n_text": (lambda data: first_band(data).update(n="1.4"), "n is '1.4', not a finite number"),
    "i0_negative": (lambda data: first_band(data).update(i0=-1e-9), "i0 must be positive, not -1e-09"),
    "i0_zero": (lambda data: first_band(data).update(i0=0.0), "i0 must be positive, not 0"),
    "n_negative": (lambda data: first_band(data).update(n=-1.4), "n must be positive, not -1.4"),
    "n_zero": (lambda data: first_band(data).update(n=0.0), "n must be positive, not 0"),
    "length_zero": (lambda data: first_entry(data).update(length_um=0.0), "length_um must be positive"),
    "va_number": (lambda data: first_band(data).update(va=5.0), "va must hold 22 positive numbers"),
    "va_zero": (lambda data: first_band(data)["va"].__setitem__(0, 0.0), "va must hold 22 positive numbers"),
    "va_short": (lambda data: first_band(data)["va"].pop(), "va must hold 22 positive numbers"),
    "gds_inversion_short": (lambda data: first_band(data)["gds_inversion"].pop(), "gds_inversion must hold 22 finite numbers"),
    "gds_inversion_text": (lambda data: first_band(data)["gds_inversion"].__setitem__(3, "2"), "gds_inversion must hold 22"),
    "gds_inversion_missing": (lambda data: first_band(data).pop("gds_inversion"), "entry 0 band 0 lacks gds_inversion"),
    "n_gm_text": (lambda data: top_band(data).update(n_gm="1.4"), "n_gm is '1.4', not a finite number"),
    "n_gm_zero": (lambda data: top_band(data).update(n_gm=0.0), "n_gm must be positive, not 0"),
    "ispec_negative": (lambda data: top_band(data).update(ispec=-1e-7), "ispec must be positive, not -1e-07"),
    "ispec_missing": (lambda data: top_band(data).pop("ispec"), "lacks ispec, which the top band carries"),
    "gmb_over_gm_zero": (lambda data: first_band(data).update(gmb_over_gm=0.0), "gmb_over_gm must be positive, not 0"),
    "gmb_over_gm_null": (lambda data: first_band(data).update(gmb_over_gm=None), "gmb_over_gm is None, not a finite number"),
    "points_low_zero": (lambda data: first_band(data).update(points_low=0), "points_low is 0, not a positive count"),
    "residual_id_low_missing": (lambda data: first_band(data)["residuals"].pop("id_low"), "residuals lack id_low"),
    "bounds_without_gds_low": (lambda data: data["bounds_pct"].pop("gds_low"), "bounds_pct must give an rms bound"),
    "region_without_vds_floor": (lambda data: data["region"].pop("vds_floor"), "region must describe"),
    "region_without_moderate_inversion": (lambda data: data["region"].pop("moderate_inversion"), "region must describe"),
    "vds_floor_above_saturated": (lambda data: data["region"].update(vds_floor=0.2), "vds_floor must be positive and below its saturated_vds"),
    "vds_floor_zero": (lambda data: data["region"].update(vds_floor=0.0), "vds_floor must be positive and below its saturated_vds"),
    "va_vds_from_another_floor": (lambda data: data["region"].update(vds_floor=0.02), "va_vds must start at the Vds floor of 0.02 V"),
    "va_vds_without_saturated": (lambda data: data["region"].update(saturated_vds=0.13), "and hold 0.13 V below its last point"),
    "points_zero": (lambda data: first_band(data).update(points=0), "points is 0, not a positive count"),
    "points_float": (lambda data: first_band(data).update(points=12.5), "points is 12.5, not a positive count"),
    "residuals_null": (lambda data: first_band(data).update(residuals=None), "residuals is None, not an object"),
    "residual_without_worst": (lambda data: first_band(data)["residuals"]["gds"].pop("worst"), "residual gds worst is None"),
    "residual_text": (lambda data: first_band(data)["residuals"]["id"].update(rms="5"), "residual id rms is '5'"),
    "residual_negative": (lambda data: first_band(data)["residuals"]["gds"].update(worst=-0.01), "residual gds worst is -0.01"),
    "bands_missing": (lambda data: first_entry(data).pop("bands"), "entry 0 lacks bands"),
    "bands_empty": (lambda data: first_entry(data).update(bands=[]), "entry 0 has no bands"),
    "bands_null": (lambda data: first_entry(data).update(bands=None), "entry 0 has no bands"),
    "band_text": (lambda data: first_entry(data)["bands"].__setitem__(0, "band"), "entry 0 band 0 is not an object"),
    "bands_repeated": (lambda data: first_entry(data)["bands"].insert(0, dict(first_band(data))), "the bands must be listed in rising order"),
    "bands_falling": (lambda data: first_entry(data)["bands"].reverse(), "the bands must be listed in rising order"),
    "band_index_past_the_top": (lambda data: first_band(data).update(band=6), "band is 6, not the index of a band between the 7 edges"),
    "band_index_negative": (lambda data: first_band(data).update(band=-1), "band is -1, not the index"),
    "band_index_float": (lambda data: first_band(data).update(band=2.0), "band is 2.0, not the index"),
    "band_index_missing": (lambda data: first_band(data).pop("band"), "entry 0 band 0 lacks band"),
    "ispec_below_the_top": (lambda data: first_band(data).update(ispec=1e-7), "ispec belongs to the top band only"),
    "n_gm_below_the_top": (lambda data: first_band(data).update(n_gm=1.3), "n_gm belongs to the top band only"),
    "current_range_missing": (lambda data: first_band(data).pop("current_range"), "lacks current_range"),
    "current_range_below_the_edge": (lambda data: top_band(data).update(current_range=[0.99e-8, 1e-7]), "current_range must be two increasing currents"),
    "current_range_above_the_edge": (lambda data: top_band(data).update(current_range=[1e-8, 1.01e-7]), "between the band's edges 1e-08 and 1e-07 A"),
    "current_range_reversed": (lambda data: top_band(data).update(current_range=[1e-7, 1e-8]), "current_range must be two increasing currents"),
    "current_range_text": (lambda data: top_band(data).update(current_range="1e-8"), "current_range must be two increasing currents"),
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
    "points_one": lambda data: first_band(data).update(points=1),
    "residuals_zero": lambda data: first_band(data).update(residuals={quantity: {"rms": 0.0, "worst": 0.0} for quantity in fit.QUANTITIES}),
    "points_low_one": lambda data: first_band(data).update(points_low=1),
    "gds_inversion_negative": lambda data: first_band(data).update(gds_inversion=[-3.0] * 22),
    "current_range_at_both_edges": lambda data: top_band(data).update(current_range=[1e-8, 1e-7]),
    "skipped_whole_block": lambda data: data["devices"][NFET].update(skipped=[{**SKIPPED, "band": None}]),
}


@pytest.mark.parametrize("case", LIMIT_CASES)
def test_a_model_at_the_limit_of_a_field_loads(tmp_path, case):
    data = committed()
    LIMIT_CASES[case](data)
    assert fit.load_model(write(data, tmp_path), "sky130")["devices"][NFET]["entries"][0] == first_entry(data)


# Adding one device to a committed record (python3 -m pongm.fit --device)
HV = "sg13_hv_nmos"


def refit_of_committed(monkeypatch):
    """The committed SG13G2 record, and fit_kit replaced by one that gives back its thick-oxide NMOS."""
    text = fit.model_path("ihp-sg13g2").read_text()
    record = json.loads(text)
    source = record["devices"][HV]["source"]
    fresh = {key: value for key, value in record.items() if key != "devices"}
    fresh.update(source, devices={HV: {key: value for key, value in record["devices"][HV].items() if key != "source"}})
    frozen = json.dumps(fresh)
    monkeypatch.setattr(fit, "fit_kit", lambda kit, root, command, names: json.loads(frozen))
    return text, record


@pytest.mark.parametrize("before", ["with", "without"])
def test_an_added_device_leaves_the_record_byte_for_byte(tmp_path, monkeypatch, before):
    text, record = refit_of_committed(monkeypatch)
    if before == "without":
        del record["devices"][HV]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    assert fit.dumps(fit.add_devices("ihp-sg13g2", [HV], "unused", path)) == text


@pytest.mark.parametrize("change, message", [
    (lambda record: record["region"].update(saturated_vds=0.1), "was fitted with another region"),
    (lambda record: record["bounds_pct"]["id"].update(rms=30.0), "was fitted with another bounds_pct"),
    (lambda record: record.update(format=3), "was fitted with another format"),
])
def test_adding_to_a_record_of_other_settings_fails(tmp_path, monkeypatch, change, message):
    _, record = refit_of_committed(monkeypatch)
    change(record)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    with pytest.raises(fit.FitError, match=f"{message}; fit the whole kit"):
        fit.add_devices("ihp-sg13g2", [HV], "unused", path)


def test_adding_to_a_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    text, _ = refit_of_committed(monkeypatch)
    path = tmp_path / "model.json"
    with pytest.raises(fit.FitError, match="no model at .* to add sg13_hv_nmos to"):
        fit.add_devices("ihp-sg13g2", [HV], "unused", path)
    path.write_text(text[:5000])
    with pytest.raises(fit.FitError, match="is not valid JSON"):
        fit.add_devices("ihp-sg13g2", [HV], "unused", path)


@pytest.mark.parametrize("source", [{"command": "x", "date": "y"}, {"command": "x", "date": "y", "commit": ""}, "x"])
def test_a_garbled_source_is_refused(tmp_path, source):
    data = committed("ihp-sg13g2")
    data["devices"][HV]["source"] = source
    with pytest.raises(fit.ModelError, match="source must give the command, date and commit"):
        fit.load_model(write(data, tmp_path), "ihp-sg13g2")


def test_the_added_device_names_its_own_fit():
    data = committed("ihp-sg13g2")
    assert data["devices"][HV]["source"]["command"] == "python3 -m pongm.fit --kit ihp-sg13g2 --device sg13_hv_nmos"
    assert all("source" not in data["devices"][name] for name in ("sg13_lv_nmos", "sg13_lv_pmos"))
    assert data["devices"][HV]["table"]["model_hashes"].keys() >= {"$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"}


def test_the_device_option_refuses_an_unknown_device(capsys):
    assert fit.main(["--kit", "ihp-sg13g2", "--device", "sg13_hv_pmos"]) == 1
    assert "no kit of ihp-sg13g2 has sg13_hv_pmos" in capsys.readouterr().err


def test_the_pongm_fit_command_refuses_an_unknown_device(capsys):
    from pongm import cli

    assert cli.main(["fit", "--kit", "ihp-sg13g2", "--device", "nosuch_nmos"]) == 1
    assert "no kit of ihp-sg13g2 has nosuch_nmos" in capsys.readouterr().err
