import datetime
import json
import math
import multiprocessing
import re
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from pongm import fit, joint_yield, kits, lookup, lut, mismatch, model, point, weights

ROOT = Path(__file__).resolve().parent.parent
FORMAT = 1

# Tail currents the benches sweep, and the stretch rows' lowest one. The
# binding rows hold from 1 to 50 nA, and a Gm target may set Ib from the
# stretch current up.
BENCH_IB = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9)
STRETCH_IB = 100e-12
IB_RANGE = (BENCH_IB[0], BENCH_IB[-1])
TARGET_IB_RANGE = (STRETCH_IB, BENCH_IB[-1])
YIELD_PROCESSES = ("tt", "ss", "ff")

# The iout bench reads Iout at +-50 mV, and the mc bench judges the
# asymmetry at 1 nA and the quiescent current at 10 nA
SWING = 0.05
MATCHING_IB = 1e-9
QUIESCENT_IB = 10e-9

# A mirror device below this many Vt at any corner and bench current is refused
LEAST_MIRROR_VDS = 4.0

# Least Vds of a cascode in the triode region, below the model's floor
LEAST_VDS = 1e-4
RATIOS = (1 / 2, 1 / 3, 1 / 4)
BISECTION_STEPS = 60
ROOT_TOLERANCE = 1e-7
LOOP_STEPS = 40
LOOP_TOLERANCE = 1e-6

# Layout: each finger takes its gate plus this margin in W and L, and the
# bounding box this multiple of the summed fingers, from the hand-sized
# layout (3,904.6 um2 over 49 fingers, 805 um2 of fingers with margins)
FINGER_MARGIN_UM = (0.9, 0.7)
LAYOUT_FACTOR = 4.85

SIZED_KITS = ("sky130",)


class SizingError(Exception):
    pass


class BiasError(SizingError):
    """A mirror device that stays below LEAST_MIRROR_VDS with every cascode at its cap."""

    def __init__(self, text, problem):
        self.problem = problem
        super().__init__(text)


class HeadroomError(SizingError):
    """A device with no operating point for want of room; its Vds over Vt would be at most vds_over_vt."""

    def __init__(self, device, vds_over_vt, corner, ib):
        self.device = device
        self.vds_over_vt = vds_over_vt
        self.where = (corner, ib)
        super().__init__(f"{device} has at most {vds_over_vt:.2f} Vt at {corner}" + (f" and {ib:.3g} A" if ib else ""))

    def __reduce__(self):
        return HeadroomError, (self.device, self.vds_over_vt, *self.where)


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    width_um: float
    length_um: float
    fingers: int


# The cascoded symmetric OTA, as the layout script draws it: name, polarity,
# and the nets drain, gate, source (every body on its rail)
TOPOLOGY = (
    ("M1", "n", "d1", "INP", "tail"),
    ("M2", "n", "d2", "INN", "tail"),
    ("MR", "n", "ref", "IBIAS", "VSS"),
    ("MRC", "n", "IBIAS", "vcn", "ref"),
    ("MT", "n", "tc", "IBIAS", "VSS"),
    ("MTC", "n", "tail", "vcn", "tc"),
    ("MN4", "n", "n4", "d4", "VSS"),
    ("MN4C", "n", "d4", "vcn", "n4"),
    ("MN5", "n", "n5", "d4", "VSS"),
    ("MN5C", "n", "OUT", "vcn", "n5"),
    ("MB1", "n", "vcp", "IBIAS", "VSS"),
    ("MBNA", "n", "vcn", "vcn", "xbn"),
    ("MBNB", "n", "xbn", "vcn", "VSS"),
    ("MP1", "p", "s1", "d1", "VDD"),
    ("MP1C", "p", "d1", "vcp", "s1"),
    ("MP2", "p", "s2", "d2", "VDD"),
    ("MP2C", "p", "d2", "vcp", "s2"),
    ("MP3", "p", "s3", "d1", "VDD"),
    ("MP3C", "p", "OUT", "vcp", "s3"),
    ("MP4", "p", "s4", "d2", "VDD"),
    ("MP4C", "p", "d4", "vcp", "s4"),
    ("MBPA", "p", "xbp", "vcp", "VDD"),
    ("MBPB", "p", "vcp", "vcp", "xbp"),
    ("MBQA", "p", "xbq", "vcp", "VDD"),
    ("MBQB", "p", "vcn", "vcp", "xbq"),
)
MIRRORS = ("MR", "MT", "MN4", "MN5", "MP1", "MP2", "MP3", "MP4")

# Devices that share one size: the second of each pair copies the first
TWINS = {"M2": "M1", "MT": "MR", "MTC": "MRC", "MN5": "MN4", "MN5C": "MN4C", "MP2": "MP1", "MP2C": "MP1C",
         "MP4": "MP3", "MP4C": "MP3C", "MBNB": "MBNA", "MBPB": "MBPA", "MBQA": "MBPA", "MBQB": "MBPA"}


# Specification

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float

    @property
    def model_corner(self):
        return lut.corner_name(self.process, self.temp_c)


@dataclass(frozen=True)
class Specification:
    corners: tuple
    crossings: tuple
    asymmetry_pct: float
    offset_mv: float
    gain_db: float
    quiescent: float
    area_um2: float
    gm_error_pct: float = 20.0
    # Corners at a supply the lock does not hold, predicted beside the lock's
    extra: tuple = ()

    @property
    def every_corner(self):
        return self.corners + self.crossings + self.extra


def supply_name(vdd):
    return format(vdd, "g").replace(".", "v")


def at_supply(specification, vdd):
    """The specification with tt, ss and ff at this supply, and those yield corners.

    A process takes the temperatures of its locked corners; a locked corner
    at this supply is used as it stands. Where the supply is not one of the
    lock's, the crossings are repeated at it too.
    """
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise SizingError(f"the supply must be a positive number of volts, not {vdd!r}")
    yield_corners, extra = [], []
    for process in YIELD_PROCESSES:
        temperatures = sorted({corner.temp_c for corner in specification.corners if corner.process == process})
        if not temperatures:
            raise SizingError(f"the specification has no {process} corner to take a temperature from")
        for temp_c in temperatures:
            locked = [corner for corner in specification.corners
                      if corner.process == process and corner.temp_c == temp_c and abs(corner.vdd - vdd) < 1e-9]
            if locked:
                yield_corners.append(locked[0])
                continue
            name = process if len(temperatures) == 1 else lut.corner_name(process, temp_c)
            corner = Corner(f"{name}_{supply_name(vdd)}", process, float(vdd), temp_c)
            yield_corners.append(corner)
            extra.append(corner)
    if extra:
        extra += [Corner(f"{lut.corner_name(crossing.process, crossing.temp_c)}_{supply_name(vdd)}", crossing.process, float(vdd),
                         crossing.temp_c)
                  for crossing in specification.crossings if abs(crossing.vdd - vdd) >= 1e-9]
    return replace(specification, extra=tuple(extra)), yield_corners


def read_specification(kit, folder=None):
    """The corners and limits of the kit's locked OTA limits file."""
    path = Path(folder or ROOT / "signoff") / f"ota_{kit}.limits.toml"
    if not path.is_file():
        raise SizingError(f"{path} is missing; the sizer reads its corners and limits there")
    try:
        limits = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    try:
        corners = tuple(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                        for entry in limits["corner"])
        rows = {row["name"]: row for row in limits["spec"]}
        specification = dict(
            asymmetry_pct=float(rows["asymmetry"]["max"]),
            offset_mv=float(rows["offset_3sigma"]["max"]),
            gain_db=float(rows["dc_gain"]["min"]),
            quiescent=float(rows["quiescent"]["max"]),
            area_um2=float(rows["area"]["max"]),
            gm_error_pct=float(rows["gm_over_ib_error"]["max"]),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path} lacks a corner or a row the sizer needs ({error})") from None

    # Crossings, as the tables take them, at the minimum supply
    try:
        pairs = lut.read_corners(kit, path.parent)
    except lut.LutError as error:
        raise SizingError(str(error)) from None
    lowest = min(corner.vdd for corner in corners)
    crossings = tuple(Corner(f"{lut.corner_name(process, temp_c)}_vmin", process, lowest, temp_c) for process, temp_c in pairs
                      if not any((corner.process, corner.temp_c) == (process, temp_c) for corner in corners))
    return Specification(corners, crossings, **specification)


