import os
import shutil

import numpy as np
import pytest

from pongm import fit, kits, spice

SKY130_PFET = "sky130_fd_pr__pfet_01v8"
SG13_NMOS = "sg13_lv_nmos"

# One 4 um finger of sg13_lv_nmos inside its fitted region. Scaled by W/L from
# the 1 um fit it came out 43 % low, because the 4 um finger carries 6.94
# times the 1 um one.
POINT = {"corner": "ss_85", "length_um": 2.0, "width_um": 4.0, "vgs": 0.1437, "vds": 0.65, "vsb": 0.4}

OP_DECK = """* sg13_lv_nmos one finger at ss, 85 C
{model_line}
.option gmin=1e-15 abstol=1e-15
.temp 85
{instance}
vdrain d 0 {vds}
vgate g 0 {vgs}
vsource s 0 0
vbulk b 0 {bulk}
.control
op
let drain_current = -i(vdrain)
print drain_current
.endc
.end
"""


@pytest.fixture(scope="module")
def models():
    return {kit: fit.load_model(fit.model_path(kit), kit) for kit in kits.KITS}


def test_sg13_nmos_4um_finger_against_a_direct_op(models, tmp_path):
    kit = kits.kit("ihp-sg13g2")
    deck = OP_DECK.format(
        model_line=kit.model_line("ss"),
        instance=kit.instance_line(SG13_NMOS, POINT["length_um"], POINT["width_um"]),
        vds=POINT["vds"], vgs=POINT["vgs"], bulk=-POINT["vsb"],
    )
    (tmp_path / "op.sp").write_text(deck)
    shutil.copy(kit.spiceinit_path(), tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    log = spice.run_in_folder(tmp_path, "op.sp", {**os.environ, **kit.run_environment()})
    simulated = spice.Run(log, spice.read_figures(log)).figure("drain_current")

    predicted = fit.predict(models["ihp-sg13g2"], SG13_NMOS, POINT["corner"], POINT["length_um"], POINT["vgs"], POINT["vds"],
                            POINT["width_um"], vsb=POINT["vsb"])["id"]
    bound = fit.BOUNDS["id"]["rms"] / 100
    print(f"id simulated {simulated:.4e} A, predicted {predicted:.4e} A, {100 * (predicted / simulated - 1):+.1f} %")
    assert 30e-9 < simulated < 60e-9
    assert predicted == pytest.approx(simulated, rel=bound, abs=0)


def test_fingers_multiply_id_and_gds(models):
    fitted = models["ihp-sg13g2"]
    arguments = (SG13_NMOS, POINT["corner"], POINT["length_um"], POINT["vgs"], POINT["vds"], POINT["width_um"])
    one = fit.predict(fitted, *arguments, vsb=POINT["vsb"])
    three = fit.predict(fitted, *arguments, fingers=3, vsb=POINT["vsb"])
    assert three["id"] == pytest.approx(3 * one["id"], rel=1e-12, abs=0)
    assert three["gds"] == pytest.approx(3 * one["gds"], rel=1e-12, abs=0)
    assert three["gm_over_id"] == pytest.approx(one["gm_over_id"], rel=1e-12)


# Refusals

@pytest.mark.parametrize(
    "kit, device, width_um, fitted_widths",
    [("sky130", SKY130_PFET, 4.0, "1, 2"), ("sky130", SKY130_PFET, 1.5, "1, 2"), ("ihp-sg13g2", SG13_NMOS, 2.0, "1, 4")],
)
def test_a_width_not_fitted_is_refused(models, kit, device, width_um, fitted_widths):
    with pytest.raises(fit.ModelError, match=rf"{device} was fitted at W = {fitted_widths} um only, not at W = {width_um:g} um"):
        fit.predict(models[kit], device, "tt_27", 2.0, 0.3, 0.9, width_um)


def test_a_pfet_point_above_the_top_band_is_refused(models):
    # The point at Vsg = 0.98 V, 69 times the table's current when W/L
    # scaling took it without a word, now lies in the top band
    fitted = models["sky130"]
    assert fit.predict(fitted, SKY130_PFET, "tt_27", 16.0, 0.98, 0.9, 2.0)["id"] < 1e-7
    with pytest.raises(fit.ModelError, match=r"Vgs = 1\.5 V is outside the fitted bands, [\d.]+ to [\d.]+ V, "):
        fit.predict(fitted, SKY130_PFET, "tt_27", 16.0, 1.5, 0.9, 2.0)

    # evaluate follows the top band a decade of current past its top, and no further
    chosen = fit.entry(fitted, SKY130_PFET, "tt_27", 16.0, width_um=2.0)
    spans = fit.entry_bands(fitted, fitted["devices"][SKY130_PFET], chosen, 2.0)
    top = spans[-1][0]
    reach = spans[-1][1][1]
    assert float(np.exp(top.log_current(reach, top.saturated))) == pytest.approx(fit.TOP_REACH * top.high_current, rel=1e-6)
    assert fit.predict(fitted, SKY130_PFET, "tt_27", 16.0, reach, 0.9, 2.0)["id"] > top.high_current
    with pytest.raises(fit.ModelError, match="outside the fitted bands"):
        fit.predict(fitted, SKY130_PFET, "tt_27", 16.0, reach + 1e-3, 0.9, 2.0)

    # while gate_voltage refuses a current just above the top band
    at_top = fit.evaluate(fitted, SKY130_PFET, "tt_27", 16.0, 2.0, 1, spans.ceiling, 0.9, 0.0)["id"]
    assert fit.gate_voltage(fitted, SKY130_PFET, "tt_27", 16.0, 2.0, 1, at_top, 0.9, 0.0) == pytest.approx(spans.ceiling, abs=1e-9)
    with pytest.raises(fit.ModelError, match="is outside every fitted band"):
        fit.gate_voltage(fitted, SKY130_PFET, "tt_27", 16.0, 2.0, 1, 1.01 * at_top, 0.9, 0.0)


def test_vgs_just_inside_each_end_is_taken_and_just_outside_refused(models):
    fitted = models["ihp-sg13g2"]
    chosen = fit.entry(fitted, SG13_NMOS, POINT["corner"], POINT["length_um"], POINT["vsb"], width_um=POINT["width_um"])
    spans = fit.entry_bands(fitted, fitted["devices"][SG13_NMOS], chosen, POINT["width_um"])
    low, high = spans[0][1][0], spans[-1][1][1]
    arguments = (fitted, SG13_NMOS, POINT["corner"], POINT["length_um"])
    for vgs in (low, high):
        assert fit.predict(*arguments, vgs, 0.65, 4.0, vsb=POINT["vsb"])["id"] > 0
    for vgs in (low - 1e-3, high + 1e-3):
        with pytest.raises(fit.ModelError, match="outside the fitted bands"):
            fit.predict(*arguments, vgs, 0.65, 4.0, vsb=POINT["vsb"])


def test_vds_below_the_fitted_range_is_refused(models):
    fitted = models["ihp-sg13g2"]
    lowest, highest = fitted["devices"][SG13_NMOS]["va_vds"][0], fitted["devices"][SG13_NMOS]["va_vds"][-1]
    arguments = (fitted, SG13_NMOS, POINT["corner"], POINT["length_um"], POINT["vgs"])
    for vds in (lowest, highest):
        assert fit.predict(*arguments, vds, 4.0, vsb=POINT["vsb"])["id"] > 0
    for vds in (lowest - 1e-3, highest + 1e-3, 0.0):
        with pytest.raises(fit.ModelError, match=r"Vds = [-\d.e]+ V is outside the fitted range, 0\.01 to 1\.32 V"):
            fit.predict(*arguments, vds, 4.0, vsb=POINT["vsb"])


def test_one_bias_outside_in_an_array_is_refused(models):
    with pytest.raises(fit.ModelError, match="Vgs = 1.5 V is outside"):
        fit.predict(models["sky130"], SKY130_PFET, "tt_27", 16.0, [0.6, 0.8, 1.5], 0.9, 2.0)


@pytest.mark.parametrize("fingers", [0, -2, 1.5, 2.0, True, "2", None])
def test_fingers_must_be_a_positive_whole_number(models, fingers):
    with pytest.raises(fit.ModelError, match="must be a positive whole number"):
        fit.predict(models["ihp-sg13g2"], SG13_NMOS, POINT["corner"], POINT["length_um"], POINT["vgs"], POINT["vds"],
                    POINT["width_um"], fingers=fingers, vsb=POINT["vsb"])
