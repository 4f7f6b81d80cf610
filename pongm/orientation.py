"""Drain and source orientation of the extracted MOS fingers against the schematic."""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pongm.spice_numbers import parse

# sky130 names its transistors nfet/pfet, SG13G2 nmos/pmos
MOS_MODEL = re.compile(r"fet|mos", re.IGNORECASE)


class OrientationError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    fingers: int = 1

    def key(self, reverse=False):
        """Drain, gate, source and model, as a match key."""
        drain, source = (self.source, self.drain) if reverse else (self.drain, self.source)
        return tuple(name.lower() for name in (drain, self.gate, source, self.model))

    def is_dummy(self):
        return self.drain.lower() == self.gate.lower() == self.source.lower()


@dataclass
class Orientation:
    expected: dict
    found: dict
    kinds: dict = field(default_factory=dict)
    unmatched: list = field(default_factory=list)

    def total(self, kind):
        """Fingers found forward or reversed, summed over the schematic devices."""
        return sum(counts[kind] for counts in self.found.values())

    @property
    def dummies(self):
        return sum(kind == "dummy" for kind in self.kinds.values())


def statements(text):
    """Yield each line number and statement, with its continuation lines joined."""
    number, statement = 0, ""
    for index, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            statement += " " + stripped[1:]
            continue
        if statement:
            yield number, statement
        number, statement = index, stripped
    if statement:
        yield number, statement


def net(name):
    """The net of a node, without the suffix Magic adds after a double underscore."""
    return name.split("__")[0]


def whole_number(device, parameter, text, where):
    try:
        value = parse(text)
    except ValueError:
        value = None
    if value is None or value < 1 or value != int(value):
        raise OrientationError(f"{where}: {device} has {parameter}={text}, not a whole number")
    return int(value)


def read_devices(path):
    """Return the MOS devices of a netlist, each with its fingers (m times nf)."""
    path = Path(path)
    if not path.is_file():
        raise OrientationError(f"{path} is missing")

    devices = []
    for number, statement in statements(path.read_text(errors="replace")):
        if statement[0] not in "xXmM":
            continue
        where = f"{path}:{number}"

        # Quoted expressions may hold spaces (xschem's ad='... * W/nf * 0.29')
        statement = re.sub(r"'[^']*'|\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), statement)
        statement = re.sub(r"\s*=\s*", "=", statement)
        words = statement.split()
        fields = [word for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)

        name = fields[0]
        if not any(MOS_MODEL.search(word) for word in fields[1:]):
            raise OrientationError(f"{where}: {name} names no MOS model")
        if len(fields) != 6 or not MOS_MODEL.search(fields[5]):
            raise OrientationError(
                f"{where}: {name} has {len(fields) - 1} fields, not drain, gate, source, body and model"
            )

        count = parameters.get("m", parameters.get("mult", "1"))
        fingers = whole_number(name, "m", count, where) * whole_number(name, "nf", parameters.get("nf", "1"), where)
        drain, gate, source, body = (net(word) for word in fields[1:5])
        devices.append(Device(name, drain, gate, source, body, fields[5], fingers))

    if not devices:
        raise OrientationError(f"{path} holds no MOS devices")
    return devices


def pick(candidates, expected, found):
    """The first candidate with fingers still to find, else the first."""
    for name in candidates:
        if found[name]["forward"] + found[name]["reversed"] < expected[name]:
            return name
    return candidates[0]


def classify(schematic, extracted):
    """Sort every extracted MOS device as forward, reversed, dummy or unmatched."""
    reference = read_devices(schematic)
    layout = read_devices(extracted)

    expected, keys = {}, {}
    for device in reference:
        expected[device.name] = expected.get(device.name, 0) + device.fingers
        keys.setdefault(device.key(), []).append(device.name)
    result = Orientation(expected, {name: {"forward": 0, "reversed": 0} for name in expected})

    # Forward first, so a device with drain and source on one net counts as forward
    for device in layout:
        if device.is_dummy():
            result.kinds[device.name] = "dummy"
            continue
        for kind, key in (("forward", device.key()), ("reversed", device.key(reverse=True))):
            if key in keys:
                owner = pick(keys[key], expected, result.found)
                result.found[owner][kind] += device.fingers
                result.kinds[device.name] = kind
                break
        else:
            result.kinds[device.name] = "unmatched"
            result.unmatched.append(device)
    return result


def verify(result):
    """Raise OrientationError for an unmatched device or a finger count that differs."""
    if result.unmatched:
        listed = ", ".join(
            f"{device.name} ({device.drain} {device.gate} {device.source} {device.model})"
            for device in result.unmatched[:3]
        )
        more = f" and {len(result.unmatched) - 3} more" if len(result.unmatched) > 3 else ""
        raise OrientationError(f"no schematic device matches {listed}{more}")

    differ = []
    for name, fingers in result.expected.items():
        found = result.found[name]["forward"] + result.found[name]["reversed"]
        if found != fingers:
            differ.append(f"{name} {found} of {fingers}")
    if differ:
        found = result.total("forward") + result.total("reversed")
        expected = sum(result.expected.values())
        raise OrientationError(
            f"finger counts differ from the schematic: {', '.join(differ)} ({found} of {expected} in all)"
        )


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pongm.orientation")
    parser.add_argument("schematic", help="schematic netlist written by xschem")
    parser.add_argument("extracted", help="netlist extracted by Magic")
    options = parser.parse_args(arguments)

    try:
        result = classify(options.schematic, options.extracted)
    except OrientationError as error:
        print(f"orientation: {error}", file=sys.stderr)
        return 1

    for name, fingers in result.expected.items():
        counts = result.found[name]
        print(f"{name}: {counts['forward']} forward, {counts['reversed']} reversed of {fingers}")
    summary = f"orientation: {result.total('forward')} forward, {result.total('reversed')} reversed, {result.dummies} dummies"
    if result.unmatched:
        summary += f", {len(result.unmatched)} unmatched"
    print(summary)

    try:
        verify(result)
    except OrientationError as error:
        print(f"orientation: {error}", file=sys.stderr)
        return 1
    if result.total("reversed"):
        reversed_devices = ", ".join(
            f"{name} {counts['reversed']}" for name, counts in result.found.items() if counts["reversed"]
        )
        print(f"orientation: reversed fingers {reversed_devices} ({result.total('reversed')} in all)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
