import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pongm import kits, spice

ROOT = Path(__file__).resolve().parent.parent
FORMAT = 1
QUANTITIES = ("id", "ib", "gm", "gds", "gmb", "cgg", "cgs", "cgd")

# Signs. id is the drain pin current in the conducting direction (into the
# NMOS drain, out of the PMOS drain). ib is the bulk pin current taken
# positive out of the NMOS bulk and into the PMOS bulk, so reverse junction
# leakage is positive on both. gm, gds and gmb are in the same sense, so
# positive wherever the channel current dominates (GIDL and gate tunnelling
# can turn them), and cgs and cgd are -dQg/dVs and -dQg/dVd, overlap included.
SIGN = {"n": 1, "p": -1}

HELP = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping|^Note: Transient op started", re.MULTILINE)
GATE_SIEMENS = 1e3


class LutError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    length_um: tuple
    width_um: tuple
    corners: tuple
    vsb: tuple
    vds: tuple
    vgs: tuple

    def __post_init__(self):
        for name in ("length_um", "width_um", "corners", "vsb", "vds", "vgs"):
            if not getattr(self, name):
                raise LutError(f"grid axis {name} is empty")
        if min(self.vsb) < 0 or min(self.vds) < 0:
            raise LutError("vsb and vds are magnitudes and must not be negative")
        for name in ("vds", "vgs"):
            axis = getattr(self, name)
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise LutError(f"grid axis {name} must be strictly increasing")

    @property
    def shape(self):
        return (len(self.corners), len(self.length_um), len(self.width_um), len(self.vsb), len(self.vds), len(self.vgs))

    @property
    def points(self):
        return math.prod(self.shape)

    @property
    def table_bytes(self):
        return self.points * len(QUANTITIES) * 8


def steps(start, stop, step):
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 6) for index in range(count + 1))


def corner_name(process, temp):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp):g}"


# Axes per kit
LENGTHS_UM = {
    "sky130": (0.5, 1, 2, 4, 8, 16, 20),
    "ihp-sg13g2": (0.13, 0.25, 0.5, 1, 2, 4, 10),
}
WIDTHS_UM = {"sky130": (1, 2), "ihp-sg13g2": (1, 4)}

# The thick-oxide NMOS starts at its own minimum L and reaches the long mirrors
DEVICE_LENGTHS_UM = {"sg13_hv_nmos": (0.45, 1, 2, 5, 10, 20)}
VSB = (0, 0.2, 0.4, 0.8)

# Vgs span of the full table and of the CI slice (Vsg for PMOS)
VGS_SPAN = {
    "sky130_fd_pr__nfet_01v8": ((0, 1.2), (0.3, 0.6)),
    "sky130_fd_pr__pfet_01v8": ((0, 1.4), (0.6, 0.9)),
    "sg13_lv_nmos": ((-0.2, 1.0), (-0.2, 0.1)),
    "sg13_lv_pmos": ((0, 1.2), (0, 0.3)),
    "sg13_hv_nmos": ((-0.1, 1.2), (0.2, 0.5)),
}
SLICE_VDS = (0, 0.05, 0.2, 1.0)


def lengths_um(kit, device):
    kits.kit(kit).device(device)
    return DEVICE_LENGTHS_UM.get(device, LENGTHS_UM[kit])


def widths_um(kit, device):
    kits.kit(kit).device(device)
    return WIDTHS_UM[kit]


def vds_axis(vdd_max):
    coarse = [value for value in steps(1.2, 2.0, 0.2) if value < vdd_max]
    return steps(0, 0.2, 0.005) + steps(0.25, 0.6, 0.05) + steps(0.7, 1.0, 0.1) + tuple(coarse) + (vdd_max,)


def read_corners(kit_name, folder=None):
    """Return the (process, temp) pairs of the kit's limits files and their crossings, in a fixed order."""
    kits.kit(kit_name)
    folder = Path(folder or ROOT / "signoff")
    corners = []
    for path in sorted(folder.glob("*.limits.toml")):
        try:
            limits = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise LutError(f"{path} is not valid TOML: {error}") from None
        if "kit" not in limits:
            raise LutError(f"{path} has no kit key")
        if limits["kit"] != kit_name:
            continue
        entries = limits.get("corner")
        if not isinstance(entries, list) or not entries:
            raise LutError(f"{path} has no [[corner]] entries")
        for entry in entries:
            try:
                pair = (str(entry["process"]), float(entry["temp"]))
            except (KeyError, TypeError, ValueError):
                raise LutError(f"{path} has a corner without a process and a numeric temp: {entry}") from None
            if pair not in corners:
                corners.append(pair)
    if not corners:
        raise LutError(f"no limits file in {folder} is for kit {kit_name}")

    # Crossings: a process seen at one temperature extreme is also taken at the other
    coldest = min(temp for _, temp in corners)
    hottest = max(temp for _, temp in corners)
    crossings = []
    for process, temp in corners:
        if temp in (coldest, hottest) and coldest != hottest:
            crossing = (process, hottest if temp == coldest else coldest)
            if crossing not in corners and crossing not in crossings:
                crossings.append(crossing)
    return tuple(corners + crossings)


