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
# Ispec per unit W/L, so gm/id falls by 4 to 14 % over the top band
SPECIFIC = 2e-6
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
    assert len(fitted["entries"]) == 2 * 2 * 2 * 2
    # Only partial bands are skipped, just above the gm/id peak or at the end of the sweep at 85 C
    assert {item["reason"] for item in fitted["skipped"]} <= {"only 1 Vgs points in the band", "only 2 Vgs points in the band"}
    assert {item["band"] for item in fitted["skipped"]} == {1, 4}
    for entry in fitted["entries"]:
        # I0 per unit W/L, so the 2 um finger's 2.35 times the current is 1.175 I0
        i0 = I0 * FINGER_CURRENT[entry["width_um"]] / entry["width_um"]
        spec = specific(entry["width_um"], entry["length_um"])
        assert [band["band"] for band in entry["bands"]][-1] in (3, 4, 5)
        for band in entry["bands"]:
            high = fit.BAND_EDGES[band["band"] + 1]
            # The lowest band holds the leakage floor of 10 fA at its bottom
            assert band["n"] == pytest.approx(N, rel=5e-3)
            assert band["i0"] == pytest.approx(i0, rel=6e-2, abs=0)
            assert band["va"] == pytest.approx(early(np.array(fitted["va_vds"])), rel=2e-2)
            assert band["gmb_over_gm"] == pytest.approx(GMB_OVER_GM, rel=1e-9)
            if band["band"] >= 4:
                # The slope is per band edge, so it is GDS_RISE scaled by edge over Ispec
                assert np.array(band["gds_inversion"]) * spec / high == pytest.approx([GDS_RISE] * len(fitted["va_vds"]), rel=6e-2)
            if band["band"] == fit.TOP_BAND:
                assert band["n_gm"] == pytest.approx(N, rel=1e-2)
                assert band["ispec"] == pytest.approx(spec, rel=3e-2)
            else:
                assert "ispec" not in band and "n_gm" not in band
            # The table's gm/id rolls off below the top band too, by up to 5 %,
            # and its id at low Vds follows 1 - exp(-Vds/Vt) where the top band
            # takes the EKV drain factor
            for quantity in fit.QUANTITIES:
                assert band["residuals"][quantity]["rms"] < 6.0, quantity


def test_va_is_tabulated_from_the_floor_at_every_corner(synthetic_fit):
    _, fitted = synthetic_fit
    # One list for both corners, though 0.125 V is 4 Vt at 85 C and 4.8 Vt at 27 C
    assert fitted["va_vds"][0] == fit.VDS_FLOOR == 0.01
    assert fit.SATURATED_VDS in fitted["va_vds"]
    assert fitted["va_vds"][-1] == VDS[-1]
    assert {entry["corner"] for entry in fitted["entries"]} == {"tt_27", "ss_85"}
    assert all(len(band["va"]) == len(fitted["va_vds"]) for entry in fitted["entries"] for band in entry["bands"])


def test_bands_are_decades_up_to_100_na():
    assert fit.BAND_EDGES == (1e-13, 1e-12, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7)
    assert fit.TOP_BAND == 5


def test_the_lowest_band_starts_at_the_gm_over_id_peak(synthetic_fit):
    table, fitted = synthetic_fit
    entry = next(item for item in fitted["entries"]
                 if (item["corner"], item["width_um"], item["length_um"], item["vsb"]) == ("tt_27", 1.0, 1.0, 0.0))
    current = table.sweep("id", "tt_27", 1.0, 1.0)[0]
    gm = table.sweep("gm", "tt_27", 1.0, 1.0)[0]
    saturated = [index for index, vds in enumerate(VDS) if vds >= fit.SATURATED_VDS - 1e-9]
    peak = max(int(np.argmax(gm[index] / current[index])) for index in saturated)
    reference = current[list(VDS).index(fit.SATURATED_VDS)]
    # The peak lies in band 2, so the band starts at the table's current there
    assert 1e-11 < reference[peak] < 1e-10
    first = entry["bands"][0]
    assert first["band"] == 2
    assert first["current_range"] == [pytest.approx(reference[peak], rel=1e-12, abs=0), 1e-10]
    masks = fit.band_masks(reference, peak)
    assert VGS[masks[2]][0] == VGS[peak]


