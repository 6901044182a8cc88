"""Devices and passives of the sizer, read from the gm/ID tables and the passive table."""

import bisect
import functools
import math
from pathlib import Path

import numpy as np

from ..gmid import passives as passives_file
from ..gmid import table as gmid_table

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# the kit widens an rppd body by 0.006 um in its subcircuit and 0.006 um in its model card;
# the passive table is fitted at 2 um
RPPD_WIDTH_GROWTH_UM = 0.012
RPPD_REFERENCE_WIDTH_UM = 2.0

# the VSB step of the body transconductance, half a grid step of the tables
BODY_STEP_V = 0.05


class SizingError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def _table(device, process, temp, folder):
    try:
        return gmid_table.load(device, process, float(temp), folder)
    except gmid_table.TableError as error:
        raise SizingError(str(error)) from None


class Device:
    """A MOS device of total width and length in um, looked up in the table of its corner.

    The table is cut at the device's length once (in 1/L, as the table's own lookup does), and
    every later lookup interpolates over VGS, VDS and VSB with numpy, so a bias sweep costs one call.
    """

    QUANTITIES = ("id_w", "gm_id", "gds_id", "vth", "gamma", "cgs_w", "cgd_w", "cdb_w", "cgs_0", "cgd_0", "cdb_0")

    def __init__(self, kind, width_um, length_um, process, temp, folder="build/gmid"):
        if not (width_um > 0 and length_um > 0):
            raise SizingError(f"{kind}: width {width_um} um and length {length_um} um must be positive")
        self.kind = kind
        self.width = width_um * 1e-6
        self.length = length_um * 1e-6
        self.where = f"{kind} W = {width_um:g} um L = {length_um:g} um at {process}, {temp:g} C"
        self.key = (kind, width_um, length_um, process, float(temp), str(folder))
        self.slice = _slice(kind, process, float(temp), str(folder), self.length)
        self.axes = self.slice["axes"]
        self.lists = {name: axis.tolist() for name, axis in self.axes.items()}

    def _interpolate(self, quantity, vgs, vds, vsb):
        if type(vgs) is float and type(vds) is float and type(vsb) is float:
            return self._interpolate_point(quantity, vgs, vds, vsb)
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float))
        positions = []
        for name, values in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            axis = self.axes[name]
            low, high = values.min(), values.max()
            # a NaN fails both comparisons
            if not (low >= axis[0] - 1e-9 and high <= axis[-1] + 1e-9):
                raise SizingError(f"{self.where}: {name} {float(low):.4g} to {float(high):.4g} V is outside the "
                                  f"table ({axis[0]:g} to {axis[-1]:g} V)")
            clipped = np.minimum(np.maximum(values, axis[0]), axis[-1])
            index = np.minimum(np.maximum(np.searchsorted(axis, clipped, side="right") - 1, 0), len(axis) - 2)
            fraction = (clipped - axis[index]) / (axis[index + 1] - axis[index])
            positions.append((index, fraction))
        data = self.slice[quantity]
        (i, fi), (j, fj), (k, fk) = positions
        result = np.zeros(vgs.shape)
        for di, wi in ((0, 1 - fi), (1, fi)):
            for dj, wj in ((0, 1 - fj), (1, fj)):
                for dk, wk in ((0, 1 - fk), (1, fk)):
                    result = result + wi * wj * wk * data[i + di, j + dj, k + dk]
        if quantity == "id_w":
            result = np.exp(result)
        return result if result.ndim else float(result)

    def _interpolate_point(self, quantity, vgs, vds, vsb):
        # plain floats for one bias point, the same arithmetic in the same order as the array path
        positions = []
        for name, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            axis = self.lists[name]
            first, last = axis[0], axis[-1]
            if not (value >= first - 1e-9 and value <= last + 1e-9):
                raise SizingError(f"{self.where}: {name} {value:.4g} to {value:.4g} V is outside the table "
                                  f"({first:g} to {last:g} V)")
            clipped = min(max(value, first), last)
            index = min(max(bisect.bisect_right(axis, clipped) - 1, 0), len(axis) - 2)
            fraction = (clipped - axis[index]) / (axis[index + 1] - axis[index])
            positions.append((index, fraction))
        (i, fi), (j, fj), (k, fk) = positions
        block = self.slice[quantity][i:i + 2, j:j + 2, k:k + 2].tolist()
        result = 0.0
        for di, wi in ((0, 1 - fi), (1, fi)):
            for dj, wj in ((0, 1 - fj), (1, fj)):
                for dk, wk in ((0, 1 - fk), (1, fk)):
                    result = result + wi * wj * wk * block[di][dj][dk]
        if quantity == "id_w":
            result = float(np.exp(result))
        return result

    def current(self, vgs, vds, vsb=0.0):
        return self.width * self._interpolate("id_w", vgs, vds, vsb)

    def vgs_for(self, current, vds, vsb=0.0):
        """Gate voltage at which the device carries this current."""
        if not current > 0:
            raise SizingError(f"{self.where}: drain current must be positive, got {current}")
        grid = self.axes["vgs"]
        column = np.log(self.current(grid, np.full_like(grid, vds), np.full_like(grid, vsb)))
        if not column[0] < math.log(current) < column[-1]:
            raise SizingError(f"{self.where} cannot carry {current * 1e3:.4g} mA at VDS {vds:.3g} V, "
                              f"VSB {vsb:.3g} V inside the table")
        return float(np.interp(math.log(current), column, grid))

    def small_signal(self, vgs, vds, vsb=0.0):
        """gm, gmb, gds and the capacitances at a bias point."""
        current = self.current(vgs, vds, vsb)
        if type(vsb) is float:
            low = max(vsb - BODY_STEP_V, 0.0)
            high = min(vsb + BODY_STEP_V, self.lists["vsb"][-1])
        else:
            low = np.maximum(np.asarray(vsb, float) - BODY_STEP_V, 0.0)
            high = np.minimum(np.asarray(vsb, float) + BODY_STEP_V, self.axes["vsb"][-1])
        gmb = (self.current(vgs, vds, low) - self.current(vgs, vds, high)) / (high - low)
        gm_id = self._interpolate("gm_id", vgs, vds, vsb)
        caps = {name: self.width * self._interpolate(f"{name}_w", vgs, vds, vsb)
                + self._interpolate(f"{name}_0", vgs, vds, vsb) for name in ("cgs", "cgd", "cdb")}
        return {
            "id": current,
            "gm": gm_id * current,
            "gmb": np.maximum(gmb, 0.0),
            "gds": self._interpolate("gds_id", vgs, vds, vsb) * current,
            "gm_id": gm_id,
            "vth": self._interpolate("vth", vgs, vds, vsb),
            "gamma": self._interpolate("gamma", vgs, vds, vsb),
            "cgs": caps["cgs"],
            "cgd": caps["cgd"],
            "cdb": caps["cdb"],
            # the tables hold no source junction, so the drain's stands in for it
            "csb": caps["cdb"],
        }

    def vdsat(self, vgs, vds, vsb=0.0):
        """Saturation voltage estimate 2 / (gm/ID), the usual gm/ID reading."""
        return 2.0 / self._interpolate("gm_id", vgs, vds, vsb)


