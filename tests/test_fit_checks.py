import numpy as np
import pytest

from pongm import fit, model

NFET = "sky130_fd_pr__nfet_01v8"


def peak(current, gm):
    return fit.peak_index(np.array(current, dtype=float), np.array(gm, dtype=float))


# Peak

def test_a_column_starting_at_zero_current_peaks_after_it():
    # 0 A gives no gm/id, so the peak is the 25 /V of the second point
    assert peak([0, 1e-9, 2e-9], [1e-9, 2.5e-8, 4.5e-8]) == 1


def test_the_peak_in_the_middle_is_found_either_way_round():
    assert peak([1.0] * 5, [1, 2, 10, 9, 8]) == 2
    assert peak([1.0] * 5, [8, 9, 10, 2, 1]) == 2


@pytest.mark.parametrize("current, gm", [([0, 0, 0], [1, 2, 3]), ([1, 2, 3], [0, -1, 0]), ([-1, -2, -3], [1, 2, 3])],
                         ids=["zero_current", "no_gm", "negative_current"])
def test_a_column_without_a_positive_gm_over_id_has_no_peak(current, gm):
    assert peak(current, gm) is None


# Residual bounds

def residual_model(count):
    """One NFET entry per length, each of one band, the first count of them at an id RMS of 30 % and the last inside every bound."""
    entries = []
    for number in range(count + 1):
        failing = number < count
        band = {"band": 3, "residuals": {**{quantity: {"rms": 5.0, "worst": 30.0} for quantity in fit.QUANTITIES},
                                         "id": {"rms": 30.0 if failing else 5.0, "worst": 40.0}}}
        entries.append({"corner": "tt_27", "width_um": 1.0, "length_um": float(number + 1), "vsb": 0.0, "bands": [band]})
    return {"kit": "sky130", "region": {"band_edges": list(fit.BAND_EDGES)}, "devices": {NFET: {"entries": entries}}}


@pytest.mark.parametrize("count, listed, tail", [(1, 1, None), (20, 20, None), (21, 20, "... and 1 more"), (41, 20, "... and 21 more")],
                         ids=["1", "20", "21", "41"])
def test_the_residual_failures_list_the_first_20_and_count_the_rest(count, listed, tail):
    with pytest.raises(fit.FitError) as caught:
        fit.check_residuals(residual_model(count))
    lines = str(caught.value).split("\n")
    assert lines[0] == f"{count} residuals past their bounds:"
    assert lines[1:listed + 1] == [f"{NFET} tt_27 W=1 L={length} Vsb=0 band 1e-10 to 1e-09 A: id rms 30.00 % is past 25 %"
                                   for length in range(1, listed + 1)]
    assert lines[listed + 1:] == ([] if tail is None else [tail])


def test_a_model_inside_every_bound_passes():
    fit.check_residuals(residual_model(0))


# gm/id of the top band

@pytest.mark.parametrize("level", [0.0, 0.05, 2.0], ids=["flat", "weak_roll_off", "strong_roll_off"])
def test_the_top_band_recovers_n_gm_and_ispec(level):
    vt = 0.025865
    forward = np.geomspace(1e-8, 1e-7, 12)
    ispec = 1e-7 / level if level else np.inf
    measured = model.inversion_factor(np.sqrt(forward / ispec)) / (1.3 * vt)
    n_gm, fitted = fit.top_gm_over_id(measured, forward, 1e-7, vt)
    assert n_gm == pytest.approx(1.3, rel=1e-3)
    if level:
        assert fitted == pytest.approx(ispec, rel=2e-2)
    else:
        # No roll-off is kept as an Ispec 10,000 times the band's upper edge
        assert fitted == pytest.approx(1e-7 / fit.TOP_LEVEL_GRID[1], rel=1e-12)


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
