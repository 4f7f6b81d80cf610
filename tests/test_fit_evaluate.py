import copy
import os
import shutil

import numpy as np
import pytest

from pongm import fit, kits, model, spice

NFET = "sky130_fd_pr__nfet_01v8"
SKY130_PFET = "sky130_fd_pr__pfet_01v8"
SG13_NMOS = "sg13_lv_nmos"

# Between the Vsb = 0.2 and 0.4 V entries, inside both entries' regions
BETWEEN = {
    "sky130": {"device": NFET, "process": "tt", "temp_c": 27, "length_um": 2.0, "width_um": 2.0, "vgs": 0.4, "vds": 0.6, "vsb": 0.3},
    "ihp-sg13g2": {"device": SG13_NMOS, "process": "tt", "temp_c": 27, "length_um": 2.0, "width_um": 1.0, "vgs": 0.15, "vds": 0.6, "vsb": 0.3},
}

# Each deck runs one finger through its steps, each step at a Vgs given or at
# the model's Vgs for a current. Mirror devices sit at 3 to 5 Vt, the inner
# node of a two-device stack at under 1 Vt.
DECKS = {
    "sky130_tt": {"kit": "sky130", "device": NFET, "process": "tt", "temp_c": 27, "length_um": 2.0, "width_um": 2.0, "steps": {
        "between": {"vgs": 0.4, "vds": 0.6, "vsb": 0.3},
        "tt_1n": {"current": 1e-9, "vds": 0.6, "vsb": 0.0},
        "tt_10n": {"current": 10e-9, "vds": 0.6, "vsb": 0.0},
        "tt_50n": {"current": 50e-9, "vds": 0.6, "vsb": 0.0},
    }},
    "sky130_ff_m40": {"kit": "sky130", "device": NFET, "process": "ff", "temp_c": -40, "length_um": 2.0, "width_um": 2.0, "steps": {
        "ff_m40_1n": {"current": 1e-9, "vds": 0.6, "vsb": 0.0},
        "ff_m40_10n": {"current": 10e-9, "vds": 0.6, "vsb": 0.0},
        "ff_m40_50n": {"current": 50e-9, "vds": 0.6, "vsb": 0.0},
    }},
    "sg13g2_tt": {"kit": "ihp-sg13g2", "device": SG13_NMOS, "process": "tt", "temp_c": 27, "length_um": 2.0, "width_um": 1.0, "steps": {
        "between": {"vgs": 0.15, "vds": 0.6, "vsb": 0.3},
        "tt_50n": {"current": 50e-9, "vds": 0.6, "vsb": 0.0},
        "mirror": {"current": 5e-9, "vds": 0.08, "vsb": 0.0},
        "stack": {"current": 5e-9, "vds": 0.02, "vsb": 0.0},
    }},
    "sky130_ss_85": {"kit": "sky130", "device": NFET, "process": "ss", "temp_c": 85, "length_um": 8.0, "width_um": 1.0, "steps": {
        "mirror": {"current": 5e-9, "vds": 0.1, "vsb": 0.0},
        "stack": {"current": 5e-9, "vds": 0.015, "vsb": 0.0},
    }},
    "sky130_pfet_ff_m40": {"kit": "sky130", "device": SKY130_PFET, "process": "ff", "temp_c": -40, "length_um": 4.0, "width_um": 2.0, "steps": {
        "mirror": {"current": 20e-12, "vds": 0.06, "vsb": 0.0},
    }},
}

STEP = """alter vgate = {gate}
alter vdrain = {drain}
alter vbulk = {bulk}
op
let drain_current_{number} = {sense} * i(vdrain)
let gm_op_{number} = {gm}
let gds_op_{number} = {gds}
let gmb_op_{number} = {gmb}
print drain_current_{number} gm_op_{number} gds_op_{number} gmb_op_{number}
"""

OP_DECK = """* one finger at {process}, {temp_c} C
{model_line}
.option gmin=1e-15 abstol=1e-15
.temp {temp_c}
{instance}
vdrain d 0 0
vgate g 0 0
vsource s 0 0
vbulk b 0 0
.control
{steps}.endc
.end
"""


@pytest.fixture(scope="module")
def models():
    return {kit: fit.load_model(fit.model_path(kit), kit) for kit in kits.KITS}


def corner_of(point):
    return f"{point['process']}_{'m40' if point['temp_c'] == -40 else point['temp_c']}"


def arguments(point, fingers=1):
    return (point["device"], corner_of(point), point["length_um"], point["width_um"], fingers)


