"""Offset, asymmetry and Gm/Ib error of the OTA over mismatch, jointly, and the share of samples within all three rows."""
import math

import numpy as np

SOURCES = ("pair", "tail", "pmos", "nmos")
SWING = 0.05

# Composite Gauss-Legendre over each variable, clipped to its mean +- SPAN sigma
PANELS = 32
NODES_PER_PANEL = 8
GRADING = 2.0 ** np.arange(-3, 7)
SPAN = 8.5
DEGENERATE = 1e-14
NODES, WEIGHTS = np.polynomial.legendre.leggauss(NODES_PER_PANEL)

# The worst-over-currents figure: each independent draw on this grid
LATENT_POINTS = 121
LATENT_SPAN = 7.0
MOST_LATENT_POINTS = 5e6

_erfc = np.vectorize(math.erfc, otypes=[float])


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return float(value)


def sigma_of(value, name):
    value = finite(value, name)
    if value < 0:
        raise ValueError(f"{name} is {value:g}, but it cannot be negative")
    return value


def positive(value, name):
    value = finite(value, name)
    if not value > 0:
        raise ValueError(f"{name} is {value:g}, but it must be positive")
    return value


def by_source(values, name, sources=SOURCES, check=sigma_of):
    if not isinstance(values, dict):
        raise ValueError(f"{name} must map {', '.join(sources)} to numbers, not {values!r}")
    missing = [source for source in sources if source not in values]
    if missing:
        raise ValueError(f"{name} has no {', '.join(missing)}")
    return {source: check(values[source], f"{name}[{source!r}]") for source in sources}


def normal_share(low, high):
    """P(low <= Z <= high) for a standard normal Z, elementwise, accurate in both tails."""
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    upper = 0.5 * _erfc(low / math.sqrt(2)) - 0.5 * _erfc(high / math.sqrt(2))
    lower = 0.5 * _erfc(-high / math.sqrt(2)) - 0.5 * _erfc(-low / math.sqrt(2))
    # Each form loses digits on its own side of zero
    return np.clip(np.where(low + high > 0, upper, lower), 0.0, 1.0)


# Gm error

def gm_error_loadings(weights, sigmas_mv):
    """Relative Gm error per unit normal draw of the tail mirror, the sum of the two PMOS mirrors and the NMOS mirror.

    weights are the gm/id (1/V) of MT, MP3 and MN5 at their own bias, sigmas_mv the
    sigma(dVT) of each pair of devices (mismatch.pair_sigma); the keys are tail, pmos, nmos.
    """
    sources = ("tail", "pmos", "nmos")
    weights = by_source(weights, "weights", sources)
    sigmas = by_source(sigmas_mv, "sigmas_mv", sources)
    tail = weights["tail"] * 1e-3 * sigmas["tail"]
    pmos = weights["pmos"] * 1e-3 * sigmas["pmos"]
    nmos = weights["nmos"] * 1e-3 * sigmas["nmos"]
    return np.array([tail, pmos / math.sqrt(2), nmos / 2])


def gm_error_sigma(weights, sigmas_mv):
    """Sigma of the relative Gm error at Vd = 0, as a fraction."""
    return float(np.sqrt(np.sum(gm_error_loadings(weights, sigmas_mv) ** 2)))


# Joint covariance

def covariance(weights, sigmas_mv, ratio, swing=SWING):
    """Covariance of (offset in V, asymmetry as a fraction of Ib, relative Gm error).

    weights: gm/id (1/V) of the pair, MT, MP3 and MN5; sigmas_mv: sigma(dVT) of
    the pair and of each mirror's two devices; ratio: B. The asymmetry is the
    sizer's, B (E - s Vos) with s = 2 sech^2(swing/a) / a at the bench's +-50 mV.
    """
    weights = by_source(weights, "weights")
    sigmas = by_source(sigmas_mv, "sigmas_mv")
    ratio = positive(ratio, "ratio")
    swing = positive(swing, "swing")
    if not weights["pair"] > 0:
        raise ValueError(f"weights['pair'] is {weights['pair']:g}, but the pair's gm/id must be positive")

    a = 2 / weights["pair"]
    slope = 2 / math.cosh(swing / a) ** 2 / a
    pair = (1e-3 * sigmas["pair"]) ** 2
    tail = (weights["tail"] * 1e-3 * sigmas["tail"]) ** 2
    pmos = (weights["pmos"] * 1e-3 * sigmas["pmos"]) ** 2
    nmos = (weights["nmos"] * 1e-3 * sigmas["nmos"]) ** 2
    mirror = 2 * pmos + nmos

    # With e_T, e_1, e_2, e_N the mirrors' relative current errors, E = e_1 - e_2 - e_N
    # and the Gm error is e_T + (e_1 + e_2 + e_N) / 2, so the two share only -e_N**2 / 2
    offset = pair + (a / 2) ** 2 * mirror
    asymmetry = ratio**2 * (mirror + slope**2 * pair)
    gm = tail + pmos / 2 + nmos / 4
    offset_asymmetry = ratio * (-(a / 2) * mirror - slope * pair)
    offset_gm = (a / 4) * nmos
    asymmetry_gm = -ratio * nmos / 2
    return np.array([[offset, offset_asymmetry, offset_gm],
                     [offset_asymmetry, asymmetry, asymmetry_gm],
                     [offset_gm, asymmetry_gm, gm]])


