"""Choose the folded core's sizes against both ends of the corner set."""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

from .. import plates
from .bias import Choices, TABLE_FINGER_UM
from .core import Core, Corner, Design, evaluate, ratio_sweep, servo_state
from .devices import NMOS, Device, Passives, SizingError

# Device densities of the gain budget study's point f8_chosen, which the sizer keeps: the doublet
# unit device near gm/ID 14, the tails and sinks deep enough to stay above their knee at 0.16 V, the
# fold PMOS wide enough for 0.2 V of headroom and the quad at its study density. Every device is drawn
# in fingers of the tables' 2.5 um, in even counts, because ID/W of a finger depends on its width.
UNIT_DENSITY = 8.1e-6 / 1e-6
TAIL_DENSITY = 2.26e-6 / 1e-6
FOLD_DENSITY = 6.85e-6 / 1e-6
SWITCH_DENSITY = 13.75e-6 / 1e-6
FINGER_UM = 2.5
UNIT_FINGER_UM = FINGER_UM
TAIL_FINGER_UM = FINGER_UM
FOLD_FINGER_UM = FINGER_UM
SWITCH_FINGER_UM = FINGER_UM
RATIO = 5
RATIOS = (3, 4, 5, 6, 7, 8)
DOUBLET_LENGTH_UM = 0.13
TAIL_LENGTH_UM = 0.3
FOLD_LENGTH_UM = 0.2
SWITCH_LENGTH_UM = 0.13
SENSE_WIDTH_UM = 0.5
SENSE_LENGTH_UM = 40.0
LOAD_WIDTH_UM = 2.0
CM_CAP_SIDE_UM = 8.0
RFCM_LEVEL_V = 0.16
LOCM_LEVEL_V = 0.16

# The bleed sources are main devices of the bias cell's PMOS units; one carries about 7.1 uA into an IF node
# at tt (56.6 uA from eight in the committed bias cell), which sets how many, and so how much drain
# capacitance, a bleed current puts on its IF node during the search.
PMOS_UNIT_A = 7.2e-6
BLEED_UNIT_UM = Choices().pmos_unit_fingers * TABLE_FINGER_UM
BLEED_UNIT_LENGTH_UM = Choices().pmos_length_um

# the coupling capacitor may add this fraction of the switch-source impedance in series
COUPLING_FRACTION = 0.09
# least VDS above 2/(gm/ID) of any device in the signal path, at every corner
STACK_MARGIN_V = 0.025
# gm 5 % low after trim costs this much gain
GM_LOW_DB = 20 * math.log10(0.95)

MARGIN_WEIGHT = {"gain": 1.0, "iip3": 1.0, "current": 5.0, "stack": 40.0, "if_low": 1.0, "if_high": 1.0}

TAIL_CURRENTS_MA = (0.8, 0.85, 0.9)
SINK_CURRENTS_MA = (0.22,)
SWITCH_FINGERS = (8,)
# share of the sink current that the bleed sources carry past the loads, and the level under the locm
# replica; both move the switches' VDS at the LO peak against the sinks' VDS at the crossing
BLEED_SHARES = (0.25, 0.35, 0.45)
LOCM_LEVELS_V = (0.04, 0.1)


class Infeasible(SizingError):
    pass


@dataclass
class Candidate:
    design: Design
    gm_target: float
    results: list


def even(count):
    return max(2, 2 * round(count / 2))