def default_grid(kit, device):
    kit_data = kits.kit(kit)
    kit_data.device(device)
    low, high = VGS_SPAN[device][0]
    return Grid(
        length_um=lengths_um(kit, device),
        width_um=widths_um(kit, device),
        corners=read_corners(kit),
        vsb=VSB,
        vds=vds_axis(kit_data.vdd_max),
        vgs=steps(low, high, 0.01),
    )


def slice_grid(kit, device):
    kits.kit(kit).device(device)
    low, high = VGS_SPAN[device][1]
    return Grid(
        length_um=(1,),
        width_um=(1,),
        corners=(("tt", 27.0),),
        vsb=(0,),
        vds=SLICE_VDS,
        vgs=steps(low, high, 0.01),
    )


# Model files and versions

def model_files(path, section=None, found=None):
    """Follow .lib and .include from one library section and return every file read, in reading order."""
    path = Path(path)
    found = [] if found is None else found
    if not path.is_file():
        raise LutError(f"model file {path} is missing")
    if path not in found:
        found.append(path)

    inside = section is None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        arguments = [word.strip("'\"") for word in words[1:]]
        if section is not None:
            if keyword == ".lib" and len(arguments) == 1:
                inside = arguments[0].lower() == section.lower()
                continue
            if keyword == ".endl":
                inside = False
                continue
        if not inside:
            continue
        if keyword in (".include", ".inc") and arguments:
            model_files(path.parent / arguments[0], None, found)
        elif keyword == ".lib" and len(arguments) == 2:
            model_files(path.parent / arguments[0], arguments[1], found)
    return found


def osdi_files(spiceinit, environment):
    files = []
    for line in Path(spiceinit).read_text().splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == "osdi":
            name = words[1].strip().strip("'\"")
            for key, value in environment.items():
                name = name.replace(f"${key}", value)
            files.append(Path(name))
    return files


def model_hashes(kit_data, processes, pdk_root, device=None):
    files = []
    for process in processes:
        for path in model_files(kit_data.library_path(pdk_root, device), kit_data.section_name(process, device)):
            if path not in files:
                files.append(path)
    spiceinit = kit_data.spiceinit_path(pdk_root)
    if spiceinit:
        files += osdi_files(spiceinit, kit_data.run_environment(pdk_root))

    # Keys name the file under $PDK_ROOT, so tables from two machines compare
    root = Path(os.path.normpath(pdk_root))
    hashes = {}
    for path in files:
        path = Path(os.path.normpath(path))
        key = f"$PDK_ROOT/{path.relative_to(root)}" if path.is_relative_to(root) else str(path)
        hashes[key] = file_hash(path)
    return hashes


def kit_model_hashes(kit_data, processes, pdk_root):
    """Hashes of every model file the kit's devices read, the kit's library first."""
    hashes = model_hashes(kit_data, processes, pdk_root)
    for device in kit_data.devices:
        if kit_data.own_library(device.name):
            hashes.update(model_hashes(kit_data, processes, pdk_root, device.name))
    return hashes