# Records

class TableModel:
    """The lookup tables in the place of the fitted model, to check the sizer against the kit's own data."""

    def __init__(self, kit, root):
        self.kit = kit
        self.root = root
        self.tables = {}

    def table(self, device):
        if device not in self.tables:
            try:
                self.tables[device] = lookup.load(self.kit, device, self.root)
            except lookup.TableError as error:
                raise SizingError(f"tables: {error}; run make lut") from None
        return self.tables[device]

    def evaluate(self, device, corner, length_um, width_um, fingers, vgs, vds, vsb):
        table = self.table(device)
        try:
            values = {quantity: fingers * table.lookup(quantity, corner, length_um, width_um, vgs, vds, vsb)
                      for quantity in ("id", "gm", "gds", "gmb")}
        except lookup.TableError as error:
            raise fit.ModelError(str(error)) from None
        values["gm_over_id"] = values["gm"] / values["id"]
        return values

    def gate_voltage(self, device, corner, length_um, width_um, fingers, current, vds, vsb):
        axis = self.table(device).vgs

        def excess(vgs):
            return math.log(max(self.evaluate(device, corner, length_um, width_um, fingers, vgs, vds, vsb)["id"], 1e-30) / current)

        return bisect(excess, float(axis[0]), float(axis[-1]), f"{device} gate")


@dataclass
class Records:
    kit: str
    fitted: dict
    mismatch: dict
    devices: dict
    tables: object = None
    weights: dict = None

    def __post_init__(self):
        self.points = point.PointModel(self.fitted)

    @classmethod
    def load(cls, kit, designs=None, tables=None):
        """The committed model and mismatch records; with tables, the lookup tables stand in for the model."""
        kit_data = kits.kit(kit)
        if kit not in SIZED_KITS:
            raise SizingError(f"the sizer knows the topology of {', '.join(SIZED_KITS)} only; the {kit} OTA is not settled yet")
        folder = Path(designs or ROOT / "designs")
        try:
            fitted = fit.load_model(fit.model_path(kit, folder), kit)
        except fit.ModelError as error:
            raise SizingError(f"model: {error}") from None
        try:
            record = mismatch.load(kit, folder)
        except mismatch.MismatchError as error:
            raise SizingError(f"mismatch record: {error}") from None
        try:
            measured = weights.load(kit, folder)
        except weights.WeightsError as error:
            raise SizingError(f"weights record: {error}") from None
        by_polarity = {device.polarity: device.name for device in kit_data.devices}
        return cls(kit, fitted, record, by_polarity, TableModel(kit, tables) if tables else None, measured)


# Devices at one corner

def below_floor(vds):
    return 0.5 * LEAST_VDS <= vds < fit.VDS_FLOOR - 1e-12


class Bench:
    """The model of every device at one corner; PMOS biases are magnitudes."""

    def __init__(self, records, design, corner):
        self.records = records
        self.design = design
        self.corner = corner
        self.vt = float(model.thermal_voltage(corner.temp_c))

    def device(self, name):
        return self.design.devices[name]

    def arguments(self, name):
        device = self.device(name)
        return (self.records.devices[device.polarity], self.corner.model_corner, device.length_um, device.width_um, device.fingers)

    def drain_share(self, vds):
        """id at vds below the model's floor over id at the floor, by the weak-inversion drain factor."""
        return math.expm1(-vds / self.vt) / math.expm1(-fit.VDS_FLOOR / self.vt)

    def evaluate(self, name, vgs, vds, vsb=0.0):
        # A cascode in the triode region can sit below the model's Vds floor.
        # Its current there scales by the weak-inversion drain factor, which
        # is the model's own form in every band below the top one.
        if below_floor(vds):
            values = dict(self.evaluate(name, vgs, fit.VDS_FLOOR, vsb))
            share = self.drain_share(vds)
            for quantity in ("id", "gm", "gmb"):
                values[quantity] *= share
            values["gds"] = values["id"] / (self.vt * math.expm1(vds / self.vt))
            return values
        try:
            if self.records.tables:
                return self.records.tables.evaluate(*self.arguments(name), vgs, vds, vsb)
            return self.records.points.evaluate(*self.arguments(name), vgs, vds, vsb)
        except fit.ModelError as error:
            raise SizingError(f"{name} at {self.corner.name}: {error}") from None

    def measured_gm_over_id(self, name, current, vds, vsb=0.0):
        """gm/id of a device from the weights record, at its current spread over its fingers."""
        device = self.device(name)
        try:
            return weights.gm_over_id(self.records.weights, self.records.devices[device.polarity], device.width_um, device.length_um,
                                      self.corner.process, self.corner.temp_c, current / device.fingers, vds, vsb)
        except weights.WeightsError as error:
            raise SizingError(f"{name} at {self.corner.name}: {error}") from None

    def current(self, name, vgs, vds, vsb=0.0):
        return self.evaluate(name, vgs, vds, vsb)["id"]

    def gate(self, name, current, vds, vsb=0.0):
        if below_floor(vds):
            return self.gate(name, current / self.drain_share(vds), fit.VDS_FLOOR, vsb)
        try:
            if self.records.tables:
                return self.records.tables.gate_voltage(*self.arguments(name), current, vds, vsb)
            return self.records.points.gate_voltage(*self.arguments(name), current, vds, vsb)
        except fit.ModelError as error:
            raise SizingError(f"{name} at {self.corner.name}: {error}") from None


def bisect(function, low, high, label):
    """Root of a monotonic function between low and high.

    An end where the model refuses the bias is pulled toward the other end
    until it evaluates, since a bracket often starts past the fitted region.
    """
    def pulled(end, other):
        for _ in range(BISECTION_STEPS):
            try:
                return end, function(end)
            except SizingError:
                end = 0.5 * (end + other)
        raise SizingError(f"{label}: the model refuses every bias between {low:.4g} and {high:.4g} V")

    low, at_low = pulled(low, high)
    high, at_high = pulled(high, low)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if (at_low > 0) == (at_high > 0):
        raise SizingError(f"{label}: no solution between {low:.4g} and {high:.4g} V")

    # False position with the Illinois step, which keeps the bracket and
    # converges in a handful of evaluations on these smooth curves
    side = 0
    previous = None
    for _ in range(BISECTION_STEPS):
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        if previous is not None and abs(middle - previous) < ROOT_TOLERANCE:
            return middle
        previous = middle
        at_middle = function(middle)
        if at_middle == 0:
            return middle
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
            if side == -1:
                at_high /= 2
            side = -1
        else:
            high, at_high = middle, at_middle
            if side == 1:
                at_low /= 2
            side = 1
    raise SizingError(f"{label}: no convergence in {BISECTION_STEPS} steps")


def fixed_point(step, start, label):
    value = start
    for _ in range(LOOP_STEPS):
        new = step(value)
        if abs(new - value) <= LOOP_TOLERANCE * abs(value):
            return new
        value = new
    raise SizingError(f"{label} did not settle in {LOOP_STEPS} steps")


# Sub-circuits, all in magnitudes from the device's own rail

def cascode_source(bench, name, current, gate, drain):
    """Source of a cascode at gate and drain voltages (from its rail) that carries current.

    At low currents the cascode of a diode-connected input can leave
    saturation, so its Vds is let fall to LEAST_VDS.
    """
    def excess(source):
        return bench.gate(name, current, drain - source, source) - (gate - source)

    top = min(gate, drain - fit.VDS_FLOOR)
    try:
        return bisect(excess, 0.0, top, f"{name} source")
    except SizingError:
        if top < drain - fit.VDS_FLOOR or excess(top) > 0:
            raise
    return bisect(excess, top, min(gate, drain - LEAST_VDS), f"{name} source in the triode region")


