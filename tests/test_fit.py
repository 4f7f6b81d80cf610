import copy
import json
from pathlib import Path

import numpy as np
import pytest

from pongm import fit, model
from pongm.cli import main
from pongm.lookup import QUANTITIES, Table

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "designs" / "sky130" / "model.json"

# Synthetic device. Like the kits, its 2 um finger does not carry twice the
# current of its 1 um finger, so a fit that scaled by W would miss it.
N = 1.37
I0 = 2.5e-17
FINGER_CURRENT = {1.0: 1.0, 2.0: 2.35}
# Ispec per unit W/L, so the region's top sits at 0.62 V at 27 C and 0.73 V at 85 C
SPECIFIC = 4e-9
GDS_RISE = 2.0
GMB_OVER_GM = 0.3
LEAKAGE = 1e-14
VGS = np.round(np.arange(0.0, 0.801, 0.01), 6)
VDS = np.round(np.concatenate([np.arange(0, 0.2, 0.005), [0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5]]), 6)


def early(vds):
    """A VA that rises and then settles, as the tables show."""
    return 9.0 - 6.5 * np.exp(-np.asarray(vds) / 0.15)


def specific(width, length):
    return SPECIFIC * FINGER_CURRENT[width] / length


def synthetic_arrays(kit="sky130", device="sky130_fd_pr__nfet_01v8", corners=(("tt_27", "tt", 27.0), ("ss_85", "ss", 85.0))):
    """A table whose id is the thesis's law plus a leakage floor, with known n, I0, VA(Vds), Ispec, gds slope and gmb/gm."""
    lengths, widths, vsbs = np.array([1.0, 4.0]), np.array([1.0, 2.0]), np.array([0.0, 0.2])
    shape = (len(corners), len(lengths), len(widths), len(vsbs), len(VDS), len(VGS))
    quantities = {name: np.zeros(shape) for name in QUANTITIES}
    for corner_index, (_, _, temp_c) in enumerate(corners):
        vt = float(model.thermal_voltage(temp_c))
        for length_index, length in enumerate(lengths):
            for width_index, width in enumerate(widths):
                vds = VDS[:, None]
                channel = FINGER_CURRENT[width] * model.drain_current(VGS[None, :], vds, N, I0, 1 / length, temp_c, early(vds))
                level = FINGER_CURRENT[width] * model.saturation_current(VGS[None, :], N, I0, 1 / length, temp_c) / specific(width, length)
                # gm/id rolls off as the EKV form has it, which bounds the fitted region from above
                gm = channel * model.moderate_gm_over_id(N, temp_c, level, 1.0)
                current = channel + LEAKAGE
                gds = channel * (1 + GDS_RISE * level) / (early(vds) + vds)
                for vsb_index in range(len(vsbs)):
                    block = (corner_index, length_index, width_index, vsb_index)
                    quantities["id"][block] = current
                    quantities["gm"][block] = gm
                    quantities["gds"][block] = np.maximum(gds, 1e-30)
                    quantities["gmb"][block] = GMB_OVER_GM * gm
    for name in ("cgg", "cgs", "cgd", "ib"):
        quantities[name] += 1e-15
    return {
        "length_um": lengths, "width_um": widths,
        "corner": np.array([name for name, _, _ in corners]), "process": np.array([process for _, process, _ in corners]),
        "temp_c": np.array([temp for _, _, temp in corners]),
        "vsb": vsbs, "vds": VDS, "vgs": VGS, **quantities,
        "kit": np.array(kit), "device": np.array(device), "polarity": np.array("n"),
        "ngspice_version": np.array("ngspice-45"), "model_hashes": np.array("{}"), "format": np.array(1),
    }


@pytest.fixture(scope="module")
def synthetic_fit():
    table = Table(synthetic_arrays(), "synthetic.npz")
    return table, fit.fit_table(table)