def run_deck(deck, biases, folder):
    """id, gm, gds and gmb of one finger from direct .op runs at each bias (Vgs, Vds, Vsb as magnitudes)."""
    kit = kits.kit(deck["kit"])
    device = deck["device"]
    # PMOS terminals go below the source, and its current leaves the drain
    sign = -1 if kit.device(device).polarity == "p" else 1
    names = {quantity: kit.op_vector(device, kit.op_names[quantity][0][1]) for quantity in ("gm", "gds", "gmb")}
    steps = "".join(STEP.format(number=number, gate=sign * vgs, drain=sign * vds, bulk=-sign * vsb, sense=-sign, **names)
                    for number, (vgs, vds, vsb) in enumerate(biases))
    text = OP_DECK.format(model_line=kit.model_line(deck["process"]), process=deck["process"], temp_c=deck["temp_c"],
                          instance=kit.instance_line(device, deck["length_um"], deck["width_um"]), steps=steps)
    (folder / "op.sp").write_text(text)
    if kit.spiceinit_path():
        shutil.copy(kit.spiceinit_path(), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    log = spice.run_in_folder(folder, "op.sp", {**os.environ, **kit.run_environment()})
    run = spice.Run(log, spice.read_figures(log))
    return [{quantity: run.figure(f"{name}_{number}") for quantity, name in
             (("id", "drain_current"), ("gm", "gm_op"), ("gds", "gds_op"), ("gmb", "gmb_op"))} for number in range(len(biases))]


@pytest.fixture(scope="module")
def simulated(models, tmp_path_factory):
    """Every step of every deck: its biases, the .op figures and the model at the .op's own current."""
    results = {}
    for name, deck in DECKS.items():
        fitted = models[deck["kit"]]
        steps = deck["steps"]
        biases = []
        for step in steps.values():
            gate = step["vgs"] if "vgs" in step else fit.gate_voltage(fitted, *arguments(deck), step["current"], step["vds"], step["vsb"])
            biases.append((gate, step["vds"], step["vsb"]))
        figures = run_deck(deck, biases, tmp_path_factory.mktemp(name))
        for (step_name, step), (gate, vds, vsb), measured in zip(steps.items(), biases, figures):
            at_gate = fit.evaluate(fitted, *arguments(deck), gate, vds, vsb)
            at_current = fit.evaluate(fitted, *arguments(deck), fit.gate_voltage(fitted, *arguments(deck), measured["id"], vds, vsb), vds, vsb)
            results[name, step_name] = {"deck": deck, "vgs": gate, "vds": vds, "vsb": vsb, "op": measured,
                                        "at_gate": at_gate, "at_current": at_current}
    return results


def error(predicted, measured):
    return predicted / measured - 1


# Vsb between the entries

@pytest.mark.parametrize("name", ["sky130_tt", "sg13g2_tt"])
def test_an_off_node_vsb_against_a_direct_op(simulated, name):
    result = simulated[name, "between"]
    measured, predicted = result["op"], result["at_gate"]
    for quantity in ("id", "gm", "gds", "gmb"):
        print(f"{quantity} simulated {measured[quantity]:.4e}, predicted {predicted[quantity]:.4e}, "
              f"{100 * error(predicted[quantity], measured[quantity]):+.1f} %")
    assert 1e-10 < measured["id"] < 1e-7
    assert predicted["id"] == pytest.approx(measured["id"], rel=fit.BOUNDS["id"]["rms"] / 100, abs=0)
    assert predicted["gds"] == pytest.approx(measured["gds"], rel=fit.BOUNDS["gds"]["rms"] / 100, abs=0)
    assert predicted["gm_over_id"] == pytest.approx(measured["gm"] / measured["id"], rel=fit.BOUNDS["gm_over_id"]["rms"] / 100)
    assert predicted["gmb"] == pytest.approx(measured["gmb"], rel=fit.BOUNDS["gmb"]["rms"] / 100, abs=0)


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


def band_ends(fitted, point, vsb, inverse=False):
    """The Vgs span of the bands of the entries either side of vsb, which is where both are served.

    gate_voltage (inverse) stops at the top of the last band, evaluate a decade of current above it.
    """
    data = fitted["devices"][point["device"]]
    entries = [fit.entry(fitted, point["device"], corner_of(point), point["length_um"], value, width_um=point["width_um"])
               for value in (0.2, 0.4)]
    spans = [fit.entry_bands(fitted, data, chosen, point["width_um"]) for chosen in entries]
    assert all(len(entry_spans) >= 2 for entry_spans in spans)
    low = max(entry_spans[0][1][0] for entry_spans in spans)
    high = min(entry_spans.ceiling if inverse else entry_spans[-1][1][1] for entry_spans in spans)
    assert 0.2 < vsb < 0.4
    return low, high


@pytest.mark.parametrize("kit", list(BETWEEN))
def test_gate_voltage_refuses_a_current_just_past_each_end(models, kit):
    point = BETWEEN[kit]
    fitted = models[kit]
    low, high = band_ends(fitted, point, point["vsb"], inverse=True)
    ends = fit.evaluate(fitted, *arguments(point), np.array([low, high]), point["vds"], point["vsb"])["id"]
    for current, gate in zip(ends, (low, high)):
        assert fit.gate_voltage(fitted, *arguments(point), current, point["vds"], point["vsb"]) == pytest.approx(gate, abs=1e-9)
    for current in (ends[0] * 0.99, ends[1] * 1.01):
        with pytest.raises(fit.ModelError, match=rf"{current:.4g} A at Vds = 0.6 V is outside every fitted band, which span "
                                                  rf"{low:.4g} to [\d.]+ V \([\d.e+-]+ to [\d.e+-]+ A\)"):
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
    low, high = band_ends(fitted, point, point["vsb"])
    for vgs in (low, high):
        assert fit.evaluate(fitted, *arguments(point), vgs, point["vds"], point["vsb"])["id"] > 0
    for vgs in (low - 1e-3, high + 1e-3):
        with pytest.raises(fit.ModelError, match=rf"Vsb = 0\.[24] V: Vgs = {vgs:g} V is outside the fitted bands"):
            fit.evaluate(fitted, *arguments(point), vgs, point["vds"], point["vsb"])


@pytest.mark.parametrize("kit", list(BETWEEN))
def test_vsb_just_past_the_entries_is_refused(models, kit):
    point = BETWEEN[kit]
    fitted = models[kit]
    nodes = [chosen["vsb"] for chosen in fit.vsb_entries(fitted, point["device"], corner_of(point), point["length_um"], point["width_um"])]
    assert nodes == [0.0, 0.2, 0.4, 0.8]
    chosen = fit.entry(fitted, point["device"], corner_of(point), point["length_um"], 0.8, width_um=point["width_um"])
    gate = fit.entry_bands(fitted, fitted["devices"][point["device"]], chosen, point["width_um"])[-1][1][1]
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


def test_a_lone_vsb_entry_is_used_at_its_own_vsb_only(models):
    fitted = copy.deepcopy(models["sky130"])
    point = BETWEEN["sky130"]
    data = fitted["devices"][NFET]
    data["entries"] = [chosen for chosen in data["entries"]
                       if not (chosen["corner"] == "tt_27" and chosen["width_um"] == 2.0 and chosen["length_um"] == 2.0 and chosen["vsb"] > 0)]
    assert fit.evaluate(fitted, *arguments(point), point["vgs"], point["vds"], 0.0)["id"] > 0
    with pytest.raises(fit.ModelError, match=r"Vsb = 0.1 V is outside the fitted entries, Vsb = 0 V only"):
        fit.evaluate(fitted, *arguments(point), point["vgs"], point["vds"], 0.1)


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


# Moderate inversion

# The corrected gm/id within this of the .op's at the same current
GM_OVER_ID_TOLERANCE = 0.05


@pytest.mark.parametrize("name, step", [("sky130_tt", "tt_1n"), ("sky130_tt", "tt_10n"), ("sky130_tt", "tt_50n"),
                                        ("sky130_ff_m40", "ff_m40_1n"), ("sky130_ff_m40", "ff_m40_10n"),
                                        ("sky130_ff_m40", "ff_m40_50n"), ("sg13g2_tt", "tt_50n")])
def test_gm_over_id_in_moderate_inversion_against_a_direct_op(simulated, name, step):
    result = simulated[name, step]
    measured = result["op"]["gm"] / result["op"]["id"]
    corrected = result["at_current"]["gm_over_id"]
    plain = float(model.gm_over_id(result["at_current"]["n"], result["deck"]["temp_c"]))
    print(f"{name} {step}: {result['op']['id'] * 1e9:.3f} nA, gm/id {measured:.2f} /V, corrected {100 * error(corrected, measured):+.1f} %, "
          f"1/(n Vt) {100 * error(plain, measured):+.1f} %")
    assert corrected == pytest.approx(measured, rel=GM_OVER_ID_TOLERANCE)


def test_the_pure_exponential_misses_at_50_na_and_minus_40_c(simulated):
    # The input pair's case: 1/(n Vt) is 18 % high at 50 nA per 2/2 um finger at ff and -40 C
    result = simulated["sky130_ff_m40", "ff_m40_50n"]
    measured = result["op"]["gm"] / result["op"]["id"]
    plain = float(model.gm_over_id(result["at_current"]["n"], -40.0))
    assert error(plain, measured) > 0.1
    assert abs(error(result["at_current"]["gm_over_id"], measured)) < GM_OVER_ID_TOLERANCE


def test_gm_over_id_is_one_over_n_vt_of_each_band_and_falls_in_the_top_band(models):
    deck = DECKS["sky130_tt"]
    fitted = models["sky130"]
    data = fitted["devices"][NFET]
    chosen = fit.entry(fitted, NFET, "tt_27", 2.0, 0.0, width_um=2.0)
    spans = fit.entry_bands(fitted, data, chosen, 2.0)
    for band, (low, high) in spans:
        # A shared switch belongs to the lower band, so the ends are left out
        gates = np.linspace(low, high, 7)[1:-1]
        values = fit.evaluate(fitted, *arguments(deck), gates, 0.6, 0.0)
        if band.top:
            # The EKV factor, from 1/(n_gm Vt) times its value at the band's bottom
            assert np.all(np.diff(values["gm_over_id"]) < 0)
            assert values["n"] == pytest.approx(np.full(5, band.record["n_gm"]), rel=1e-12)
            level = band.forward(gates) / band.record["ispec"]
            expected = model.ekv_gm_over_id(band.record["n_gm"], 27.0, level, 0.6)
            assert values["gm_over_id"] == pytest.approx(expected, rel=1e-9)
        else:
            assert values["gm_over_id"] == pytest.approx(np.full(5, float(model.gm_over_id(band.record["n"], 27.0))), rel=1e-12)
            assert values["n"] == pytest.approx(np.full(5, band.record["n"]), rel=1e-12)
    assert spans[-1][0].top


def test_gmb_is_the_fitted_ratio_times_gm(simulated):
    # (n - 1) gm with the slope factor of gm/id would be 57 % high on sky130 and 35 % on SG13G2
    for name in ("sky130_tt", "sg13g2_tt"):
        result = simulated[name, "between"]
        predicted = result["at_gate"]
        assert (predicted["n"] - 1) * predicted["gm"] > 1.3 * result["op"]["gmb"]
        assert predicted["gmb"] == pytest.approx(result["op"]["gmb"], rel=fit.BOUNDS["gmb"]["rms"] / 100, abs=0)


# Low Vds

@pytest.mark.parametrize("name, step", [("sky130_ss_85", "mirror"), ("sky130_ss_85", "stack"), ("sky130_pfet_ff_m40", "mirror"),
                                        ("sg13g2_tt", "mirror"), ("sg13g2_tt", "stack")])
def test_low_vds_against_a_direct_op(simulated, name, step):
    result = simulated[name, step]
    measured = result["op"]
    vt = float(model.thermal_voltage(result["deck"]["temp_c"]))
    print(f"{name} {step}: Vds = {result['vds']:g} V ({result['vds'] / vt:.1f} Vt), "
          + ", ".join(f"{quantity} {100 * error(result['at_gate'][quantity], measured[quantity]):+.1f} %" for quantity in ("id", "gds", "gm"))
          + f", gds at the .op's current {100 * error(result['at_current']['gds'], measured['gds']):+.1f} %")
    assert result["vds"] < fit.SATURATED_VDS
    assert result["at_gate"]["id"] == pytest.approx(measured["id"], rel=fit.BOUNDS["id_low"]["rms"] / 100, abs=0)
    assert result["at_current"]["gds"] == pytest.approx(measured["gds"], rel=fit.BOUNDS["gds_low"]["rms"] / 100, abs=0)
    assert result["at_current"]["gm_over_id"] == pytest.approx(measured["gm"] / measured["id"], rel=fit.BOUNDS["gm_over_id_low"]["rms"] / 100)


def test_gds_held_at_the_first_saturated_va_would_miss_a_mirror_at_3_vt(models, simulated):
    result = simulated["sky130_ss_85", "mirror"]
    data = models["sky130"]["devices"][NFET]
    chosen = fit.entry(models["sky130"], NFET, "ss_85", 8.0, 0.0, width_um=1.0)
    band = fit.band_at(models["sky130"], chosen, 5e-9)
    held = float(model.early_voltage(fit.SATURATED_VDS, data["va_vds"], band["va"]))
    lumped = result["op"]["id"] / (held + result["vds"])
    assert error(lumped, result["op"]["gds"]) < -0.2


def test_id_below_4_vt_keeps_the_early_factor_of_the_saturated_end(models):
    fitted = models["sky130"]
    chosen = fit.entry(fitted, NFET, "tt_27", 2.0, 0.0, width_um=2.0)
    data = fitted["devices"][NFET]
    band, (low, high) = fit.entry_bands(fitted, data, chosen, 2.0)[-2]
    assert not band.top
    gate = (low + high) / 2
    held = float(model.early_voltage(fit.SATURATED_VDS, data["va_vds"], band.record["va"]))
    for vds in (0.01, 0.05, 0.1):
        expected = model.drain_current(gate, vds, band.record["n"], band.record["i0"], 1.0, 27.0, held)
        assert fit.evaluate(fitted, *arguments(DECKS["sky130_tt"]), gate, vds, 0.0)["id"] == pytest.approx(float(expected), rel=1e-9, abs=0)
    # and gds there reads VA at its own Vds, which is far below the held one
    assert float(model.early_voltage(0.05, data["va_vds"], band.record["va"])) < 0.2 * held