def build(tail_ma, sink_ma, lo_amplitude, load_length_um=11.55, if_cap_side_um=27.0, couple_side_um=48.0, ratio=RATIO,
          switch_fingers=None, bleed_share=0.0, locm_level=LOCM_LEVEL_V):
    tail = tail_ma * 1e-3
    sink = sink_ma * 1e-3
    bleed = bleed_share * sink
    bleed_units = max(1, round(bleed / PMOS_UNIT_A)) if bleed > 0 else 0
    unit_fingers = even(tail / (1 + ratio) / UNIT_DENSITY / UNIT_FINGER_UM / 1e-6)
    tail_fingers = even(tail / TAIL_DENSITY / TAIL_FINGER_UM / 1e-6)
    fold_fingers = even(tail / FOLD_DENSITY / FOLD_FINGER_UM / 1e-6)
    sink_fingers = even(sink / TAIL_DENSITY / TAIL_FINGER_UM / 1e-6)
    # quad fingers come in fours for its common-centroid rows
    if switch_fingers is None:
        switch_fingers = max(4, 4 * round(sink / SWITCH_DENSITY / SWITCH_FINGER_UM / 1e-6 / 4))
    return Design(
        ratio=ratio, doublet_length_um=DOUBLET_LENGTH_UM,
        unit_width_um=unit_fingers * UNIT_FINGER_UM, unit_fingers=unit_fingers,
        tail_width_um=tail_fingers * TAIL_FINGER_UM, tail_fingers=tail_fingers, tail_length_um=TAIL_LENGTH_UM,
        fold_width_um=fold_fingers * FOLD_FINGER_UM, fold_fingers=fold_fingers, fold_length_um=FOLD_LENGTH_UM,
        sense_width_um=SENSE_WIDTH_UM, sense_length_um=SENSE_LENGTH_UM, couple_side_um=couple_side_um,
        sink_width_um=sink_fingers * TAIL_FINGER_UM, sink_fingers=sink_fingers, sink_length_um=TAIL_LENGTH_UM,
        switch_width_um=switch_fingers * SWITCH_FINGER_UM, switch_fingers=switch_fingers,
        switch_length_um=SWITCH_LENGTH_UM, load_width_um=LOAD_WIDTH_UM, load_length_um=load_length_um,
        if_cap_side_um=if_cap_side_um, cm_cap_side_um=CM_CAP_SIDE_UM, lo_amplitude=lo_amplitude,
        rfcm_level=RFCM_LEVEL_V, locm_level=locm_level, tail_current=tail, sink_current=sink,
        bleed_current=bleed, bleed_width_um=bleed_units * BLEED_UNIT_UM, bleed_length_um=BLEED_UNIT_LENGTH_UM)


def doublet_gm(design, corner, passives, tables, state):
    core = Core(design, corner, passives, tables=tables)
    op = core.operating_point(state["nbias_vgs"], state["rfcm"], state["locm"])
    inputs, output = core.doublet_sweep(op, span=1e-3, points=3)
    return (output[-1] - output[0]) / (inputs[-1] - inputs[0]), op, core


def tt_state(design, corner, passives, tables):
    """Bias state at tt that gives the tails their design current."""
    core = Core(design, corner, passives, tables=tables)
    level = design.rfcm_level * (corner.temp + 273.15) / 300.15
    finger = Device(NMOS, design.switch_width_um / design.switch_fingers, design.switch_length_um,
                    corner.process, corner.temp, tables)
    nbias = core.tail.vgs_for(design.tail_current, 0.16)
    rfcm = level + core.unit.vgs_for(design.tail_current / (1 + design.ratio), 0.4, level)
    sink = core.sink.current(nbias, 0.2)
    locm = design.locm_level + finger.vgs_for(sink / design.switch_fingers, 0.3, design.locm_level)
    return {"nbias_vgs": nbias, "rfcm": rfcm, "locm": locm, "supply": 0.0}


def gm_target_of(design, reference, passives, tables):
    gm, _, _ = doublet_gm(design, reference, passives, tables, tt_state(design, reference, passives, tables))
    return gm


def coupling_side(design, reference, passives, rf_hz, wiring_source, tables):
    """Coupling capacitor whose reactance is COUPLING_FRACTION of the switch-source impedance at tt."""
    core = Core(design, reference, passives, wiring_source=wiring_source, tables=tables)
    state = tt_state(design, reference, passives, tables)
    op = core.operating_point(state["nbias_vgs"], state["rfcm"], state["locm"])
    elements = core._elements(op, 0.0)
    on, off, sink = elements["on"], elements["off"], elements["sink"]
    omega = 2 * math.pi * rf_hz
    shunt = on["cgs"] + on["csb"] + off["cgs"] + off["csb"] + sink["cdb"] + sink["cgd"] + wiring_source
    switch = abs(on["gm"] + on["gmb"] + on["gds"] + 1j * omega * shunt)
    farad = switch / (COUPLING_FRACTION * omega)
    return round(passives.cmim_side_um(farad, reference.cap), 1)