def stack_gate(bench, upper, lower, current):
    """Gate of a diode stack, upper segment on the gate, lower on the rail: the gate and the inner node."""
    floor = fit.VDS_FLOOR

    def gate_of(inner):
        return bench.gate(lower, current, inner)

    def excess(inner):
        gate = gate_of(inner)
        return bench.gate(upper, current, gate - inner, inner) - (gate - inner)

    inner = bisect(excess, floor, 0.3, f"{upper}/{lower} inner node")
    return gate_of(inner), inner


def copy_current(bench, upper, lower, gate, drain):
    """Current of a two-segment copy of a stack, gate and drain given from the rail, and its inner node."""
    floor = fit.VDS_FLOOR

    def difference(inner):
        below = bench.current(lower, gate, inner)
        above = bench.current(upper, gate - inner, drain - inner, inner)
        return below - above

    inner = bisect(difference, floor, min(0.3, drain - floor), f"{upper}/{lower} inner node")
    return bench.current(lower, gate, inner), inner


def mirror_output(bench, mirror, cascode, gate, cascode_gate, drain):
    """Current and inner node of a cascoded mirror output: mirror at gate, cascode to drain."""
    floor = fit.VDS_FLOOR

    def difference(node):
        below = bench.current(mirror, gate, node)
        above = bench.current(cascode, cascode_gate - node, drain - node, node)
        return below - above

    try:
        node = bisect(difference, floor, min(cascode_gate, drain) - floor, f"{mirror}/{cascode} node")
    except SizingError:
        # Too little room under the drain for the two of them
        raise HeadroomError(mirror, (min(cascode_gate, drain) - floor) / bench.vt, bench.corner.name, None) from None
    return bench.current(mirror, gate, node), node


def mirror_input(bench, mirror, cascode, current, cascode_gate):
    """Gate and inner node of a mirror input whose gate is its cascode's drain."""

    def step(node):
        gate = bench.gate(mirror, current, node)
        return cascode_source(bench, cascode, current, cascode_gate, gate)

    node = fixed_point(step, 4 * bench.vt, f"{mirror}/{cascode}")
    return bench.gate(mirror, current, node), node


# Operating point

def pair_source(bench, common, drain, current, where, ib):
    """The pair's source node where the fixed point does not settle, which it fails to near the pair's triode edge."""
    def excess(node):
        return common - bench.gate("M1", current, drain - node, node) - node

    try:
        return bisect(excess, 0.0, drain - fit.VDS_FLOOR, "tail node")
    except SizingError:
        pass

    # No room for the pair: its sources would sit near VSS, or above its drains
    room = common - bench.gate("M1", current, max(drain, fit.SATURATED_VDS), 0.0)
    if room < LEAST_MIRROR_VDS * bench.vt:
        raise HeadroomError("MT", room / bench.vt, where, ib)
    raise HeadroomError("M1", (drain - room) / bench.vt, where, ib)


def operating_point(records, design, corner, ib):
    """Node voltages, device currents and small-signal figures of the OTA at one corner and Ib, inputs at vdd/2."""
    bench = Bench(records, design, corner)
    vdd = corner.vdd
    common = vdd / 2
    out = vdd / 2

    # Bias loop: reference, MB1 into the PMOS stack, its copy into the NMOS stack
    state = {"ref": 4 * bench.vt, "vcp_drop": 0.5}

    def bias_step(ref):
        ibias = bench.gate("MR", ib, ref)
        first = bench.current("MB1", ibias, vdd - state["vcp_drop"])
        vcp, inner_p = stack_gate(bench, "MBPB", "MBPA", first)
        state["vcp_drop"] = vcp
        second, inner_q = copy_current(bench, "MBQB", "MBQA", vcp, vdd - state.get("vcn", 0.5))
        vcn, inner_n = stack_gate(bench, "MBNA", "MBNB", second)
        state.update(ibias=ibias, first=first, second=second, vcp=vcp, vcn=vcn,
                     xbp=inner_p, xbq=inner_q, xbn=inner_n)
        return cascode_source(bench, "MRC", ib, vcn, ibias)

    ref = fixed_point(bias_step, state["ref"], f"bias loop at {corner.name}")
    bias_step(ref)
    ibias, vcp, vcn = state["ibias"], state["vcp"], state["vcn"]

    # Tail, pair and PMOS mirror inputs, around the pair's drain d1
    def pair_step(d1):
        def tail_step(tail_current):
            half = tail_current / 2
            try:
                tail = fixed_point(lambda node: common - bench.gate("M1", half, d1 - node, node),
                                   common - 0.4, f"tail node at {corner.name}")
            except SizingError:
                tail = pair_source(bench, common, d1, half, corner.name, ib)
            current, tc = mirror_output(bench, "MT", "MTC", ibias, vcn, tail)
            state.update(tail=tail, tc=tc)
            return current

        tail_current = fixed_point(tail_step, ib, f"tail loop at {corner.name}")
        tail_step(tail_current)
        vsg_p, s1 = mirror_input(bench, "MP1", "MP1C", tail_current / 2, vcp)
        state.update(tail_current=tail_current, vsg_p=vsg_p, s1=s1)
        return vdd - vsg_p

    d1 = fixed_point(pair_step, vdd - 0.7, f"pair loop at {corner.name}")
    pair_step(d1)
    tail, tc, tail_current = state["tail"], state["tc"], state["tail_current"]
    vsg_p, s1 = state["vsg_p"], state["s1"]
    half = tail_current / 2
    i3, s3 = mirror_output(bench, "MP3", "MP3C", vsg_p, vcp, vdd - out)

    # MP4 into the NMOS mirror
    def branch_step(d4):
        current, node = mirror_output(bench, "MP4", "MP4C", vsg_p, vcp, vdd - d4)
        gate, n4 = mirror_input(bench, "MN4", "MN4C", current, vcn)
        state.update(i4=current, s4=node, n4=n4)
        return gate

    d4 = fixed_point(branch_step, 0.4, f"NMOS mirror at {corner.name}")
    branch_step(d4)
    i4, s4, n4 = state["i4"], state["s4"], state["n4"]
    i5, n5 = mirror_output(bench, "MN5", "MN5C", d4, vcn, out)

    # Small signal
    pair = bench.evaluate("M1", common - tail, d1 - tail, tail)
    ratio_nominal = design.ratio
    upper = bench.evaluate("MP3", vsg_p, s3)
    upper_cascode = bench.evaluate("MP3C", vcp - s3, vdd - out - s3, s3)
    lower = bench.evaluate("MN5", d4, n5)
    lower_cascode = bench.evaluate("MN5C", vcn - n5, out - n5, n5)
    gm = pair["gm"] * (i3 / half + i5 / half) / 2
    side_p = model.cascode_resistance(upper_cascode["gm"], 1 / upper_cascode["gds"], 1 / upper["gds"], upper_cascode["gmb"])
    side_n = model.cascode_resistance(lower_cascode["gm"], 1 / lower_cascode["gds"], 1 / lower["gds"], lower_cascode["gmb"])
    gain = model.ota_gain(gm, side_n, side_p)

    # Systematic errors of the two output paths, and what they give at the output
    error_first = i3 / (ratio_nominal * half) - 1
    error_second = i5 / (ratio_nominal * half) - 1
    slope = 2 * half / pair["gm"]
    supply = tail_current + i3 + i4 + state["first"] + state["second"]

    vds = {"MR": ref, "MT": tc, "MN4": n4, "MN5": n5, "MP1": s1, "MP2": s1, "MP3": s3, "MP4": s4}
    return {
        "corner": corner.name,
        "process": corner.process,
        "temp_c": corner.temp_c,
        "vdd": vdd,
        "ib": ib,
        "nodes": {"IBIAS": ibias, "ref": ref, "tc": tc, "tail": tail, "vcn": vcn, "vcp": vdd - vcp,
                  "d1": d1, "s1": vdd - s1, "s3": vdd - s3, "s4": vdd - s4, "d4": d4, "n4": n4, "n5": n5,
                  "xbn": state["xbn"], "xbp": vdd - state["xbp"], "xbq": vdd - state["xbq"]},
        "currents": {"tail": tail_current, "MP3": i3, "MP4": i4, "MN5": i5, "MB1": state["first"], "MBQ": state["second"]},
        "mirror_vds_over_vt": {name: value / bench.vt for name, value in vds.items()},
        "pair_vds_over_vt": (d1 - tail) / bench.vt,
        "gm": gm,
        "gm_over_ib": gm / ib,
        "pair_gm_over_id": pair["gm_over_id"],
        "gain": gain,
        "gain_db": 20 * math.log10(gain),
        "iq_over_ib": (ib + supply) / ib,
        "bias_branches_over_ib": [state["first"] / ib, state["second"] / ib],
        "error_first": error_first,
        "error_second": error_second,
        "slope": slope,
        "offset_nominal_mv": -1e3 * (slope / 2) * (error_first - error_second),
        "asymmetry_nominal_pct": 100 * design.ratio * abs(error_first - error_second),
        "weights": {"pair": bench.measured_gm_over_id("M1", half, d1 - tail, tail),
                    "pmos": bench.measured_gm_over_id("MP3", i3, s3),
                    "nmos": bench.measured_gm_over_id("MN5", i5, n5),
                    "tail": bench.measured_gm_over_id("MT", tail_current, tc)},
        "model_weights": {"pair": pair["gm_over_id"], "pmos": upper["gm_over_id"], "nmos": lower["gm_over_id"]},
        "output_devices": {
            "MP3": {"gds": upper["gds"]},
            "MP3C": {key: upper_cascode[key] for key in ("gm", "gmb", "gds")},
            "MN5": {"gds": lower["gds"]},
            "MN5C": {key: lower_cascode[key] for key in ("gm", "gmb", "gds")},
        },
        "pair_gm": pair["gm"],
    }