def correlation_of(matrix):
    """Sigmas and correlation matrix of a covariance matrix; a zero sigma gets zero correlations."""
    matrix = np.asarray(matrix, dtype=float)
    sigmas = np.sqrt(np.clip(np.diag(matrix), 0, None))
    scale = np.where(sigmas > 0, sigmas, 1.0)
    correlation = matrix / np.outer(scale, scale)
    correlation[sigmas == 0, :] = 0
    correlation[:, sigmas == 0] = 0
    np.fill_diagonal(correlation, 1.0)
    return sigmas, correlation


# Share inside the limits

def checked_correlation(correlation, size):
    try:
        matrix = np.array(correlation, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"the correlation matrix {correlation!r} is not a matrix of numbers") from None
    if matrix.shape != (size, size):
        raise ValueError(f"the correlation matrix is {matrix.shape}, not {size} by {size}")
    if not np.all(np.isfinite(matrix)):
        raise ValueError("the correlation matrix holds a value that is not finite")
    if not np.allclose(matrix, matrix.T, rtol=0, atol=1e-12):
        raise ValueError("the correlation matrix is not symmetric")
    if not np.allclose(np.diag(matrix), 1, rtol=0, atol=1e-12):
        raise ValueError("the correlation matrix has a diagonal other than 1")
    if np.any(np.abs(matrix) > 1 + 1e-12):
        raise ValueError("the correlation matrix has an entry beyond +-1")
    least = float(np.min(np.linalg.eigvalsh(matrix)))
    if least < -1e-10:
        raise ValueError(f"the correlation matrix is not positive semi-definite (least eigenvalue {least:.3g})")
    return matrix


