import copy
import math
from bisect import bisect_right

from pongm import fit, model

# The fitted model of fit.evaluate and fit.gate_voltage at one bias point at
# a time, in plain floats. A solver asks for thousands of single points, and
# numpy's cost per call is then most of the time. Anything this path does not
# take (arrays, biases outside the fit, a non-finite figure) goes to fit's own
# functions, which give the figure or the error.

FALLBACK = (ValueError, ArithmeticError)
MOST_ANSWERS = 200000


def interpolated(x, points, values):
    """np.interp of one float: linear between the points, held at either end."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    index = bisect_right(points, x) - 1
    return values[index] + (x - points[index]) * (values[index + 1] - values[index]) / (points[index + 1] - points[index])


def clipped(value, low, high):
    return min(max(value, low), high)


def softplus(value):
    """log(1 + exp(value)) without overflow."""
    if value > 0:
        return value + math.log1p(math.exp(-value))
    return math.log1p(math.exp(value))


def ekv_reverse(level, vds, vt):
    """model.reverse_level of one float."""
    root = math.sqrt(level)
    potential = 2 * (root + math.log(-math.expm1(-root)))
    return softplus((potential - vds / vt) / 2) ** 2


def ekv_slope(level):
    root = math.sqrt(level)
    return root * -math.expm1(-root)


class PointBand:
    """One fitted band of fit.Band, as floats."""

    def __init__(self, band):
        record = band.record
        self.top = band.top
        self.vt = band.vt
        self.log_scale = math.log(record["i0"] * band.w_over_l)
        self.slope = float(model.slope_constant(record["n"], band.temp_c))
        self.saturated = band.saturated
        self.va_vds = [float(value) for value in band.va_vds]
        self.va = [float(value) for value in record["va"]]
        self.rise = [float(value) for value in record["gds_inversion"]]
        self.high_edge = band.high_edge
        self.n = band.n
        self.gmb_over_gm = record["gmb_over_gm"]
        if self.top:
            self.ispec = record["ispec"]
            self.gm_slope = float(model.slope_constant(record["n_gm"], band.temp_c))
        else:
            self.gm_over_id_constant = float(model.gm_over_id(record["n"], band.temp_c))

    def log_current(self, vgs, vds):
        log_forward = self.log_scale + vgs * self.slope
        early = interpolated(max(vds, self.saturated), self.va_vds, self.va)
        if self.top:
            level = math.exp(log_forward) / self.ispec
            drain = 1 - ekv_reverse(level, vds, self.vt) / level
        else:
            drain = -math.expm1(-vds / self.vt)
        return log_forward + math.log(drain) + math.log1p(vds / early)

    def line_offset(self, vds):
        """log id - slope Vgs of a band below the top one, whose log id is a line in Vgs at any Vds."""
        early = interpolated(max(vds, self.saturated), self.va_vds, self.va)
        return self.log_scale + math.log(-math.expm1(-vds / self.vt)) + math.log1p(vds / early)

    def gm_over_id(self, vgs, vds):
        if not self.top:
            return self.gm_over_id_constant
        forward = math.exp(self.log_scale + vgs * self.slope) / self.ispec
        reverse = ekv_reverse(forward, vds, self.vt)
        return self.gm_slope * (ekv_slope(forward) - ekv_slope(reverse)) / (forward - reverse)

    def gds_over_id(self, vgs, vds):
        early = interpolated(vds, self.va_vds, self.va)
        rise = interpolated(vds, self.va_vds, self.rise)
        level = min(math.exp(self.log_scale + vgs * self.slope) / self.high_edge, 1.0)
        return (1 + rise * level) / (early + vds)


class PointSpans:
    """fit.Spans of one entry, as floats, with the Vgs runs that gate_voltage searches."""

    def __init__(self, spans):
        self.spans = spans
        self.bands = [(PointBand(band), low, high) for band, (low, high) in spans]
        self.vds = [float(value) for value in spans.vds]
        self.windows = {number: [float(value) for value in width] for number, width in spans.windows.items()}
        widest = {number: max(width) for number, width in self.windows.items()}
        self.reach = [(low - widest.get(number - 1, 0.0) - fit.BIAS_TOLERANCE, high + widest.get(number, 0.0) + fit.BIAS_TOLERANCE)
                      for number, (_, low, high) in enumerate(self.bands)]

    def half(self, number, vds):
        window = self.windows.get(number)
        return 0.0 if window is None else interpolated(vds, self.vds, window)

    def at(self, vds):
        return SpansAt(self, vds)


class SpansAt:
    """The bands of one entry at one Vds. Each band's blend ramps at this Vds, and for a band below the top one its
    log id as a line in Vgs, are worked out when a Vgs first falls within the band's widest reach."""

    def __init__(self, spans, vds):
        self.spans = spans
        self.vds = vds
        self.known = {}

    def band(self, number):
        if number not in self.known:
            spans, vds, tolerance = self.spans, self.vds, fit.BIAS_TOLERANCE
            band, low, high = spans.bands[number]
            below, above = spans.half(number - 1, vds), spans.half(number, vds)
            rising = (low - below, 2 * below) if number - 1 in spans.windows else None
            falling = (high + above, 2 * above) if number in spans.windows else None
            offset = None if band.top else band.line_offset(vds)
            self.known[number] = (band, low - below - tolerance, high + above + tolerance, rising, falling, offset)
        return self.known[number]

    def weights(self, vgs):
        """(band, share, offset) of every band that serves vgs, as fit.band_weights gives them."""
        found = []
        total = 0.0
        for number, (first, last) in enumerate(self.spans.reach):
            # Bands whose widest blend cannot reach vgs are passed over
            if not first <= vgs <= last:
                continue
            band, start, end, rising, falling, offset = self.band(number)
            if not start <= vgs <= end:
                continue
            weight = 1.0
            if rising is not None:
                weight = min(weight, clipped((vgs - rising[0]) / rising[1], 0.0, 1.0))
            if falling is not None:
                weight = min(weight, clipped((falling[0] - vgs) / falling[1], 0.0, 1.0))
            if weight > 0:
                found.append((band, weight, offset))
                total += weight
        if not total > 0:
            raise ValueError("outside every band")
        return [(band, weight / total, offset) for band, weight, offset in found]

    def log_current(self, vgs):
        value = 0.0
        for band, share, offset in self.weights(vgs):
            value += share * (band.log_current(vgs, self.vds) if offset is None else offset + vgs * band.slope)
        return value

    def parts(self, vgs):
        """log id, log gds, log(n Vt gm/id), n and gmb/gm, as fit.blended gives them."""
        vds = self.vds
        total = [0.0] * 5
        for band, share, offset in self.weights(vgs):
            log_current = band.log_current(vgs, vds) if offset is None else offset + vgs * band.slope
            total[0] += share * log_current
            total[1] += share * (log_current + math.log(band.gds_over_id(vgs, vds)))
            total[2] += share * math.log(band.gm_over_id(vgs, vds) * band.n * band.vt)
            total[3] += share * band.n
            total[4] += share * band.gmb_over_gm
        return total


