import numpy as np
import pytest

from pongm import model

TEMP_C = 27.0
VT = model.thermal_voltage(TEMP_C)


def test_thermal_voltage_at_27c():
    assert VT == pytest.approx(25.865e-3, rel=1e-4)


def test_slope_constant_and_gm_over_id():
    # 1 / (1.3 x 25.865 mV) at 27 C, and 1 / (1.3 x 30.863 mV) at 85 C
    assert model.slope_constant(1.3, TEMP_C) == pytest.approx(29.74, rel=1e-3)
    assert model.gm_over_id(1.3, 85.0) == pytest.approx(24.92, rel=1e-3)


def test_drain_current_saturates_and_scales_with_w_over_l():
    current = model.drain_current(0.3, [0.05 * VT, 10 * VT, 20 * VT], 1.4, 1e-12, 2.0, TEMP_C)
    saturated = model.saturation_current(0.3, 1.4, 1e-12, 2.0, TEMP_C)
    assert current[0] == pytest.approx(saturated * (1 - np.exp(-0.05)), rel=1e-9, abs=0)
    assert current[2] == pytest.approx(saturated, rel=1e-8, abs=0)
    assert model.drain_current(0.3, 0.5, 1.4, 1e-12, 4.0, TEMP_C) == pytest.approx(2 * model.drain_current(0.3, 0.5, 1.4, 1e-12, 2.0, TEMP_C), rel=1e-9, abs=0)


def test_one_decade_takes_n_vt_ln10():
    step = 1.4 * VT * np.log(10)
    low, high = model.saturation_current(np.array([0.2, 0.2 + step]), 1.4, 1e-12, 1.0, TEMP_C)
    assert high / low == pytest.approx(10)


def test_channel_length_modulation_term():
    short = model.drain_current(0.3, 0.5, 1.4, 1e-12, 1.0, TEMP_C, va=5.0)
    long = model.drain_current(0.3, 0.5, 1.4, 1e-12, 1.0, TEMP_C)
    assert short / long == pytest.approx(1.1)


def test_gds_is_the_derivative_of_the_current():
    vds = np.array([0.08, 0.125, 0.3, 1.0])
    step = 1e-6
    for va in (3.0, 20.0):
        above = model.drain_current(0.3, vds + step, 1.3, 1e-12, 1.0, TEMP_C, va)
        below = model.drain_current(0.3, vds - step, 1.3, 1e-12, 1.0, TEMP_C, va)
        current = model.drain_current(0.3, vds, 1.3, 1e-12, 1.0, TEMP_C, va)
        numeric = (above - below) / (2 * step)
        assert model.output_conductance(current, vds, TEMP_C, va) == pytest.approx(numeric, rel=1e-6, abs=0)


def test_fitted_va_leaves_gds_as_current_over_va_plus_vds():
    assert model.output_conductance(2e-9, 0.2, TEMP_C, 3.0, diffusion=False) == pytest.approx(2e-9 / 3.2, rel=1e-9, abs=0)


def test_early_voltage_interpolates_and_holds_its_ends():
    vds, va = [0.125, 0.2, 0.4], [3.0, 6.0, 8.0]
    assert model.early_voltage([0.05, 0.125, 0.3, 1.0], vds, va) == pytest.approx([3.0, 3.0, 7.0, 8.0])


def test_shortened_current():
    assert model.shortened_current(1e-9, 2.0, 0.1) == pytest.approx(1e-9 * 2 / 1.9, rel=1e-9, abs=0)


def test_mirror_ratio_is_equation_3_13_by_default():
    assert model.mirror_ratio(10 / 3, 12 / 3, 0.5, 10.0) == pytest.approx((10 / 12) / 1.05)
    # both sides at the same Vds copy the geometric ratio
    assert model.mirror_ratio(2.0, 4.0, 0.3, 5.0, 0.3, 5.0) == pytest.approx(0.5)


def test_pair_law_slope_is_the_transconductance():
    step = 1e-6
    slope = (model.pair_difference(step, 1e-9, 1.3, TEMP_C) - model.pair_difference(-step, 1e-9, 1.3, TEMP_C)) / (2 * step)
    assert slope == pytest.approx(model.transconductance(1e-9, 1.3, TEMP_C), rel=1e-6, abs=0)
    assert model.pair_difference(1.0, 1e-9, 1.3, TEMP_C) == pytest.approx(1e-9, rel=1e-9, abs=0)


def test_transconductance_at_the_architecture_point():
    # n = 1.3 and B = 0.5 at 27 C give Gm/Ib near 7.4 /V
    assert model.transconductance(1.0, 1.3, TEMP_C, 0.5) == pytest.approx(7.44, abs=0.01)