# Matching

def normal_cdf(values):
    return 0.5 * (1 + np.vectorize(math.erf)(np.asarray(values) / math.sqrt(2)))


def matching_sigmas(records, design):
    """sigma(dVT) in mV of the pair and of the two devices of each mirror."""
    nfet, pfet = records.devices["n"], records.devices["p"]
    pair, upper, lower = design.devices["M1"], design.devices["MP3"], design.devices["MN4"]
    diode, reference, tail = design.devices["MP1"], design.devices["MR"], design.devices["MT"]
    try:
        return {
            "pair": mismatch.pair_sigma(records.mismatch, nfet, pair.width_um, pair.length_um, pair.fingers, pair.fingers).dvt_mv,
            "pmos": mismatch.pair_sigma(records.mismatch, pfet, upper.width_um, upper.length_um, diode.fingers, upper.fingers).dvt_mv,
            "nmos": mismatch.pair_sigma(records.mismatch, nfet, lower.width_um, lower.length_um, lower.fingers, lower.fingers).dvt_mv,
            "tail": mismatch.pair_sigma(records.mismatch, nfet, tail.width_um, tail.length_um, reference.fingers, tail.fingers).dvt_mv,
        }
    except mismatch.MismatchError as error:
        raise SizingError(f"{records.kit} mismatch: {error}") from None


def matching(records, design, point, specification, joint=True):
    """Sigmas of the offset, the asymmetry and the Gm error at one operating point, and the share of samples meeting their rows.

    With joint, the share is integrated over the three rows together; without,
    it is the offset and asymmetry share less the Gm row's own failures, which
    is never above the joint share and is quick enough for the search.
    """
    sigmas = matching_sigmas(records, design)
    weights = point["weights"]
    systematic = point["error_first"] - point["error_second"]

    # Offset (V), asymmetry (share of Ib) and relative Gm error, jointly normal
    try:
        matrix = joint_yield.covariance(weights, sigmas, design.ratio, SWING)
        spreads, correlations = joint_yield.correlation_of(matrix)
    except ValueError as error:
        raise SizingError(f"matching at {point['corner']}: {error}") from None
    sigma_offset, sigma_asymmetry, sigma_gm = (float(value) for value in spreads)
    sigma_error = sigma_asymmetry / design.ratio
    correlation = float(correlations[0, 1])

    mean_offset = -systematic / weights["pair"]
    offset_limit = 1e-3 * specification.offset_mv
    error_limit = specification.asymmetry_pct / 100 / design.ratio
    gm_limit = specification.gm_error_pct / 100
    if joint:
        share = joint_yield.share([mean_offset, design.ratio * systematic, 0.0], spreads, correlations,
                                  [offset_limit, error_limit * design.ratio, gm_limit])
    else:
        # Over the offset, the asymmetry given it
        grid = np.linspace(-offset_limit, offset_limit, 801)
        density = np.exp(-0.5 * ((grid - mean_offset) / sigma_offset) ** 2) / (sigma_offset * math.sqrt(2 * math.pi))
        conditional_mean = systematic + correlation * sigma_error / sigma_offset * (grid - mean_offset)
        conditional_sigma = sigma_error * math.sqrt(max(1 - correlation**2, 1e-12))
        inside = normal_cdf((error_limit - conditional_mean) / conditional_sigma) - normal_cdf((-error_limit - conditional_mean) / conditional_sigma)
        share = float(np.trapezoid(density * inside, grid)) - (1 - float(joint_yield.normal_share(-gm_limit / sigma_gm, gm_limit / sigma_gm)))
    return {
        "corner": point["corner"],
        "sigma_offset_mv": 1e3 * sigma_offset,
        "sigma_asymmetry_pct": 100 * design.ratio * sigma_error,
        "sigma_gm_error_pct": 100 * sigma_gm,
        "correlation": correlation,
        "yield": share,
        "sigma_vt_mv": {"pair": sigmas["pair"], "pmos_mirror": sigmas["pmos"], "nmos_mirror": sigmas["nmos"], "tail_mirror": sigmas["tail"]},
        "weights": dict(weights),
        "systematic_error": systematic,
    }


# Design

@dataclass(frozen=True)
class Design:
    ratio: float
    devices: dict

    def resized(self, name, **changes):
        """A copy with one device and its twins changed."""
        devices = dict(self.devices)
        for other in [name] + [twin for twin, first in TWINS.items() if first == name]:
            devices[other] = replace(devices[other], **changes)
        return Design(self.ratio, devices)

    @property
    def finger_count(self):
        return sum(device.fingers for device in self.devices.values())

    @property
    def area_um2(self):
        """Predicted bounding box of the layout."""
        width_margin, length_margin = FINGER_MARGIN_UM
        drawn = sum(device.fingers * (device.width_um + width_margin) * (device.length_um + length_margin)
                    for device in self.devices.values())
        return LAYOUT_FACTOR * drawn


def ratio_fingers(ratio, output_fingers):
    """Fingers of a mirror input for an output of output_fingers at ratio B = 1/k."""
    inverse = round(1 / ratio)
    if abs(inverse * ratio - 1) > 1e-9:
        raise SizingError(f"B = {ratio:g} is not 1/k for a whole k")
    return inverse * output_fingers


# Starting sizes: matched devices at the fitted finger widths, cascodes wide
# and short, bias stacks long and narrow. The sizer grows them from here.
START = {
    "M1": (2, 2, 4),
    "MR": (2, 4, 2),
    "MRC": (2, 1, 8),
    "MN4": (1, 4, 2),
    "MN4C": (2, 1, 8),
    "MB1": (1, 16, 1),
    "MBNA": (1, 20, 1),
    "MP3": (2, 4, 1),
    "MP3C": (2, 1, 4),
    "MBPA": (1, 20, 1),
}


def starting_design(ratio):
    devices = {}
    polarity = {name: kind for name, kind, *_ in TOPOLOGY}
    for name, _, *_ in TOPOLOGY:
        source = TWINS.get(name, name)
        if name in ("MP1", "MP2"):
            width, length, fingers = START["MP3"]
            fingers = ratio_fingers(ratio, fingers)
        elif name in ("MP1C", "MP2C"):
            width, length, fingers = START["MP3C"]
            fingers = ratio_fingers(ratio, fingers)
        else:
            width, length, fingers = START[source]
        devices[name] = Device(name, polarity[name], float(width), float(length), int(fingers))
    return Design(ratio, devices)