class PointDevice:
    """The entries of one device, corner, L and finger width, in order of Vsb."""

    def __init__(self, fitted, device, corner, length_um, width_um):
        entries = fit.vsb_entries(fitted, device, corner, length_um, width_um)
        data = fitted["devices"][device]
        self.nodes = [float(chosen["vsb"]) for chosen in entries]
        self.spans = [PointSpans(fit.entry_bands(fitted, data, chosen, width_um)) for chosen in entries]
        self.vt = float(model.thermal_voltage(entries[0]["temp_c"]))
        self.vds_span = fit.vds_span(data)
        self.runs = {}

    def sides(self, vds, vsb):
        """(spans, weight) of the entries around vsb, as fit.bracket and fit.sides pick them, or None outside."""
        tolerance = fit.BIAS_TOLERANCE
        lowest, highest = self.vds_span
        if not lowest - tolerance <= vds <= highest + tolerance:
            return None
        nodes = self.nodes
        if not nodes[0] - tolerance <= vsb <= nodes[-1] + tolerance:
            return None
        if len(nodes) == 1:
            return [(0, 1.0)]
        lower = clipped(bisect_right(nodes, vsb + tolerance) - 1, 0, len(nodes) - 2)
        fraction = clipped((vsb - nodes[lower]) / (nodes[lower + 1] - nodes[lower]), 0.0, 1.0)
        if abs(vsb - nodes[lower]) <= tolerance:
            fraction = 0.0
        if abs(vsb - nodes[lower + 1]) <= tolerance:
            fraction = 1.0
        if fraction == 0:
            return [(lower, 1.0)]
        if fraction == 1:
            return [(lower + 1, 1.0)]
        return [(lower, 1 - fraction), (lower + 1, fraction)]

    def common_runs(self, sides):
        key = tuple(index for index, _ in sides)
        if key not in self.runs:
            runs = fit.common_runs([self.spans[index].spans for index in key])
            self.runs[key] = [(float(low), float(high), [float(cut) for cut in cuts]) for low, high, cuts in runs]
        return self.runs[key]


