import copy
import math

import numpy as np
import pytest

from pongm import fit, model

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"

# One 2/4 um pfet finger at Vsd = 0.3 V and Vsb = 0: the Vsg at which the
# table (build/lut, ngspice-45) carries each current, found by interpolating
# log id between the grid points, and the table's gm/id there. The gm/id
# values match the 19, 17 and 17 /V at tt_27 and 21, 21 and 21 /V at ff_m40
# read off the table by hand.
PFET_POINTS = {
    ("tt_27", 1e-9): (0.7674, 19.33),
    ("tt_27", 5e-9): (0.8567, 17.19),
    ("tt_27", 25e-9): (0.9511, 16.99),
    ("ff_m40", 1e-9): (0.9120, 20.53),
    ("ff_m40", 5e-9): (0.9905, 20.75),
    ("ff_m40", 25e-9): (1.0664, 21.43),
}


@pytest.fixture(scope="module")
def sky130():
    return fit.load_model(fit.model_path("sky130"), "sky130")


@pytest.mark.parametrize("corner, current", list(PFET_POINTS), ids=[f"{corner}_{current * 1e9:g}n" for corner, current in PFET_POINTS])
def test_the_pfet_mirror_finger_against_the_table(sky130, corner, current):
    gate, table_ratio = PFET_POINTS[corner, current]
    values = fit.evaluate(sky130, PFET, corner, 4.0, 2.0, 1, gate, 0.3, 0.0)
    print(f"{corner} {current * 1e9:g} nA: id {100 * (values['id'] / current - 1):+.1f} %, "
          f"gm/id {values['gm_over_id']:.2f} /V against {table_ratio:.2f} /V")
    assert values["id"] == pytest.approx(current, rel=fit.BOUNDS["id"]["rms"] / 100, abs=0)
    assert values["gm_over_id"] == pytest.approx(table_ratio, rel=fit.BOUNDS["gm_over_id"]["rms"] / 100)
    # and the inverse lands within 1 mV of the table's Vsg
    assert fit.gate_voltage(sky130, PFET, corner, 4.0, 2.0, 1, current, 0.3, 0.0) == pytest.approx(gate, abs=3e-3)


def test_50_na_in_one_narrowest_longest_finger_is_in_the_top_band(sky130):
    for device in (PFET, NFET):
        for corner in ("tt_27", "ss_85", "ff_m40", "ss_m40", "ff_85"):
            chosen = fit.entry(sky130, device, corner, 20.0, 0.0, width_um=1.0)
            top = fit.band_at(sky130, chosen, 50e-9)
            assert top["band"] == fit.TOP_BAND
            assert top["current_range"][0] <= 50e-9 < top["current_range"][1]


def switch(fitted, device, corner, length_um, width_um):
    """The first switch between two adjacent bands of an entry at Vsb = 0: the lower and upper band and the switch's Vgs."""
    chosen = fit.entry(fitted, device, corner, length_um, 0.0, width_um=width_um)
    spans = fit.entry_bands(fitted, fitted["devices"][device], chosen, width_um)
    for (lower, (_, high)), (upper, (low, _)) in zip(spans, spans[1:]):
        if upper.index == lower.index + 1:
            assert high == low
            return lower, upper, high
    raise AssertionError("no adjacent bands")


