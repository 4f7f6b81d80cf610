import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + ZERO_CELSIUS) / CHARGE


def slope_constant(n, temp_c):
    """k' = 1/(n Vt), equation 2.15 with A = 1/n."""
    return 1 / (n * thermal_voltage(temp_c))


def early_voltage(vds, va_vds, va):
    """VA at each Vds, linear between the tabulated points and held at either end."""
    return np.interp(np.asarray(vds, dtype=float), np.asarray(va_vds, dtype=float), np.asarray(va, dtype=float))


# Single device

def saturation_current(vgs, n, i0, w_over_l, temp_c):
    """Isat = I0 (W/L) exp(k' Vgs), equation 2.14 with I0 per unit W/L at Vgs = 0."""
    return i0 * w_over_l * np.exp(np.asarray(vgs, dtype=float) * slope_constant(n, temp_c))


def drain_current(vgs, vds, n, i0, w_over_l, temp_c, va=np.inf):
    """I = Isat (1 - exp(-Vds/Vt)) (1 + Vds/VA), equation 2.13 with channel-length modulation.

    va may be an array broadcast with vds, so each point carries the Early
    voltage of its own Vds.
    """
    vds = np.asarray(vds, dtype=float)
    vt = thermal_voltage(temp_c)
    return saturation_current(vgs, n, i0, w_over_l, temp_c) * (1 - np.exp(-vds / vt)) * (1 + vds / va)


def gm_over_id(n, temp_c):
    return slope_constant(n, temp_c)


# Moderate inversion

def inversion_factor(q):
    """(1 - exp(-q))/q, the EKV factor by which gm/id falls below 1/(n Vt) at q = sqrt(I/Ispec)."""
    q = np.asarray(q, dtype=float)
    small = q < 1e-8
    safe = np.where(small, 1.0, q)
    return np.where(small, 1 - q / 2, -np.expm1(-safe) / safe)


def inversion_level(factor):
    """I/Ispec at which inversion_factor is the given fraction, by bisection."""
    if not 0 < factor < 1:
        raise ValueError(f"the factor must lie between 0 and 1, not {factor!r}")
    low, high = 0.0, 1.0
    while inversion_factor(high) > factor:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if inversion_factor(middle) > factor:
            low = middle
        else:
            high = middle
    return ((low + high) / 2) ** 2


def moderate_gm_over_id(n, temp_c, current, specific_current):
    """gm/id = (1/(n Vt)) (1 - exp(-q))/q with q = sqrt(I/Ispec), which is 1/(n Vt) in weak inversion."""
    q = np.sqrt(np.asarray(current, dtype=float) / specific_current)
    return slope_constant(n, temp_c) * inversion_factor(q)


def ekv_level(potential):
    """I/Ispec = ln^2(1 + exp(v/2)), the EKV interpolation, at a normalized pinch-off to terminal potential v."""
    return np.logaddexp(0.0, np.asarray(potential, dtype=float) / 2) ** 2


def ekv_potential(level):
    """The inverse of ekv_level."""
    root = np.sqrt(np.asarray(level, dtype=float))
    return 2 * (root + np.log(-np.expm1(-root)))


def reverse_level(level, vds, temp_c):
    """The drain end's inversion level of a device whose source end is at the forward level I/Ispec."""
    return ekv_level(ekv_potential(level) - np.asarray(vds, dtype=float) / thermal_voltage(temp_c))


def ekv_drain_factor(level, vds, temp_c):
    """(if - ir)/if, the fraction of the forward current that flows at Vds; 1 - exp(-Vds/Vt) in weak inversion."""
    level = np.asarray(level, dtype=float)
    return 1 - reverse_level(level, vds, temp_c) / level