def set_output_mirror(design, width, length, fingers):
    """PMOS mirrors: outputs of fingers, inputs 1/B times as many, at one finger size."""
    design = design.resized("MP3", width_um=width, length_um=length, fingers=fingers)
    return design.resized("MP1", width_um=width, length_um=length, fingers=ratio_fingers(design.ratio, fingers))


def set_output_cascode(design, fingers):
    design = design.resized("MP3C", fingers=fingers)
    return design.resized("MP1C", fingers=ratio_fingers(design.ratio, fingers))


# Bias: every mirror device at LEAST_MIRROR_VDS Vt or more

def conditions(specification, currents=BENCH_IB + (STRETCH_IB,)):
    return [(corner, ib) for corner in specification.every_corner for ib in currents]


SHARED = {}


def solve(task):
    design, corner, ib = task
    try:
        return operating_point(SHARED["records"], design, corner, ib)
    except SizingError as error:
        return error


def points_of(records, design, pairs, jobs=1):
    """Operating points of (corner, Ib) pairs, in order, on up to jobs processes; a failed solve comes back as its error."""
    tasks = [(design, corner, ib) for corner, ib in pairs]
    if jobs <= 1 or len(tasks) <= 1:
        SHARED["records"] = records
        return [solve(task) for task in tasks]
    kept = SHARED.get("pool")
    if kept is not None and SHARED["records"] is records:
        return kept.map(solve, tasks, chunksize=1)
    # Forked workers share the records and any loaded tables with this process
    SHARED["records"] = records
    with multiprocessing.get_context("fork").Pool(min(jobs, len(tasks))) as pool:
        return pool.map(solve, tasks, chunksize=1)


class Workers:
    """Forked workers kept for a whole sizing, so that each keeps the device entries it has already worked out."""

    def __init__(self, records, jobs):
        self.records = records
        self.jobs = jobs

    def __enter__(self):
        if self.jobs > 1:
            SHARED["records"] = self.records
            SHARED["pool"] = multiprocessing.get_context("fork").Pool(self.jobs)
        return self

    def __exit__(self, *exception):
        pool = SHARED.pop("pool", None)
        if pool is not None:
            pool.terminate()
            pool.join()
        return False


def survey(records, design, pairs, jobs=1):
    """Operating points at the given (corner, Ib), and what went wrong where."""
    points, problems = [], []
    for (corner, ib), point in zip(pairs, points_of(records, design, pairs, jobs)):
        if isinstance(point, HeadroomError) and ib >= IB_RANGE[0]:
            problems.append({"corner": corner.name, "ib": ib, "kind": "mirror", "device": point.device, "value": point.vds_over_vt,
                             "text": f"{point.device} has no operating point with {LEAST_MIRROR_VDS:g} Vt "
                                     f"(at most {point.vds_over_vt:.2f} Vt) at {corner.name} and {ib:.3g} A"})
            continue
        if isinstance(point, SizingError):
            problems.append({"corner": corner.name, "process": corner.process, "temp_c": corner.temp_c, "vdd": corner.vdd,
                             "ib": ib, "kind": "solve", "text": f"at {corner.name} and {ib:.3g} A: {point}"})
            continue
        points.append(point)
        if ib >= IB_RANGE[0]:
            for name, value in point["mirror_vds_over_vt"].items() | {"M1": point["pair_vds_over_vt"]}.items():
                if value < LEAST_MIRROR_VDS:
                    problems.append({"corner": corner.name, "ib": ib, "kind": "mirror", "device": name, "value": value,
                                     "text": f"{name} at {value:.2f} Vt, below {LEAST_MIRROR_VDS:g} Vt, at {corner.name} and {ib:.3g} A"})
    return points, problems


CASCODE_OF = {"MR": "MRC", "MT": "MRC", "MN4": "MN4C", "MN5": "MN4C", "MP1": "MP3C", "MP2": "MP3C", "MP3": "MP3C", "MP4": "MP3C"}
MOST_CASCODE_FINGERS = 32
MOST_BIAS_FINGERS = 4


def grow_cascode(design, cascode):
    fingers = design.devices[cascode].fingers
    grown = max(fingers + 1, math.ceil(1.5 * fingers))
    if grown > MOST_CASCODE_FINGERS:
        return None
    if cascode == "MP3C":
        return set_output_cascode(design, grown)
    return design.resized(cascode, fingers=grown)


def size_bias(records, design, pairs, log, jobs=1):
    """Grow cascodes, then the bias branch, until no mirror device is below LEAST_MIRROR_VDS."""
    for _ in range(40):
        points, problems = survey(records, design, pairs, jobs)
        solves = [problem for problem in problems if problem["kind"] == "solve"]
        if solves:
            raise SizingError("; ".join(problem["text"] for problem in solves[:3]))
        low = {problem["device"] for problem in problems}
        if not low:
            return design, points
        fixed = [problem for problem in problems if problem["device"] not in CASCODE_OF]
        if fixed:
            # The pair has no cascode, and a larger bias current only costs it more room
            worst = min(fixed, key=lambda problem: problem["value"])
            raise BiasError(f"with no cascode to grow, {worst['text']}", worst["text"])
        grown = design
        for cascode in sorted({CASCODE_OF[name] for name in low}):
            candidate = grow_cascode(grown, cascode)
            if candidate is None:
                # Cascodes at their cap: more current in both bias branches
                fingers = grown.devices["MB1"].fingers + 1
                if fingers > MOST_BIAS_FINGERS:
                    worst = min(problems, key=lambda problem: problem["value"])
                    raise BiasError(f"with every cascode at its cap, {worst['text']}", worst["text"])
                candidate = grown.resized("MB1", fingers=fingers)
            grown = candidate
        log(f"  bias: {', '.join(sorted(low))} low; cascodes "
            + ", ".join(f"{name} {grown.devices[name].fingers}" for name in ("MRC", "MN4C", "MP3C")) + f", MB1 {grown.devices['MB1'].fingers}")
        design = grown
    raise SizingError("the bias did not settle in 40 rounds")


# Matching: the least area that meets the yield target at every yield corner

PAIR_OPTIONS = [(width, length) for width in (1.0, 2.0) for length in (1.0, 2.0, 4.0, 8.0)]
MIRROR_OPTIONS = [(width, length) for width in (1.0, 2.0) for length in (2.0, 4.0, 8.0, 16.0)]
MOST_STEPS = 400


def shares(records, design, points, specification):
    return [matching(records, design, point, specification, joint=False) for point in points]


def grow_matching(records, design, points, specification, target):
    """Add fingers where they buy the most yield per area until every yield corner meets the target."""
    steps = {
        "pair": lambda d: d.resized("M1", fingers=d.devices["M1"].fingers + 2),
        "pmos": lambda d: set_output_mirror(d, d.devices["MP3"].width_um, d.devices["MP3"].length_um, d.devices["MP3"].fingers + 1),
        "nmos": lambda d: d.resized("MN4", fingers=d.devices["MN4"].fingers + 1),
        "tail": lambda d: d.resized("MR", fingers=d.devices["MR"].fingers + 1),
    }

    def worst(candidate):
        return min(result["yield"] for result in shares(records, candidate, points, specification))

    current = worst(design)
    for _ in range(MOST_STEPS):
        if current >= target:
            return design, current
        best = None
        for name, step in steps.items():
            candidate = step(design)
            gained = worst(candidate)
            worth = (math.log(max(1 - current, 1e-300)) - math.log(max(1 - gained, 1e-300))) / (candidate.area_um2 - design.area_um2)
            if best is None or worth > best[0]:
                best = (worth, candidate, gained)
        _, design, current = best
    raise SizingError(f"the yield target {target:g} was not reached in {MOST_STEPS} steps (worst yield {current:.4f})")


def finger_choice(records, polarity, options):
    """Finger sizes in order of mismatch variance times drawn area, the best first."""
    device = records.devices[polarity]
    ranked = []
    for width, length in options:
        try:
            sigma = mismatch.device_sigma(records.mismatch, device, width, length, 1).dvt_mv
        except mismatch.MismatchError:
            continue
        width_margin, length_margin = FINGER_MARGIN_UM
        ranked.append((sigma**2 * (width + width_margin) * (length + length_margin), width, length))
    return [(width, length) for _, width, length in sorted(ranked)]