def test_the_reader_puts_each_block_where_the_fit_reads_it(synthetic_fit):
    table, _ = synthetic_fit
    assert table.shape == (2, 2, 2, 2, 48, 81)

    # ss_85, L = 4 um, W = 2 um, Vsb = 0.2 V, Vds = 0.4 V, Vgs = 0.3 V
    block = table.quantities["id"][1, 1, 1, 1]
    drain, gate = list(VDS).index(0.4), list(VGS).index(0.3)
    expected = 2.35 * model.drain_current(0.3, 0.4, N, I0, 1 / 4.0, 85.0, early(0.4)) + LEAKAGE
    assert block[drain, gate] == pytest.approx(expected, rel=1e-12, abs=0)
    assert table.sweep("id", "ss_85", 4.0, 2.0)[1, drain, gate] == block[drain, gate]


def test_fit_recovers_n_i0_and_va_at_every_width(synthetic_fit):
    _, fitted = synthetic_fit
    assert fitted["widths_um"] == [1.0, 2.0]
    assert len(fitted["entries"]) == 2 * 2 * 2 * 2 and not fitted["skipped"]
    for entry in fitted["entries"]:
        # I0 per unit W/L, so the 2 um finger's 2.35 times the current is 1.175 I0
        i0 = I0 * FINGER_CURRENT[entry["width_um"]] / entry["width_um"]
        # VA divided out of id comes from the line of gds/id, which leans on the fitted Ispec
        assert entry["n"] == pytest.approx(N, rel=2e-3)
        assert entry["i0"] == pytest.approx(i0, rel=3e-2, abs=0)
        assert entry["va"] == pytest.approx(early(np.array(fitted["va_vds"])), rel=2e-2)
        assert entry["gmb_over_gm"] == pytest.approx(GMB_OVER_GM, rel=1e-9)
        # The table's gm/id peak sits 3 to 4 % below 1/(n Vt), lowered by the
        # leakage floor on one side and the EKV factor on the other, so the
        # top of the region falls at about 0.25 Ispec and Ispec comes out 11
        # to 25 % high. n_gm makes up for it, and the slope of gds/id scales with Ispec.
        ratio = entry["ispec"] / specific(entry["width_um"], entry["length_um"])
        assert 1.05 < ratio < 1.3
        assert entry["n_gm"] == pytest.approx(N, rel=1.5e-2)
        assert np.array(entry["gds_inversion"]) / ratio == pytest.approx([GDS_RISE] * len(fitted["va_vds"]), rel=6e-2)
        for quantity in fit.QUANTITIES:
            assert entry["residuals"][quantity]["rms"] < 2.0, quantity


def test_va_is_tabulated_from_the_floor_at_every_corner(synthetic_fit):
    _, fitted = synthetic_fit
    # One list for both corners, though 0.125 V is 4 Vt at 85 C and 4.8 Vt at 27 C
    assert fitted["va_vds"][0] == fit.VDS_FLOOR == 0.01
    assert fit.SATURATED_VDS in fitted["va_vds"]
    assert fitted["va_vds"][-1] == VDS[-1]
    assert {entry["corner"] for entry in fitted["entries"]} == {"tt_27", "ss_85"}
    assert all(len(entry["va"]) == len(fitted["va_vds"]) for entry in fitted["entries"])


def test_the_region_top_sits_at_the_peak_fraction_of_the_ekv_form():
    assert fit.TOP_INVERSION == pytest.approx(0.2155, abs=1e-4)
    assert model.inversion_factor(np.sqrt(fit.TOP_INVERSION)) == pytest.approx(fit.PEAK_FRACTION, rel=1e-9)


def test_region_starts_at_the_gm_over_id_peak(synthetic_fit):
    table, fitted = synthetic_fit
    entry = next(item for item in fitted["entries"]
                 if (item["corner"], item["width_um"], item["length_um"], item["vsb"]) == ("tt_27", 1.0, 1.0, 0.0))
    low, high = entry["vgs_range"]
    block = table.sweep("id", "tt_27", 1.0, 1.0)[0]
    gm = table.sweep("gm", "tt_27", 1.0, 1.0)[0]
    index = int(np.argmin(np.abs(VDS - 1.0)))
    ratio = gm[index] / block[index]
    assert low == pytest.approx(VGS[np.argmax(ratio)], abs=0.011)
    above = ratio[VGS > high + 1e-9]
    assert above[0] < fit.PEAK_FRACTION * ratio.max()