def ekv_gm_over_id(n, temp_c, level, vds):
    """gm/id = (1/(n Vt)) (g(if) - g(ir))/(if - ir) with g(i) = sqrt(i)(1 - exp(-sqrt(i))), the moderate_gm_over_id factor at any Vds."""
    forward = np.asarray(level, dtype=float)
    reverse = reverse_level(forward, vds, temp_c)
    slope = lambda value: np.sqrt(value) * -np.expm1(-np.sqrt(value))
    return slope_constant(n, temp_c) * (slope(forward) - slope(reverse)) / (forward - reverse)


def gds_over_id(vds, temp_c, va=np.inf, diffusion=True):
    """d ln I / d Vds of drain_current at a fixed VA.

    A fitted VA(Vds) already holds the drain's diffusion term, so it is
    used with diffusion=False, which leaves gds = I / (VA + Vds).
    """
    vds = np.asarray(vds, dtype=float)
    length_term = 1 / (va + vds)
    if not diffusion:
        return length_term
    vt = thermal_voltage(temp_c)
    return np.exp(-vds / vt) / (vt * -np.expm1(-vds / vt)) + length_term


def output_conductance(current, vds, temp_c, va=np.inf, diffusion=True):
    return current * gds_over_id(vds, temp_c, va, diffusion)


def inversion_conductance(current, vds, va, slope, level):
    """gds = I (1 + slope level)/(VA + Vds), the fitted VA(Vds) with gds/id rising with the inversion level Isat/Ispec."""
    return current * (1 + slope * np.asarray(level, dtype=float)) / (va + np.asarray(vds, dtype=float))


def shortened_current(current, length, shortening):
    """I0 L / (L - LD), equation 3.4."""
    return current * length / (length - shortening)


def mirror_ratio(w_over_l_out, w_over_l_in, vds_in, va_in, vds_out=0.0, va_out=np.inf):
    """B of a subthreshold mirror, equation 3.13 with lambda = 1/VA.

    With the output terms left at their defaults this is 3.13 as printed. The
    output device's own (1 + Vds/VA) goes in the numerator when it is given.
    """
    return w_over_l_out * (1 + vds_out / va_out) / (w_over_l_in * (1 + vds_in / va_in))


# Differential pair and OTA

def pair_difference(vd, ib, n, temp_c):
    """I1 - I2 = Ib tanh(k' Vd / 2), equation 2.19."""
    return ib * np.tanh(np.asarray(vd, dtype=float) * slope_constant(n, temp_c) / 2)


def transconductance(ib, n, temp_c, ratio=1.0):
    """Gm = B Ib / (2 n Vt), equation 2.20 scaled by the mirror ratio B."""
    return ratio * ib * slope_constant(n, temp_c) / 2


def thesis_gain(va_n, va_p, n, temp_c):
    """Kv = [(1/VN + 1/VP) 2/k']^-1, equation 2.21 as printed."""
    return 1 / ((1 / va_n + 1 / va_p) * 2 / slope_constant(n, temp_c))


def parallel(*resistances):
    return 1 / sum(1 / np.asarray(value, dtype=float) for value in resistances)


def cascode_resistance(gm_cascode, ro_cascode, ro_mirror, gmb_cascode=0.0):
    """Resistance looking into a cascode drain, about gm_c ro_c ro_m."""
    return ro_mirror + ro_cascode * (1 + (gm_cascode + gmb_cascode) * ro_mirror)


def ota_gain(gm, resistance_n, resistance_p):
    """Gm times the two output branches in parallel."""
    return gm * parallel(resistance_n, resistance_p)


def simple_ota_gain(va_n, va_p, n, temp_c, ib=1.0):
    """Gm (ro_N || ro_P) of the simple OTA, each output device at Ib/2 with ro = VA/(Ib/2)."""
    return ota_gain(transconductance(ib, n, temp_c), 2 * va_n / ib, 2 * va_p / ib)


def cascode_ota_gain(gm, side_n, side_p):
    """Gain of an OTA whose two output sides are cascodes.

    Each side is a dict of gm_cascode, ro_cascode, ro_mirror and optionally
    gmb_cascode.
    """
    return ota_gain(gm, cascode_resistance(**side_n), cascode_resistance(**side_p))
