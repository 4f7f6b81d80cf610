import json
import zipfile
import zlib
from pathlib import Path

import numpy as np

from pongm import kits
from pongm.lut import FORMAT, QUANTITIES

# Axes of every quantity, in storage order
DIMENSIONS = ("corner", "length_um", "width_um", "vsb", "vds", "vgs")
AXES = ("length_um", "width_um", "corner", "process", "temp_c", "vsb", "vds", "vgs")
METADATA = ("kit", "device", "polarity", "ngspice_version", "model_hashes", "format")
ZIP_START = b"PK\x03\x04"

# Quantities that scale with the channel current, interpolated in their logarithm along Vgs and Vsb
CURRENT_LIKE = ("id", "gm", "gds", "gmb")

# L, W and a point's distance past an axis end are forgiven up to this much,
# so sums such as 0.1 + 0.2 still land on the grid.
TOLERANCE = 1e-9


class TableError(LookupError):
    pass


def read_archive(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}")
    with open(path, "rb") as handle:
        if handle.read(4) != ZIP_START:
            raise TableError(f"{path} is not an npz table (it has no zip header)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            return {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path} is not a readable npz table ({type(error).__name__}: {error})") from None


def metadata_text(arrays, name, path):
    value = arrays[name]
    if value.shape != () or value.dtype.kind != "U":
        raise TableError(f"{path}: metadata {name} must be a single string, found {value.dtype} {value.shape}")
    return str(value)