# One mirror ratio

GROUP_DEVICES = {"pair": ("M1", "M2"), "pmos": ("MP1", "MP2", "MP3", "MP4"), "nmos": ("MN4", "MN5")}


def with_groups(design, choice):
    (pair_width, pair_length), (pmos_width, pmos_length), (nmos_width, nmos_length) = choice
    design = design.resized("M1", width_um=pair_width, length_um=pair_length)
    design = set_output_mirror(design, pmos_width, pmos_length, design.devices["MP3"].fingers)
    return design.resized("MN4", width_um=nmos_width, length_um=nmos_length)


def group_of(text):
    for group, names in GROUP_DEVICES.items():
        if any(re.match(rf"{name}\b", text) for name in names):
            return group
    return None


class OutOfReach(SizingError):
    """A Gm target that the design meets only with Ib outside the target range; reach is its Gm at the range's ends."""

    def __init__(self, gm_target, reach):
        self.gm_target = gm_target
        self.reach = reach
        low, high = TARGET_IB_RANGE
        super().__init__(f"a Gm of {gm_target:.4g} A/V needs Ib outside {low:.3g} to {high:.3g} A; "
                         f"this design gives {reach[0]:.4g} to {reach[1]:.4g} A/V there")


def current_for(gm_of, gm_target):
    """The Ib in TARGET_IB_RANGE at which gm_of(Ib) meets the target; Gm rises with Ib."""
    low, high = TARGET_IB_RANGE
    gm_low, gm_high = gm_of(low), gm_of(high)
    if not gm_low <= gm_target <= gm_high:
        raise OutOfReach(gm_target, (gm_low, gm_high))
    return math.exp(bisect(lambda value: gm_of(math.exp(value)) - gm_target, math.log(low), math.log(high), "Ib for the Gm target"))


def bias_current_for(records, design, corner, gm_target):
    """The Ib at which the design's Gm meets the target at this corner."""
    return current_for(lambda ib: operating_point(records, design, corner, ib)["gm"], gm_target)


def out_of_reach(options, gm_target, corner):
    """One sentence for a target that no sized B reaches, with the Gm range of each."""
    low, high = TARGET_IB_RANGE
    reaches = [f"B = 1/{round(1 / option['ratio'])} {option['reach'][0] * 1e9:.3g} to {option['reach'][1] * 1e9:.4g} nA/V"
               for option in options if "reach" in option]
    return SizingError(f"a Gm of {gm_target * 1e9:.4g} nA/V needs Ib outside {low * 1e9:g} to {high * 1e9:g} nA at every B; "
                       f"at {corner.name} " + ", ".join(reaches))


def least_area(options, area_cap):
    """The sized option of least area, then least quiescent current, within the area cap."""
    sized = [option for option in options if "design" in option]
    if not sized:
        raise SizingError("no mirror ratio gives a design: " + "; ".join(option["error"] for option in options))
    best = min(sized, key=lambda option: (option["area_um2"], option["quiescent_a"]))
    if area_cap is not None and best["area_um2"] > area_cap:
        raise SizingError(f"the least area that meets the yield target is {best['area_um2']:.0f} um2 "
                          f"(B = 1/{round(1 / best['ratio'])}), above the area cap of {area_cap:g} um2")
    return best


def size_ratio(records, specification, ratio, target, yield_corners, log, jobs=1):
    """Bias and matching for one B, from the starting sizes."""
    options = {
        "pair": finger_choice(records, "n", PAIR_OPTIONS),
        "pmos": finger_choice(records, "p", MIRROR_OPTIONS),
        "nmos": finger_choice(records, "n", MIRROR_OPTIONS),
    }
    chosen = {group: 0 for group in options}
    quick = [(corner, ib) for corner in specification.every_corner for ib in IB_RANGE]
    while True:
        choice = [options[group][chosen[group]] for group in ("pair", "pmos", "nmos")]
        design = with_groups(starting_design(ratio), choice)
        log(f"B = 1/{round(1 / ratio)}: pair {choice[0][0]:g}/{choice[0][1]:g}, PMOS mirror {choice[1][0]:g}/{choice[1][1]:g}, "
            f"NMOS mirror {choice[2][0]:g}/{choice[2][1]:g} um fingers")
        try:
            for _ in range(3):
                design, _ = size_bias(records, design, quick, log, jobs)
                points = points_of(records, design, [(corner, MATCHING_IB) for corner in yield_corners], jobs)
                failed = [point for point in points if isinstance(point, SizingError)]
                if failed:
                    raise failed[0]
                grown, worst = grow_matching(records, design, points, specification, target)
                if grown == design:
                    break
                design = grown
            return design, worst
        except SizingError as error:
            group = group_of(str(error))
            if group is None or chosen[group] + 1 >= len(options[group]):
                raise
            log(f"  {error}; next {group} finger size")
            chosen[group] += 1


# Predictions

def folded_quantile(mean, sigma, share):
    """The value that |N(mean, sigma)| stays below with the given probability."""
    def below(value):
        return float(normal_cdf((value - mean) / sigma) - normal_cdf((-value - mean) / sigma)) - share
    return bisect(below, 0.0, abs(mean) + 10 * sigma, "quantile")


def predictions(records, design, specification, target, yield_corners, jobs=1):
    points, problems = survey(records, design, conditions(specification), jobs)
    # The stretch current is reported, and gates nothing
    binding = [problem for problem in problems if problem["ib"] >= IB_RANGE[0]]
    if binding:
        raise SizingError("the sized design fails its own checks: " + "; ".join(problem["text"] for problem in binding[:3]))
    rows = [{key: problem[key] for key in ("corner", "process", "temp_c", "vdd", "ib")} | {"unsolved": problem["text"]}
            for problem in problems if problem["kind"] == "solve"]
    for point in points:
        rows.append({key: point[key] for key in ("corner", "process", "temp_c", "vdd", "ib", "gm", "gm_over_ib", "gain", "gain_db",
                                                  "iq_over_ib", "asymmetry_nominal_pct", "offset_nominal_mv", "pair_gm_over_id",
                                                  "pair_gm", "mirror_vds_over_vt", "bias_branches_over_ib", "currents",
                                                  "output_devices", "nodes", "weights", "model_weights")})
    signed_off = {corner.name for corner in specification.corners}
    for row in rows:
        row["signed_off"] = row["corner"] in signed_off
    statistics = []
    for corner in yield_corners:
        point = next(point for point in points if point["corner"] == corner.name and point["ib"] == MATCHING_IB)
        result = matching(records, design, point, specification)
        result |= worst_gm_error(records, design, [point for point in points if point["corner"] == corner.name and point["ib"] in BENCH_IB])
        mean = 100 * design.ratio * (point["error_first"] - point["error_second"])
        result["asymmetry_at_target_pct"] = folded_quantile(mean, result["sigma_asymmetry_pct"], target)
        result["offset_at_target_mv"] = folded_quantile(point["offset_nominal_mv"], result["sigma_offset_mv"], target)
        result |= {"process": corner.process, "temp_c": corner.temp_c, "vdd": corner.vdd, "ib": MATCHING_IB}
        statistics.append(result)
    return rows, statistics


def worst_gm_error(records, design, points):
    """Spread of the worst Gm/Ib error over the bench currents, the errors at each current sharing one set of draws."""
    sigmas = matching_sigmas(records, design)
    points = sorted(points, key=lambda point: point["ib"])
    loadings = [joint_yield.gm_error_loadings(point["weights"], sigmas) for point in points]
    spread = joint_yield.worst_error_spread([0.0] * len(loadings), loadings)
    return {"gm_error_worst_mean_pct": 100 * spread["mean_worst"], "gm_error_worst_sigma_pct": 100 * spread["sigma_worst"],
            "gm_error_sigma_by_ib_pct": {f"{point['ib']:.3g}": 100 * float(np.sqrt(np.sum(row**2)))
                                         for point, row in zip(points, loadings)}}


