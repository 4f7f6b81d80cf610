import math

import numpy as np
import pytest

from pongm import joint_yield, sizer

WEIGHTS = {"pair": 25.0, "tail": 20.0, "pmos": 10.0, "nmos": 30.0}
SIGMAS = {"pair": 0.5, "tail": 1.0, "pmos": 2.0, "nmos": 1.0}
RATIO = 0.25
LIMITS = [15e-3, 0.03, 0.2]


def phi(value):
    return 0.5 * (1 + math.erf(value / math.sqrt(2)))


def row_share(mean, sigma, limit):
    return phi((limit - mean) / sigma) - phi((-limit - mean) / sigma)


def diagonal(count=3):
    return np.eye(count).tolist()


@pytest.fixture(scope="module")
def record():
    return sizer.load_prediction("sky130")


# Gm error and covariance

def test_gm_error_sigma_by_hand():
    # 20 * 1 mV, 10 * 2 mV / sqrt(2) and 30 * 1 mV / 2
    by_hand = math.sqrt(0.02**2 + 0.02**2 / 2 + 0.015**2)
    assert joint_yield.gm_error_sigma(WEIGHTS, SIGMAS) == pytest.approx(by_hand, rel=1e-12)
    assert joint_yield.gm_error_loadings(WEIGHTS, SIGMAS) == pytest.approx([0.02, 0.02 / math.sqrt(2), 0.015], rel=1e-12)


def test_covariance_against_the_linear_map():
    # Rows as sums of independent draws: Vos, dT, d1, d2, dN in V
    a = 2 / WEIGHTS["pair"]
    slope = 2 / math.cosh(0.05 / a) ** 2 / a
    tail, pmos, nmos = WEIGHTS["tail"], WEIGHTS["pmos"], WEIGHTS["nmos"]
    linear = np.array([
        [1, 0, -(a / 2) * pmos, (a / 2) * pmos, (a / 2) * nmos],
        [-RATIO * slope, 0, RATIO * pmos, -RATIO * pmos, -RATIO * nmos],
        [0, tail, pmos / 2, pmos / 2, nmos / 2],
    ])
    draws = 1e-3 * np.array([SIGMAS["pair"], SIGMAS["tail"], SIGMAS["pmos"], SIGMAS["pmos"], SIGMAS["nmos"]])
    by_map = linear @ np.diag(draws**2) @ linear.T
    assert joint_yield.covariance(WEIGHTS, SIGMAS, RATIO) == pytest.approx(by_map, rel=1e-12, abs=1e-20)


def test_the_nmos_mirror_alone_ties_gm_to_offset_and_asymmetry():
    alone = {"pair": 0.0, "tail": 0.0, "pmos": 0.0, "nmos": 1.0}
    _, correlation = joint_yield.correlation_of(joint_yield.covariance(WEIGHTS, alone, RATIO))
    assert correlation[0, 2] == pytest.approx(1.0)
    assert correlation[1, 2] == pytest.approx(-1.0)
    assert correlation[0, 1] == pytest.approx(-1.0)


def test_covariance_gives_the_sizers_sigmas(record):
    for entry in record["statistics"]:
        sigmas = {"pair": entry["sigma_vt_mv"]["pair"], "tail": 1.0, "pmos": entry["sigma_vt_mv"]["pmos_mirror"],
                  "nmos": entry["sigma_vt_mv"]["nmos_mirror"]}
        weights = dict(entry["weights"], tail=20.0)
        row_sigmas, correlation = joint_yield.correlation_of(joint_yield.covariance(weights, sigmas, record["ratio"]))
        assert 1e3 * row_sigmas[0] == pytest.approx(entry["sigma_offset_mv"], rel=1e-9)
        assert 100 * row_sigmas[1] == pytest.approx(entry["sigma_asymmetry_pct"], rel=1e-9)
        assert correlation[0, 1] == pytest.approx(entry["correlation"], rel=1e-9)


def test_correlation_of_a_zero_sigma():
    sigmas, correlation = joint_yield.correlation_of([[4.0, 0.0], [0.0, 0.0]])
    assert sigmas.tolist() == [2.0, 0.0]
    assert correlation.tolist() == [[1.0, 0.0], [0.0, 1.0]]


# Share inside the limits

def test_the_sizers_yield_is_the_joint_share(record):
    for entry in record["statistics"]:
        systematic = entry["systematic_error"]
        means = [-systematic / entry["weights"]["pair"], record["ratio"] * systematic, 0.0]
        vt = entry["sigma_vt_mv"]
        sigmas_mv = {"pair": vt["pair"], "tail": vt["tail_mirror"], "pmos": vt["pmos_mirror"], "nmos": vt["nmos_mirror"]}
        joint = joint_yield.joint_yield(entry["weights"], sigmas_mv, record["ratio"], means, LIMITS)
        assert joint == pytest.approx(entry["yield"], abs=1e-8)

        # Without the Gm spread, the sizer's offset and asymmetry share, which the Gm row can only lower
        sigmas = [1e-3 * entry["sigma_offset_mv"], entry["sigma_asymmetry_pct"] / 100, 0.0]
        rho = entry["correlation"]
        correlation = [[1, rho, 0], [rho, 1, 0], [0, 0, 1]]
        two_rows = joint_yield.share(means, sigmas, correlation, LIMITS)
        gm_alone = 2 * phi(LIMITS[2] / (entry["sigma_gm_error_pct"] / 100)) - 1
        assert two_rows - (1 - gm_alone) - 1e-9 <= joint < two_rows