def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for chunk in iter(lambda: handle.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


def git_commit(paths=()):
    """The short commit of the work tree, marked dirty where any of these files differ from it."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return "unknown"
    # Only the files that shape a result count, since others may be in the middle of their own work
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *paths], cwd=ROOT).returncode if paths else 0
    return result.stdout.strip() + ("-dirty" if dirty else "")


def ngspice_version():
    try:
        executable = spice.find_ngspice()
    except spice.SpiceError as error:
        raise LutError(str(error)) from None
    result = subprocess.run([executable, "--version"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise LutError(f"ngspice --version gave no version:\n{result.stdout}{result.stderr}")
    return f"ngspice-{match.group(1)}"


# Decks

def pwl(control, values, sign):
    pairs = ", ".join(f"{index}, {sign * value:g}" for index, value in enumerate(values))
    return f"pwl(v({control}), {pairs})"


def saved_vectors(kit_data, device):
    names = ["i(vdrain)", "i(vbulk)", "v(g)", "v(d)", "v(b)"]
    op_names = sorted({name for quantity in ("gm", "gds", "gmb", "cgg", "cgs", "cgd") for _, name in kit_data.op_names[quantity]})
    return names + [kit_data.op_vector(device, name) for name in op_names], op_names


def make_deck(kit_data, device, grid, corner, length_um, width_um, pdk_root):
    """One deck per corner, L and W, with one nested DC sweep of Vgs inside Vds, repeated at every Vsb by alter."""
    process, temp = corner
    sign = SIGN[kit_data.device(device).polarity]
    vectors, _ = saved_vectors(kit_data, device)

    # Each bias comes from a PWL of an index source, so every point lands
    # exactly on the grid and Vds can be finer near zero. The gate is driven
    # through 1 kS rather than by a voltage source, because that source's
    # branch current (the gate tunnelling current) does not settle to
    # abstol = 1e-15 on large SG13G2 PMOS, and every miss cost a gmin
    # stepping or a transient op. The gate voltage moves by Ig/1 kS.
    lines = [
        f"* pongm lut {kit_data.name} {device} {corner_name(process, temp)} L={length_um:g} W={width_um:g}",
        kit_data.model_line(process, pdk_root, device),
        ".option gmin=1e-15 abstol=1e-15",
        f".temp {temp:g}",
        kit_data.instance_line(device, length_um, width_um),
        "vgate_index gi 0 0",
        "vdrain_index di 0 0",
        f"bgate 0 g i={GATE_SIEMENS:g}*({pwl('gi', grid.vgs, sign)}-v(g))",
        f"bdrain dd 0 v={pwl('di', grid.vds, sign)}",
        "vdrain dd d 0",
        "vsource s 0 0",
        "vbulk b 0 0",
        ".control",
        "set wr_singlescale",
        "save " + " ".join(vectors),
    ]
    for index, vsb in enumerate(grid.vsb):
        lines += [
            f"alter vbulk dc = {-sign * vsb:g}",
            f"dc vgate_index 0 {len(grid.vgs) - 1} 1 vdrain_index 0 {len(grid.vds) - 1} 1",
            f"wrdata vsb{index}.txt " + " ".join(vectors),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_folder(folder, kit_data, pdk_root):
    """A folder for one worker's ngspice runs, with the kit's .spiceinit on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_data.spiceinit_path(pdk_root)
    text = spiceinit.read_text() if spiceinit else ""
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def read_sweep(path, grid, sign, log):
    """Return the columns of one sweep as an array (nD, nG, columns) after checking every bias."""
    if not path.is_file():
        raise LutError(f"ngspice wrote no {path.name}; see {log}")
    data = np.loadtxt(path, ndmin=2)
    expected = len(grid.vds) * len(grid.vgs)
    if data.shape[0] != expected:
        raise LutError(f"the sweep in {path.name} stopped after {data.shape[0]} of {expected} points; see {log}")
    data = data[:, 1:].reshape(len(grid.vds), len(grid.vgs), -1)

    vgs = sign * data[:, :, 2]
    vds = sign * (data[:, :, 3])
    if np.abs(vgs - np.asarray(grid.vgs)[None, :]).max() > 1e-6 or np.abs(vds - np.asarray(grid.vds)[:, None]).max() > 1e-6:
        raise LutError(f"the biases in {path.name} are off the grid; see {log}")
    return data


def run_deck(kit_data, device, grid, position, folder, pdk_root):
    corner_index, length_index, width_index = position
    corner = grid.corners[corner_index]
    length_um = grid.length_um[length_index]
    width_um = grid.width_um[width_index]
    stem = f"{corner_name(*corner)}_L{length_um:g}_W{width_um:g}"
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(make_deck(kit_data, device, grid, corner, length_um, width_um, pdk_root))
    for old in folder.glob("vsb*.txt"):
        old.unlink()

    environment = {**os.environ, **kit_data.run_environment(pdk_root)}
    try:
        text = spice.run_in_folder(folder, deck.name, environment)
    except spice.SpiceError as error:
        raise LutError(str(error)) from None
    helped = len(HELP.findall(text))

    sign = SIGN[kit_data.device(device).polarity]
    _, op_names = saved_vectors(kit_data, device)
    column = {name: 5 + index for index, name in enumerate(op_names)}
    shape = (len(grid.vsb), len(grid.vds), len(grid.vgs))
    result = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for index in range(len(grid.vsb)):
        data = read_sweep(folder / f"vsb{index}.txt", grid, sign, log)
        vsb = -sign * data[:, :, 4]
        if np.abs(vsb - grid.vsb[index]).max() > 1e-6:
            raise LutError(f"vsb{index}.txt ran at the wrong Vsb; see {log}")
        result["id"][index] = sign * data[:, :, 0]
        result["ib"][index] = sign * data[:, :, 1]
        for quantity in ("gm", "gds", "gmb", "cgg", "cgs", "cgd"):
            result[quantity][index] = sum(factor * data[:, :, column[name]] for factor, name in kit_data.op_names[quantity])
    return result, helped, log


class Progress:
    def __init__(self, label, total, points, enabled):
        self.label = label
        self.total = total
        self.points = points
        self.enabled = enabled
        self.done = 0
        self.start = time.monotonic()
        self.lock = threading.Lock()

    def step(self):
        with self.lock:
            self.done += 1
            if not self.enabled:
                return
            width = 30
            filled = width * self.done // self.total
            elapsed = time.monotonic() - self.start
            bar = "#" * filled + "." * (width - filled)
            sys.stderr.write(f"\r{self.label} [{bar}] {self.done}/{self.total} runs, {elapsed:.0f} s")
            if self.done == self.total:
                sys.stderr.write("\n")
            sys.stderr.flush()


def build(kit, device, grid, path, jobs=1, progress=False):
    """Sweep the device over the grid with batch ngspice and write the table to path."""
    kit_data = kits.kit(kit)
    polarity = kit_data.device(device).polarity
    path = Path(path)
    pdk_root = kits.default_pdk_root()
    jobs = max(1, int(jobs))
    library = kit_data.library_path(pdk_root, device)
    if not library.is_file():
        raise LutError(f"model library {library} is missing")

    version = ngspice_version()
    hashes = model_hashes(kit_data, sorted({process for process, _ in grid.corners}), pdk_root, device)

    # Work folders, one per worker
    path.parent.mkdir(parents=True, exist_ok=True)
    runs = path.parent / f"{path.stem}.runs"
    shutil.rmtree(runs, ignore_errors=True)
    folders = [run_folder(runs / f"worker{worker}", kit_data, pdk_root) for worker in range(jobs)]

    tables = {quantity: np.empty(grid.shape) for quantity in QUANTITIES}
    positions = list(itertools.product(range(len(grid.corners)), range(len(grid.length_um)), range(len(grid.width_um))))
    counter = iter(range(len(positions)))
    lock = threading.Lock()
    stop = threading.Event()
    failures = []
    helps = []
    meter = Progress(f"{kit} {device}", len(positions), grid.points, progress)

    def work(folder):
        while not stop.is_set():
            with lock:
                index = next(counter, None)
            if index is None:
                return
            position = positions[index]
            try:
                result, helped, log = run_deck(kit_data, device, grid, position, folder, pdk_root)
            except Exception as error:
                with lock:
                    failures.append((index, error))
                stop.set()
                return
            for quantity in QUANTITIES:
                tables[quantity][position] = result[quantity]
            if helped:
                with lock:
                    helps.append((index, helped, log.name))
            meter.step()

    threads = [threading.Thread(target=work, args=(folder,)) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        if progress:
            sys.stderr.write("\n")
        _, error = min(failures, key=lambda failure: failure[0])
        raise error if isinstance(error, LutError) else LutError(str(error))
    if helps:
        named = ", ".join(f"{name} ({count})" for _, count, name in sorted(helps))
        sys.stderr.write(f"{kit} {device}: gmin, source or transient stepping in {named}\n")

    # Table
    corners = grid.corners
    arrays = {
        "length_um": np.array(grid.length_um, dtype=float),
        "width_um": np.array(grid.width_um, dtype=float),
        "corner": np.array([corner_name(process, temp) for process, temp in corners]),
        "process": np.array([process for process, _ in corners]),
        "temp_c": np.array([temp for _, temp in corners], dtype=float),
        "vsb": np.array(grid.vsb, dtype=float),
        "vds": np.array(grid.vds, dtype=float),
        "vgs": np.array(grid.vgs, dtype=float),
        **tables,
        "kit": np.array(kit),
        "device": np.array(device),
        "polarity": np.array(polarity),
        "ngspice_version": np.array(version),
        "model_hashes": np.array(json.dumps(hashes, sort_keys=True)),
        "format": np.array(FORMAT),
    }
    partial = path.with_name(path.name + ".partial.npz")
    np.savez_compressed(partial, **arrays)
    os.replace(partial, path)
    shutil.rmtree(runs)
    return path
