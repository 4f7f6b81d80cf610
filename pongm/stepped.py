import itertools
import math
import os
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from pongm import kits, mismatch, spice
from pongm.measure.asymmetry import LEAST_SWING
from pongm.spice_numbers import parse

MATCHED = ("M1", "M2", "MP1", "MP2", "MP3", "MP4", "MN4", "MN5")
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
TOP_NETS = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "inn", "OUT": "out", "IBIAS": "ibias"}

# Differential input sweep in V
SWEEP_START = -0.05
SWEEP_STOP = 0.05
SWEEP_STEP = 0.5e-3
SWING_V = 0.05

COPY_NAME = "stepped.spice"
DECK_NAME = "stepped.sp"
NOMINAL = "nominal"


class SteppedError(Exception):
    pass


class Corner(NamedTuple):
    process: str
    temp_c: float
    vdd: float


@dataclass(frozen=True)
class Instance:
    name: str
    gate: str
    model: str
    width_um: float
    length_um: float
    fingers: int


@dataclass(frozen=True)
class Shift:
    device: str
    step_mv: float
    offset_mv: float
    asymmetry_pct: float
    offset_shift_mv: float
    asymmetry_shift_pct: float


@dataclass(frozen=True)
class Result:
    offset_mv: float
    asymmetry_pct: float
    shifts: tuple
    sigma_offset_mv: float
    sigma_asymmetry_pct: float
    deck: Path


def quadrature(values):
    """Root of the summed squares."""
    return math.sqrt(sum(value * value for value in values))


def source_name(device):
    return f"Vstep_{device}"


def node_name(device):
    return f"stepped_{device}"


# Netlist copy

def logical_lines(text):
    """Physical lines grouped into SPICE lines, a '+' line joining the one before."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups and not groups[-1][0].startswith("*"):
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def words(group):
    """Tokens of a SPICE line, with (physical line, start, end) of each; a quoted value stays one token."""
    found = []
    for index, line in enumerate(group):
        start = 1 if index and line.startswith("+") else 0
        for match in re.finditer(r"(?:[^\s']|'[^']*')+", line[start:]):
            found.append((match.group(), index, start + match.start(), start + match.end()))
    return found


def parameters(tokens, where):
    values = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if equals:
            values[name.lower()] = value
    numbers = {}
    for name, default in (("w", None), ("l", None), ("m", "1"), ("nf", "1")):
        text = values.get(name, default)
        if text is None:
            raise SteppedError(f"{where} has no {name.upper()}=")
        try:
            numbers[name] = parse(text.strip("'\""))
        except ValueError:
            raise SteppedError(f"{where} gives {name}={text}, which is not a plain number") from None
    for name in ("m", "nf"):
        if numbers[name] < 1 or numbers[name] != int(numbers[name]):
            raise SteppedError(f"{where} gives {name}={values.get(name)}, not a whole number of at least 1")

    # ngspice multiplies by m, while the sky130 models scale their mismatch by mult
    if "mult" in values and values["mult"].strip("'\"") != values.get("m", "1").strip("'\""):
        raise SteppedError(f"{where} gives mult={values['mult']} and m={values.get('m', '1')}, which must agree")
    return numbers


def instance_of(device, first_word):
    """True when an instance name is device's own: X<device>, or X<device>[k] for a repeated instance."""
    return re.fullmatch(rf"x{re.escape(device.lower())}(\[\d+\])?", first_word.lower()) is not None


