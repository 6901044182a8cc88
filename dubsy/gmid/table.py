"""Lookup in the gm/ID tables: interpolation inside the grid, never past it."""

import bisect
import json
import math
import zipfile
from pathlib import Path

import numpy as np

from .sweep import DEVICES, QUANTITIES, SweepError, check_names

AXES = ("l", "vgs", "vds", "vsb")
AXIS_UNITS = {"l": "m", "vgs": "V", "vds": "V", "vsb": "V"}

# Length is interpolated in 1/L and current in log(ID/W). Against operating points of
# devices between grid points, 1/L halved the error of a straight line in L.
INVERSE_AXES = {"l"}
LOG_QUANTITIES = {"id_w"}

# a coordinate this close to a bound counts as on it
EDGE = {"l": 1e-15, "vgs": 1e-9, "vds": 1e-9, "vsb": 1e-9}

DEFAULT_FOLDER = Path("build/gmid")


class TableError(ValueError):
    pass


class OutOfGrid(TableError):
    pass


def table_path(device, corner, temp, folder=DEFAULT_FOLDER):
    return Path(folder) / f"{device}_{corner}_{temp:g}C.npz"


def load(device, corner, temp, folder=DEFAULT_FOLDER):
    try:
        check_names(device, corner)
    except SweepError as error:
        raise TableError(str(error)) from None
    path = table_path(device, corner, temp, folder)
    if not path.is_file():
        raise TableError(f"no gm/ID table {path} (make tables builds it)")
    found = Table(path)
    if (found.device, found.corner, float(found.temp)) != (device, corner, float(temp)):
        raise TableError(f"gm/ID table {path} holds {found.device} at {found.corner}, {found.temp:g} C, "
                         f"not {device} at {corner}, {temp:g} C")
    return found


