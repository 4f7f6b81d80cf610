import math
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from pongm import signoff_sim, sizer
from pongm.measure import gm_error
from pongm.measure.asymmetry import MeasureError
from pongm.spice_numbers import parse

ROOT = Path(__file__).resolve().parent.parent
CONFIG = {"sky130": "signoff/ota_sky130.toml"}
CORNERS = ("tt_vmin", "ss_vmin", "ff_vmin")
SAMPLES = 500
LEAST_YIELD = 0.95

# Two-sided 95 % interval
Z = 1.959964

# The 500-sample sigmas must lie within this share of the sizer's
SIGMA_LIMIT = 0.15


class YieldError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    number: int
    passed: bool
    offset_mv: float = None
    asymmetry_pct: float = None
    note: str = ""
    gm_at_matching: float = None


def wilson(passed, count):
    """The 95 % Wilson score interval of a share passed/count."""
    if count <= 0 or not 0 <= passed <= count:
        raise YieldError(f"{passed} passed of {count} samples is no share")
    share = passed / count
    scale = 1 + Z**2 / count
    middle = (share + Z**2 / (2 * count)) / scale
    half = Z * math.sqrt(share * (1 - share) / count + Z**2 / (4 * count**2)) / scale
    return max(0.0, middle - half), min(1.0, middle + half)


def figures_in(text):
    """name = value lines of a log; a value that is no number is kept as its text."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        name, value = name.strip(), value.strip()
        if not name.replace("_", "").isalnum():
            continue
        try:
            found.setdefault(name, []).append(parse(value))
        except ValueError:
            found.setdefault(name, []).append(value)
    return found


def one(found, name):
    values = found.get(name, [])
    if len(values) != 1 or isinstance(values[0], str) or not math.isfinite(values[0]):
        return None
    return values[0]


def sample_of(folder, number):
    """The outcome of one sample from its run.log and post.log; a sample that gives no pass_all is a failed one."""
    run_log, post_log = folder / "run.log", folder / "post.log"
    if not run_log.is_file() or not post_log.is_file():
        return Sample(number, False, note=f"no {'run.log' if not run_log.is_file() else 'post.log'}")
    run_text = run_log.read_text(errors="replace")
    run = figures_in(run_text)
    post = figures_in(post_log.read_text(errors="replace"))
    offset = one(run, "offset_mv")
    asymmetry = None
    currents = [one(run, name) for name in ("iout_up_p50", "iout_up_m50", "ib_used")]
    if None not in currents and currents[2] > 0:
        asymmetry = 100 * (currents[0] + currents[1]) / currents[2]
    gm = gm_at(run_text, sizer.MATCHING_IB)
    verdict = one(post, "pass_all")
    if verdict not in (0.0, 1.0):
        shown = post.get("pass_all", ["nothing"])
        return Sample(number, False, offset, asymmetry, note=f"pass_all is {shown}, counted as a failed sample", gm_at_matching=gm)
    return Sample(number, verdict == 1.0, offset, asymmetry, gm_at_matching=gm)


def gm_at(text, ib):
    """Gm of a run.log at the one step whose Ib is ib, or None when the sweep is garbled or holds it other than once."""
    try:
        found = [gm for bias, gm in gm_error.measured_pairs(text) if gm_error.same_current(bias, ib)]
    except MeasureError:
        return None
    return found[0] if len(found) == 1 else None


def samples_of(folder, corner, count):
    return [sample_of(folder / f"{corner}_sample_{number}", number) for number in range(1, count + 1)]


def simulate(kit, corner, count, schematic, jobs, out):
    """signoff sim of the mc bench; sample K runs with .option seed=K."""
    try:
        return signoff_sim.sim(CONFIG[kit], "mc", corner, samples=count, schematic=schematic, jobs=jobs, out=out)[0]
    except signoff_sim.SimError as error:
        raise YieldError(str(error)) from None


def sample_folder(out):
    """Where signoff sim --out leaves the mc bench's runs."""
    return Path(out) / "spec" / "mc"


def sigma_line(name, values, predicted, unit):
    if len(values) < 2:
        return f"  {name}: {len(values)} samples gave a value, no sigma", False
    sigma = statistics.stdev(values)
    ratio = sigma / predicted
    held = abs(ratio - 1) <= SIGMA_LIMIT
    return (f"  {name}: sigma {sigma:.4g} {unit} of {len(values)} samples against {predicted:.4g} {unit} predicted, "
            f"ratio {ratio:.3f} ({'within' if held else 'MISSED, outside'} {100 * SIGMA_LIMIT:g} %)"), held


def summary(corner, samples, prediction):
    passed = sum(sample.passed for sample in samples)
    low, high = wilson(passed, len(samples))
    share = passed / len(samples)
    lines = [f"{corner}: yield {share:.4f} ({passed} of {len(samples)}), 95 % interval {low:.4f} to {high:.4f}"]
    for sample in samples:
        if not sample.passed:
            lines.append(f"  sample {sample.number} failed" + (f": {sample.note}" if sample.note else ""))
    held = True
    if prediction is not None:
        for name, values, predicted, unit in (
                ("offset", [s.offset_mv for s in samples if s.offset_mv is not None], prediction["sigma_offset_mv"], "mV"),
                ("signed asymmetry", [s.asymmetry_pct for s in samples if s.asymmetry_pct is not None],
                 prediction["sigma_asymmetry_pct"], "%")):
            text, within = sigma_line(name, values, predicted, unit)
            lines.append(text)
            held = held and within
        if "sigma_gm_error_pct" in prediction:
            gms = [sample.gm_at_matching for sample in samples if sample.gm_at_matching is not None]
            mean = statistics.fmean(gms) if gms else 0.0
            text, within = sigma_line(f"Gm at {sizer.MATCHING_IB * 1e9:g} nA over its mean", [100 * (gm / mean - 1) for gm in gms],
                                      prediction["sigma_gm_error_pct"], "%")
            lines.append(text)
            held = held and within
    return share, "\n".join(lines), held


def predicted_sigmas(kit):
    record = sizer.load_prediction(kit)
    return {entry["corner"]: entry for entry in record["statistics"]}


def run(arguments):
    begin = time.monotonic()
    if arguments.kit not in CONFIG:
        print(f"pongm yield: no sized OTA of the kit {arguments.kit!r}; sized kits are {', '.join(CONFIG)}", file=sys.stderr)
        return 2
    netlist = "schematic" if arguments.schematic else "extracted"
    out_root = ROOT / "build" / "yield" / netlist
    try:
        statistics_by_corner = predicted_sigmas(arguments.kit)
        shares = {}
        for corner in arguments.corners:
            out = out_root / corner
            command = simulate(arguments.kit, corner, arguments.samples, arguments.schematic, arguments.jobs, out)
            samples = samples_of(sample_folder(out), corner, arguments.samples)
            share, text, _ = summary(corner, samples, statistics_by_corner.get(corner))
            print(f"$ {command}")
            print(text, flush=True)
            shares[corner] = share
    except (YieldError, sizer.SizingError) as error:
        print(f"pongm yield: {error}", file=sys.stderr)
        return 2
    low = [corner for corner, share in shares.items() if share < LEAST_YIELD]
    seeds = f"seeds 1 to {arguments.samples}"
    if low:
        print(f"yield below {LEAST_YIELD:g} at {', '.join(low)} ({netlist}, {seeds}, {time.monotonic() - begin:.0f} s)")
        return 1
    print(f"yield at least {LEAST_YIELD:g} at every corner ({netlist}, {seeds}, {time.monotonic() - begin:.0f} s)")
    return 0