def test_thesis_gain_is_half_of_gm_times_the_output_resistance():
    printed = model.thesis_gain(10.0, 20.0, 1.4, TEMP_C)
    assert printed == pytest.approx(1 / ((0.1 + 0.05) * 2 * 1.4 * VT))
    assert model.simple_ota_gain(10.0, 20.0, 1.4, TEMP_C, ib=3e-9) == pytest.approx(2 * printed)


def test_cascode_resistance_and_gain():
    gm, ro = 1e-8, 1e9
    assert model.cascode_resistance(gm, ro, ro) == pytest.approx(gm * ro * ro, rel=0.25)
    assert model.cascode_resistance(gm, ro, ro) == pytest.approx(ro + ro * (1 + gm * ro))
    side = {"gm_cascode": gm, "ro_cascode": ro, "ro_mirror": ro}
    resistance = model.cascode_resistance(**side)
    assert model.cascode_ota_gain(2e-8, side, side) == pytest.approx(2e-8 * resistance / 2)


# Moderate inversion

def test_the_inversion_factor_at_its_ends_and_at_one():
    assert model.inversion_factor([0.0, 1e-12]) == pytest.approx([1.0, 1.0], rel=1e-9)
    assert model.inversion_factor(1.0) == pytest.approx(1 - np.exp(-1), rel=1e-12)
    # Strong inversion: 1/q
    assert model.inversion_factor(50.0) == pytest.approx(1 / 50, rel=1e-12)


def test_the_level_at_four_fifths_is_0_2155():
    level = model.inversion_level(0.8)
    assert level == pytest.approx(0.21549, abs=1e-5)
    assert model.inversion_factor(np.sqrt(level)) == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("factor", [0.0, 1.0, 1.2, -0.1])
def test_a_level_outside_zero_to_one_is_refused(factor):
    with pytest.raises(ValueError, match="between 0 and 1"):
        model.inversion_level(factor)


def test_moderate_gm_over_id_is_one_over_n_vt_times_the_factor():
    weak = model.gm_over_id(1.3, TEMP_C)
    assert model.moderate_gm_over_id(1.3, TEMP_C, 1e-19, 1e-7) == pytest.approx(weak, rel=1e-6)
    assert model.moderate_gm_over_id(1.3, TEMP_C, 1e-7, 1e-7) == pytest.approx(weak * (1 - np.exp(-1)), rel=1e-12)


def test_inversion_conductance_is_current_times_the_line_over_va_plus_vds():
    assert model.inversion_conductance(2e-9, 0.1, 3.0, 2.0, 0.25) == pytest.approx(2e-9 * 1.5 / 3.1, rel=1e-12, abs=0)
    assert model.inversion_conductance(2e-9, 0.1, 3.0, 0.0, 0.25) == pytest.approx(model.output_conductance(2e-9, 0.1, TEMP_C, 3.0, diffusion=False), rel=1e-12, abs=0)


# EKV drain factor of the top band

def test_ekv_level_and_potential_are_inverses_and_exponential_in_weak_inversion():
    levels = np.array([1e-14, 1e-3, 1.0, 10.0, 1e7])
    assert model.ekv_level(model.ekv_potential(levels)) == pytest.approx(levels, rel=1e-9)
    assert model.ekv_level(-30.0) == pytest.approx(np.exp(-30.0), rel=1e-6)


def test_the_drain_factor_is_1_minus_exp_in_weak_inversion_and_smaller_above():
    vds = np.array([0.01, 0.05, 0.125])
    weak = 1 - np.exp(-vds / VT)
    # ln^2(1 + x) is x^2 (1 - x + ...), so 1e-12 leaves a part in 1e6 of the level's root
    assert model.ekv_drain_factor(1e-12, vds, TEMP_C) == pytest.approx(weak, rel=2e-6)
    assert np.all(model.ekv_drain_factor(3.0, vds, TEMP_C) < weak)


def test_ekv_gm_over_id_is_the_derivative_of_the_drain_current():
    # id = Ispec (if - ir) with if = F(v), v = Vgs/(n Vt) + offset
    n, step = 1.3, 1e-6
    for vds in (0.01, 0.05, 0.6):
        def current(vgs):
            forward = model.ekv_level(vgs / (n * VT) - 3.0)
            return forward - model.reverse_level(forward, vds, TEMP_C)
        numeric = (np.log(current(0.1 + step)) - np.log(current(0.1 - step))) / (2 * step)
        level = model.ekv_level(0.1 / (n * VT) - 3.0)
        assert model.ekv_gm_over_id(n, TEMP_C, level, vds) == pytest.approx(numeric, rel=1e-6)
    # In saturation it is the moderate_gm_over_id factor
    assert model.ekv_gm_over_id(n, TEMP_C, 0.5, 1.5) == pytest.approx(model.moderate_gm_over_id(n, TEMP_C, 0.5, 1.0), rel=1e-12)