class Table:
    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as stored:
                arrays = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
            raise TableError(f"gm/ID table {self.path} is unreadable ({type(error).__name__}: {error})") from None
        self.meta = self._meta(arrays)
        self.axes = {}
        for axis in AXES:
            values = arrays.get(axis)
            if values is None or values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
                raise TableError(f"gm/ID table {self.path}: axis {axis} is missing or not increasing")
            self.axes[axis] = values.astype(float)
        self.lists = {axis: [float(value) for value in values] for axis, values in self.axes.items()}
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        self.data = {}
        for quantity in QUANTITIES:
            values = arrays.get(quantity)
            if values is None or values.shape != shape:
                raise TableError(f"gm/ID table {self.path}: {quantity} is missing or not of shape {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"gm/ID table {self.path}: {quantity} holds a value that is not finite")
            if quantity in LOG_QUANTITIES:
                if np.any(values <= 0):
                    raise TableError(f"gm/ID table {self.path}: {quantity} is not positive everywhere")
                values = np.log(values)
            self.data[quantity] = values.astype(float)
        self.device = self.meta["device"]
        self.corner = self.meta["corner"]
        self.temp = self.meta["temp_c"]

    def _meta(self, arrays):
        try:
            meta = json.loads(str(arrays["meta"]))
            for key in ("device", "corner", "temp_c", "finger_width_um", "command", "models"):
                meta[key]
        except (KeyError, ValueError, TypeError):
            raise TableError(f"gm/ID table {self.path} has no readable description") from None
        if meta["device"] not in DEVICES:
            raise TableError(f"gm/ID table {self.path} is for an unknown device {meta['device']}")
        return meta

    def _bracket(self, quantity, axis, value):
        # plain floats and bisect: the sizers make a few hundred thousand scalar lookups a run
        values = self.lists[axis]
        low, high = values[0], values[-1]
        unit = AXIS_UNITS[axis]
        if not (math.isfinite(value) and low - EDGE[axis] <= value <= high + EDGE[axis]):
            bound = "lower" if value < low else "upper"
            raise OutOfGrid(f"{quantity} at {axis} = {value:g} {unit} is past the {bound} bound of the table "
                            f"({low:g} to {high:g} {unit}) in {self.path}")
        value = min(max(value, low), high)
        index = min(max(bisect.bisect_right(values, value) - 1, 0), len(values) - 2)
        left, right = values[index], values[index + 1]
        if axis in INVERSE_AXES:
            fraction = (1 / value - 1 / left) / (1 / right - 1 / left)
        else:
            fraction = (value - left) / (right - left)
        return index, fraction

    def column(self, quantity, l, vds, vsb):
        """One quantity over the whole VGS axis at the given L, VDS and VSB."""
        values = self._column(quantity, l, vds, vsb)
        return np.exp(values) if quantity in LOG_QUANTITIES else values

    def _column(self, quantity, l, vds, vsb):
        if quantity not in self.data:
            raise TableError(f"no quantity {quantity} in the gm/ID tables ({', '.join(QUANTITIES)})")
        data = self.data[quantity]
        il, fl = self._bracket(quantity, "l", l)
        idx, fd = self._bracket(quantity, "vds", vds)
        ib, fb = self._bracket(quantity, "vsb", vsb)
        result = np.zeros(data.shape[1])
        for dl, wl in ((0, 1 - fl), (1, fl)):
            for dd, wd in ((0, 1 - fd), (1, fd)):
                for db, wb in ((0, 1 - fb), (1, fb)):
                    weight = wl * wd * wb
                    if weight:
                        result += weight * data[il + dl, :, idx + dd, ib + db]
        return result

    def lookup(self, quantity, l, vgs, vds, vsb):
        if quantity not in self.data:
            raise TableError(f"no quantity {quantity} in the gm/ID tables ({', '.join(QUANTITIES)})")
        il, fl = self._bracket(quantity, "l", l)
        iv, fv = self._bracket(quantity, "vgs", vgs)
        idx, fd = self._bracket(quantity, "vds", vds)
        ib, fb = self._bracket(quantity, "vsb", vsb)
        block = self.data[quantity][il:il + 2, iv:iv + 2, idx:idx + 2, ib:ib + 2].tolist()
        value = 0.0
        for a, wa in ((0, 1 - fl), (1, fl)):
            for b, wb in ((0, 1 - fv), (1, fv)):
                for c, wc in ((0, 1 - fd), (1, fd)):
                    row = block[a][b][c]
                    value += wa * wb * wc * ((1 - fb) * row[0] + fb * row[1])
        return math.exp(value) if quantity in LOG_QUANTITIES else value

    def point(self, l, vgs, vds, vsb):
        return {quantity: self.lookup(quantity, l, vgs, vds, vsb) for quantity in QUANTITIES}

    def capacitance(self, name, width, l, vgs, vds, vsb):
        """cgg, cgs, cgd or cdb of one device of the table's finger width and the given total width."""
        return width * self.lookup(f"{name}_w", l, vgs, vds, vsb) + self.lookup(f"{name}_0", l, vgs, vds, vsb)

    def vgs_for_gm_id(self, gm_id, l, vds, vsb):
        """VGS at which the device reaches gm/ID, on the falling side of the gm/ID curve."""
        column = self.column("gm_id", l, vds, vsb)
        vgs = self.axes["vgs"]
        peak = int(np.argmax(column))
        falling = column[peak:]
        if not np.isfinite(gm_id) or gm_id > falling[0]:
            raise OutOfGrid(f"gm_id = {gm_id:g} 1/V is above the largest value {falling[0]:.4g} 1/V that the table "
                            f"reaches (at vgs = {vgs[peak]:g} V) in {self.path}")
        if gm_id < falling[-1]:
            raise OutOfGrid(f"gm_id = {gm_id:g} 1/V needs a vgs past the upper bound {vgs[-1]:g} V of the table "
                            f"(gm_id there is {falling[-1]:.4g} 1/V) in {self.path}")
        # first grid step that falls through the target
        step = int(np.argmax(falling[1:] <= gm_id)) if len(falling) > 1 else 0
        high, low = falling[step], falling[min(step + 1, len(falling) - 1)]
        fraction = 0.0 if high == low else (high - gm_id) / (high - low)
        position = peak + step
        return float(vgs[position] + fraction * (vgs[min(position + 1, len(vgs) - 1)] - vgs[position]))

    def at_gm_id(self, gm_id, l, vds, vsb):
        """Every quantity, and VGS, at a given gm/ID."""
        vgs = self.vgs_for_gm_id(gm_id, l, vds, vsb)
        found = {"vgs": vgs}
        found.update(self.point(l, vgs, vds, vsb))
        return found