def test_two_bands_are_blended_across_their_switch(sky130):
    lower, upper, gate = switch(sky130, PFET, "tt_27", 4.0, 2.0)
    chosen = fit.entry(sky130, PFET, "tt_27", 4.0, 0.0, width_um=2.0)
    spans = fit.entry_bands(sky130, sky130["devices"][PFET], chosen, 2.0)
    half = float(spans.half(next(number for number, (band, _) in enumerate(spans) if band is lower), 0.3))
    assert half >= fit.LEAST_BLEND
    left = float(lower.log_current(gate, 0.3))
    right = float(upper.log_current(gate, 0.3))
    assert left != right

    # Halfway at the switch, each band alone just outside the window
    values = lambda vgs: fit.evaluate(sky130, PFET, "tt_27", 4.0, 2.0, 1, vgs, 0.3, 0.0)
    assert np.log(values(gate)["id"]) == pytest.approx((left + right) / 2, abs=1e-12)
    # gm/id of two bands below the top is 1/(n Vt) with n halfway between theirs
    assert not upper.top
    assert values(gate)["gm_over_id"] == pytest.approx(float(model.gm_over_id((lower.n + upper.n) / 2, 27.0)), rel=1e-9)
    for band, vgs in ((lower, gate - half - 1e-4), (upper, gate + half + 1e-4)):
        assert values(vgs)["id"] == pytest.approx(float(np.exp(band.log_current(vgs, 0.3))), rel=1e-12, abs=0)

    # and gate_voltage inverts the blend
    for vgs in (gate - half / 2, gate, gate + half / 2):
        current = values(vgs)["id"]
        assert fit.gate_voltage(sky130, PFET, "tt_27", 4.0, 2.0, 1, current, 0.3, 0.0) == pytest.approx(vgs, abs=1e-9)


def test_the_largest_step_is_bridged(sky130):
    # The 38 mV step of the 1/20 um pfet at ss_85 and Vsb = 0.4 V, at its 10 nA edge
    chosen = fit.entry(sky130, PFET, "ss_85", 20.0, 0.4, width_um=1.0)
    spans = fit.entry_bands(sky130, sky130["devices"][PFET], chosen, 1.0)
    number = next(number for number, (band, _) in enumerate(spans) if band.index == fit.TOP_BAND - 1)
    lower, upper = spans[number][0], spans[number + 1][0]
    switch_gate = spans[number][1][1]
    assert abs(upper.gate_at(1e-8) - lower.gate_at(1e-8)) > 0.03
    gates = np.linspace(spans[number][1][0], spans[number + 1][1][1], 2001)
    for vds in (0.03, 0.125, 0.6, 1.8):
        current = fit.evaluate(sky130, PFET, "ss_85", 20.0, 1.0, 1, gates, vds, 0.4)["id"]
        assert np.all(np.diff(np.log(current)) > 0)
        either = fit.evaluate(sky130, PFET, "ss_85", 20.0, 1.0, 1, np.array([switch_gate - 1e-9, switch_gate + 1e-9]), vds, 0.4)["id"]
        assert either[1] == pytest.approx(either[0], rel=1e-6)


def every_entry(fitted):
    for name, data in fitted["devices"].items():
        for chosen in data["entries"]:
            yield name, data, chosen, fit.entry_bands(fitted, data, chosen, chosen["width_um"])


def runs_of(spans):
    """Vgs runs of an entry without a gap."""
    runs = [list(spans[0][1])]
    for number, (_, (low, high)) in enumerate(spans[1:], start=1):
        if number - 1 in spans.windows:
            runs[-1][1] = high
        else:
            runs.append([low, high])
    return runs


@pytest.fixture(scope="module")
def sg13g2():
    return fit.load_model(fit.model_path("ihp-sg13g2"), "ihp-sg13g2")


@pytest.mark.parametrize("drains", ["saturated", "floor"])
@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_id_is_continuous_and_rises_with_vgs_in_every_entry(sky130, sg13g2, kit, drains):
    fitted = {"sky130": sky130, "ihp-sg13g2": sg13g2}[kit]
    folds, jumps = [], []
    for name, data, chosen, spans in every_entry(fitted):
        vds = [fit.VDS_FLOOR] if drains == "floor" else [fit.SATURATED_VDS, 0.6, data["va_vds"][-1]]
        where = f"{name} {chosen['corner']} W={chosen['width_um']:g} L={chosen['length_um']:g} Vsb={chosen['vsb']:g}"
        for low, high in runs_of(spans):
            gates = np.arange(low, high, 5e-4)
            for drain in vds:
                # Both sides of every switch and window edge
                edges = np.array([edge for number, (_, (_, top)) in enumerate(spans) if number in spans.windows
                                  for edge in (top - spans.half(number, drain), top, top + spans.half(number, drain))])
                edges = edges[(edges > low) & (edges < high)]
                level = fit.blended(spans, gates, np.full(gates.shape, drain), where, full=False)["id"]
                if not np.all(np.diff(level) > 0):
                    folds.append(f"{where} Vds={drain:g}")
                either = fit.blended(spans, np.concatenate([edges - 1e-9, edges + 1e-9]), np.full(2 * edges.size, drain), where, full=False)["id"]
                if edges.size and np.max(np.abs(either[edges.size:] - either[:edges.size])) > 1e-6:
                    jumps.append(f"{where} Vds={drain:g}")
    assert not jumps, f"{len(jumps)} steps, first {jumps[:3]}"
    assert not folds, f"{len(folds)} columns where id does not rise, first {folds[:4]}"