def prediction_at(record, process, temp_c, vdd, ib):
    """The prediction of one condition; a condition the record does not hold is an error, never a neighbour."""
    for row in record["conditions"]:
        if (row["process"] == process and abs(row["temp_c"] - temp_c) < 1e-9 and abs(row["vdd"] - vdd) < 1e-9
                and abs(row["ib"] - ib) <= 1e-6 * ib):
            if "unsolved" in row:
                raise SizingError(f"prediction.json holds no figures at {process}, {temp_c:g} C, {vdd:g} V and Ib = {ib:.3g} A: "
                                  f"the sizer could not solve it ({row['unsolved']})")
            return row
    raise SizingError(f"prediction.json holds no condition at {process}, {temp_c:g} C, {vdd:g} V and Ib = {ib:.3g} A")


# Whole sizing

def size(kit, gm_target, vdd_min, target, area_cap=None, designs=None, limits=None, log=lambda text: None, jobs=1, tables=None):
    """Size the OTA for each B and pick the least area that meets the yield target."""
    if not 0 < target < 1:
        raise SizingError(f"the yield target must lie between 0 and 1, not {target!r}")
    if not (isinstance(gm_target, (int, float)) and math.isfinite(gm_target) and gm_target > 0):
        raise SizingError(f"the Gm target must be a positive number of A/V, not {gm_target!r}")
    if area_cap is not None and not area_cap > 0:
        raise SizingError(f"the area cap must be positive, not {area_cap!r}")
    records = Records.load(kit, designs, tables)
    specification, yield_corners = at_supply(read_specification(kit, limits), vdd_min)
    typical = next(corner for corner in yield_corners if corner.process == "tt")

    options = []
    with Workers(records, jobs):
        for ratio in RATIOS:
            try:
                design, worst = size_ratio(records, specification, ratio, target, yield_corners, log, jobs)
            except SizingError as error:
                log(f"B = 1/{round(1 / ratio)}: {error}")
                options.append({"ratio": ratio, "error": str(error)} | ({"bias": error.problem} if isinstance(error, BiasError) else {}))
                continue
            try:
                ib = bias_current_for(records, design, typical, gm_target)
                point = operating_point(records, design, typical, ib)
            except OutOfReach as error:
                log(f"B = 1/{round(1 / ratio)}: {error}")
                options.append({"ratio": ratio, "error": f"Gm {error.reach[0] * 1e9:.3g} to {error.reach[1] * 1e9:.4g} nA/V "
                                                         f"from {TARGET_IB_RANGE[0] * 1e9:g} to {TARGET_IB_RANGE[1] * 1e9:g} nA",
                                "reach": error.reach})
                continue
            except SizingError as error:
                log(f"B = 1/{round(1 / ratio)}: {error}")
                options.append({"ratio": ratio, "error": str(error)})
                continue
            options.append({"ratio": ratio, "design": design, "ib": ib, "worst_yield": worst, "area_um2": design.area_um2,
                            "fingers": design.finger_count, "quiescent_a": point["iq_over_ib"] * ib})
        if not any("design" in option for option in options):
            lowest = min(corner.vdd for corner in specification.corners)
            if all(option.get("bias") for option in options) or (vdd_min < lowest and not any("reach" in option for option in options)):
                raise SizingError(f"a supply of {vdd_min:g} V is too low to size: "
                                  + "; ".join(f"{option.get('bias') or option['error'].split('; ')[0]} (B = 1/{round(1 / option['ratio'])})"
                                              for option in options))
            if any("reach" in option for option in options) and all("reach" in option or option.get("bias") for option in options):
                raise out_of_reach(options, gm_target, typical)
        best = least_area(options, area_cap)
        rows, statistics = predictions(records, best["design"], specification, target, yield_corners, jobs)
        chosen = at_current(records, best["design"], yield_corners, best["ib"], jobs)
    return {"records": records, "specification": specification, "options": options, "best": best, "yield_corners": yield_corners,
            "conditions": rows, "statistics": statistics, "chosen": chosen, "target": target, "gm_target": gm_target,
            "vdd_min": vdd_min}


def at_current(records, design, corners, ib, jobs=1):
    """Gm and the cascode bias voltages at the chosen Ib at each yield corner, or why it does not solve."""
    found = []
    for corner, point in zip(corners, points_of(records, design, [(corner, ib) for corner in corners], jobs)):
        entry = {"corner": corner.name, "process": corner.process, "temp_c": corner.temp_c, "vdd": corner.vdd, "ib": ib}
        if isinstance(point, SizingError):
            entry["unsolved"] = str(point)
        else:
            entry |= {"gm": point["gm"], "vcn": point["nodes"]["vcn"], "vcp": point["nodes"]["vcp"],
                      "vcp_below_vdd": corner.vdd - point["nodes"]["vcp"]}
        found.append(entry)
    return found


# Outputs

def device_rows(design):
    return {name: {"polarity": device.polarity, "width_um": device.width_um, "length_um": device.length_um, "fingers": device.fingers}
            for name, device in design.devices.items()}


def record_of(result, command):
    best = result["best"]
    design = best["design"]
    return {
        "format": FORMAT,
        "generator": "pongm size",
        "command": command,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        "commit": lut.git_commit(("pongm/sizer.py", "pongm/fit.py", "pongm/mismatch.py", "pongm/model.py", "pongm/weights.py",
                                  "pongm/joint_yield.py", f"designs/{result['records'].kit}/model.json",
                                  f"designs/{result['records'].kit}/mismatch.json", f"designs/{result['records'].kit}/weights.json")),
        "kit": result["records"].kit,
        "inputs": {"gm_target": result["gm_target"], "vdd_min": result["vdd_min"], "yield_target": result["target"]},
        "signed_off_corners": [corner.name for corner in result["specification"].corners],
        "predicted_only_corners": [corner.name for corner in result["specification"].crossings + result["specification"].extra],
        "yield_corners": [corner.name for corner in result["yield_corners"]],
        "at_chosen_ib": result["chosen"],
        "ratio": design.ratio,
        "ib": best["ib"],
        "area_um2": design.area_um2,
        "fingers": design.finger_count,
        "devices": device_rows(design),
        "options": [{key: value for key, value in option.items() if key != "design"} for option in result["options"]],
        "statistics": result["statistics"],
        "conditions": result["conditions"],
    }


def load_prediction(kit, designs=None):
    path = Path(designs or ROOT / "designs") / kit / "prediction.json"
    if not path.is_file():
        raise SizingError(f"{path} is missing; run make size")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path} is not valid JSON ({error})") from None
    if not isinstance(record, dict) or record.get("format") != FORMAT or record.get("kit") != kit \
            or not isinstance(record.get("conditions"), list):
        raise SizingError(f"{path} is not a format {FORMAT} prediction of the {kit} OTA")
    return record


