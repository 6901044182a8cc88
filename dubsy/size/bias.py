"""Sizing of the constant-gm bias cell: beta-multiplier with its trim ladder, the nbias line, rfcm and locm.

The wide device of the beta-multiplier is a replica of doublet fingers at the doublet's tt density, and its
source sits on a 4-bit rppd ladder. A cascode with its gate on rfcm holds the wide device's drain, and every
PMOS unit has its own cascode on the gate line, so the loop does not follow the supply through the output
conductance of short devices. Every node is solved from the gm/ID tables and the rppd figures at each corner
and trim code.
"""

import argparse
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import yaml

from .. import sizes as sizes_file
from .. import targets as target_sheet
from ..gmid import table as gmid_table
from .devices import Passives, SizingError
from ..trim.pick import pick_code

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
PROCESSES = ("tt", "ss", "ff")
RESISTOR_CORNERS = ("typ", "bcs", "wcs")
TEMPS_C = (-45.0, 27.0, 85.0)
SUPPLIES_V = (1.08, 1.2, 1.32)
# blocks of design/sizes.yaml that the bias is sized from
CORE_BLOCKS = ("doublet", "tails", "sinks", "quad", "levels", "bleed")
NOMINAL = {"name": "nominal", "process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27.0}

# the study's trim replica holds the doublet drains here
REPLICA_DRAIN_V = 0.6
# a level marked PTAT in the core sizes holds its value at 27 C
LEVEL_REFERENCE_K = 300.15
LEVEL_TOLERANCE = 0.003
CELL_BUDGET_A = 0.35e-3
SWITCH_BUDGET_LSB = 0.5

# rppd: kit minimum width and length
RPPD_MIN_UM = 0.5
# the finger width that the gm/ID tables were swept on
TABLE_FINGER_UM = 2.5

# first VDS of the table grid, where the switch conductance is read
RON_VDS_V = 0.05


class BiasError(ValueError):
    pass


class NoSettle(BiasError):
    pass


@dataclass
class Choices:
    """Design choices that the sizer does not solve for."""
    wide_fingers: int = 2
    narrow_fingers: int = 1
    wide_units: int = 6
    narrow_units: int = 20
    pmos_unit_fingers: int = 2
    pmos_length_um: float = 1.0
    pmos_cascode_fingers: int = 8
    pmos_cascode_length_um: float = 0.5
    cascode_fingers: int = 8
    cascode_length_um: float = 1.0
    nominal_code: int = 8
    unit_length_um: float = 0.5
    fixed_width_um: float = 2.0
    level_width_um: float = 1.0
    segment_max_um: float = 20.0
    switch_length_um: float = 0.13
    switch_margin: float = 0.8
    rfcm_fingers: int = 1
    locm_fingers: int = 1
    # start-up: sense PMOS from the gate line, its pull-down, and the kick device on the gate line
    sense_width_um: float = 0.5
    sense_length_um: float = 2.0
    release_width_um: float = 1.0
    release_length_um: float = 0.13
    kick_width_um: float = 1.0
    kick_length_um: float = 0.5


@dataclass
class Core:
    finger_um: float
    length_um: float
    ratio: int
    doublet_width_um: float
    tail_width_um: float
    tail_fingers: int
    tail_length_um: float
    tail_current_a: float
    quad_finger_um: float
    quad_length_um: float
    quad_density: float
    sink_width_um: float
    rfcm_level_v: float
    rfcm_level_ptat: bool
    locm_level_v: float
    locm_level_ptat: bool
    bleed_current_a: float = 0.0
    bleed_drop_v: float = 0.25

    def stand_in(self, name, corner):
        """The study's ideal level under the rfcm or the locm replica at a corner (V)."""
        level, ptat = getattr(self, f"{name}_level_v"), getattr(self, f"{name}_level_ptat")
        return level * (float(corner["temp"]) + 273.15) / LEVEL_REFERENCE_K if ptat else level

    @property
    def doublet_density(self):
        return self.tail_current_a / (self.doublet_width_um * 1e-6)

    @property
    def tail_finger_um(self):
        return self.tail_width_um / self.tail_fingers


@dataclass
class Design:
    """What the sizer has settled so far, in drawn units."""
    wide_um: float
    narrow_um: float
    units: dict
    cascode_um: float
    nbias_fingers: int
    nbias_cascode_fingers: int
    rfcm_ohm_segments: tuple
    locm_ohm_segments: tuple
    unit_width_um: float
    unit_length_um: float
    fixed_length_um: float
    fixed_segments: int
    switch_fingers: int
    bits: int


@dataclass(frozen=True)
class Point:
    """Operating point of the cell at one corner and trim code, from the tables.

    branch_a       current of the wide device, the beta-multiplier branch (A)
    narrow_a       current of the narrow diode (A)
    resistance     reference ladder at this code, switch on-resistance included (ohm)
    switch_ohm     on-resistance of the switches that are on, summed (ohm)
    source         top of the ladder and source of the wide device, the loop's VGS difference (V)
    nbias_vgs      gate voltage of the nbias device (V), source and bulk at vss; the tails and sinks share it
    nbias_density  nbias device current over its drawn width (A/m): the table's ID/W at the tail length,
                   VGS = nbias_vgs, VDS = nbias_vds, VSB = 0
    nbias_vds      VDS of the nbias device (V); its cascode holds it near the tails' own VDS, not at nbias_vgs
    supply_a       current the cell draws from vdd (A): every PMOS branch and the start-up leakage
    startup_a      leakage of the start-up devices, sense PMOS and kick device (A)
    bleed_a        one IF node's bleed source, main devices of the gate line into vdd - bleed_drop_v (A); it flows
                   through the switches into the sinks, so it is not the cell's own current
    rfcm, locm     the common-mode references (V), no DC load
    rfcm_level     rfcm_level and locm_level: the rppd levels under the two replicas (V)
    tail_a         one tail of the trim replica on this nbias (A), at tail_vds (V)
    replica_gm     differential gm at zero input of the trim replica doublet, gates at rfcm, drains at 0.6 V (S)
    """
    corner: str
    code: int
    branch_a: float
    narrow_a: float
    resistance: float
    switch_ohm: float
    source: float
    gate: float
    pmos_gate: float
    wide_drain: float
    rfcm_a: float
    locm_a: float
    nbias_a: float
    bleed_a: float
    nbias_vgs: float
    nbias_density: float
    nbias_vds: float
    supply_a: float
    startup_a: float
    rfcm: float
    locm: float
    rfcm_level: float
    locm_level: float
    tail_a: float
    tail_vds: float
    replica_gm: float

    def as_dict(self):
        return asdict(self)


class Models:
    """gm/ID tables and rppd figures. Every table is loaded here, so a missing one stops the sizer at once."""

    def __init__(self, tables, passives):
        self.folder = Path(tables)
        if not self.folder.is_dir():
            raise BiasError(f"no gm/ID table folder {self.folder} (make tables builds it)")
        try:
            self.resistors = Passives(passives)
        except SizingError as error:
            raise BiasError(str(error)) from None
        self._tables = {}
        for device in (NMOS, PMOS):
            for process in PROCESSES:
                for temp in TEMPS_C:
                    self.table(device, process, temp)

    def table(self, device, process, temp):
        key = (device, process, float(temp))
        if key not in self._tables:
            try:
                self._tables[key] = gmid_table.load(device, process, float(temp), self.folder)
            except gmid_table.TableError as error:
                raise BiasError(str(error)) from None
        return self._tables[key]

    def rppd(self, res, temp, width_um, length_um):
        try:
            return self.resistors.rppd_ohm(width_um, length_um, res, temp)
        except SizingError as error:
            raise BiasError(str(error)) from None


def vgs_for_density(table, length, density, vds, vsb):
    """VGS at which ID/W reaches density (A/m), interpolated in log(ID/W) along the VGS axis."""
    column = table.column("id_w", length, vds, vsb)
    if not column[0] < density < column[-1]:
        raise gmid_table.OutOfGrid(f"ID/W = {density:.4g} A/m is outside {column[0]:.3g} to {column[-1]:.3g} A/m "
                                   f"at L = {length:g} m, VDS = {vds:.3f} V, VSB = {vsb:.3f} V in {table.path}")
    return float(np.interp(math.log(density), np.log(column), table.axes["vgs"]))


def settle(step, start, what, tolerance=1e-6, limit=40, low=0.0, high=1.32):
    """Fixed point node = step(node); when plain iteration does not settle, bisection between low and high."""
    value = start
    for _ in range(limit):
        update = step(value)
        if abs(update - value) < tolerance:
            return update
        value = update

    def gap(node):
        return step(node) - node

    low_gap, high_gap = gap(low), gap(high)
    if (low_gap > 0) == (high_gap > 0):
        raise NoSettle(f"{what} does not settle")
    for _ in range(60):
        middle = (low + high) / 2
        middle_gap = gap(middle)
        if abs(high - low) < tolerance:
            return middle
        if (middle_gap > 0) == (low_gap > 0):
            low, low_gap = middle, middle_gap
        else:
            high = middle
    raise NoSettle(f"{what} does not settle")


def diode_vgs(table, length, density, vsb, start=0.5):
    """VGS of a diode-connected device, VDS = VGS."""
    return settle(lambda vgs: vgs_for_density(table, length, density, max(vgs, RON_VDS_V), vsb), start,
                  f"diode at {density:.4g} A/m in {table.path}", tolerance=1e-7)


def switch_conductance(table, length, vgs, vsb):
    """Channel conductance per width (S/m) at VDS = 0.

    The grid starts at VDS = 50 mV, so ID = a VDS - b VDS^2 is put through the table's point there, which
    gives a = 2 ID/VDS - gds. It reads about 5 % below the chord ID/VDS.
    """
    current = table.lookup("id_w", length, vgs, RON_VDS_V, vsb)
    gds = table.lookup("gds_id", length, vgs, RON_VDS_V, vsb) * current
    return 2 * current / RON_VDS_V - gds


def _number(block, key, where):
    value = block.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise BiasError(f"core sizes: {where}.{key} must be a positive number, got {value!r}")
    return float(value)


def _flag(block, key, where):
    value = block.get(key, False)
    if not isinstance(value, bool):
        raise BiasError(f"core sizes: {where}.{key} must be true or false, got {value!r}")
    return value


def read_core(core):
    if not isinstance(core, dict):
        raise BiasError("the core sizes are not a mapping")
    for block in CORE_BLOCKS:
        if not isinstance(core.get(block), dict):
            raise BiasError(f"core sizes: there is no block '{block}'")
    doublet, tails, sinks, quad, levels, bleed = (core[block] for block in CORE_BLOCKS)
    unit_width = _number(doublet, "unit_width_um", "doublet")
    quad_width = _number(quad, "switch_width_um", "quad")
    return Core(
        finger_um=unit_width / _number(doublet, "unit_fingers", "doublet"),
        length_um=_number(doublet, "length_um", "doublet"),
        ratio=round(_number(doublet, "ratio", "doublet")),
        doublet_width_um=unit_width + _number(doublet, "large_width_um", "doublet"),
        tail_width_um=_number(tails, "width_um", "tails"),
        tail_fingers=round(_number(tails, "fingers", "tails")),
        tail_length_um=_number(tails, "length_um", "tails"),
        tail_current_a=_number(tails, "current_ma", "tails") * 1e-3,
        quad_finger_um=quad_width / _number(quad, "fingers", "quad"),
        quad_length_um=_number(quad, "length_um", "quad"),
        quad_density=_number(sinks, "current_ma", "sinks") * 1e-3 / (quad_width * 1e-6),
        sink_width_um=_number(sinks, "width_um", "sinks"),
        rfcm_level_v=_number(levels, "rfcm_level_v", "levels"),
        rfcm_level_ptat=_flag(levels, "rfcm_level_ptat", "levels"),
        locm_level_v=_number(levels, "locm_level_v", "levels"),
        locm_level_ptat=_flag(levels, "locm_level_ptat", "levels"),
        bleed_current_a=_number(bleed, "current_ma", "bleed") * 1e-3,
        bleed_drop_v=_number(bleed, "drop_v", "bleed"),
    )


def read_corner(corner):
    if not isinstance(corner, dict):
        raise BiasError(f"a corner is not a mapping: {corner!r}")
    for key in ("name", "process", "res", "vdd", "temp"):
        if key not in corner:
            raise BiasError(f"corner {corner.get('name', '?')} has no key '{key}'")
    if corner["process"] not in PROCESSES:
        raise BiasError(f"corner {corner['name']}: process {corner['process']!r} is not one of {PROCESSES}")
    if corner["res"] not in RESISTOR_CORNERS:
        raise BiasError(f"corner {corner['name']}: res {corner['res']!r} is not one of {RESISTOR_CORNERS}")
    try:
        temp, vdd = float(corner["temp"]), float(corner["vdd"])
    except (TypeError, ValueError):
        raise BiasError(f"corner {corner['name']}: temp and vdd must be numbers") from None
    if temp not in TEMPS_C:
        raise BiasError(f"corner {corner['name']}: the gm/ID tables hold {TEMPS_C} C, not {temp:g} C")
    if not 0.5 < vdd <= 1.32:
        raise BiasError(f"corner {corner['name']}: vdd {vdd:g} V is outside the tables' 1.32 V")
    return corner


def check_reach(reach_up, reach_down, spread_up, spread_down):
    """The ladder must move the resistance at least as far as the rppd corners do, each way."""
    if reach_up < spread_up or reach_down < spread_down:
        raise BiasError(f"the ladder reaches +{100 * reach_up:.1f} / -{100 * reach_down:.1f} % about the nominal "
                        f"code, short of the rppd spread +{100 * spread_up:.1f} / -{100 * spread_down:.1f} %")


class PmosUnit:
    """One PMOS unit of the gate line: a main device and a wider, shorter cascode on the same gate.

    The cascode's lower VSG holds every main device at one VSD, VSG(main) - VSG(cascode), whatever its
    output node does, so the unit ratios hold over supply without a cascode bias.
    """

    def __init__(self, pmos, vdd, choices, unit_current, warm):
        self.pmos = pmos
        self.vdd = vdd
        self.length = choices.pmos_length_um * 1e-6
        self.width = choices.pmos_unit_fingers * TABLE_FINGER_UM * 1e-6
        self.cascode_length = choices.pmos_cascode_length_um * 1e-6
        self.cascode_width = choices.pmos_cascode_fingers * TABLE_FINGER_UM * 1e-6

        # diode unit: main at VSD = vdd - middle, cascode with its drain on the gate line
        def step(main_vsd):
            vsg = vgs_for_density(pmos, self.length, unit_current / self.width, main_vsd, 0.0)
            cascode = diode_vgs(pmos, self.cascode_length, unit_current / self.cascode_width, main_vsd,
                                warm.get("cascode", 0.4))
            warm["cascode"] = cascode
            return max(vsg - cascode, RON_VDS_V)

        main_vsd = settle(step, warm.get("main_vsd", 0.1), "PMOS unit", tolerance=1e-7, low=RON_VDS_V, high=0.6)
        warm["main_vsd"] = main_vsd
        self.vsg = vgs_for_density(pmos, self.length, unit_current / self.width, main_vsd, 0.0)
        self.gate = vdd - self.vsg
        self.middle = vdd - main_vsd
        self._cache = {}

    def main_current(self, node):
        """Current of a main device alone, drain on node, as the bleed sources are."""
        return self.width * self.pmos.lookup("id_w", self.length, self.vsg, self.vdd - node, 0.0)

    def current(self, node):
        """Current of one unit into an output node."""
        key = round(node, 9)
        if key in self._cache:
            return self._cache[key]
        pmos, vdd, gate = self.pmos, self.vdd, self.gate

        def excess(middle):
            main = self.width * pmos.lookup("id_w", self.length, self.vsg, vdd - middle, 0.0)
            cascode = self.cascode_width * pmos.lookup("id_w", self.cascode_length, middle - gate,
                                                       max(middle - node, RON_VDS_V), vdd - middle)
            return math.log(main / cascode), main

        # secant from the diode unit's middle node, which an output is close to
        first, second = self.middle, self.middle - 1e-3
        first_value, _ = excess(first)
        main = None
        for _ in range(12):
            second_value, found = excess(second)
            if abs(second_value) < 1e-10:
                main = found
                break
            following = second - second_value * (second - first) / (second_value - first_value) \
                if second_value != first_value else None
            if following is None or not gate < following < vdd - RON_VDS_V:
                break
            first, first_value, second = second, second_value, following
        if main is None:
            main = self._bracketed(excess, node)
        self._cache[key] = main
        return main

    def _bracketed(self, excess, node):
        low, high = max(self.gate, node) + 1e-4, self.vdd - RON_VDS_V
        low_value, high_value = excess(low)[0], excess(high)[0]
        if low_value < 0 or high_value > 0:
            raise gmid_table.OutOfGrid(f"a PMOS unit cannot drive {node:.3f} V from {self.vdd:.2f} V")
        for _ in range(100):
            middle = (low + high) / 2
            value, main = excess(middle)
            if abs(value) < 1e-10 or high - low < 1e-10:
                return main
            if value > 0:
                low = middle
            else:
                high = middle
        return main


class Cell:
    """The sized cell, with its loop solved from the tables on demand."""

    def __init__(self, models, core, choices, design):
        self.models = models
        self.core = core
        self.choices = choices
        self.design = design
        self.ideal_ohm = None
        self.target_gm = None
        self.wide_offset_v = 0.0
        self._points = {}
        self._warm = {}

    # ladder, bottom to top: the switched segments LSB first, then the fixed segments
    def unit_ohm(self, res, temp):
        return self.models.rppd(res, temp, self.design.unit_width_um, self.design.unit_length_um)

    def fixed_ohm(self, res, temp):
        one = self.models.rppd(res, temp, self.choices.fixed_width_um, self.design.fixed_length_um)
        return self.design.fixed_segments * one

    def segments_ohm(self, segments, res, temp):
        return sum(self.models.rppd(res, temp, width, length) for width, length in segments)

    def ladder_ohm(self, corner, code, current):
        """Ladder resistance at code and the part of it in the switches that are on."""
        if self.ideal_ohm is not None:
            return self.ideal_ohm, 0.0
        process, res, temp, vdd = corner["process"], corner["res"], float(corner["temp"]), float(corner["vdd"])
        nmos = self.models.table(NMOS, process, temp)
        unit = self.unit_ohm(res, temp)
        width = self.design.switch_fingers * TABLE_FINGER_UM * 1e-6
        length = self.choices.switch_length_um * 1e-6
        below = 0.0
        switched = 0.0
        for bit in range(self.design.bits):
            if code >> bit & 1:
                source = current * below
                on = 1 / (width * switch_conductance(nmos, length, vdd - source, source))
                switched += on
                below += on
            else:
                below += unit * (1 << bit)
        return below + self.fixed_ohm(res, temp), switched

    def _nodes(self, corner, code, current):
        """Every node for a given wide-branch current, and the current the wide device takes there."""
        core, choices, design = self.core, self.choices, self.design
        process, res, temp, vdd = corner["process"], corner["res"], float(corner["temp"]), float(corner["vdd"])
        nmos = self.models.table(NMOS, process, temp)
        pmos = self.models.table(PMOS, process, temp)
        length = core.length_um * 1e-6
        units = design.units
        warm = self._warm.setdefault((process, res, temp, vdd), {})

        mirror = PmosUnit(pmos, vdd, choices, current / units["wide"], warm)

        def output(name, node):
            return units[name] * mirror.current(node)

        vsg = mirror.vsg

        narrow_width = design.narrow_um * 1e-6
        gate = settle(lambda node: diode_vgs(nmos, length, output("narrow", node) / narrow_width, 0.0, node),
                      warm.get("gate", 0.6), "narrow diode")

        def replica(name, width_um, replica_length, segments):
            width = width_um * 1e-6
            resistance = self.segments_ohm(segments, res, temp)

            def step(node):
                flowing = output(name, node)
                level = flowing * resistance
                return level + diode_vgs(nmos, replica_length, flowing / width, level, node - level)

            node = settle(step, warm.get(name, 0.7), f"{name} replica")
            flowing = output(name, node)
            return node, flowing, flowing * resistance

        rfcm, rfcm_a, rfcm_level = replica("rfcm", choices.rfcm_fingers * core.finger_um, length,
                                           design.rfcm_ohm_segments)
        locm, locm_a, locm_level = replica("locm", choices.locm_fingers * core.quad_finger_um,
                                           core.quad_length_um * 1e-6, design.locm_ohm_segments)

        resistance, switched = self.ladder_ohm(corner, code, current)
        source = current * resistance
        pmos_gate = vdd - vsg

        cascode_length = choices.cascode_length_um * 1e-6
        cascode_width = design.cascode_um * 1e-6
        drain = settle(lambda node: rfcm - vgs_for_density(nmos, cascode_length, current / cascode_width,
                                                           max(pmos_gate - node, RON_VDS_V), node),
                       warm.get("drain", source + 0.2), "wide device drain")
        own = design.wide_um * 1e-6 * nmos.lookup("id_w", length, gate - source + self.wide_offset_v,
                                                  drain - source, source)
        warm.update(vsg=vsg, gate=gate, rfcm=rfcm, locm=locm, drain=drain, middle=mirror.middle)
        return own, {
            "vsg": vsg, "pmos_gate": pmos_gate, "gate": gate, "narrow_a": output("narrow", gate),
            "rfcm": rfcm, "rfcm_a": rfcm_a, "rfcm_level": rfcm_level,
            "locm": locm, "locm_a": locm_a, "locm_level": locm_level,
            "resistance": resistance, "switched": switched, "source": source, "drain": drain, "output": output,
            "bleed_a": units.get("bleed", 0) * mirror.main_current(vdd - core.bleed_drop_v),
            "bleed_unit": mirror.main_current,
        }

    def loop_current(self, corner, code):
        """Wide-branch current where the loop closes, searched from the design current."""
        start = self.core.doublet_density * self.design.wide_um * 1e-6

        def mismatch(current):
            try:
                own, _ = self._nodes(corner, code, current)
            except (gmid_table.OutOfGrid, NoSettle):
                return None
            return math.log(own / current)

        return find_root(mismatch, start, f"the loop at {corner['name']}, code {code}")

    def nbias(self, corner, output, rfcm):
        """The nbias device under its cascode: gate and drain voltage, current density, current.

        The cascode is a doublet replica at the doublet density with its gate on rfcm, so it holds the nbias
        device's drain where the doublet holds the tails' drains.
        """
        core = self.core
        nmos = self.models.table(NMOS, corner["process"], float(corner["temp"]))
        length = core.tail_length_um * 1e-6
        cascode_length = core.length_um * 1e-6
        width = self.design.nbias_fingers * core.tail_finger_um * 1e-6
        cascode_width = self.design.nbias_cascode_fingers * core.finger_um * 1e-6

        def drain(gate):
            current = output("nbias", gate)
            return settle(lambda node: rfcm - vgs_for_density(nmos, cascode_length, current / cascode_width,
                                                              max(gate - node, RON_VDS_V), node),
                          0.15, "nbias cascode", high=gate)

        def excess(gate):
            try:
                node = drain(gate)
                own = width * nmos.lookup("id_w", length, gate, max(node, RON_VDS_V), 0.0)
            except (gmid_table.OutOfGrid, NoSettle):
                return None
            return math.log(output("nbias", gate) / own)

        gate = find_root(excess, 0.4, "nbias gate", step=1.05, tolerance=1e-9)
        current = output("nbias", gate)
        return gate, current / width, drain(gate), current

    def replica_gm(self, corner, nbias_vgs, rfcm):
        """One tail of the trim replica, its VDS, and the replica doublet's gm; gates at rfcm, drains at 0.6 V.

        At zero input the small and the large device of each pair sit at one VGS, so both run at the tail
        current over the pair's width, and the pair gives 2 gm1 gm2 / (gm1 + gm2) = 2 K/(1 + K)^2 gm/ID It.
        """
        core = self.core
        nmos = self.models.table(NMOS, corner["process"], float(corner["temp"]))
        tail_length = core.tail_length_um * 1e-6
        length = core.length_um * 1e-6
        tail_width = core.tail_width_um * 1e-6
        pair_width = core.doublet_width_um * 1e-6

        def tail(vds):
            return tail_width * nmos.lookup("id_w", tail_length, nbias_vgs, vds, 0.0)

        vds = settle(lambda node: rfcm - vgs_for_density(nmos, length, tail(node) / pair_width,
                                                         REPLICA_DRAIN_V - node, node), 0.16, "replica tail")
        current = tail(vds)
        gm_id = nmos.lookup("gm_id", length, rfcm - vds, REPLICA_DRAIN_V - vds, vds)
        ratio = core.ratio
        return current, vds, 4 * ratio / (1 + ratio) ** 2 * gm_id * current

    def startup(self, corner, pmos_gate, gate):
        """Leakage of the sense PMOS (gate line to the kick gate, held at vss) and of the kick device."""
        choices = self.choices
        process, temp, vdd = corner["process"], float(corner["temp"]), float(corner["vdd"])
        nmos = self.models.table(NMOS, process, temp)
        pmos = self.models.table(PMOS, process, temp)

        # a sense PMOS under reverse VSG leaks less than at VSG = 0, so zero is read as an upper bound
        sense_vsg = max(pmos_gate - gate, 0.0)
        sense = choices.sense_width_um * 1e-6 * pmos.lookup(
            "id_w", choices.sense_length_um * 1e-6, sense_vsg, pmos_gate, vdd - pmos_gate)
        kick = choices.kick_width_um * 1e-6 * nmos.lookup(
            "id_w", choices.kick_length_um * 1e-6, 0.0, pmos_gate, 0.0)
        return sense + kick

    def point(self, corner, code):
        corner = read_corner(corner)
        if not 0 <= code < 1 << self.design.bits:
            raise BiasError(f"code {code} is outside 0 to {(1 << self.design.bits) - 1}")
        key = (corner["process"], corner["res"], float(corner["temp"]), float(corner["vdd"]), int(code),
               self.ideal_ohm, self.wide_offset_v)
        if key in self._points:
            return self._points[key]
        try:
            current = self.loop_current(corner, code)
            _, nodes = self._nodes(corner, code, current)
            nbias_vgs, nbias_density, nbias_vds, nbias_a = self.nbias(corner, nodes["output"], nodes["rfcm"])
            tail_a, tail_vds, gm = self.replica_gm(corner, nbias_vgs, nodes["rfcm"])
            startup = self.startup(corner, nodes["pmos_gate"], nodes["gate"])
        except gmid_table.OutOfGrid as error:
            raise BiasError(f"{corner['name']}, code {code}: {error}") from None
        supply = current + nodes["narrow_a"] + nodes["rfcm_a"] + nodes["locm_a"] + nbias_a + startup
        found = Point(
            corner=corner["name"], code=int(code), branch_a=current, narrow_a=nodes["narrow_a"],
            resistance=nodes["resistance"], switch_ohm=nodes["switched"], source=nodes["source"],
            gate=nodes["gate"], pmos_gate=nodes["pmos_gate"], wide_drain=nodes["drain"],
            rfcm_a=nodes["rfcm_a"], locm_a=nodes["locm_a"], nbias_a=nbias_a, bleed_a=nodes["bleed_a"],
            nbias_vgs=nbias_vgs, nbias_density=nbias_density, nbias_vds=nbias_vds,
            supply_a=supply, startup_a=startup, rfcm=nodes["rfcm"], locm=nodes["locm"],
            rfcm_level=nodes["rfcm_level"], locm_level=nodes["locm_level"],
            tail_a=tail_a, tail_vds=tail_vds, replica_gm=gm,
        )
        self._points[key] = found
        return found

    # trim rows
    def code_errors(self, process, res, code):
        """gm error in percent against the target at one code, over -45, 27, 85 C and 1.08, 1.2, 1.32 V."""
        values = []
        for temp in TEMPS_C:
            for vdd in SUPPLIES_V:
                corner = {"name": f"{process}_{res}_{temp:g}C_{vdd:g}V", "process": process, "res": res,
                          "temp": temp, "vdd": vdd}
                values.append(100 * (self.point(corner, code).replica_gm / self.target_gm - 1))
        return values

    def row_switch_change(self, process, res, code):
        """Span of the summed on-resistance over supply and temperature at code, in LSB at 27 C."""
        values = []
        for temp in TEMPS_C:
            for vdd in SUPPLIES_V:
                corner = {"name": "row", "process": process, "res": res, "temp": temp, "vdd": vdd}
                values.append(self.point(corner, code).switch_ohm)
        return (max(values) - min(values)) / self.unit_ohm(res, 27.0)


def rppd_segments(models, ohm, width_um, longest_um):
    """Equal rppd segments in series that make ohm at typ, 27 C, none longer than longest_um."""
    count = 1
    while True:
        share = ohm / count
        ends = models.rppd("typ", 27.0, width_um, 0.0)
        per_um = models.rppd("typ", 27.0, width_um, 1.0) - ends
        length = round((share - ends) / per_um, 2)
        if length < RPPD_MIN_UM:
            raise BiasError(f"{ohm:.0f} ohm needs an rppd shorter than {RPPD_MIN_UM} um at {width_um:g} um width")
        if length <= longest_um:
            return ((width_um, length),) * count
        count += 1


def find_root(function, start, what, step=1.25, tolerance=1e-9):
    """Root of a function that falls with x, in log(x): step out from start until the sign changes, then a secant.

    function returns None where it cannot be evaluated; the step is then shortened, four times at most.
    """
    value = function(start)
    if value is None:
        raise BiasError(f"{what}: cannot be evaluated at the starting point {start:.4g}")
    factor = step if value > 0 else 1 / step
    current = start
    bracket = None
    shortened = 0
    for _ in range(60):
        following = current * factor
        following_value = function(following)
        if following_value is None:
            if shortened == 4:
                break
            factor = math.sqrt(factor)
            shortened += 1
            continue
        if (following_value > 0) != (value > 0):
            bracket = sorted([(current, value), (following, following_value)])
            break
        current, value = following, following_value
    if bracket is None:
        raise BiasError(f"{what}: no root near {start:.4g}")

    (low, low_value), (high, high_value) = bracket
    low, high = math.log(low), math.log(high)
    side = 0
    for _ in range(80):
        middle = (low * high_value - high * low_value) / (high_value - low_value)
        value = function(math.exp(middle))
        if value is None:
            raise BiasError(f"{what}: cannot be evaluated at {math.exp(middle):.4g}")
        if abs(value) < tolerance or high - low < tolerance:
            return math.exp(middle)
        if (value > 0) == (low_value > 0):
            low, low_value = middle, value
            if side == 1:
                high_value /= 2
            side = 1
        else:
            high, high_value = middle, value
            if side == -1:
                low_value /= 2
            side = -1
    raise BiasError(f"{what}: no convergence")


class Bias:
    """A sized bias cell: sizes for design/sizes.yaml, operating points and the trim report."""

    def __init__(self, cell, sizes, corners):
        self.cell = cell
        self.sizes = sizes
        self.corners = corners
        self._rows = {}

    def currents(self, corner, code):
        """Operating point at corner (a dict with name, process, res, vdd, temp) and trim code; see Point."""
        return self.cell.point(corner, code)

    def row(self, process, res):
        """Picked code, its gm errors in percent, and the switch on-resistance change in LSB.

        Every point's error rises with the code, so the largest error over a row falls and then rises with the
        code, and a walk from the code nearest the target at 27 C and 1.2 V finds the code a full sweep would.
        """
        key = (process, res)
        if key in self._rows:
            return self._rows[key]
        cell = self.cell
        top = (1 << cell.design.bits) - 1
        middle = {"name": f"{process}_{res}", "process": process, "res": res, "temp": 27.0, "vdd": 1.2}

        def error(code):
            return cell.point(middle, code).replica_gm / cell.target_gm - 1

        code = self.sizes["ladder"]["nominal_code"]
        step = -1 if error(code) > 0 else 1
        while 0 <= code + step <= top and (error(code + step) > 0) == (error(code) > 0):
            code += step
        if 0 <= code + step <= top and abs(error(code + step)) < abs(error(code)):
            code += step

        errors = {code: cell.code_errors(process, res, code)}
        for step in (-1, 1):
            following = code + step
            while 0 <= following <= top:
                errors[following] = cell.code_errors(process, res, following)
                if max(map(abs, errors[following])) >= max(map(abs, errors[following - step])):
                    break
                following += step
        picked = pick_code(errors)
        self._rows[key] = (picked, errors[picked], cell.row_switch_change(process, res, picked))
        return self._rows[key]

    def code(self, corner):
        return self.row(corner["process"], corner["res"])[0]

    def offset_sensitivity(self):
        """Replica gm change in percent for 1 mV more gate voltage on the wide device, at tt and the nominal code."""
        cell = self.cell
        code = self.sizes["ladder"]["nominal_code"]
        base = cell.point(NOMINAL, code).replica_gm
        cell.wide_offset_v = 1e-3
        try:
            moved = cell.point(NOMINAL, code).replica_gm
        finally:
            cell.wide_offset_v = 0.0
        return 100 * (moved / base - 1)

    def report(self):
        cell, ladder = self.cell, self.sizes["ladder"]
        nominal = cell.point(NOMINAL, ladder["nominal_code"])
        top = (1 << cell.design.bits) - 1
        lines = [
            f"nominal (tt, typ, 27 C, 1.2 V, code {nominal.code}): branch {nominal.branch_a * 1e6:.2f} uA, "
            f"VGS difference {nominal.source * 1e3:.1f} mV, ladder {nominal.resistance:.0f} ohm, "
            f"cell {nominal.supply_a * 1e6:.1f} uA, tail {nominal.tail_a * 1e3:.3f} mA, "
            f"bleed {nominal.bleed_a * 1e6:.1f} uA a node from {cell.design.units['bleed']} units "
            f"(core asks {cell.core.bleed_current_a * 1e6:.1f} uA), "
            f"replica gm {cell.target_gm * 1e3:.3f} mS (the target of every row)",
            f"ladder: LSB {ladder['lsb_ohm']:.1f} ohm, reach +{100 * ladder['reach_up']:.1f} / "
            f"-{100 * ladder['reach_down']:.1f} % about code {ladder['nominal_code']}, a high trim bit shorts "
            f"its segment, so a higher code lowers the resistance and raises gm",
            f"mismatch: 1 mV on the wide device moves the replica gm by {self.offset_sensitivity():+.2f} %",
        ]
        for process in PROCESSES:
            for res in RESISTOR_CORNERS:
                code, errors, change = self.row(process, res)
                pinned = " (pinned)" if code in (0, top) else ""
                over = " OVER BUDGET" if change > SWITCH_BUDGET_LSB else ""
                lines.append(
                    f"row {process}/{res}: code {code}{pinned}, gm residual {min(errors):+.2f} to "
                    f"{max(errors):+.2f} % over -45/27/85 C and 1.08/1.2/1.32 V, switch on-resistance change "
                    f"{change:.2f} LSB (budget {SWITCH_BUDGET_LSB}){over}")
        for corner in self.corners:
            point = cell.point(corner, self.code(corner))
            lines.append(
                f"corner {corner['name']}: code {point.code}, branch {point.branch_a * 1e6:.2f} uA, nbias "
                f"{point.nbias_vgs:.4f} V at {point.nbias_density:.3f} A/m and VDS {point.nbias_vds:.4f} V, "
                f"cell {point.supply_a * 1e6:.1f} uA (start-up {point.startup_a * 1e9:.2f} nA), "
                f"rfcm {point.rfcm:.4f} V on {point.rfcm_level:.4f} V (stand-in "
                f"{cell.core.stand_in('rfcm', corner):.4f} V), locm {point.locm:.4f} V on {point.locm_level:.4f} V "
                f"(stand-in {cell.core.stand_in('locm', corner):.4f} V), "
                f"tail {point.tail_a * 1e3:.3f} mA, bleed {point.bleed_a * 1e6:.1f} uA a node")
        return lines


def size_bias(core, corners, tables="build/gmid", passives="build/gmid/passives.csv", trim_bits=4,
              trim_reach=0.15, choices=None):
    """Size the bias cell for the core sizes (the dict of design/sizes.yaml) at the given corners.

    The rfcm level is set so that it is nowhere below the study's stand-in at these corners, which takes a
    second pass, and the cell's own current is held to its budget at each of them.
    """
    choices = choices or Choices()
    if not isinstance(trim_bits, int) or isinstance(trim_bits, bool) or not 1 <= trim_bits <= 8:
        raise BiasError(f"trim_bits must be a whole number from 1 to 8, got {trim_bits!r}")
    if not isinstance(trim_reach, (int, float)) or not 0 < trim_reach < 0.5:
        raise BiasError(f"trim_reach must lie between 0 and 0.5, got {trim_reach!r}")
    if not 0 <= choices.nominal_code < 1 << trim_bits:
        raise BiasError(f"nominal code {choices.nominal_code} does not fit {trim_bits} bits")
    if not corners:
        raise BiasError("no corners to size the bias for")
    corners = [read_corner(corner) for corner in corners]
    core = read_core(core)
    models = Models(tables, passives)

    level = core.rfcm_level_v
    for _ in range(4):
        result = _size(core, corners, models, choices, trim_bits, trim_reach, level)
        lowest = min(result.currents(corner, result.code(corner)).rfcm_level / core.stand_in("rfcm", corner)
                     for corner in corners)
        if abs(lowest - 1) < LEVEL_TOLERANCE:
            break
        level /= lowest
    else:
        raise BiasError("the rfcm level does not settle on the stand-in")

    check_budgets(result)
    return result


def check_budgets(result):
    """The cell's own current at each of its corners, and the switch on-resistance change in every trim row."""
    for corner in result.corners:
        point = result.currents(corner, result.code(corner))
        if point.supply_a > CELL_BUDGET_A:
            raise BiasError(f"the bias cell draws {point.supply_a * 1e3:.4f} mA at {corner['name']}, "
                            f"over its {CELL_BUDGET_A * 1e3:.2f} mA")
    for process in PROCESSES:
        for res in RESISTOR_CORNERS:
            code, _, change = result.row(process, res)
            if change > SWITCH_BUDGET_LSB:
                raise BiasError(f"the switch on-resistance moves {change:.2f} LSB over supply and temperature in "
                                f"row {process}/{res} at code {code}, over the {SWITCH_BUDGET_LSB} LSB budget")


def _size(core, corners, models, choices, trim_bits, trim_reach, rfcm_level_v):
    wide_um = choices.wide_fingers * core.finger_um
    target = core.doublet_density * wide_um * 1e-6
    rfcm_width = choices.rfcm_fingers * core.finger_um * 1e-6
    locm_width = choices.locm_fingers * core.quad_finger_um * 1e-6
    units = {
        "wide": choices.wide_units,
        "narrow": choices.narrow_units,
        "rfcm": max(1, round(choices.wide_units * core.doublet_density * rfcm_width / target)),
        "locm": max(1, round(choices.wide_units * core.quad_density * locm_width / target)),
        "nbias": choices.wide_units,
    }

    def level_segments(level, current):
        return rppd_segments(models, level / current, choices.level_width_um, choices.segment_max_um)

    design = Design(
        wide_um=wide_um,
        narrow_um=choices.narrow_fingers * core.finger_um,
        units=units,
        cascode_um=choices.cascode_fingers * TABLE_FINGER_UM,
        nbias_fingers=1,
        nbias_cascode_fingers=1,
        rfcm_ohm_segments=level_segments(rfcm_level_v, target * units["rfcm"] / units["wide"]),
        locm_ohm_segments=level_segments(core.locm_level_v, target * units["locm"] / units["wide"]),
        unit_width_um=1.0,
        unit_length_um=choices.unit_length_um,
        fixed_length_um=1.0,
        fixed_segments=0,
        switch_fingers=2,
        bits=trim_bits,
    )
    cell = Cell(models, core, choices, design)
    code = choices.nominal_code

    # reference resistance for the doublet density, with ideal resistors, twice so the levels see their current
    for _ in range(2):
        def shortfall(ohm):
            cell.ideal_ohm = ohm
            try:
                return math.log(cell.loop_current(NOMINAL, code) / target)
            except BiasError:
                return None

        ideal = find_root(shortfall, 3000.0, "reference resistance for the doublet density", step=1.1,
                          tolerance=1e-7)
        cell.ideal_ohm = ideal
        _, nodes = cell._nodes(NOMINAL, code, cell.loop_current(NOMINAL, code))
        design.rfcm_ohm_segments = level_segments(rfcm_level_v, nodes["rfcm_a"])
        design.locm_ohm_segments = level_segments(core.locm_level_v, nodes["locm_a"])
        cell._warm.clear()

    # unit segment: the LSB that spreads the reach over the codes
    lsb = 2 * trim_reach * ideal / ((1 << trim_bits) - 1)
    width = find_root(lambda value: math.log(models.rppd("typ", 27.0, value, choices.unit_length_um) / lsb),
                      2.0, f"rppd width for an LSB of {lsb:.1f} ohm")
    if width < RPPD_MIN_UM:
        raise BiasError(f"an LSB of {lsb:.0f} ohm needs an rppd narrower than {RPPD_MIN_UM} um")
    design.unit_width_um = round(width, 2)

    # switches: span of on-resistance over supply and temperature in each process, every switch on
    length = choices.switch_length_um * 1e-6
    span = 0.0
    for process in PROCESSES:
        values = []
        for temp in TEMPS_C:
            nmos = models.table(NMOS, process, temp)
            values += [1 / switch_conductance(nmos, length, vdd, 0.0) for vdd in SUPPLIES_V]
        span = max(span, max(values) - min(values))
    smallest = min(cell.unit_ohm(res, 27.0) for res in RESISTOR_CORNERS)
    fingers = math.ceil(trim_bits * span / (SWITCH_BUDGET_LSB * choices.switch_margin * smallest)
                        / (TABLE_FINGER_UM * 1e-6))
    design.switch_fingers = fingers + fingers % 2

    # fixed part: what the switched part leaves of the ideal resistance at the nominal code
    cell.ideal_ohm = None
    switched, _ = cell.ladder_ohm(NOMINAL, code, target)
    segments = rppd_segments(models, ideal - switched, choices.fixed_width_um, choices.segment_max_um)
    design.fixed_segments = len(segments)
    design.fixed_length_um = segments[0][1]
    cell._points.clear()
    cell._warm.clear()

    # nbias device, its cascode and its mirror units: every count near the tails' density, judged by the tail
    branch = cell.loop_current(NOMINAL, code)
    _, nodes = cell._nodes(NOMINAL, code, branch)
    per_unit = nodes["output"]("wide", 0.4) / units["wide"]
    tail_density = core.tail_current_a / (core.tail_width_um * 1e-6)
    candidates = []
    for fingers in range(1, core.tail_fingers + 1):
        current = tail_density * fingers * core.tail_finger_um * 1e-6
        if current > 3 * branch:
            break
        # the cascode's density sets the nbias device's VDS, a fine step on the tail
        cascode_exact = current / (core.doublet_density * core.finger_um * 1e-6)
        pairs = {(max(1, round(current / per_unit) + step), max(1, round(cascode_exact) + shift))
                 for step in (-1, 0, 1) for shift in (-1, 0, 1)}
        for count, cascode in sorted(pairs):
            design.nbias_fingers, design.nbias_cascode_fingers, units["nbias"] = fingers, cascode, count
            try:
                gate, _, _, _ = cell.nbias(NOMINAL, nodes["output"], nodes["rfcm"])
                tail, _, _ = cell.replica_gm(NOMINAL, gate, nodes["rfcm"])
            except (BiasError, gmid_table.OutOfGrid):
                continue
            candidates.append((round(abs(tail / core.tail_current_a - 1) / 0.0025), count, fingers, cascode))
    if not candidates:
        raise BiasError("no nbias device size gives the tail current")
    _, units["nbias"], design.nbias_fingers, design.nbias_cascode_fingers = min(candidates)
    # bleed sources: main devices of the gate line's units, as many as carry the core's bleed current
    per_unit = nodes["bleed_unit"](float(NOMINAL["vdd"]) - core.bleed_drop_v)
    units["bleed"] = max(1, round(core.bleed_current_a / per_unit))
    cell._points.clear()

    nominal = cell.point(NOMINAL, code)
    cell.target_gm = nominal.replica_gm

    # ladder reach against the rppd spread at 27 C
    def total(res, value):
        return cell.ladder_ohm({"name": res, "process": "tt", "res": res, "temp": 27.0, "vdd": 1.2}, value,
                               nominal.branch_a)[0]

    reach_up = total("typ", 0) / total("typ", code) - 1
    reach_down = 1 - total("typ", (1 << trim_bits) - 1) / total("typ", code)
    spread_up = total("typ", code) / total("bcs", code) - 1
    spread_down = 1 - total("typ", code) / total("wcs", code)
    check_reach(reach_up, reach_down, spread_up, spread_down)
    return Bias(cell, _sizes(cell, nominal, choices, reach_up, reach_down), corners)


def _device(width_um, fingers, length_um):
    return {"width_um": round(width_um, 4), "fingers": int(fingers), "length_um": round(length_um, 4)}


def _sizes(cell, nominal, choices, reach_up, reach_down):
    core, design, units = cell.core, cell.design, cell.design.units
    nbias_width = design.nbias_fingers * core.tail_finger_um

    def resistor(segments):
        return {"width_um": segments[0][0], "length_um": segments[0][1], "segments": len(segments)}

    return {
        "branch_current_ua": round(nominal.branch_a * 1e6, 3),
        "wide": _device(design.wide_um, choices.wide_fingers, core.length_um),
        "narrow": _device(design.narrow_um, choices.narrow_fingers, core.length_um),
        "cascode": _device(design.cascode_um, choices.cascode_fingers, choices.cascode_length_um),
        "mirror": {
            "unit": _device(choices.pmos_unit_fingers * TABLE_FINGER_UM, choices.pmos_unit_fingers,
                            choices.pmos_length_um),
            "cascode": _device(choices.pmos_cascode_fingers * TABLE_FINGER_UM, choices.pmos_cascode_fingers,
                               choices.pmos_cascode_length_um),
            "units": dict(units),
        },
        "nbias": _device(nbias_width, design.nbias_fingers, core.tail_length_um),
        "nbias_cascode": _device(design.nbias_cascode_fingers * core.finger_um, design.nbias_cascode_fingers,
                                 core.length_um),
        "rfcm_replica": _device(choices.rfcm_fingers * core.finger_um, choices.rfcm_fingers, core.length_um),
        "locm_replica": _device(choices.locm_fingers * core.quad_finger_um, choices.locm_fingers,
                                core.quad_length_um),
        "rfcm_level": resistor(design.rfcm_ohm_segments),
        "locm_level": resistor(design.locm_ohm_segments),
        "ratios": {
            "narrow_to_wide": round(units["narrow"] / units["wide"], 6),
            "rfcm_to_wide": round(units["rfcm"] / units["wide"], 6),
            "locm_to_wide": round(units["locm"] / units["wide"], 6),
            "nbias_to_wide": round(units["nbias"] / units["wide"], 6),
            "bleed_to_wide": round(units["bleed"] / units["wide"], 6),
            "tail_to_nbias": round(core.tail_width_um / nbias_width, 6),
            "sink_to_nbias": round(core.sink_width_um / nbias_width, 6),
        },
        "ladder": {
            "bits": design.bits,
            "nominal_code": choices.nominal_code,
            "shorted_when_high": True,
            "unit": {"width_um": design.unit_width_um, "length_um": design.unit_length_um},
            "fixed": {"width_um": choices.fixed_width_um, "length_um": design.fixed_length_um,
                      "segments": design.fixed_segments},
            "switch": _device(design.switch_fingers * TABLE_FINGER_UM, design.switch_fingers,
                              choices.switch_length_um),
            "lsb_ohm": round(cell.unit_ohm("typ", 27.0), 3),
            "resistance_ohm": round(nominal.resistance, 2),
            "reach_up": round(reach_up, 4),
            "reach_down": round(reach_down, 4),
        },
        "startup": {
            "sense": _device(choices.sense_width_um, 1, choices.sense_length_um),
            "release": _device(choices.release_width_um, 1, choices.release_length_um),
            "kick": _device(choices.kick_width_um, 1, choices.kick_length_um),
        },
        "nominal": {
            "nbias_vgs_v": round(nominal.nbias_vgs, 5),
            "nbias_density_a_per_m": round(nominal.nbias_density, 5),
            "nbias_vds_v": round(nominal.nbias_vds, 5),
            "source_v": round(nominal.source, 5),
            "rfcm_v": round(nominal.rfcm, 5),
            "rfcm_level_v": round(nominal.rfcm_level, 5),
            "locm_v": round(nominal.locm, 5),
            "locm_level_v": round(nominal.locm_level, 5),
            "supply_ua": round(nominal.supply_a * 1e6, 3),
            "bleed_ua": round(nominal.bleed_a * 1e6, 3),
            "tail_ma": round(nominal.tail_a * 1e3, 5),
            "replica_gm_ms": round(nominal.replica_gm * 1e3, 5),
        },
    }


def read_inputs(sizes_path, limits_path):
    """The core sizes that the bias is sized from and the specification's corners."""
    try:
        return sizes_file.load(sizes_path, blocks=CORE_BLOCKS), target_sheet.spec_corners(limits_path)
    except (sizes_file.SizesError, target_sheet.TargetError) as error:
        raise BiasError(f"cannot read the sizes or the corners: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.size.bias")
    parser.add_argument("command", choices=("report",))
    parser.add_argument("--sizes", default="design/sizes.yaml", help="core sizes to size the bias for")
    parser.add_argument("--limits", default="signoff/mixer.limits.toml", help="the corners")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--passives", default="build/gmid/passives.csv")
    args = parser.parse_args(argv)

    try:
        core, corners = read_inputs(args.sizes, args.limits)
    except BiasError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 2
    try:
        result = size_bias(core, corners, tables=args.tables, passives=args.passives)
    except BiasError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    print(yaml.safe_dump({"bias": result.sizes}, sort_keys=False), end="")
    print("\n".join(result.report()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