def test_fit_fails_clearly_with_too_few_points():
    current = np.full(5, 1e-9)
    with pytest.raises(fit.FitError, match="points in the fitted region"):
        fit.fit_block(VGS[:5], VDS, np.tile(current, (len(VDS), 1)), np.zeros((len(VDS), 5)),
                      np.ones((len(VDS), 5)), 27.0, 1.0, "flat")


# Residual bounds

def bounded_model(synthetic_fit, quantity, value):
    _, fitted = synthetic_fit
    device = copy.deepcopy({"entries": fitted["entries"]})
    device["entries"][3]["residuals"][quantity]["rms"] = value
    return {"kit": "sky130", "devices": {"sky130_fd_pr__nfet_01v8": device}}


@pytest.mark.parametrize("quantity", fit.QUANTITIES)
def test_a_residual_just_inside_its_bound_passes(synthetic_fit, quantity):
    bound = fit.BOUNDS[quantity]["rms"]
    fit.check_residuals(bounded_model(synthetic_fit, quantity, bound - 0.01))


@pytest.mark.parametrize("quantity", fit.QUANTITIES)
def test_a_residual_at_its_bound_passes(synthetic_fit, quantity):
    fit.check_residuals(bounded_model(synthetic_fit, quantity, fit.BOUNDS[quantity]["rms"]))


@pytest.mark.parametrize("quantity", fit.QUANTITIES)
def test_a_residual_just_past_its_bound_fails(synthetic_fit, quantity):
    bound = fit.BOUNDS[quantity]["rms"]
    with pytest.raises(fit.FitError, match=f"{quantity} rms {bound + 0.01:.2f} % is past {bound:g} %"):
        fit.check_residuals(bounded_model(synthetic_fit, quantity, bound + 0.01))


def test_a_missing_residual_value_fails(synthetic_fit):
    with pytest.raises(fit.FitError, match="past"):
        fit.check_residuals(bounded_model(synthetic_fit, "id", float("nan")))


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_the_committed_model_is_within_its_bounds(kit):
    fit.check_residuals(fit.load_model(MODEL.parent.parent / kit / "model.json", kit))


# Broken inputs

def test_a_missing_model_fails_clearly(tmp_path):
    with pytest.raises(fit.ModelError, match="no model at .*run make fit"):
        fit.load_model(tmp_path / "model.json", "sky130")