def write_record(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    partial.replace(path)
    return path


def write_schematic(path, design, note):
    """Set W, L and mult of every device in an xschem schematic, and its first text line to note."""
    path = Path(path)
    text = path.read_text()
    for name, device in design.devices.items():
        pattern = re.compile(r"(\{name=" + re.escape(name) + r"\n)(.*?)(\n\})", re.DOTALL)
        found = pattern.search(text)
        if not found:
            raise SizingError(f"{path} has no device {name}")
        body = found.group(2)
        for key, value in (("W", f"{device.width_um:g}"), ("L", f"{device.length_um:g}"), ("mult", str(device.fingers))):
            body, count = re.subn(rf"^{key}=.*$", f"{key}={value}", body, flags=re.MULTILINE)
            if count != 1:
                raise SizingError(f"{path}: device {name} has {count} {key}= lines, expected one")
        text = text[:found.start(2)] + body + text[found.end(2):]
    text, count = re.subn(r"^T \{[^}]*\} (0 -280 .*)$", lambda match: f"T {{{note}}} {match.group(1)}", text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise SizingError(f"{path} has no title text at 0 -280 for the sizer's note")
    path.write_text(text)
    return path


def table(result):
    best = result["best"]
    design = best["design"]
    specification = result["specification"]
    lines = [f"{'B':>4} {'Ib (nA)':>8} {'Iq (nA)':>8} {'area (um2)':>10} {'fingers':>7} {'worst yield':>11}"]
    for option in result["options"]:
        name = f"1/{round(1 / option['ratio'])}"
        if "design" not in option:
            lines.append(f"{name:>4} {option['error']}")
            continue
        lines.append(f"{name:>4} {option['ib'] * 1e9:>8.3f} {option['quiescent_a'] * 1e9:>8.3f} {option['area_um2']:>10.0f} "
                     f"{option['fingers']:>7} {option['worst_yield']:>11.4f}")
    lines += ["", f"chosen B = 1/{round(1 / design.ratio)}, Ib = {best['ib'] * 1e9:.3f} nA for Gm = {result['gm_target'] * 1e9:g} nA/V"]
    if best["ib"] < IB_RANGE[0]:
        lines.append(f"Ib is below {IB_RANGE[0] * 1e9:g} nA: the binding rows hold from {IB_RANGE[0] * 1e9:g} to {IB_RANGE[1] * 1e9:g} nA, "
                     f"and the stretch rows judge {STRETCH_IB * 1e12:g} pA")
    locked = [corner.name for corner in specification.corners]
    lines.append(f"the lock signs off {', '.join(locked)}; "
                 + (f"{', '.join(corner.name for corner in specification.extra)} are predicted beside them and are not signed off"
                    if specification.extra else "the yield corners are the lock's"))

    # At the chosen Ib
    lines += ["", f"{'yield corner':<14} {'Gm (nA/V)':>9} {'vcn (V)':>8} {'VDD-vcp (V)':>11} "
                  f"{'sigma offset (mV)':>17} {'sigma asym (%)':>14} {'sigma Gm (%)':>12}"]
    statistics = {entry["corner"]: entry for entry in result["statistics"]}
    for entry in result["chosen"]:
        spread = statistics[entry["corner"]]
        sigmas = (f"{spread['sigma_offset_mv']:>17.3f} {spread['sigma_asymmetry_pct']:>14.3f} "
                  f"{spread['sigma_gm_error_pct']:>12.2f}")
        if "unsolved" in entry:
            lines.append(f"{entry['corner']:<14} no solution at {entry['ib'] * 1e9:.3f} nA ({entry['unsolved']}) {sigmas}")
            continue
        lines.append(f"{entry['corner']:<14} {entry['gm'] * 1e9:>9.3f} {entry['vcn']:>8.3f} {entry['vcp_below_vdd']:>11.3f} {sigmas}")
    lines += [f"vcn is made by MB1's copy MBQA/MBQB into the stack MBNA/MBNB, vcp by MB1 into the stack MBPA/MBPB; "
              f"Gm at the chosen Ib, sigmas at {MATCHING_IB * 1e9:g} nA"]
    lines += ["", f"{'device':<6} {'W (um)':>6} {'L (um)':>6} {'fingers':>7} {'worst Vds/Vt':>12} {'at':<22}"]
    rows = [row for row in result["conditions"] if "unsolved" not in row]
    for name, device in design.devices.items():
        worst = ""
        if name in MIRRORS:
            bench_rows = [row for row in rows if row["ib"] >= IB_RANGE[0]]
            row = min(bench_rows, key=lambda row: row["mirror_vds_over_vt"][name])
            worst = f"{row['mirror_vds_over_vt'][name]:>12.2f} {row['corner'] + ', ' + format(row['ib'] * 1e9, 'g') + ' nA':<22}"
        lines.append(f"{name:<6} {device.width_um:>6g} {device.length_um:>6g} {device.fingers:>7} {worst}")

    bench_rows = [row for row in rows if row["ib"] >= IB_RANGE[0]]
    asymmetry = max((row for row in rows if row["ib"] == MATCHING_IB), key=lambda row: row["asymmetry_nominal_pct"])
    gain = min(bench_rows, key=lambda row: row["gain_db"])
    quiescent = max((row for row in rows if row["ib"] == QUIESCENT_IB), key=lambda row: row["iq_over_ib"])
    statistics = result["statistics"]
    gm_spread = max(statistics, key=lambda entry: entry["sigma_gm_error_pct"])
    offset = max(statistics, key=lambda entry: entry["offset_at_target_mv"])
    spread = max(statistics, key=lambda entry: entry["asymmetry_at_target_pct"])
    low_yield = min(statistics, key=lambda entry: entry["yield"])
    lines += ["", f"{'row':<28} {'limit':>10} {'prediction':>11} {'margin':>9}  at"]

    def row_line(name, limit, value, margin, where):
        lines.append(f"{name:<28} {limit:>10} {value:>11} {margin:>9}  {where}")

    row_line("asymmetry, nominal (%)", f"{specification.asymmetry_pct:g}", f"{asymmetry['asymmetry_nominal_pct']:.3f}",
             f"{specification.asymmetry_pct - asymmetry['asymmetry_nominal_pct']:.3f}", asymmetry["corner"])
    row_line(f"asymmetry at {result['target']:g} (%)", f"{specification.asymmetry_pct:g}", f"{spread['asymmetry_at_target_pct']:.3f}",
             f"{specification.asymmetry_pct - spread['asymmetry_at_target_pct']:.3f}", spread["corner"])
    row_line("dc_gain (dB)", f"{specification.gain_db:g}", f"{gain['gain_db']:.2f}", f"{gain['gain_db'] - specification.gain_db:.2f}",
             f"{gain['corner']}, {gain['ib'] * 1e9:g} nA")
    row_line("quiescent (Ib)", f"{specification.quiescent:g}", f"{quiescent['iq_over_ib']:.3f}",
             f"{specification.quiescent - quiescent['iq_over_ib']:.3f}", quiescent["corner"])
    row_line("offset 3 sigma (mV)", f"{specification.offset_mv:g}", f"{3 * offset['sigma_offset_mv']:.2f}",
             f"{specification.offset_mv - 3 * offset['sigma_offset_mv']:.2f}", offset["corner"])
    row_line(f"offset at {result['target']:g} (mV)", f"{specification.offset_mv:g}", f"{offset['offset_at_target_mv']:.2f}",
             f"{specification.offset_mv - offset['offset_at_target_mv']:.2f}", offset["corner"])
    row_line("Gm/Ib error 3 sigma (%)", f"{specification.gm_error_pct:g}", f"{3 * gm_spread['sigma_gm_error_pct']:.2f}",
             f"{specification.gm_error_pct - 3 * gm_spread['sigma_gm_error_pct']:.2f}", gm_spread["corner"])
    row_line("yield, three rows", f"{result['target']:g}", f"{low_yield['yield']:.4f}", f"{low_yield['yield'] - result['target']:.4f}",
             low_yield["corner"])
    row_line("area (um2)", f"{specification.area_um2:g}", f"{design.area_um2:.0f}", f"{specification.area_um2 - design.area_um2:.0f}",
             "bounding box")
    return "\n".join(lines)


SCHEMATIC = {"sky130": ROOT / "xschem" / "sky130" / "sym_cascode_ota.sch"}


def run(arguments, argv=None):
    words = list(sys.argv[1:] if argv is None else argv)
    command = "python3 -m pongm " + " ".join(words)
    begin = time.monotonic()
    log = (lambda text: None) if arguments.quiet else (lambda text: print(text, file=sys.stderr))
    try:
        result = size(arguments.kit, arguments.gm, arguments.vdd, arguments.yield_target, arguments.area_cap,
                      arguments.designs, log=log, jobs=arguments.jobs, tables=arguments.tables)
        print(table(result))
        if arguments.write:
            record = record_of(result, command)
            path = write_record(record, Path(arguments.designs or ROOT / "designs") / arguments.kit / "prediction.json")
            note = (f"Cascoded symmetric OTA, thesis section 3.3. Sizes written by pongm size ({command}, "
                    f"commit {record['commit']}); predictions in designs/{arguments.kit}/prediction.json.")
            schematic = write_schematic(SCHEMATIC[arguments.kit], result["best"]["design"], note)
            print(f"wrote {path} and {schematic}")
    except (SizingError, kits.KitError) as error:
        print(f"pongm size: {error}", file=sys.stderr)
        return 1
    print(f"size: {time.monotonic() - begin:.1f} s")
    return 0
