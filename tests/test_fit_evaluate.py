import os
import shutil

import numpy as np
import pytest

from pongm import fit, kits, spice

NFET = "sky130_fd_pr__nfet_01v8"
SG13_NMOS = "sg13_lv_nmos"

# Between the Vsb = 0.2 and 0.4 V entries, inside both entries' regions
BETWEEN = {
    "sky130": {"device": NFET, "process": "tt", "temp_c": 27, "length_um": 2.0, "width_um": 2.0, "vgs": 0.4, "vds": 0.6, "vsb": 0.3},
    "ihp-sg13g2": {"device": SG13_NMOS, "process": "tt", "temp_c": 27, "length_um": 2.0, "width_um": 1.0, "vgs": 0.15, "vds": 0.6, "vsb": 0.3},
}

OP_DECK = """* one finger at {process}, {temp_c} C
{model_line}
.option gmin=1e-15 abstol=1e-15
.temp {temp_c}
{instance}
vdrain d 0 {vds}
vgate g 0 {vgs}
vsource s 0 0
vbulk b 0 {bulk}
.control
op
let drain_current = -i(vdrain)
let gm_op = {gm}
let gds_op = {gds}
let gmb_op = {gmb}
print drain_current gm_op gds_op gmb_op
.endc
.end
"""


@pytest.fixture(scope="module")
def models():
    return {kit: fit.load_model(fit.model_path(kit), kit) for kit in kits.KITS}