def test_wide_offset_and_asymmetry_limits_leave_the_gm_row():
    _, correlation = joint_yield.correlation_of(joint_yield.covariance(WEIGHTS, SIGMAS, RATIO))
    sigma = joint_yield.gm_error_sigma(WEIGHTS, SIGMAS)
    share = joint_yield.share([0, 0, 0], [1e-3, 0.01, sigma], correlation, [1.0, 10.0, 0.05])
    assert share == pytest.approx(2 * phi(0.05 / sigma) - 1, abs=1e-9)


def test_independent_rows_multiply():
    means, sigmas, limits = [0.002, -0.01, 0.03], [0.003, 0.02, 0.04], [0.004, 0.03, 0.05]
    by_hand = math.prod(row_share(*row) for row in zip(means, sigmas, limits))
    assert joint_yield.share(means, sigmas, diagonal(), limits) == pytest.approx(by_hand, abs=1e-9)


def test_fully_correlated_rows():
    # Y = 1.3 (X - 0.1): inside both while X - 0.1 lies within +-1/1.3
    correlation = [[1, 1, 0], [1, 1, 0], [0, 0, 1]]
    by_hand = (phi(1 / 1.3) - phi(-1 / 1.3)) * (2 * phi(1) - 1)
    assert joint_yield.share([0.1, 0.0, 0.0], [1, 1.3, 1], correlation, [1, 1, 1]) == pytest.approx(by_hand, abs=1e-9)


@pytest.mark.parametrize("row", [0, 1, 2])
def test_just_past_each_limit(row):
    for factor, expected in ((1 - 1e-9, 1.0), (1 + 1e-9, 0.0)):
        means = [0.0, 0.0, 0.0]
        means[row] = -factor * LIMITS[row]
        assert joint_yield.share(means, [0, 0, 0], diagonal(), LIMITS) == expected


def test_joint_yield_below_either_part():
    covariance = joint_yield.covariance(WEIGHTS, SIGMAS, RATIO)
    sigmas, correlation = joint_yield.correlation_of(covariance)
    tight = [4e-3, 0.02, 0.05]
    both = joint_yield.joint_yield(WEIGHTS, SIGMAS, RATIO, [0, 0, 0], tight)
    two_rows = joint_yield.share([0, 0, 0], [sigmas[0], sigmas[1], 0], correlation, tight)
    gm_alone = joint_yield.share([0], [sigmas[2]], [[1]], [tight[2]])
    assert both < min(two_rows, gm_alone)
    assert both > two_rows + gm_alone - 1


# The worst current

@pytest.mark.parametrize("means, worst", [([0.01, -0.03], 1), ([-0.03, 0.01], 0)])
def test_worst_current_in_both_orders(means, worst):
    result = joint_yield.worst_error_spread(means, [[0.0], [0.0]])
    assert result["mean_worst"] == pytest.approx(0.03)
    assert result["mean_signed"] == pytest.approx(-0.03)
    assert result["sigma_worst"] == pytest.approx(0.0, abs=1e-9)
    assert result["worst_share"][worst] == pytest.approx(1.0)


def test_worst_of_one_current_is_a_folded_normal():
    result = joint_yield.worst_error_spread([0.0], [[0.03, 0.04]])
    assert result["sigma_signed"] == pytest.approx(0.05, rel=1e-6)
    assert result["mean_worst"] == pytest.approx(0.05 * math.sqrt(2 / math.pi), rel=3e-3)
    assert result["sigma_worst"] == pytest.approx(0.05 * math.sqrt(1 - 2 / math.pi), rel=3e-3)


# Garbled input

NOT_PSD = [[1, 0.9, 0.9], [0.9, 1, -0.9], [0.9, -0.9, 1]]


@pytest.mark.parametrize("call, words", [
    (lambda: joint_yield.share([0, 0, 0], [-1e-3, 0.01, 0.02], diagonal(), LIMITS), "negative"),
    (lambda: joint_yield.share([0, 0, 0], [1e-3, math.nan, 0.02], diagonal(), LIMITS), "not a finite"),
    (lambda: joint_yield.share([0, 0, 0], [1e-3, 0.01, 0.02], NOT_PSD, LIMITS), "positive semi-definite"),
    (lambda: joint_yield.share([0, 0, 0], [1e-3, 0.01, 0.02], [[1, 0.5, 0], [0.4, 1, 0], [0, 0, 1]], LIMITS), "symmetric"),
    (lambda: joint_yield.share([0, 0, 0], [1e-3, 0.01, 0.02], diagonal(2), LIMITS), "not 3 by 3"),
    (lambda: joint_yield.share([0, 0, 0], [1e-3, 0.01, 0.02], diagonal(), [15e-3, 0.0, 0.2]), "must be positive"),
    (lambda: joint_yield.share([0, 0, 0], [1e-3, 0.01, 0.02], diagonal(), [15e-3, 0.03, -0.2]), "must be positive"),
    (lambda: joint_yield.share([0, 0], [1e-3, 0.01, 0.02], diagonal(), LIMITS), "one number for each"),
    (lambda: joint_yield.gm_error_sigma({"tail": 20.0, "pmos": 10.0}, SIGMAS), "no nmos"),
    (lambda: joint_yield.gm_error_sigma(WEIGHTS, dict(SIGMAS, tail=-1.0)), "negative"),
    (lambda: joint_yield.covariance(WEIGHTS, SIGMAS, 0.0), "must be positive"),
    (lambda: joint_yield.covariance(dict(WEIGHTS, pair=0.0), SIGMAS, RATIO), "pair's gm/id"),
    (lambda: joint_yield.worst_error_spread([0.0, 0.0], [[0.01]]), "one row for each"),
    (lambda: joint_yield.worst_error_spread([0.0], [[0.01] * 5]), "too many"),
])
def test_garbled_input_fails(call, words):
    with pytest.raises(ValueError, match=words):
        call()