def if_cap_side(design, reference, passives, aim_hz, wiring_if, tables):
    """IF capacitor that puts the tt corner at its aim, switch and wiring capacitance counted.

    The corner goes as one over the total capacitance on an IF node, so each step rescales the
    differential capacitor, which counts twice on a node, by what the corner is off.
    """
    state = tt_state(design, reference, passives, tables)
    side = design.if_cap_side_um
    for _ in range(6):
        trial = replace(design, if_cap_side_um=side)
        core = Core(trial, reference, passives, wiring_source=0.0, wiring_if=wiring_if, tables=tables)
        op = core.operating_point(state["nbias_vgs"], state["rfcm"], state["locm"], lo="frozen")
        corner = core.if_corner(op)
        if abs(corner / aim_hz - 1) < 2e-4:
            break
        total = 2 * core.if_cap + core.cm_cap + wiring_if + core.bleed_capacitance(op)
        wanted = total * corner / aim_hz
        farad = max(core.if_cap + (wanted - total) / 2, 0.1e-12)
        side = passives.cmim_side_um(farad, reference.cap)
    return round(side, 2)


def corner_result(design, corner, gm_target, passives, tables, options):
    try:
        state = servo_state(design, corner, passives, gm_target, tables=tables, bias_supply=options["bias_supply"])
        result, _, _ = evaluate(design, corner, state, passives, rf_hz=options["rf_hz"], lo_hz=options["lo_hz"],
                                wiring_source=0.0, wiring_if=0.0, tables=tables,
                                linearity_terms=options["linearity"], plate_check=plates.plate_farad(design.couple_side_um))
    except SizingError as error:
        return {"corner": corner.name, "error": str(error)}
    result.pop("terms", None)
    return result


def shape_job(arguments):
    solver, ratio, tail_ma, sink_ma, switch_fingers, bleed_share, locm_level = arguments
    try:
        return solver.shape(tail_ma, sink_ma, switch_fingers, ratio, bleed_share, locm_level)
    except SizingError as error:
        design = build(tail_ma, sink_ma, solver.targets.lo.amplitude, ratio=ratio, switch_fingers=switch_fingers,
                       bleed_share=bleed_share, locm_level=locm_level)
        return Candidate(design, 0.0, [{"corner": "tt", "error": str(error)}])


