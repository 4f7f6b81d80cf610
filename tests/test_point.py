import math
import random

import numpy as np
import pytest

from pongm import fit, point

KITS = ("sky130", "ihp-sg13g2")
POINTS = 200
FIGURES = ("id", "gm", "gds", "gmb", "gm_over_id", "n")

# The two paths do the same sums in another order
RELATIVE = 1e-9
GATE_VOLTS = 1e-9


@pytest.fixture(scope="module", params=KITS)
def fitted(request):
    return fit.load_model(fit.model_path(request.param), request.param)


def outcome(call):
    try:
        return call()
    except fit.ModelError as error:
        return f"ModelError: {error}"


def random_points(fitted, count, seed):
    """Points spread over every device, corner, L and Vsb between the entries, from below the bands into the top one."""
    draw = random.Random(seed)
    for _ in range(count):
        device = draw.choice(sorted(fitted["devices"]))
        chosen = draw.choice(fitted["devices"][device]["entries"])
        yield (device, chosen["corner"], chosen["length_um"], chosen["width_um"], draw.choice((1, 3, 16)),
               draw.uniform(-0.1, 1.3), draw.uniform(0.005, 1.6), draw.uniform(-0.05, 0.85))


def band_kinds(model, device, corner, length_um, width_um, vgs, vds, vsb):
    """Which kinds of band served a point: 'top', 'blend' or 'plain'."""
    entries = model.device(device, corner, length_um, width_um)
    sides = entries.sides(vds, vsb)
    kinds = set()
    for index, _ in sides or []:
        try:
            shares = entries.spans[index].at(vds).weights(vgs)
        except ValueError:
            continue
        kinds |= {"top" if band.top else "plain" for band, _, _ in shares}
        if len(shares) > 1:
            kinds.add("blend")
    return kinds


def test_points_match_the_vector_model(fitted):
    model = point.PointModel(fitted)
    seen = set()
    for device, corner, length_um, width_um, fingers, vgs, vds, vsb in random_points(fitted, POINTS, seed=11):
        arguments = (device, corner, length_um, width_um, fingers)
        expected = outcome(lambda: fit.evaluate(fitted, *arguments, vgs, vds, vsb))
        found = outcome(lambda: model.evaluate(*arguments, vgs, vds, vsb))
        if isinstance(expected, str):
            assert found == expected
            seen.add("refused")
            continue
        seen |= band_kinds(model, device, corner, length_um, width_um, vgs, vds, vsb)
        for name in FIGURES:
            assert found[name] == pytest.approx(expected[name], rel=RELATIVE, abs=0), (arguments, vgs, vds, vsb, name)

        # Back from the current to the gate
        current = expected["id"]
        gate = outcome(lambda: fit.gate_voltage(fitted, *arguments, current, vds, vsb))
        solved = outcome(lambda: model.gate_voltage(*arguments, current, vds, vsb))
        if isinstance(gate, str):
            assert solved == gate
        else:
            assert solved == pytest.approx(gate, abs=GATE_VOLTS)
    assert {"refused", "plain", "blend", "top"} <= seen


@pytest.mark.parametrize("kit", KITS)
def test_the_edges_of_the_fit_give_the_same_answer_or_error(kit):
    fitted = fit.load_model(fit.model_path(kit), kit)
    model = point.PointModel(fitted)
    device = sorted(fitted["devices"])[0]
    chosen = fitted["devices"][device]["entries"][0]
    arguments = (device, chosen["corner"], chosen["length_um"], chosen["width_um"], 2)
    lowest, highest = fit.vds_span(fitted["devices"][device])
    nodes = sorted({entry["vsb"] for entry in fitted["devices"][device]["entries"]
                    if entry["corner"] == chosen["corner"] and entry["length_um"] == chosen["length_um"]
                    and entry["width_um"] == chosen["width_um"]})
    step = 1e-6
    gate = fit.gate_voltage(fitted, *arguments, 1e-9, 0.5, 0.0)
    cases = [(gate, lowest - step, 0.0), (gate, lowest + step, 0.0), (gate, highest + step, 0.0), (gate, highest - step, 0.0),
             (gate, 0.5, nodes[-1] + step), (gate, 0.5, nodes[-1] - step), (gate, 0.5, nodes[0] - step), (-5.0, 0.5, 0.0)]
    refused = 0
    for vgs, vds, vsb in cases:
        expected = outcome(lambda: fit.evaluate(fitted, *arguments, vgs, vds, vsb))
        found = outcome(lambda: model.evaluate(*arguments, vgs, vds, vsb))
        if isinstance(expected, str):
            refused += 1
            assert found == expected
        else:
            assert found["id"] == pytest.approx(expected["id"], rel=RELATIVE, abs=0)
    assert refused == 5


def test_arrays_and_bad_inputs_take_the_vector_path(fitted):
    model = point.PointModel(fitted)
    device = sorted(fitted["devices"])[0]
    chosen = fitted["devices"][device]["entries"][0]
    arguments = (device, chosen["corner"], chosen["length_um"], chosen["width_um"])
    vgs = np.array([0.3, 0.35])
    expected = fit.evaluate(fitted, *arguments, 1, vgs, 0.5, 0.0)
    found = model.evaluate(*arguments, 1, vgs, 0.5, 0.0)
    assert np.allclose(found["id"], expected["id"], rtol=RELATIVE, atol=0)
    for fingers in (0, True, 1.5):
        with pytest.raises(fit.ModelError, match="fingers"):
            model.evaluate(*arguments, fingers, 0.3, 0.5, 0.0)
    for vgs in (math.nan, math.inf):
        with pytest.raises(fit.ModelError, match="finite"):
            model.evaluate(*arguments, 1, vgs, 0.5, 0.0)
    with pytest.raises(fit.ModelError, match="positive"):
        model.gate_voltage(*arguments, 1, -1e-9, 0.5, 0.0)
    with pytest.raises(fit.ModelError, match="nokit|no device"):
        model.evaluate("nokit_device", *arguments[1:], 1, 0.3, 0.5, 0.0)


def test_a_later_change_to_the_callers_model_does_not_reach_it():
    fitted = fit.load_model(fit.model_path("sky130"), "sky130")
    model = point.PointModel(fitted)
    device = "sky130_fd_pr__nfet_01v8"
    chosen = next(entry for entry in fitted["devices"][device]["entries"] if entry["corner"] == "tt_27" and entry["vsb"] == 0)
    arguments = (device, "tt_27", chosen["length_um"], chosen["width_um"], 1, 0.3, 0.5, 0.0)
    before = model.evaluate(*arguments)
    for band in chosen["bands"]:
        band["i0"] *= 2
    assert fit.evaluate(fitted, *arguments)["id"] == pytest.approx(2 * before["id"], rel=1e-6)
    assert model.evaluate(*arguments)["id"] == before["id"]

    # An answer handed out can be changed without changing the next one
    answer = model.evaluate(*arguments)
    answer["id"] = -1.0
    assert model.evaluate(*arguments)["id"] == before["id"]
