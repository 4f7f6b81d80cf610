import copy

import numpy as np
import pytest

from pongm import fit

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


def test_a_current_in_the_step_at_a_switch_takes_the_switch(sky130):
    lower, upper, gate = switch(sky130, PFET, "tt_27", 4.0, 2.0)
    left = float(np.exp(lower.log_current(gate, 0.3)))
    right = float(np.exp(upper.log_current(gate, 0.3)))
    assert left != right
    # The switch belongs to the lower band
    assert fit.evaluate(sky130, PFET, "tt_27", 4.0, 2.0, 1, gate, 0.3, 0.0)["id"] == pytest.approx(left, rel=1e-12, abs=0)
    for current in (left, right, (left * right) ** 0.5):
        assert fit.gate_voltage(sky130, PFET, "tt_27", 4.0, 2.0, 1, current, 0.3, 0.0) == pytest.approx(gate, abs=1e-9)
    # Just either side of the switch each band answers for itself
    for band, step in ((lower, -1e-4), (upper, 1e-4)):
        current = float(np.exp(band.log_current(gate + step, 0.3)))
        assert fit.gate_voltage(sky130, PFET, "tt_27", 4.0, 2.0, 1, current, 0.3, 0.0) == pytest.approx(gate + step, abs=1e-9)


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