class Solver:
    def __init__(self, targets, corners, tables="build/gmid", passives="build/gmid/passives.csv", workers=8):
        self.targets = targets
        self.corners = [Corner.of(row) for row in corners]
        self.tables = str(tables)
        self.passives_path = str(passives)
        self.passives = Passives(passives)
        self.workers = workers
        self.reference = Corner("tt", "tt", "typ", "typ", targets.supply.nominal, 27.0)
        self.options = {"rf_hz": targets.rf.frequency, "lo_hz": targets.lo.frequency,
                        "bias_supply": targets.current.bias, "linearity": True}
        self.log = []
        self.short = {}
        self.ratios = (RATIO,)
        self.ratio_rows = {}

    def choose_ratios(self):
        """The K with the best doublet intercept at its worst corner, every K at the same zero-input gm,
        and its two neighbours, which the search then tries in full.

        The doublet alone does not decide K, because a larger K needs more tail current for the same gm,
        and so a longer load or less headroom for the same gain. The sweep runs on the middle of the grid.
        """
        middle = build(TAIL_CURRENTS_MA[len(TAIL_CURRENTS_MA) // 2], SINK_CURRENTS_MA[0], self.targets.lo.amplitude)
        gm_target = gm_target_of(middle, self.reference, self.passives, self.tables)
        for corner in self.corners:
            state = servo_state(middle, corner, self.passives, gm_target, tables=self.tables)
            self.ratio_rows[corner.name] = ratio_sweep(middle, corner, self.passives, state, ratios=RATIOS,
                                                       tables=self.tables)
        worst = {ratio: min(rows[index]["iip3_dbm"] for rows in self.ratio_rows.values())
                 for index, ratio in enumerate(RATIOS)}
        best = max(RATIOS, key=lambda ratio: (round(worst[ratio], 2), -ratio))
        self.ratios = tuple(ratio for ratio in (best - 1, best, best + 1) if ratio in RATIOS)
        return self.ratios, worst

    def evaluate(self, design, linearity=True):
        gm_target = gm_target_of(design, self.reference, self.passives, self.tables)
        options = dict(self.options, linearity=linearity)
        results = [corner_result(design, corner, gm_target, self.passives, self.tables, options)
                   for corner in self.corners]
        return Candidate(design, gm_target, results)

    def shape(self, tail_ma, sink_ma, switch_fingers=None, ratio=RATIO, bleed_share=0.0, locm_level=LOCM_LEVEL_V):
        """Coupling and IF capacitors, then the load length for the gain aim at the worst corner.

        The coupling capacitor is sized with its own bottom plate on the switch source, and the gain aim is
        held with the plates counted and gm 5 % low. The IF capacitor is set on the schematic, because the
        IF margin covers the wiring.
        """
        t = self.targets
        design = build(tail_ma, sink_ma, t.lo.amplitude, ratio=ratio, switch_fingers=switch_fingers,
                       bleed_share=bleed_share, locm_level=locm_level)
        plate = plates.plate_farad(design.couple_side_um)
        design = replace(design, couple_side_um=coupling_side(design, self.reference, self.passives, t.rf.frequency,
                                                              plate, self.tables))
        aim = t.if_corner.aim
        for _ in range(4):
            design = replace(design, if_cap_side_um=if_cap_side(design, self.reference, self.passives, aim, 0.0,
                                                                self.tables))
            candidate = self.evaluate(design, linearity=False)
            if any("error" in result for result in candidate.results):
                return candidate
            # move the tt aim so that both ends of the window keep the same ratio of margin
            lowest = min(result["if_corner_mhz"] for result in candidate.results) * 1e6
            highest = max(result["if_corner_mhz"] for result in candidate.results) * 1e6
            aim *= math.sqrt(t.if_corner.minimum * t.if_corner.maximum / (lowest * highest))
            worst_gain = min(result["gain_plates_db"] for result in candidate.results) + GM_LOW_DB
            scale = 10 ** ((t.gain.aim - worst_gain) / 20)
            if abs(scale - 1) < 0.002 and abs(lowest * highest / (t.if_corner.minimum * t.if_corner.maximum) - 1) < 0.002:
                break
            load = self.passives.rppd_ohm(design.load_width_um, design.load_length_um, "typ", 27) * scale
            design = replace(design, load_length_um=round(
                self.passives.rppd_length_um(load, design.load_width_um, "typ", 27), 2))
        design = replace(design, if_cap_side_um=if_cap_side(design, self.reference, self.passives, aim, 0.0,
                                                            self.tables))
        return self.evaluate(design)

    def limits(self, with_margins=True):
        """Each constraint: its figure, whether its worst corner is the lowest, its bound, unit and row.

        Every bound but the stack's is the specification's row moved inward by the target sheet's margin
        (the row itself without_margins); the gain is read with the coupling capacitors' bottom plates on
        the switch sources and gm 5 % low.
        """
        t = self.targets
        m = t.margins if with_margins else t.margins.model_copy(
            update={"gain": 0.0, "iip3": 0.0, "if_corner": 0.0, "current": 0.0})
        return {
            "gain": ("gain_plates_db", True, t.gain.minimum + m.gain, "dB with the plates and gm 5 % low", "gain"),
            "iip3": ("iip3_dbm", True, t.iip3.minimum + m.iip3, "dBm", "iip3"),
            "current": ("idd_ma", False, (t.current.budget - m.current) * 1e3, "mA", "current"),
            "stack": ("stack_margin_v", True, STACK_MARGIN_V, "V", "stack"),
            "if_low": ("if_corner_mhz", True, t.if_corner.minimum * (1 + m.if_corner) / 1e6, "MHz", "if_corner"),
            "if_high": ("if_corner_mhz", False, t.if_corner.maximum * (1 - m.if_corner) / 1e6, "MHz", "if_corner"),
        }

    def worst(self, candidate, name):
        """The corner result that binds a constraint, and its figure as the constraint reads it."""
        key, lowest, _, _, _ = self.limits()[name]
        pick = min if lowest else max
        result = pick(candidate.results, key=lambda item: item[key])
        return result, result[key] + (GM_LOW_DB if name == "gain" else 0.0)

    def margins(self, candidate):
        """Margin of every constraint at its worst corner, in the constraint's unit."""
        errors = [result for result in candidate.results if "error" in result]
        if errors:
            return {"error": errors[0]["error"], "corner": errors[0]["corner"]}
        margins = {}
        for name, (_, lowest, limit, _, _) in self.limits().items():
            _, value = self.worst(candidate, name)
            margins[name] = value - limit if lowest else limit - value
        return margins

    def solve(self):
        self.floor()
        self.choose_ratios()
        grid = [(self, ratio, tail_ma, sink_ma, fingers, share, level) for ratio in self.ratios
                for tail_ma in TAIL_CURRENTS_MA for sink_ma in SINK_CURRENTS_MA for fingers in SWITCH_FINGERS
                for share in BLEED_SHARES for level in LOCM_LEVELS_V]
        with ProcessPoolExecutor(max_workers=self.workers) as pool:
            shaped = list(pool.map(shape_job, grid))
        candidates = []
        for (_, _, tail_ma, sink_ma, _, _, _), candidate in zip(grid, shaped):
            margins = self.margins(candidate)
            self.log.append((tail_ma, sink_ma, candidate, margins))
            candidates.append((candidate, margins))
        feasible = [(candidate, margins) for candidate, margins in candidates
                    if "error" not in margins and all(value >= 0 for value in margins.values())]
        if not feasible:
            # the margins are asked for, the rows are not negotiable: take the candidate that comes closest
            # to the margins among those that meet every row, and say which margins fall short
            slack = self.slack()
            feasible = [(candidate, margins) for candidate, margins in candidates if "error" not in margins
                        and all(value + slack[name] >= 0 for name, value in margins.items())]
            if not feasible:
                raise Infeasible(self.binding(candidates))
            chosen, margins = max(feasible, key=lambda item: self.score(item[1]))
            self.short = {name: value for name, value in margins.items() if value < 0}
            return chosen
        return max(feasible, key=lambda item: self.score(item[1]))[0]

    def slack(self):
        """How far each constraint's bound lies inside its row: the target sheet's margin in its unit."""
        rows = self.limits(with_margins=False)
        return {name: abs(bound - rows[name][2]) for name, (_, _, bound, _, _) in self.limits().items()}

    @staticmethod
    def score(margins):
        """The smallest margin, each row weighed so that about 1 dB, 1 MHz, 0.2 mA and 25 mV count alike."""
        return min(margins[name] * MARGIN_WEIGHT[name] for name in MARGIN_WEIGHT)

    def floor(self):
        """Stop early when the smallest core of the search draws more than the budget at tt."""
        t = self.targets
        least = 2 * (min(TAIL_CURRENTS_MA) + min(SINK_CURRENTS_MA)) * 1e-3 + t.current.bias
        if least > t.current.budget:
            raise Infeasible(f"the target sheet cannot be met: current binds, the smallest core of the search "
                             f"({min(TAIL_CURRENTS_MA):g} mA tails, {min(SINK_CURRENTS_MA):g} mA sinks) with the "
                             f"bias part draws {least * 1e3:.3g} mA at tt against the budget of "
                             f"{t.current.budget * 1e3:g} mA")

    def binding(self, candidates):
        """Name the constraint that fails on the candidate that comes closest to the target sheet."""
        scored = []
        for candidate, margins in candidates:
            if "error" in margins:
                continue
            worst = min(MARGIN_WEIGHT, key=lambda name: margins[name] * MARGIN_WEIGHT[name])
            scored.append((margins[worst] * MARGIN_WEIGHT[worst], worst, candidate, margins))
        if not scored:
            first = candidates[0][1]
            return f"no candidate could be evaluated: {first['error']}"
        _, name, candidate, margins = max(scored, key=lambda item: item[0])
        result, value = self.worst(candidate, name)
        _, _, limit, unit, row = self.limits()[name]
        return (f"the target sheet cannot be met: {row} binds, {value:.3g} {unit} at {result['corner']} against "
                f"{limit:g} {unit.split()[0]}, on the closest candidate (tails {candidate.design.tail_current * 1e3:.2f} mA, "
                f"sinks {candidate.design.sink_current * 1e3:.2f} mA) of {len(candidates)}")