def test_band_masks_cut_at_the_edges_and_the_peak():
    reference = np.array([5e-14, 2e-13, 1e-12, 9.99e-12, 1e-11, 3e-8, 1e-7])
    masks = fit.band_masks(reference, 1)
    assert masks[0].tolist() == [False, True, False, False, False, False, False]
    assert masks[1].tolist() == [False, False, True, True, False, False, False]
    assert masks[2].tolist() == [False, False, False, False, True, False, False]
    assert masks[5].tolist() == [False, False, False, False, False, True, False]
    # Below the peak nothing is in a band, and 100 nA is above the top edge
    assert not fit.band_masks(reference, 2)[0].any()
    assert not any(mask[-1] for mask in masks.values())


def test_fit_fails_clearly_without_gm_over_id():
    current = np.full(5, 1e-9)
    with pytest.raises(fit.FitError, match="gm/id is nowhere positive"):
        fit.fit_block(VGS[:5], VDS, np.tile(current, (len(VDS), 1)), np.zeros((len(VDS), 5)),
                      np.ones((len(VDS), 5)), np.ones((len(VDS), 5)), 27.0, 1.0, "flat")


@pytest.mark.parametrize("count, listed", [(2, True), (3, False)], ids=["2_points", "3_points"])
def test_a_band_of_two_points_is_skipped_and_one_of_three_is_fitted(count, listed):
    vt = float(model.thermal_voltage(27.0))
    gates = np.round(0.3 + 0.01 * np.arange(count), 6)
    channel = model.drain_current(gates[None, :], VDS[:, None], N, 1e-9, 1.0, 27.0, early(VDS[:, None]))
    gm = channel / (N * vt)
    gds = channel / (early(VDS[:, None]) + VDS[:, None])
    mask = np.ones(count, dtype=bool)
    if listed:
        with pytest.raises(fit.FitError, match=f"only {count} Vgs points in the band"):
            fit.fit_band(3, mask, gates, VDS, channel, gm, gds, 0.3 * gm, 27.0, 1.0)
    else:
        assert fit.fit_band(3, mask, gates, VDS, channel, gm, gds, 0.3 * gm, 27.0, 1.0)["n"] == pytest.approx(N, rel=1e-6)


# Residual bounds

def bounded_model(synthetic_fit, quantity, value):
    _, fitted = synthetic_fit
    device = copy.deepcopy({"entries": fitted["entries"]})
    device["entries"][3]["bands"][1]["residuals"][quantity]["rms"] = value
    return {"kit": "sky130", "region": {"band_edges": list(fit.BAND_EDGES)}, "devices": {"sky130_fd_pr__nfet_01v8": device}}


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
        (lambda data: data.update(format=3), "format is 3, this reader takes format 4"),
        (lambda data: data["devices"].pop("sky130_fd_pr__pfet_01v8"), "has no device sky130_fd_pr__pfet_01v8"),
        (lambda data: data["devices"]["sky130_fd_pr__nfet_01v8"]["entries"][0]["bands"][0].update(n="1.4"), "n is '1.4', not a finite number"),
        (lambda data: data["devices"]["sky130_fd_pr__nfet_01v8"]["entries"][0]["bands"][0]["va"].pop(), "va must hold"),
        (lambda data: data["devices"]["sky130_fd_pr__nfet_01v8"]["entries"][0]["bands"][0].pop("residuals"), "lacks residuals"),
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
            assert all(1.0 < band["n"] < 2.0 for band in entry["bands"])
            # 100 pA to 100 nA per finger are fitted
            assert [band["band"] for band in entry["bands"]][-3:] == [3, 4, 5]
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
    assert [band["n"] for band in entry["bands"]] == pytest.approx([N] * len(entry["bands"]), rel=5e-3)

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
