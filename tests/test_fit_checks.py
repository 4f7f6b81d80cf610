import numpy as np
import pytest

from pongm import fit

NFET = "sky130_fd_pr__nfet_01v8"


def mask(current, gm):
    return fit.region(np.array(current, dtype=float), np.array(gm, dtype=float)).tolist()


# Region

def test_a_column_starting_at_zero_current_peaks_after_it():
    # 0 A gives no gm/id, so the peak is the 25 /V of the second point
    assert mask([0, 1e-9, 2e-9], [1e-9, 2.5e-8, 4.5e-8]) == [False, True, True]


def test_the_region_of_a_peak_in_the_middle_stops_at_the_first_drop():
    # 0.8 of the 10 /V peak is exactly 8 /V, which is in; the 9.5 /V after the drop is not
    assert mask([1.0] * 7, [1, 2, 10, 9, 8, 7.9, 9.5]) == [False, False, True, True, True, False, False]


def test_the_region_of_a_peak_at_the_last_point_is_that_point():
    assert mask([1.0] * 4, [1, 2, 3, 4]) == [False, False, False, True]


def test_the_region_of_a_peak_at_the_first_point_runs_to_the_end():
    assert mask([1.0] * 3, [10, 9, 8.5]) == [True, True, True]
    assert mask([1.0] * 3, [10, 9, 7.9]) == [True, True, False]


@pytest.mark.parametrize("current, gm", [([0, 0, 0], [1, 2, 3]), ([1, 2, 3], [0, -1, 0]), ([-1, -2, -3], [1, 2, 3])],
                         ids=["zero_current", "no_gm", "negative_current"])
def test_a_column_without_a_positive_gm_over_id_has_no_region(current, gm):
    assert mask(current, gm) == [False, False, False]


# Residual bounds

def residual_model(count):
    """One NFET entry per length, the first count of them at an id RMS of 30 % and the last inside every bound."""
    entries = []
    for number in range(count + 1):
        failing = number < count
        entries.append({
            "corner": "tt_27", "width_um": 1.0, "length_um": float(number + 1), "vsb": 0.0,
            "residuals": {**{quantity: {"rms": 5.0, "worst": 30.0} for quantity in fit.QUANTITIES},
                          "id": {"rms": 30.0 if failing else 5.0, "worst": 40.0}},
        })
    return {"kit": "sky130", "devices": {NFET: {"entries": entries}}}


@pytest.mark.parametrize("count, listed, tail", [(1, 1, None), (20, 20, None), (21, 20, "... and 1 more"), (41, 20, "... and 21 more")],
                         ids=["1", "20", "21", "41"])
def test_the_residual_failures_list_the_first_20_and_count_the_rest(count, listed, tail):
    with pytest.raises(fit.FitError) as caught:
        fit.check_residuals(residual_model(count))
    lines = str(caught.value).split("\n")
    assert lines[0] == f"{count} residuals past their bounds:"
    assert lines[1:listed + 1] == [f"{NFET} tt_27 W=1 L={length} Vsb=0: id rms 30.00 % is past 25 %" for length in range(1, listed + 1)]
    assert lines[listed + 1:] == ([] if tail is None else [tail])


def test_a_model_inside_every_bound_passes():
    fit.check_residuals(residual_model(0))


# Top of the region

def test_the_top_crossing_is_linear_between_the_last_point_in_and_the_first_out():
    gates = np.array([0.1, 0.2, 0.3, 0.4])
    current = np.ones(4)
    # Peak 10 /V, so the crossing at 8 /V lies a third of the way from 9 to 6
    gm = np.array([10.0, 9.0, 6.0, 5.0])
    mask = fit.region(current, gm)
    assert mask.tolist() == [True, True, False, False]
    assert fit.top_crossing(gates, current, gm, mask) == pytest.approx(0.2 + 0.1 / 3, abs=1e-12)


def test_a_region_that_reaches_the_end_of_the_sweep_has_no_crossing():
    gates = np.array([0.1, 0.2, 0.3])
    current = np.ones(3)
    gm = np.array([10.0, 9.0, 8.5])
    assert fit.top_crossing(gates, current, gm, fit.region(current, gm)) is None


def test_a_crossing_next_to_a_point_without_current_is_not_taken():
    gates = np.array([0.1, 0.2, 0.3])
    gm = np.array([10.0, 9.0, 6.0])
    assert fit.top_crossing(gates, np.array([1.0, 1.0, 0.0]), gm, np.array([True, True, False])) is None


# Line of gds/id against the inversion level

def line_points(slope, early=3.0, vds=0.1):
    level = np.linspace(0.001, 0.2, 12)
    return (1 + slope * level) / (early + vds), level


@pytest.mark.parametrize("slope", [2.0, -1.0, 0.0], ids=["rising", "falling", "flat"])
def test_the_line_recovers_va_and_its_slope(slope):
    ratio, level = line_points(slope)
    early, fitted = fit.conductance_line(ratio, level, 0.1, 0.2, "line")
    assert early == pytest.approx(3.0, rel=1e-9)
    assert fitted == pytest.approx(slope, abs=1e-9)


def test_a_slope_just_inside_its_limit_is_kept_and_one_just_past_it_is_held_there():
    # At a top level of 0.2 the least slope keeps a quarter: (0.25 - 1)/0.2 = -3.75
    least = (fit.LEAST_GDS_FACTOR - 1) / 0.2
    ratio, level = line_points(least + 0.01)
    assert fit.conductance_line(ratio, level, 0.1, 0.2, "line")[1] == pytest.approx(least + 0.01, abs=1e-9)
    ratio, level = line_points(least - 0.01)
    early, slope = fit.conductance_line(ratio, level, 0.1, 0.2, "line")
    assert slope == least
    assert early > 0


def test_gds_over_id_above_one_over_vds_has_no_positive_va():
    level = np.linspace(0.001, 0.2, 12)
    with pytest.raises(fit.FitError, match=r"line: id/gds at Vds = 0.1 V is below Vds, so VA would not be positive"):
        fit.conductance_line(np.full(12, 11.0), level, 0.1, 0.2, "line")
