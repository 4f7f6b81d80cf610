"""Second simulation of a changed bench: its deck at an earlier commit against the deck now, sample by sample."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pongm import signoff_sim
from pongm.spice_numbers import parse

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ota_sky130.toml"
XSCHEMRC = "sky130A/libs.tech/xschem/xschemrc"

# Tolerances by the kind of figure, matched on the name
CURRENT_TOLERANCE = 1e-3
GAIN_TOLERANCE_DB = 0.05
OFFSET_TOLERANCE_MV = 1e-3
KINDS = (
    (re.compile(r"gain_db(_\d+)?"), "gain", GAIN_TOLERANCE_DB),
    (re.compile(r"offset_mv"), "offset", OFFSET_TOLERANCE_MV),
    (re.compile(r"iout_\w+|ib_\w+|gm_\d+|iq_over_ib"), "current", CURRENT_TOLERANCE),
)
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class CompareError(Exception):
    pass


def kind_of(name):
    for pattern, kind, tolerance in KINDS:
        if pattern.fullmatch(name):
            return kind, tolerance
    return None, None


def figures_of(text, source):
    """Every figure a run printed once, as name = number; a figure printed twice with two values is refused."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            value = parse(match.group(2))
        except ValueError:
            raise CompareError(f"{source} prints {name} as {match.group(2)!r}, not a number") from None
        if name in found and found[name] != value:
            raise CompareError(f"{source} prints {name} twice, as {found[name]:g} and {value:g}")
        found[name] = value
    if not found:
        raise CompareError(f"{source} prints no figure")
    return found


def difference(kind, before, after):
    """Relative for currents, absolute in its unit for gain and offset."""
    if kind == "current":
        if before == 0:
            return 0.0 if after == 0 else math.inf
        return abs(after / before - 1)
    return abs(after - before)


def compare(before, after):
    """Rows of (name, kind, worst difference, tolerance, where) over samples given as {label: figures}."""
    if set(before) != set(after):
        raise CompareError(f"the decks ran different samples: {sorted(before)} against {sorted(after)}")
    worst = {}
    for label in sorted(before):
        old, new = before[label], after[label]
        lost = sorted(name for name in old if kind_of(name)[0] and name not in new)
        if lost:
            raise CompareError(f"{label}: the deck now prints no {', '.join(lost)}")
        for name, value in old.items():
            kind, tolerance = kind_of(name)
            if kind is None:
                continue
            gap = difference(kind, value, new[name])
            if name not in worst or gap > worst[name][2]:
                worst[name] = (name, kind, gap, tolerance, label)
    if not worst:
        raise CompareError("no figure of a known kind to compare")
    return [worst[name] for name in sorted(worst)]


def report(rows):
    """The table as text and whether every row is within its tolerance."""
    lines = []
    held = True
    for name, kind, gap, tolerance, label in rows:
        within = gap <= tolerance
        held = held and within
        shown = f"{gap * 100:.3g} %" if kind == "current" else f"{gap:.3g} {'dB' if kind == 'gain' else 'mV'}"
        limit = f"{tolerance * 100:g} %" if kind == "current" else f"{tolerance:g} {'dB' if kind == 'gain' else 'mV'}"
        lines.append(f"{name:16s} {shown:>12s} (at most {limit}) at {label}{'' if within else '  MISSED'}")
    return "\n".join(lines), held


# Running

def netlist_at(bench, revision, out):
    """The bench's xschem netlist as it was at a commit."""
    source = subprocess.run(["git", "show", f"{revision}:benches/{bench}.sch"], cwd=ROOT,
                            capture_output=True, text=True)
    if source.returncode:
        raise CompareError(f"git has no benches/{bench}.sch at {revision}: {source.stderr.strip()}")
    schematic = out / f"{bench}_before.sch"
    schematic.write_text(source.stdout)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = ["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(pdk_root / XSCHEMRC), "--tcl", "set undo_type memory",
               "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem' / 'sky130'}:{ROOT / 'benches'}",
               "-o", str(out), "-N", f"{bench}_before.spice", str(schematic)]
    result = subprocess.run(command, cwd=ROOT / "benches", capture_output=True, text=True)
    deck = out / f"{bench}_before.spice"
    if result.returncode or not deck.is_file() or not deck.stat().st_size:
        raise CompareError(f"xschem wrote no netlist of {schematic}: {result.stderr.strip()[-300:]}")
    return deck


def config_with(bench, deck, out):
    """The sign-off configuration with both decks added as benches of their own, without post scripts."""
    text = (ROOT / CONFIG).read_text()
    for name, path in ((f"{bench}_before", deck.relative_to(ROOT)), (f"{bench}_now", f"build/benches/{bench}.spice")):
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "{path}"\n'
    path = out / "compare.toml"
    path.write_text(text)
    return path


def simulate(config, bench, corner, samples, jobs, out):
    try:
        return signoff_sim.sim(config.relative_to(ROOT), bench, corner, samples=samples, jobs=jobs, out=out)[0]
    except signoff_sim.SimError as error:
        raise CompareError(str(error)) from None


def samples_in(out, bench, corner, samples):
    figures = {}
    for number in range(1, samples + 1):
        log = out / "spec" / bench / f"{corner}_sample_{number}" / "run.log"
        if not log.is_file():
            raise CompareError(f"{log} is missing")
        figures[f"{corner} sample {number}"] = figures_of(log.read_text(), log)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pongm.bench_compare")
    parser.add_argument("bench", help="bench name under benches/")
    parser.add_argument("--before", required=True, help="the commit whose deck is the reference")
    parser.add_argument("--corner", dest="corners", action="append", required=True)
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    out = ROOT / "build" / "compare" / options.bench
    out.mkdir(parents=True, exist_ok=True)
    try:
        deck = netlist_at(options.bench, options.before, out)
        config = config_with(options.bench, deck, out)
        before, after = {}, {}
        for corner in options.corners:
            for name, found in ((f"{options.bench}_before", before), (f"{options.bench}_now", after)):
                runs = out / name / corner
                print(f"$ {simulate(config, name, corner, options.samples, options.jobs, runs)}", flush=True)
                found.update(samples_in(runs, name, corner, options.samples))
        text, held = report(compare(before, after))
    except CompareError as error:
        print(f"bench_compare: {error}", file=sys.stderr)
        return 1
    print(f"{options.bench} at {options.before} against the work tree, {options.samples} samples at "
          f"{', '.join(options.corners)}; worst difference of each figure:")
    print(text)
    print("within every tolerance" if held else "past a tolerance")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