def operating_point(kit_name, point, folder):
    """id, gm, gds and gmb of one finger from a direct .op."""
    kit = kits.kit(kit_name)
    device = point["device"]
    names = {quantity: kit.op_vector(device, kit.op_names[quantity][0][1]) for quantity in ("gm", "gds", "gmb")}
    deck = OP_DECK.format(model_line=kit.model_line(point["process"]), instance=kit.instance_line(device, point["length_um"], point["width_um"]),
                          bulk=-point["vsb"], **names, **point)
    (folder / "op.sp").write_text(deck)
    if kit.spiceinit_path():
        shutil.copy(kit.spiceinit_path(), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    log = spice.run_in_folder(folder, "op.sp", {**os.environ, **kit.run_environment()})
    run = spice.Run(log, spice.read_figures(log))
    return {quantity: run.figure(name) for quantity, name in
            (("id", "drain_current"), ("gm", "gm_op"), ("gds", "gds_op"), ("gmb", "gmb_op"))}


def corner_of(point):
    return f"{point['process']}_{'m40' if point['temp_c'] == -40 else point['temp_c']}"


def arguments(point, fingers=1):
    return (point["device"], corner_of(point), point["length_um"], point["width_um"], fingers)


# Vsb between the entries

@pytest.mark.parametrize("kit", list(BETWEEN))
def test_an_off_node_vsb_against_a_direct_op(models, kit, tmp_path):
    point = BETWEEN[kit]
    simulated = operating_point(kit, point, tmp_path)
    predicted = fit.evaluate(models[kit], *arguments(point), point["vgs"], point["vds"], point["vsb"])
    for quantity in ("id", "gm", "gds", "gmb"):
        print(f"{quantity} simulated {simulated[quantity]:.4e}, predicted {predicted[quantity]:.4e}, "
              f"{100 * (predicted[quantity] / simulated[quantity] - 1):+.1f} %")
    assert 1e-10 < simulated["id"] < 1e-7
    assert predicted["id"] == pytest.approx(simulated["id"], rel=fit.BOUNDS["id"]["rms"] / 100, abs=0)
    assert predicted["gds"] == pytest.approx(simulated["gds"], rel=fit.BOUNDS["gds"]["rms"] / 100, abs=0)
    assert predicted["gm_over_id"] == pytest.approx(simulated["gm"] / simulated["id"], rel=fit.BOUNDS["gm_over_id"]["rms"] / 100)


@pytest.mark.parametrize("kit", list(BETWEEN))
def test_log_id_and_n_are_linear_in_vsb_between_the_entries(models, kit):
    point = BETWEEN[kit]
    fitted = models[kit]
    values = [fit.evaluate(fitted, *arguments(point), point["vgs"], point["vds"], vsb) for vsb in (0.2, 0.25, 0.4)]
    below, quarter, above = values
    assert quarter["id"] == pytest.approx(below["id"] ** 0.75 * above["id"] ** 0.25, rel=1e-9, abs=0)
    assert quarter["gds"] == pytest.approx(below["gds"] ** 0.75 * above["gds"] ** 0.25, rel=1e-9, abs=0)
    assert quarter["n"] == pytest.approx(0.75 * below["n"] + 0.25 * above["n"], rel=1e-12)
    # Raising Vsb lowers the current at a fixed Vgs
    assert below["id"] > quarter["id"] > above["id"]


@pytest.mark.parametrize("kit", list(BETWEEN))
def test_a_node_vsb_gives_that_entry_as_predict_does(models, kit):
    point = BETWEEN[kit]
    fitted = models[kit]
    device, corner, length_um, width_um, _ = arguments(point)
    values = fit.evaluate(fitted, *arguments(point, 3), point["vgs"], point["vds"], 0.2)
    alone = fit.predict(fitted, device, corner, length_um, point["vgs"], point["vds"], width_um, fingers=3, vsb=0.2)
    for quantity in ("id", "gds", "gm_over_id"):
        assert values[quantity] == pytest.approx(float(alone[quantity]), rel=1e-12, abs=0)
    assert values["gm"] == pytest.approx(values["gm_over_id"] * values["id"], rel=1e-12, abs=0)


def test_scalars_give_floats_and_arrays_broadcast(models):
    point = BETWEEN["sky130"]
    fitted = models["sky130"]
    scalar = fit.evaluate(fitted, *arguments(point), point["vgs"], point["vds"], point["vsb"])
    assert set(scalar) == {"id", "gm", "gds", "gmb", "gm_over_id", "n"}
    assert all(type(value) is float for value in scalar.values())

    gates = np.array([0.35, 0.4, 0.45])
    bodies = np.array([[0.2], [0.3], [0.4]])
    grid = fit.evaluate(fitted, *arguments(point), gates, point["vds"], bodies)
    assert grid["id"].shape == (3, 3)
    assert grid["id"][1, 1] == pytest.approx(scalar["id"], rel=1e-12, abs=0)
    for row, vsb in enumerate(bodies[:, 0]):
        for column, vgs in enumerate(gates):
            one = fit.evaluate(fitted, *arguments(point), vgs, point["vds"], vsb)
            assert grid["gds"][row, column] == pytest.approx(one["gds"], rel=1e-12, abs=0)


def test_fingers_multiply_currents_and_conductances(models):
    point = BETWEEN["ihp-sg13g2"]
    fitted = models["ihp-sg13g2"]
    one = fit.evaluate(fitted, *arguments(point), point["vgs"], point["vds"], point["vsb"])
    four = fit.evaluate(fitted, *arguments(point, 4), point["vgs"], point["vds"], point["vsb"])
    for quantity in ("id", "gm", "gds", "gmb"):
        assert four[quantity] == pytest.approx(4 * one[quantity], rel=1e-12, abs=0)
    for quantity in ("gm_over_id", "n"):
        assert four[quantity] == pytest.approx(one[quantity], rel=1e-12)


# The inverse

@pytest.mark.parametrize("kit", list(BETWEEN))
@pytest.mark.parametrize("vsb", [0.0, 0.3, 0.4], ids=["node_0", "between", "node_0.4"])
def test_gate_voltage_round_trip(models, kit, vsb):
    point = BETWEEN[kit]
    fitted = models[kit]
    forward = fit.evaluate(fitted, *arguments(point, 2), point["vgs"], point["vds"], vsb)
    gate = fit.gate_voltage(fitted, *arguments(point, 2), forward["id"], point["vds"], vsb)
    assert type(gate) is float
    assert gate == pytest.approx(point["vgs"], abs=1e-9)


def test_gate_voltage_takes_arrays(models):
    point = BETWEEN["sky130"]
    fitted = models["sky130"]
    currents = np.array([1e-10, 1e-9, 1e-8])
    gates = fit.gate_voltage(fitted, *arguments(point), currents, point["vds"], point["vsb"])
    again = fit.evaluate(fitted, *arguments(point), gates, point["vds"], point["vsb"])["id"]
    assert again == pytest.approx(currents, rel=1e-9, abs=0)


def region_ends(fitted, point, vsb):
    """The Vgs span of the entries either side of vsb, which is where both are fitted."""
    entries = [fit.entry(fitted, point["device"], corner_of(point), point["length_um"], value, width_um=point["width_um"])
               for value in (0.2, 0.4)]
    low = max(chosen["vgs_range"][0] for chosen in entries)
    high = min(chosen["vgs_range"][1] for chosen in entries)
    assert 0.2 < vsb < 0.4
    return low, high


@pytest.mark.parametrize("kit", list(BETWEEN))
def test_gate_voltage_refuses_a_current_just_past_each_end(models, kit):
    point = BETWEEN[kit]
    fitted = models[kit]
    low, high = region_ends(fitted, point, point["vsb"])
    ends = fit.evaluate(fitted, *arguments(point), np.array([low, high]), point["vds"], point["vsb"])["id"]
    for current, gate in zip(ends, (low, high)):
        assert fit.gate_voltage(fitted, *arguments(point), current, point["vds"], point["vsb"]) == pytest.approx(gate, abs=1e-9)
    for current in (ends[0] * 0.99, ends[1] * 1.01):
        with pytest.raises(fit.ModelError, match=rf"{current:.4g} A at Vds = 0.6 V needs Vgs = [\d.-]+ V, outside the fitted region "
                                                  rf"{low:g} to {high:g} V, which carries [\d.e+-]+ to [\d.e+-]+ A"):
            fit.gate_voltage(fitted, *arguments(point), current, point["vds"], point["vsb"])


@pytest.mark.parametrize("current", [0.0, -1e-9])
def test_gate_voltage_refuses_a_current_that_is_not_positive(models, current):
    point = BETWEEN["sky130"]
    with pytest.raises(fit.ModelError, match="the current must be positive"):
        fit.gate_voltage(models["sky130"], *arguments(point), current, point["vds"], point["vsb"])


# Refusals of the forward evaluation

@pytest.mark.parametrize("kit", list(BETWEEN))
def test_vgs_just_past_either_neighbours_region_is_refused(models, kit):
    point = BETWEEN[kit]
    fitted = models[kit]
    low, high = region_ends(fitted, point, point["vsb"])
    for vgs in (low, high):
        assert fit.evaluate(fitted, *arguments(point), vgs, point["vds"], point["vsb"])["id"] > 0
    for vgs in (low - 1e-3, high + 1e-3):
        with pytest.raises(fit.ModelError, match=rf"Vsb = 0\.[24] V: Vgs = {vgs:g} V is outside the fitted region"):
            fit.evaluate(fitted, *arguments(point), vgs, point["vds"], point["vsb"])


@pytest.mark.parametrize("kit", list(BETWEEN))
def test_vsb_just_past_the_entries_is_refused(models, kit):
    point = BETWEEN[kit]
    fitted = models[kit]
    nodes = [chosen["vsb"] for chosen in fit.vsb_entries(fitted, point["device"], corner_of(point), point["length_um"], point["width_um"])]
    assert nodes == [0.0, 0.2, 0.4, 0.8]
    gate = fit.entry(fitted, point["device"], corner_of(point), point["length_um"], 0.8, width_um=point["width_um"])["vgs_range"][1]
    assert fit.evaluate(fitted, *arguments(point), gate, point["vds"], 0.8)["id"] > 0
    for vsb in (-1e-3, 0.801):
        with pytest.raises(fit.ModelError, match=rf"Vsb = {vsb:g} V is outside the fitted entries, Vsb = 0 to 0.8 V"):
            fit.evaluate(fitted, *arguments(point), gate, point["vds"], vsb)
        with pytest.raises(fit.ModelError, match="outside the fitted entries"):
            fit.gate_voltage(fitted, *arguments(point), 1e-9, point["vds"], vsb)


def test_vds_outside_the_fitted_range_is_refused(models):
    point = BETWEEN["sky130"]
    fitted = models["sky130"]
    lowest, highest = fit.vds_span(fitted["devices"][NFET])
    for vds in (lowest, highest):
        assert fit.evaluate(fitted, *arguments(point), point["vgs"], vds, point["vsb"])["id"] > 0
    for vds in (lowest - 1e-3, highest + 1e-3):
        with pytest.raises(fit.ModelError, match=rf"Vds = {vds:g} V is outside the fitted range, {lowest:g} to {highest:g} V"):
            fit.evaluate(fitted, *arguments(point), point["vgs"], vds, point["vsb"])
        with pytest.raises(fit.ModelError, match="outside the fitted range"):
            fit.gate_voltage(fitted, *arguments(point), 1e-9, vds, point["vsb"])


@pytest.mark.parametrize(
    "change, message",
    [
        ({"width_um": 1.5}, "was fitted at W = 1, 2 um only, not at W = 1.5 um"),
        ({"length_um": 3.0}, "has no entry at tt_27, W = 2 um, L = 3 um; lengths at this width are"),
        ({"corner": "ss_27"}, "has no entry at ss_27"),
        ({"device": "sky130_fd_pr__nfet_03v3_nvt"}, "has no device 'sky130_fd_pr__nfet_03v3_nvt'"),
        ({"vgs": float("nan")}, "Vgs must be finite"),
        ({"vsb": float("inf")}, "Vsb must be finite"),
    ],
    ids=["width", "length", "corner", "device", "vgs_nan", "vsb_inf"],
)
def test_a_request_outside_the_model_is_refused(models, change, message):
    point = {**BETWEEN["sky130"], "corner": "tt_27", **change}
    with pytest.raises(fit.ModelError, match=message):
        fit.evaluate(models["sky130"], point["device"], point["corner"], point["length_um"], point["width_um"], 1,
                     point["vgs"], point["vds"], point["vsb"])


@pytest.mark.parametrize("fingers", [0, -1, 2.0, True, None])
def test_fingers_must_be_a_positive_whole_number(models, fingers):
    point = BETWEEN["sky130"]
    device, corner, length_um, width_um, _ = arguments(point)
    with pytest.raises(fit.ModelError, match="must be a positive whole number"):
        fit.evaluate(models["sky130"], device, corner, length_um, width_um, fingers, point["vgs"], point["vds"], point["vsb"])
    with pytest.raises(fit.ModelError, match="must be a positive whole number"):
        fit.gate_voltage(models["sky130"], device, corner, length_um, width_um, fingers, 1e-9, point["vds"], point["vsb"])