class Table:
    def __init__(self, arrays, path="table"):
        self.path = Path(path)

        missing = [name for name in AXES + QUANTITIES + METADATA if name not in arrays]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")

        # Metadata
        self.kit = metadata_text(arrays, "kit", path)
        self.device = metadata_text(arrays, "device", path)
        self.polarity = metadata_text(arrays, "polarity", path)
        self.ngspice_version = metadata_text(arrays, "ngspice_version", path)
        if self.polarity not in ("n", "p"):
            raise TableError(f"{path}: polarity is {self.polarity!r}, expected 'n' or 'p'")
        try:
            self.model_hashes = json.loads(metadata_text(arrays, "model_hashes", path))
        except json.JSONDecodeError as error:
            raise TableError(f"{path}: model_hashes is not JSON ({error})") from None
        table_format = arrays["format"]
        if table_format.shape != () or table_format.dtype.kind not in "iu" or int(table_format) != FORMAT:
            raise TableError(f"{path}: format is {table_format!r}, this reader takes format {FORMAT}")

        # Axes
        self.axes = {}
        for name in AXES:
            axis = arrays[name]
            if axis.ndim != 1 or axis.size == 0:
                raise TableError(f"{path}: axis {name} must be a non-empty list, found shape {axis.shape}")
            if name in ("corner", "process"):
                if axis.dtype.kind != "U":
                    raise TableError(f"{path}: axis {name} must hold strings, found {axis.dtype}")
                self.axes[name] = [str(value) for value in axis]
                continue
            if axis.dtype.kind not in "fiu" or not np.all(np.isfinite(axis)):
                raise TableError(f"{path}: axis {name} must hold finite numbers")
            axis = axis.astype(float)
            if name != "temp_c" and np.any(np.diff(axis) <= 0):
                raise TableError(f"{path}: axis {name} is not strictly increasing: {axis.tolist()}")
            self.axes[name] = axis
        vars(self).update(self.axes)

        corners = self.axes["corner"]
        if len(set(corners)) != len(corners):
            raise TableError(f"{path}: corner names repeat: {corners}")
        for name in ("process", "temp_c"):
            if len(self.axes[name]) != len(corners):
                raise TableError(f"{path}: {name} has {len(self.axes[name])} entries for {len(corners)} corners")
        for name in ("vsb", "vds"):
            if self.axes[name][0] < 0:
                raise TableError(f"{path}: axis {name} starts below zero at {self.axes[name][0]:g}")

        # Quantities
        self.shape = tuple(len(self.axes[name]) for name in DIMENSIONS)
        self.quantities = {}
        for name in QUANTITIES:
            values = arrays[name]
            if values.shape != self.shape:
                raise TableError(f"{path}: {name} has shape {values.shape}, the axes give {self.shape}")
            if values.dtype.kind != "f" or not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {name} must hold finite floats")
            self.quantities[name] = values.astype(float)

    @classmethod
    def load(cls, path):
        return cls(read_archive(path), path)

    def corner_index(self, corner):
        if corner not in self.axes["corner"]:
            raise TableError(
                f"{self.path}: corner {corner!r} is not in the table; it has {', '.join(self.axes['corner'])}"
            )
        return self.axes["corner"].index(corner)

    def size_index(self, name, value):
        axis = self.axes[name]
        matches = np.flatnonzero(np.abs(axis - value) <= TOLERANCE)
        if matches.size != 1:
            values = ", ".join(f"{entry:g}" for entry in axis)
            raise TableError(f"{self.path}: {name} {value:g} is not in the table; it has {values}")
        return int(matches[0])

    def sweep(self, quantity, corner, length_um, width_um):
        """Return the (vsb, vds, vgs) block of a quantity at one corner, L and W."""
        if quantity not in self.quantities:
            raise TableError(f"unknown quantity {quantity!r}; the table has {', '.join(QUANTITIES)}")
        return self.quantities[quantity][
            self.corner_index(corner),
            self.size_index("length_um", length_um),
            self.size_index("width_um", width_um),
        ]

    def bracket(self, name, values):
        axis = self.axes[name]
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)):
            raise TableError(f"{self.path}: {name} must be finite, got {values}")
        low, high = axis[0], axis[-1]
        outside = (values < low - TOLERANCE) | (values > high + TOLERANCE)
        if np.any(outside):
            value = values[outside].flat[0]
            raise TableError(f"{self.path}: {name} = {value:g} V is outside the table, {low:g} to {high:g} V")
        values = np.clip(values, low, high)

        if axis.size == 1:
            index = np.zeros(values.shape, dtype=int)
            return index, index, np.zeros(values.shape)
        index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, axis.size - 2)
        fraction = (values - axis[index]) / (axis[index + 1] - axis[index])
        return index, index + 1, fraction

    def lookup(self, quantity, corner, length_um, width_um, vgs, vds, vsb=0.0):
        """Interpolate a quantity at one corner, L and W.

        In weak inversion id, gm, gds and gmb all scale with the channel
        current, which is exponential in Vgs and close to exponential in Vsb.
        These four are therefore interpolated in their logarithm along Vgs and
        Vsb. Along Vds the current saturates as 1 - exp(-Vds/Vt), which a
        linear step follows more closely on the table's Vds grid, so every
        quantity is linear along Vds. The bulk current ib is junction leakage,
        nearly independent of Vgs and closer to linear than exponential in Vsb,
        so it stays linear along every axis, as do the capacitances.

        A logarithmic step falls back to linear where either neighbour is zero
        or negative (id at Vds = 0, or a conductance turned by GIDL). Grid
        points come back exactly. Arrays of vgs, vds and vsb are broadcast.
        PMOS biases are magnitudes in the conducting sense (Vsg, Vsd, Vbs).
        """
        block = self.sweep(quantity, corner, length_um, width_um)
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        scalar = vgs.ndim == 0

        bulk_low, bulk_high, bulk_fraction = self.bracket("vsb", vsb)
        drain_low, drain_high, drain_fraction = self.bracket("vds", vds)
        gate_low, gate_high, gate_fraction = self.bracket("vgs", vgs)
        logarithmic = quantity in CURRENT_LIKE

        def along_gate(bulk, drain):
            return step(block[bulk, drain, gate_low], block[bulk, drain, gate_high], gate_fraction, logarithmic)

        def along_drain(bulk):
            return step(along_gate(bulk, drain_low), along_gate(bulk, drain_high), drain_fraction, False)

        result = step(along_drain(bulk_low), along_drain(bulk_high), bulk_fraction, logarithmic)
        return float(result) if scalar else result


def step(below, above, fraction, logarithmic):
    """One interpolation step between two neighbours along an axis."""
    linear = (1 - fraction) * below + fraction * above
    if not logarithmic:
        return linear
    positive = (below > 0) & (above > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponential = np.exp((1 - fraction) * np.log(below) + fraction * np.log(above))

    # Grid points come back exactly, which exp(log()) would not give
    exponential = np.where(fraction == 0, below, np.where(fraction == 1, above, exponential))
    return np.where(positive, exponential, linear)


def load(kit, device, root=Path("build/lut")):
    try:
        polarity = kits.device(kit, device).polarity
    except kits.KitError as error:
        raise TableError(str(error)) from None
    table = Table.load(Path(root) / kit / f"{device}.npz")
    if (table.kit, table.device, table.polarity) != (kit, device, polarity):
        raise TableError(
            f"{table.path} holds {table.kit} {table.device} ({table.polarity}), not {kit} {device} ({polarity})"
        )
    return table