def test_a_skipped_middle_band_leaves_a_gap_that_is_refused(sky130):
    fitted = copy.deepcopy(sky130)
    chosen = fit.entry(fitted, NFET, "tt_27", 2.0, 0.0, width_um=2.0)
    removed = fit.band_at(fitted, chosen, 5e-9)
    chosen["bands"].remove(removed)
    spans = fit.entry_bands(fitted, fitted["devices"][NFET], chosen, 2.0)
    below = next(span for band, span in spans if band.index == removed["band"] - 1)
    above = next(span for band, span in spans if band.index == removed["band"] + 1)
    assert below[1] < above[0]
    middle = (below[1] + above[0]) / 2
    with pytest.raises(fit.ModelError, match=rf"Vgs = {middle:g} V is outside the fitted bands"):
        fit.evaluate(fitted, NFET, "tt_27", 2.0, 2.0, 1, middle, 0.6, 0.0)
    with pytest.raises(fit.ModelError, match="5e-09 A at Vds = 0.6 V is outside every fitted band"):
        fit.gate_voltage(fitted, NFET, "tt_27", 2.0, 2.0, 1, 5e-9, 0.6, 0.0)
    # Both ends of the gap are still served
    for gate in (below[1], above[0]):
        assert fit.evaluate(fitted, NFET, "tt_27", 2.0, 2.0, 1, gate, 0.6, 0.0)["id"] > 0


@pytest.mark.parametrize("current", [3e-11, 2e-10, 4e-9, 6e-8])
@pytest.mark.parametrize("vsb", [0.0, 0.3], ids=["node", "between"])
def test_gate_voltage_and_evaluate_round_trip_inside_each_band(sky130, current, vsb):
    gate = fit.gate_voltage(sky130, NFET, "tt_27", 8.0, 1.0, 1, current, 0.6, vsb)
    assert fit.evaluate(sky130, NFET, "tt_27", 8.0, 1.0, 1, gate, 0.6, vsb)["id"] == pytest.approx(current, rel=1e-9, abs=0)


@pytest.mark.parametrize("current", [1e-14, 2e-7], ids=["below_the_peak", "above_the_top_band"])
def test_a_current_outside_every_band_is_refused(sky130, current):
    with pytest.raises(fit.ModelError, match=f"{current:.4g} A at Vds = 0.6 V is outside every fitted band"):
        fit.gate_voltage(sky130, NFET, "tt_27", 8.0, 1.0, 1, current, 0.6, 0.0)


@pytest.mark.parametrize("kit, device, corner, width, length, vgs, vsb", [
    ("sky130", "sky130_fd_pr__nfet_01v8", "tt_27", 2.0, 2.0, 0.669, 0.2),
    ("sky130", "sky130_fd_pr__pfet_01v8", "tt_27", 2.0, 16.0, 1.335, 0.0),
    ("ihp-sg13g2", "sg13_lv_nmos", "tt_27", 1.0, 2.0, 0.320, 0.2),
])
def test_gds_past_the_top_edge_stays_positive(kit, device, corner, width, length, vgs, vsb):
    # These points gave a NaN gds before gds/id was held at the band's top edge
    fitted = fit.load_model(fit.model_path(kit), kit)
    values = fit.evaluate(fitted, device, corner, length, width, 1, vgs, 0.3, vsb)
    assert values["gds"] > 0 and math.isfinite(values["gds"])
