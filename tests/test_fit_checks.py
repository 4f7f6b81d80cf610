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
            "residuals": {"id": {"rms": 30.0 if failing else 5.0, "worst": 40.0},
                          "gm_over_id": {"rms": 5.0, "worst": 12.0}, "gds": {"rms": 5.0, "worst": 30.0}},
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