@functools.lru_cache(maxsize=None)
def _slice(kind, process, temp, folder, length):
    table = _table(kind, process, temp, folder)
    lengths = table.axes["l"]
    if not lengths[0] - 1e-15 <= length <= lengths[-1] + 1e-15:
        raise SizingError(f"{kind} L = {length * 1e6:g} um is outside the table ({lengths[0] * 1e6:g} to "
                          f"{lengths[-1] * 1e6:g} um)")
    clipped = min(max(length, lengths[0]), lengths[-1])
    index = int(np.clip(np.searchsorted(lengths, clipped, side="right") - 1, 0, len(lengths) - 2))
    fraction = (1 / clipped - 1 / lengths[index]) / (1 / lengths[index + 1] - 1 / lengths[index])
    cut = {"axes": {name: table.axes[name] for name in ("vgs", "vds", "vsb")}}
    for quantity in Device.QUANTITIES:
        data = table.data[quantity]
        cut[quantity] = (1 - fraction) * data[index] + fraction * data[index + 1]
    return cut


class Passives:
    """rppd and cap_cmim values from the passive table that make tables writes."""

    def __init__(self, path="build/gmid/passives.csv"):
        self.path = Path(path)
        try:
            self.values = passives_file.load(self.path)
        except passives_file.PassivesError as error:
            raise SizingError(str(error)) from None

    def _value(self, device, corner, temp, quantity):
        try:
            return self.values[(device, corner, float(temp), quantity)]
        except KeyError:
            raise SizingError(f"passive table {self.path} has no {device} {quantity} at {corner}, {temp:g} C") from None

    def rppd_ohm(self, width_um, length_um, corner, temp):
        """One rppd instance from the sheet and head figures that the table fits at 2 um.

        The table counts squares of the drawn width, so its sheet figure is scaled back to the kit's
        widened body before the body is divided by the widened width of this instance; the two heads
        go as one over the drawn width. Against ngspice this holds within 0.1 ohm at 0.5, 1 and 2 um.
        """
        sheet = self._value("rppd", corner, temp, "rsh")
        heads = self._value("rppd", corner, temp, "rend")
        body = sheet * (RPPD_REFERENCE_WIDTH_UM + RPPD_WIDTH_GROWTH_UM) / RPPD_REFERENCE_WIDTH_UM
        return body * length_um / (width_um + RPPD_WIDTH_GROWTH_UM) + heads * RPPD_REFERENCE_WIDTH_UM / width_um

    def rppd_length_um(self, ohm, width_um, corner, temp):
        """Length that gives this resistance."""
        per_um = self.rppd_ohm(width_um, 1.0, corner, temp) - self.rppd_ohm(width_um, 0.0, corner, temp)
        heads = self.rppd_ohm(width_um, 0.0, corner, temp)
        if ohm <= heads:
            raise SizingError(f"rppd of {ohm:.4g} ohm at w = {width_um:g} um is below its two heads ({heads:.4g} ohm)")
        return (ohm - heads) / per_um

    def cmim_farad(self, width_um, length_um, corner):
        area = self._value("cap_cmim", corner, 27, "c_area")
        fringe = self._value("cap_cmim", corner, 27, "c_fringe")
        return area * width_um * length_um * 1e-12 + fringe * 2 * (width_um + length_um) * 1e-6

    def cmim_side_um(self, farad, corner):
        """Side of a square cap_cmim of this capacitance."""
        area = self._value("cap_cmim", corner, 27, "c_area")
        fringe = self._value("cap_cmim", corner, 27, "c_fringe")
        # area s^2 + 4 fringe s = C, with s in m
        side = (-4 * fringe + math.sqrt(16 * fringe**2 + 4 * area * farad)) / (2 * area)
        return side * 1e6