def plain_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class PointModel:
    """fit.evaluate and fit.gate_voltage of a fitted model, fast at single points.

    The model is copied when the PointModel is made, so its cached entries
    cannot go stale if the caller's dict is changed later.
    """

    def __init__(self, fitted):
        self.fitted = copy.deepcopy(fitted)
        self.devices = {}
        self.answers = {}

    def remembered(self, key, work):
        """A solver asks the same point again and again inside its loops, so each answer is kept."""
        if key in self.answers:
            return self.answers[key]
        if len(self.answers) >= MOST_ANSWERS:
            self.answers.clear()
        answer = work()
        self.answers[key] = answer
        return answer

    def device(self, device, corner, length_um, width_um):
        key = (device, corner, float(length_um), float(width_um))
        if key not in self.devices:
            self.devices[key] = PointDevice(self.fitted, device, corner, length_um, width_um)
        return self.devices[key]

    def evaluate(self, device, corner, length_um, width_um, fingers, vgs, vds, vsb):
        fit.check_fingers(fingers)
        if all(plain_number(value) for value in (length_um, width_um, vgs, vds, vsb)):
            key = ("evaluate", device, corner, length_um, width_um, fingers, vgs, vds, vsb)
            values = self.remembered(key, lambda: self.point(device, corner, length_um, width_um, fingers, vgs, vds, vsb))
            if values is not None:
                return dict(values)
        return fit.evaluate(self.fitted, device, corner, length_um, width_um, fingers, vgs, vds, vsb)

    def point(self, device, corner, length_um, width_um, fingers, vgs, vds, vsb):
        try:
            return self.figures(device, corner, length_um, width_um, fingers, vgs, vds, vsb)
        except FALLBACK:
            return None

    def figures(self, device, corner, length_um, width_um, fingers, vgs, vds, vsb):
        entries = self.device(device, corner, length_um, width_um)
        sides = entries.sides(vds, vsb)
        if sides is None:
            return None
        total = [0.0] * 5
        for index, weight in sides:
            for number, part in enumerate(entries.spans[index].at(vds).parts(vgs)):
                total[number] += weight * part
        log_current, log_gds, factor, n, gmb_over_gm = total
        current = fingers * math.exp(log_current)
        ratio = math.exp(factor) / (n * entries.vt)
        gm = ratio * current
        values = {"id": current, "gm": gm, "gds": fingers * math.exp(log_gds), "gmb": gmb_over_gm * gm, "gm_over_id": ratio, "n": n}
        if not all(math.isfinite(value) for value in values.values()):
            return None
        return values

    def gate_voltage(self, device, corner, length_um, width_um, fingers, current, vds, vsb):
        fit.check_fingers(fingers)
        if all(plain_number(value) for value in (length_um, width_um, current, vds, vsb)) and current > 0:
            key = ("gate", device, corner, length_um, width_um, fingers, current, vds, vsb)
            gate = self.remembered(key, lambda: self.gate(device, corner, length_um, width_um, fingers, current, vds, vsb))
            if gate is not None:
                return gate
        return fit.gate_voltage(self.fitted, device, corner, length_um, width_um, fingers, current, vds, vsb)

    def gate(self, device, corner, length_um, width_um, fingers, current, vds, vsb):
        try:
            return self.search(device, corner, length_um, width_um, fingers, current, vds, vsb)
        except FALLBACK:
            return None

    def search(self, device, corner, length_um, width_um, fingers, current, vds, vsb):
        """fit.gate_voltage of one point: the current placed between two cuts of a run, then found by false position."""
        entries = self.device(device, corner, length_um, width_um)
        sides = entries.sides(vds, vsb)
        if sides is None:
            return None

        bands = [(entries.spans[index].at(vds), weight) for index, weight in sides]

        def log_current(vgs):
            return sum(weight * spans.log_current(vgs) for spans, weight in bands)

        goal = math.log(current / fingers)
        tolerance = fit.CURRENT_TOLERANCE
        for low, high, cuts in entries.common_runs(sides):
            levels = {}

            def level(index):
                if index not in levels:
                    levels[index] = log_current(cuts[index])
                return levels[index]

            if not level(0) - tolerance <= goal <= level(len(cuts) - 1) + tolerance:
                continue
            place = clipped(searched(level, len(cuts), goal) - 1, 0, len(cuts) - 2)
            solved = false_position(log_current, goal, cuts[place], cuts[place + 1], level(place), level(place + 1))
            return clipped(solved, low, high)
        return None


def searched(level, count, goal):
    """np.searchsorted(levels, goal) for one goal, evaluating only the levels that its binary search reads."""
    low, high = 0, count
    while low < high:
        middle = low + (high - low) // 2
        if level(middle) < goal:
            low = middle + 1
        else:
            high = middle
    return low


def false_position(function, goal, low, high, at_low, at_high):
    """fit.regula_falsi of one float."""
    at_low, at_high = at_low - goal, at_high - goal
    side = 0
    middle = (low + high) / 2
    for _ in range(fit.ROOT_STEPS):
        spread = at_high - at_low
        middle = (low * at_high - high * at_low) / spread if spread > 0 else (low + high) / 2
        middle = clipped(middle, low, high)
        at_middle = function(middle) - goal
        if abs(at_middle) <= fit.ROOT_TOLERANCE or high - low <= fit.BIAS_TOLERANCE * 1e-3:
            break
        if at_middle < 0:
            low, at_low = middle, at_middle
            if side == 1:
                at_high /= 2
            side = 1
        else:
            high, at_high = middle, at_middle
            if side == -1:
                at_low /= 2
            side = -1
    return middle