def test_a_truncated_model_fails_clearly(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(MODEL.read_text()[:5000])
    with pytest.raises(fit.ModelError, match="not valid JSON, perhaps truncated or garbled"):
        fit.load_model(path, "sky130")


def test_a_garbled_model_fails_clearly(tmp_path):
    path = tmp_path / "model.json"
    path.write_bytes(b"\x00\xff garbage \x89PNG")
    with pytest.raises(fit.ModelError, match="not valid JSON"):
        fit.load_model(path, "sky130")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda data: data.pop("devices"), "lacks devices"),
        (lambda data: data.update(kit="nokit"), "unknown kit 'nokit'"),
        (lambda data: data.update(format=2), "format is 2, this reader takes format 3"),
        (lambda data: data["devices"].pop("sky130_fd_pr__pfet_01v8"), "has no device sky130_fd_pr__pfet_01v8"),
        (lambda data: data["devices"]["sky130_fd_pr__nfet_01v8"]["entries"][0].update(n="1.4"), "n is '1.4', not a finite number"),
        (lambda data: data["devices"]["sky130_fd_pr__nfet_01v8"]["entries"][0]["va"].pop(), "va must hold"),
        (lambda data: data["devices"]["sky130_fd_pr__nfet_01v8"]["entries"][0].pop("residuals"), "lacks residuals"),
    ],
)
def test_a_model_with_wrong_content_fails_clearly(tmp_path, change, message):
    data = json.loads(MODEL.read_text())
    change(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(fit.ModelError, match=message):
        fit.load_model(path, "sky130")


def test_the_committed_model_covers_the_slice_and_the_input_length():
    fitted = fit.load_model(MODEL, "sky130")
    assert fitted["kit"] == "sky130"
    for width in (1.0, 2.0):
        for length in (1.0, 2.0):
            entry = fit.entry(fitted, "sky130_fd_pr__nfet_01v8", "tt_27", length, width_um=width)
            assert 1.0 < entry["n"] < 2.0
    with pytest.raises(fit.ModelError, match="no entry at tt_27, W = 1 um, L = 3 um"):
        fit.entry(fitted, "sky130_fd_pr__nfet_01v8", "tt_27", 3.0, width_um=1.0)


def write_tables(folder, kit="sky130"):
    for device in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        arrays = synthetic_arrays(kit, device)
        arrays["polarity"] = np.array("n" if "nfet" in device else "p")
        path = folder / kit / f"{device}.npz"
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez_compressed(path, **arrays)
    return folder / kit


def test_fit_kit_writes_a_model_that_reads_back(tmp_path):
    write_tables(tmp_path / "lut")
    fitted = fit.fit_kit("sky130", tmp_path / "lut", command="test")
    path = fit.write_model(fitted, tmp_path / "designs" / "sky130" / "model.json")
    again = fit.load_model(path, "sky130")
    assert again["format"] == fit.FORMAT and again["devices"]["sky130_fd_pr__nfet_01v8"]["widths_um"] == [1.0, 2.0]
    entry = fit.entry(again, "sky130_fd_pr__pfet_01v8", "ss_85", 4.0, 0.2, width_um=2.0)
    assert entry["n"] == pytest.approx(N, rel=1e-3)

    # Three 2 um fingers carry 3 x 2.35 times one 1 um finger, not 6 times
    one_finger = float(model.drain_current(0.5, 0.4, N, I0, 1.0, 27.0, early(0.4)))
    narrow = fit.predict(again, "sky130_fd_pr__nfet_01v8", "tt_27", 1.0, 0.5, 0.4, 1.0)
    wide = fit.predict(again, "sky130_fd_pr__nfet_01v8", "tt_27", 1.0, 0.5, 0.4, 2.0, fingers=3)
    assert narrow["id"] == pytest.approx(one_finger, rel=2e-3, abs=0)
    assert wide["id"] == pytest.approx(3 * 2.35 * one_finger, rel=2e-3, abs=0)


def test_a_missing_table_fails_clearly(tmp_path):
    with pytest.raises(fit.FitError, match="no table at .*run make lut first"):
        fit.fit_kit("sky130", tmp_path)


def test_a_truncated_table_fails_clearly(tmp_path):
    folder = write_tables(tmp_path)
    path = folder / "sky130_fd_pr__nfet_01v8.npz"
    path.write_bytes(path.read_bytes()[:4000])
    with pytest.raises(fit.FitError, match="not a readable npz table"):
        fit.fit_kit("sky130", tmp_path)


def test_a_garbled_table_fails_clearly(tmp_path):
    folder = write_tables(tmp_path)
    (folder / "sky130_fd_pr__nfet_01v8.npz").write_bytes(b"garbage" * 100)
    with pytest.raises(fit.FitError, match="no zip header"):
        fit.fit_kit("sky130", tmp_path)


def test_fit_command_reports_a_missing_table(tmp_path, capsys):
    assert main(["fit", "--kit", "sky130", "--lut", str(tmp_path), "--out", str(tmp_path), "--no-figures"]) == 1
    assert "run make lut first" in capsys.readouterr().err


def test_fit_command_refuses_an_unknown_kit(tmp_path, capsys):
    assert main(["fit", "--kit", "nokit", "--lut", str(tmp_path), "--out", str(tmp_path), "--no-figures"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