def inside(means, matrix, limits):
    """P(|X_i| <= limit_i for every i) for X normal with each row of means and the covariance matrix.

    The first variable is integrated numerically, the rest conditioned on it in
    turn, and the last one in closed form. A variable with no variance left is
    an indicator, which keeps a degenerate covariance exact.
    """
    count = means.shape[1]
    variance = matrix[0, 0]
    mean = means[:, 0]
    if variance <= DEGENERATE * max(limits[0] ** 2, 1e-300):
        held = (np.abs(mean) <= limits[0]).astype(float)
        if count == 1:
            return held
        return held * inside(means[:, 1:], matrix[1:, 1:], limits[1:])
    sigma = math.sqrt(variance)
    if count == 1:
        return normal_share((-limits[0] - mean) / sigma, (limits[0] - mean) / sigma)

    slope = matrix[1:, 0] / variance
    rest = matrix[1:, 1:] - np.outer(matrix[1:, 0], matrix[1:, 0]) / variance
    low = np.maximum(-limits[0], mean - SPAN * sigma)
    high = np.minimum(limits[0], mean + SPAN * sigma)
    width = np.clip(high - low, 0, None)

    # Even panels over the clipped window, plus panels graded towards each
    # point where a later variable's conditional mean meets its limit. A
    # later variable that this one nearly fixes turns its share into a step
    # there, which even panels would not resolve.
    edges = [low[:, None] + width[:, None] * np.linspace(0, 1, PANELS + 1)[None, :]]
    for index in np.flatnonzero(np.abs(slope) > 0):
        spread = math.sqrt(max(rest[index, index], 0.0)) / abs(slope[index])
        steps = np.concatenate(([0.0], spread * GRADING, -spread * GRADING)) if spread > 0 else np.zeros(1)
        for bound in (-limits[index + 1], limits[index + 1]):
            crossing = mean + (bound - means[:, index + 1]) / slope[index]
            edges.append(crossing[:, None] + steps[None, :])
    edges = np.sort(np.clip(np.concatenate(edges, axis=1), low[:, None], np.maximum(low, high)[:, None]), axis=1)

    centres = 0.5 * (edges[:, 1:] + edges[:, :-1])
    halves = 0.5 * (edges[:, 1:] - edges[:, :-1])
    points = (centres[:, :, None] + halves[:, :, None] * NODES[None, None, :]).reshape(len(mean), -1)
    weights = (halves[:, :, None] * WEIGHTS[None, None, :]).reshape(len(mean), -1)

    offsets = points - mean[:, None]
    density = np.exp(-0.5 * (offsets / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    conditional = means[:, None, 1:] + offsets[:, :, None] * slope[None, None, :]
    rest_share = inside(conditional.reshape(-1, count - 1), rest, limits[1:]).reshape(points.shape)
    return np.sum(weights * density * rest_share, axis=1)


def share(means, sigmas, correlation, limits):
    """Share of samples with every |row| within its limit, for jointly normal rows.

    For the three rows of this OTA: means, sigmas and limits in the order
    offset (V), asymmetry (fraction of Ib), Gm error (fraction), with the
    correlation matrix of the same order; the asymmetry limit is the row's
    limit itself (0.03 for 3 %), not divided by B.
    """
    try:
        size = len(sigmas)
    except TypeError:
        raise ValueError(f"sigmas must be a sequence of numbers, not {sigmas!r}") from None
    if size == 0:
        raise ValueError("there are no rows to judge")
    for name, values in (("means", means), ("limits", limits)):
        if not hasattr(values, "__len__") or len(values) != size:
            raise ValueError(f"{name} must give one number for each of the {size} rows, not {values!r}")
    means = np.array([finite(value, f"means[{index}]") for index, value in enumerate(means)])
    sigmas = np.array([sigma_of(value, f"sigmas[{index}]") for index, value in enumerate(sigmas)])
    limits = np.array([positive(value, f"limits[{index}]") for index, value in enumerate(limits)])
    matrix = checked_correlation(correlation, size) * np.outer(sigmas, sigmas)
    return float(np.clip(inside(means[None, :], matrix, limits)[0], 0.0, 1.0))


def joint_yield(weights, sigmas_mv, ratio, means, limits, swing=SWING):
    """Share of samples inside the offset, asymmetry and Gm rows together, from the mirrors' weights and sigmas.

    means and limits are in the order and units of share: offset (V), asymmetry (fraction), Gm error (fraction).
    """
    sigmas, correlation = correlation_of(covariance(weights, sigmas_mv, ratio, swing))
    return share(means, sigmas, correlation, limits)


# The worst Gm error over the bench currents

def worst_error_spread(means, loadings):
    """Mean and sigma of the worst |Gm error| over currents, and of the signed error where it is worst.

    means: the mean relative error at each current; loadings: for each current,
    the relative error per unit draw of each independent source (the rows of
    gm_error_loadings at that current). The draws are integrated on a fixed grid.
    Also gives the share of samples in which each current is the worst.
    """
    means = np.array([finite(value, f"means[{index}]") for index, value in enumerate(means)])
    try:
        loadings = np.array(loadings, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"loadings {loadings!r} are not a matrix of numbers") from None
    if loadings.ndim != 2 or loadings.shape[0] != len(means) or len(means) == 0:
        raise ValueError(f"loadings must have one row for each of the {len(means)} currents, not the shape {loadings.shape}")
    if not np.all(np.isfinite(loadings)):
        raise ValueError("loadings hold a value that is not finite")
    if LATENT_POINTS ** loadings.shape[1] > MOST_LATENT_POINTS:
        raise ValueError(f"{loadings.shape[1]} independent draws are too many for a grid of {LATENT_POINTS} points each")

    # Trapezoid grid of each standard normal draw, weights summing to one
    grid = np.linspace(-LATENT_SPAN, LATENT_SPAN, LATENT_POINTS)
    mass = np.exp(-0.5 * grid**2)
    mass /= mass.sum()

    # Tensor product of the draws
    values = means[:, None] + np.zeros((1, 1))
    probability = np.ones(1)
    for draw in range(loadings.shape[1]):
        values = (values[:, :, None] + loadings[:, draw, None, None] * grid[None, None, :]).reshape(len(means), -1)
        probability = (probability[:, None] * mass[None, :]).reshape(-1)

    magnitude = np.abs(values)
    worst = np.argmax(magnitude, axis=0)
    largest = magnitude[worst, np.arange(magnitude.shape[1])]
    signed = values[worst, np.arange(values.shape[1])]
    mean_worst = float(np.sum(probability * largest))
    mean_signed = float(np.sum(probability * signed))
    return {
        "mean_worst": mean_worst,
        "sigma_worst": math.sqrt(max(float(np.sum(probability * largest**2)) - mean_worst**2, 0.0)),
        "mean_signed": mean_signed,
        "sigma_signed": math.sqrt(max(float(np.sum(probability * signed**2)) - mean_signed**2, 0.0)),
        "worst_share": [float(np.sum(probability[worst == index])) for index in range(len(means))],
    }