def insert_sources(text, devices):
    """The netlist text with a 0 V source in series with the gate of every instance of each device.

    Each device gets one source, Vstep_<device> from net stepped_<device> to its gate net, placed ahead of
    its first instance, and the gate pin of every instance of the device (every X<device> or
    X<device>[k]) moves to stepped_<device>. Returns the new text and each device's instances.
    """
    devices = list(devices)
    lowered = [device.lower() for device in devices]
    repeated = sorted({device for device in devices if lowered.count(device.lower()) > 1})
    if repeated:
        raise SteppedError(f"{', '.join(repeated)} asked for more than once; each gate is stepped once")
    for device in devices:
        if not re.fullmatch(r"[A-Za-z]\w*", device):
            raise SteppedError(f"device name {device!r} is not a plain SPICE name")

    groups = logical_lines(text)
    subckts = [index for index, group in enumerate(groups) if group[0].lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise SteppedError(f"the netlist holds {len(subckts)} .subckt lines, expected exactly one")
    begin = subckts[0]
    ends = [index for index in range(begin + 1, len(groups)) if groups[index][0].lower().startswith(".ends")]
    if not ends:
        raise SteppedError("the netlist's .subckt has no .ends")
    body = range(begin + 1, ends[0])

    # Taken names and the nets that voltage sources hold
    taken = set()
    sourced = set()
    for index in body:
        tokens = [token for token, *_ in words(groups[index])]
        if not tokens or tokens[0].startswith("*"):
            continue
        taken.update(token.lower() for token in tokens if "=" not in token)
        if tokens[0].lower().startswith("v") and len(tokens) >= 3:
            sourced.update(token.lower() for token in tokens[1:3])

    found = {device: [] for device in devices}
    first = {}
    for index in body:
        tokens = words(groups[index])
        if not tokens:
            continue
        device = next((device for device in devices if instance_of(device, tokens[0][0])), None)
        if device is None:
            continue
        where = f"instance {tokens[0][0]}"
        plain = [token for token, *_ in itertools.takewhile(lambda word: "=" not in word[0], tokens)]
        if len(plain) < 6:
            raise SteppedError(f"{where} has {len(plain) - 2} pins and a model, expected drain, gate, source, bulk and a model")
        gate = plain[2]
        if gate.lower() in sourced or gate.lower() == node_name(device).lower():
            raise SteppedError(f"{where} has its gate on net {gate}, which a voltage source already holds, so the gate is already stepped")
        numbers = parameters([token for token, *_ in tokens], where)
        fingers = int(numbers["m"]) * int(numbers["nf"])
        found[device].append(Instance(tokens[0][0], gate, plain[-1], numbers["w"] / numbers["nf"], numbers["l"], fingers))
        first.setdefault(device, index)

        # Move the gate pin to the stepped net
        _, line, start, end = tokens[2]
        groups[index][line] = groups[index][line][:start] + node_name(device) + groups[index][line][end:]

    missing = [device for device in devices if not found[device]]
    if missing:
        raise SteppedError(f"the netlist has no instance of {', '.join(missing)} (looked for X<name> and X<name>[k])")
    for device in devices:
        if {name.lower() for name in (source_name(device), node_name(device))} & taken:
            raise SteppedError(f"the netlist already holds {source_name(device)} or net {node_name(device)}, so {device} is already stepped")
        gates = sorted({instance.gate.lower() for instance in found[device]})
        if len(gates) > 1:
            raise SteppedError(f"the instances of {device} have their gates on different nets ({', '.join(gates)})")

    # Each source ahead of its device's first instance
    ahead = {index: device for device, index in first.items()}
    lines = []
    for index, group in enumerate(groups):
        if index in ahead:
            device = ahead[index]
            lines.append(f"{source_name(device)} {node_name(device)} {found[device][0].gate} 0")
        lines += group
    return "\n".join(lines) + "\n", found


def cell_of(text):
    """Name and ports of the netlist's subcircuit; the ports must be the OTA's six."""
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            tokens = line.split()
            if len(tokens) < 2:
                break
            ports = [token for token in tokens[2:] if "=" not in token]
            if sorted(port.upper() for port in ports) != sorted(PORTS):
                raise SteppedError(f"subcircuit {tokens[1]} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
            return tokens[1], ports
    raise SteppedError("the netlist has no .subckt line")


# Deck and log

def case_name(device):
    return device.lower()


def make_deck(cell, ports, steps_v):
    """The iout bench around the stepped copy, one dc sweep nominal and one per stepped device."""
    connections = " ".join(TOP_NETS[port.upper()] for port in ports)
    sweep = f"dc vd {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}"
    lines = [
        f"* stepped gate sources on {' '.join(steps_v)}",
        f".include {COPY_NAME}",
        f"xdut {connections} {cell}",
        *spice.OTA_SOURCES,
        ".control",
    ]

    def measure(case):
        return [
            sweep,
            f"meas dc offset_{case} when i(vout)=0",
            f"meas dc iout_p50_{case} find i(vout) at={SWING_V:g}",
            f"meas dc iout_m50_{case} find i(vout) at={-SWING_V:g}",
        ]

    lines += measure(NOMINAL)
    for device, step in steps_v.items():
        source = f"v.xdut.{source_name(device).lower()}"
        lines += [f"alter {source} = {step:.9g}"] + measure(case_name(device)) + [f"alter {source} = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_crossings(log, cases):
    for case in cases:
        if re.search(rf"meas\s+dc\s+offset_{case}\s+when\b.*\bfailed", log, flags=re.IGNORECASE):
            raise SteppedError(f"case {case}: Iout does not cross zero between {1e3 * SWEEP_START:g} and {1e3 * SWEEP_STOP:g} mV, so there is no offset")


def figures_of(log, cases, ib):
    """Offset in V and Iout at +-50 mV in A per case, each printed exactly once."""
    check_crossings(log, cases)
    trouble = [line.strip() for line in log.splitlines() if spice.TROUBLE.search(line)]
    if trouble:
        raise SteppedError(f"ngspice reported {trouble[0]!r}")

    printed = spice.read_figures(log)
    figures = {}
    for case in cases:
        values = {}
        for quantity in ("offset", "iout_p50", "iout_m50"):
            name = f"{quantity}_{case}"
            listed = printed.get(name, [])
            if len(listed) != 1:
                raise SteppedError(f"{name} was printed {len(listed)} times, expected once")
            values[quantity] = listed[0]
        least = LEAST_SWING * ib
        if not (values["iout_p50"] > least and values["iout_m50"] < -least):
            raise SteppedError(
                f"case {case}: Iout is {values['iout_p50']:.4g} A at +50 mV and {values['iout_m50']:.4g} A at -50 mV, "
                f"not beyond +-{least:.3g} A, so the output is dead, weak or of the wrong sign"
            )
        figures[case] = values
    return figures


# Runs

def shifts(kit, corner, ib, netlist, steps_mv, folder):
    """Offset and signed asymmetry of the OTA, nominal and with each device's gate stepped alone.

    steps_mv maps a device name to its step in mV. A step of +s raises that device's gate by s, which for
    an NMOS is a VT lower by s and for a PMOS a |VT| higher by s. Everything runs in one ngspice deck in
    folder, the steps set one at a time by alter. The offset is the differential input V(INP) - V(INN) at
    which the output current is zero with OUT at vdd/2, and the asymmetry is (Iout(+50 mV) +
    Iout(-50 mV))/Ib in %.
    """
    kit_data = kits.kit(kit)
    if kit_data.name != "sky130":
        raise SteppedError(f"the stepped method runs through pongm.spice, which loads the sky130 models only, not {kit}")
    process, temp_c, vdd = corner
    if isinstance(ib, bool) or not (isinstance(ib, (int, float)) and math.isfinite(ib) and ib > 0):
        raise SteppedError(f"Ib must be a finite current above zero, not {ib!r}")
    if not steps_mv:
        raise SteppedError("no device to step")
    for device, step in steps_mv.items():
        if isinstance(step, bool) or not (isinstance(step, (int, float)) and math.isfinite(step)) or step == 0:
            raise SteppedError(f"{device}: a step must be a finite, nonzero number of mV, not {step!r}")

    netlist = Path(netlist)
    if not netlist.is_file():
        raise SteppedError(f"{netlist} is missing; run make netlists")
    text = netlist.read_text()
    cell, ports = cell_of(text)
    copy, _ = insert_sources(text, steps_mv)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / COPY_NAME).write_text(copy)
    steps_v = {device: 1e-3 * step for device, step in steps_mv.items()}
    deck = spice.make_deck(make_deck(cell, ports, steps_v), process, temp_c, vdd, params={"ib": f"{ib:.9g}"})
    (folder / DECK_NAME).write_text(deck)
    log = folder / f"{Path(DECK_NAME).stem}.log"
    log.unlink(missing_ok=True)

    cases = [NOMINAL] + [case_name(device) for device in steps_mv]
    environment = {**os.environ, **kit_data.run_environment()}
    try:
        text = spice.run_in_folder(folder, DECK_NAME, environment)
    except spice.SpiceError as error:
        # A sweep without a crossing is named as such ahead of the bare ngspice error
        if log.is_file():
            check_crossings(log.read_text(errors="replace"), cases)
        raise SteppedError(f"the stepped run failed: {error}") from None
    return result_of(figures_of(text, cases, ib), steps_mv, ib, folder / DECK_NAME)


def result_of(figures, steps_mv, ib, deck):
    """Shifts of each stepped case from the nominal one, and their quadrature sums."""

    def asymmetry_pct(values):
        return 100 * (values["iout_p50"] + values["iout_m50"]) / ib

    nominal = figures[NOMINAL]
    offset_mv = 1e3 * nominal["offset"]
    asymmetry = asymmetry_pct(nominal)
    moved = []
    for device, step in steps_mv.items():
        values = figures[case_name(device)]
        moved.append(Shift(
            device=device,
            step_mv=step,
            offset_mv=1e3 * values["offset"],
            asymmetry_pct=asymmetry_pct(values),
            offset_shift_mv=1e3 * values["offset"] - offset_mv,
            asymmetry_shift_pct=asymmetry_pct(values) - asymmetry,
        ))
    return Result(
        offset_mv=offset_mv,
        asymmetry_pct=asymmetry,
        shifts=tuple(moved),
        sigma_offset_mv=quadrature(shift.offset_shift_mv for shift in moved),
        sigma_asymmetry_pct=quadrature(shift.asymmetry_shift_pct for shift in moved),
        deck=Path(deck),
    )


def field(entry, name):
    return entry[name] if isinstance(entry, Mapping) else getattr(entry, name)


def step_sizes(kit, netlist_text, devices, record, names=MATCHED):
    """sigma(VT) in mV of one device of each name, at the size the netlist draws, which must be the design's.

    device_sigma gives the spread of the difference of a pair of such devices, and one device alone
    has that over sqrt(2), so the quadrature sum over both devices of a pair gives back the pair's spread.
    """
    kit_data = kits.kit(kit)
    if record.get("kit") != kit_data.name:
        raise SteppedError(f"the mismatch record is for kit {record.get('kit')!r}, not {kit}")
    models = {device.polarity: device.name for device in kit_data.devices}
    _, found = insert_sources(netlist_text, names)

    steps = {}
    for name in names:
        if name not in devices:
            raise SteppedError(f"the design has no device {name}")
        entry = devices[name]
        polarity, width, length, fingers = (field(entry, key) for key in ("polarity", "width_um", "length_um", "fingers"))
        model = models.get(polarity)
        if model is None:
            raise SteppedError(f"{name} has polarity {polarity!r}; kit {kit} has {', '.join(models)}")

        # The netlist must draw what the design says
        instances = found[name]
        drawn = sum(instance.fingers for instance in instances)
        for instance in instances:
            if instance.model.lower() != model.lower():
                raise SteppedError(f"{instance.name} is a {instance.model}, but the design makes {name} a {model}")
            if not (math.isclose(instance.width_um, width, rel_tol=1e-9) and math.isclose(instance.length_um, length, rel_tol=1e-9)):
                raise SteppedError(
                    f"{instance.name} has fingers of W={instance.width_um:g} L={instance.length_um:g} um, the design {width:g}/{length:g} um"
                )
        if drawn != fingers:
            raise SteppedError(f"the netlist draws {drawn} fingers of {name}, the design {fingers}")

        try:
            pair = mismatch.device_sigma(record, model, width, length, fingers)
        except mismatch.MismatchError as error:
            raise SteppedError(f"{name}: {error}") from None
        steps[name] = pair.dvt_mv / math.sqrt(2)
    return steps


def sigmas(kit, corner, ib, netlist, devices, record, folder, names=MATCHED):
    """sigma(offset) in mV and sigma(asymmetry) in % of Ib from a series gate source on each matched device.

    Each device's gate is stepped alone by its own sigma(VT), looked up in the mismatch record at the
    design's size, and the shifts of the offset and of the signed asymmetry from the nominal circuit are
    added in quadrature. devices maps names to entries with polarity, width_um, length_um and fingers, as
    in prediction.json; corner is (process, temp_c, vdd).
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SteppedError(f"{netlist} is missing; run make netlists")
    steps = step_sizes(kit, netlist.read_text(), devices, record, names)
    return shifts(kit, corner, ib, netlist, steps, folder)
