"""python -m dubsy size: size the mixer from its target sheet."""

import argparse
import csv
import math
import sys
from pathlib import Path

import yaml

from .. import plates
from .. import targets as target_sheet
from . import bias as bias_cell
from .core import Corner, Design, evaluate
from .devices import Passives, SizingError
from .solve import MARGIN_WEIGHT, Infeasible, Solver, tt_state

COLUMNS = ("corner", "process", "res", "cap", "vdd", "temp", "code", "gain_db", "idd_ma", "iip3_dbm", "nf_db",
           "switch_ratio", "if_corner_mhz", "bench_gm_ms", "stack_margin_v", "stack_device", "tail_ma", "quad_ma",
           "bleed_ma", "if_level_v", "switch_margin_v", "bleed_margin_v", "if_swing_v", "iip3_doublet_dbm", "iip3_division_dbm", "iip3_quad_dbm",
           "iip3_swing_dbm", "gain_plates_db", "gain_wired_db", "iip3_wired_dbm", "if_corner_wired_mhz", "unmet")


def core_sizes(design, reference_result, vdd):
    return {
        "doublet": {"ratio": design.ratio, "length_um": design.doublet_length_um,
                    "unit_width_um": design.unit_width_um, "unit_fingers": design.unit_fingers,
                    "large_width_um": design.large_width_um, "large_fingers": design.large_fingers},
        "tails": {"width_um": design.tail_width_um, "fingers": design.tail_fingers,
                  "length_um": design.tail_length_um, "current_ma": round(reference_result["tail_ma"], 4)},
        "fold": {"width_um": design.fold_width_um, "fingers": design.fold_fingers, "length_um": design.fold_length_um,
                 "sense_width_um": design.sense_width_um, "sense_length_um": design.sense_length_um},
        "coupling": {"side_um": design.couple_side_um},
        "sinks": {"width_um": design.sink_width_um, "fingers": design.sink_fingers,
                  "length_um": design.sink_length_um, "current_ma": round(reference_result["quad_ma"], 4)},
        "quad": {"switch_width_um": design.switch_width_um, "fingers": design.switch_fingers,
                 "length_um": design.switch_length_um},
        "loads": {"width_um": design.load_width_um, "length_um": design.load_length_um,
                  "if_cap_side_um": design.if_cap_side_um, "cm_cap_side_um": design.cm_cap_side_um},
        "bleed": {"current_ma": round(reference_result["bleed_ma"], 4),
                  "drop_v": round(vdd - reference_result["if_level_v"], 4)},
        "levels": {"rfcm_level_v": design.rfcm_level, "rfcm_level_ptat": True, "locm_level_v": design.locm_level},
    }


def design_of(sizes, lo_amplitude=None):
    """The core's Design from the blocks of design/sizes.yaml, the inverse of core_sizes."""
    doublet, tails, fold, sinks, quad, loads, levels = (
        sizes[block] for block in ("doublet", "tails", "fold", "sinks", "quad", "loads", "levels"))
    bleed_ma = sizes["bleed"]["current_ma"]
    units = sizes["bias"]["mirror"]["units"]["bleed"]
    unit = sizes["bias"]["mirror"]["unit"]
    return Design(
        ratio=doublet["ratio"], doublet_length_um=doublet["length_um"], unit_width_um=doublet["unit_width_um"],
        unit_fingers=doublet["unit_fingers"], tail_width_um=tails["width_um"], tail_fingers=tails["fingers"],
        tail_length_um=tails["length_um"], fold_width_um=fold["width_um"], fold_fingers=fold["fingers"],
        fold_length_um=fold["length_um"], sense_width_um=fold["sense_width_um"],
        sense_length_um=fold["sense_length_um"], couple_side_um=sizes["coupling"]["side_um"],
        sink_width_um=sinks["width_um"], sink_fingers=sinks["fingers"], sink_length_um=sinks["length_um"],
        switch_width_um=quad["switch_width_um"], switch_fingers=quad["fingers"], switch_length_um=quad["length_um"],
        load_width_um=loads["width_um"], load_length_um=loads["length_um"], if_cap_side_um=loads["if_cap_side_um"],
        cm_cap_side_um=loads["cm_cap_side_um"],
        lo_amplitude=sizes["lo_amplitude_v"] if lo_amplitude is None else lo_amplitude,
        rfcm_level=levels["rfcm_level_v"], locm_level=levels["locm_level_v"],
        tail_current=tails["current_ma"] * 1e-3, sink_current=sinks["current_ma"] * 1e-3,
        bleed_current=bleed_ma * 1e-3, bleed_width_um=units * unit["width_um"],
        bleed_length_um=unit["length_um"])


def unmet(result, targets):
    misses = []
    if result["gain_db"] < targets.gain.minimum:
        misses.append(f"gain {result['gain_db']:.2f} dB")
    if result["iip3_dbm"] < targets.iip3.minimum:
        misses.append(f"iip3 {result['iip3_dbm']:.2f} dBm")
    if result["idd_ma"] > targets.current.budget * 1e3:
        misses.append(f"current {result['idd_ma']:.3f} mA")
    if not targets.if_corner.minimum / 1e6 <= result["if_corner_mhz"] <= targets.if_corner.maximum / 1e6:
        misses.append(f"if_corner {result['if_corner_mhz']:.2f} MHz")
    return " ".join(misses)


def state_of(point):
    return {"nbias_vgs": point.nbias_vgs, "rfcm": point.rfcm, "locm": point.locm, "supply": point.supply_a,
            "bleed": point.bleed_a}


def predict(design, corners, bias, targets, passives, tables):
    """Every figure at every corner with the bias cell at the code its row picks.

    The figures are those of the schematic, which the benches read. The wired figures add the coupling
    capacitors' bottom plates and the target sheet's wiring allowance, as a first look at extraction.
    """
    plate = plates.plate_farad(design.couple_side_um)
    rows = []
    for corner in corners:
        code = bias.row(corner.process, corner.res)[0]
        point = bias.currents(corner.as_dict(), code)
        result, _, _ = evaluate(design, corner, state_of(point), passives, rf_hz=targets.rf.frequency,
                                lo_hz=targets.lo.frequency, wiring_source=0.0, wiring_if=0.0, tables=tables,
                                plate_check=plate)
        result.pop("terms", None)
        wired, _, _ = evaluate(design, corner, state_of(point), passives, rf_hz=targets.rf.frequency,
                               lo_hz=targets.lo.frequency, wiring_source=targets.wiring.switch_source,
                               wiring_if=targets.wiring.if_node, tables=tables, plate=plate)
        result.update({"gain_wired_db": wired["gain_db"], "iip3_wired_dbm": wired["iip3_dbm"],
                       "if_corner_wired_mhz": wired["if_corner_mhz"]})
        result.update({"process": corner.process, "res": corner.res, "cap": corner.cap, "vdd": corner.vdd,
                       "temp": corner.temp, "code": code})
        result["unmet"] = unmet(result, targets)
        rows.append(result)
    return rows


def write_csv(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {command}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_cell(row[column]) for column in COLUMNS])


def _cell(value):
    if isinstance(value, float):
        return "" if math.isnan(value) else f"{value:.4g}"
    return value


def write_sizes(path, sizes, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = yaml.safe_dump(sizes, sort_keys=False, default_flow_style=False)
    path.write_text(f"# generated by {command}\n{text}")


def _round(value):
    if isinstance(value, dict):
        return {key: _round(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_round(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def print_search(solver):
    print(f"size: search of {len(solver.log)} candidates (K, tail mA, sink mA, switch um: score or first error)")
    for tail_ma, sink_ma, candidate, margins in solver.log:
        if "error" in margins:
            score = f"error at {margins['corner']}: {margins['error']}"
        else:
            weakest = min(MARGIN_WEIGHT, key=lambda name: margins[name] * MARGIN_WEIGHT[name])
            score = f"{Solver.score(margins):+.2f} ({weakest})"
        print(f"  K {candidate.design.ratio} {tail_ma:.2f} {sink_ma:.2f} {candidate.design.switch_width_um:4.1f} "
              f"bleed {candidate.design.bleed_current * 1e3:.3f} locm level {candidate.design.locm_level:g}: {score}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy size")
    parser.add_argument("--targets", required=True)
    parser.add_argument("--limits", default="signoff/mixer.limits.toml")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--passives", default="build/gmid/passives.csv")
    parser.add_argument("--sizes", default="design/sizes.yaml")
    parser.add_argument("--report", default="reports/sizing.csv")
    parser.add_argument("--ratio-report", default="reports/doublet_ratio.csv")
    parser.add_argument("--workers", type=int, default=8)
    args = parser.parse_args(argv)
    command = f"python -m dubsy size --targets {args.targets}"

    try:
        targets = target_sheet.load(args.targets, limits=args.limits)
        corner_rows = target_sheet.spec_corners(args.limits)
    except target_sheet.TargetError as error:
        print(f"size: {error}", file=sys.stderr)
        return 2

    solver = None
    try:
        solver = Solver(targets, corner_rows, tables=args.tables, passives=args.passives, workers=args.workers)
        chosen = solver.solve()
        design = chosen.design
        passives = Passives(args.passives)
        reference = solver.reference
        reference_result, _, _ = evaluate(design, reference, tt_state(design, reference, passives, args.tables),
                                          passives, wiring_source=0.0, wiring_if=0.0, tables=args.tables,
                                          linearity_terms=False)
        sizes = core_sizes(design, reference_result, reference.vdd)
        bias = bias_cell.size_bias(sizes, corner_rows, tables=args.tables, passives=args.passives,
                                   trim_bits=targets.trim.bits, trim_reach=targets.trim.reach)
        corners = [Corner.of(row) for row in corner_rows]
        rows = predict(design, corners, bias, targets, passives, args.tables)
        tt_code = bias.row("tt", "typ")[0]
        tt_point = bias.currents(reference.as_dict(), tt_code)
        nominal, _, _ = evaluate(design, reference, state_of(tt_point), passives, rf_hz=targets.rf.frequency,
                                 lo_hz=targets.lo.frequency, wiring_source=0.0, wiring_if=0.0, tables=args.tables,
                                 linearity_terms=False)
    except Infeasible as error:
        if solver is not None:
            print_search(solver)
        print(f"size: {error}", file=sys.stderr)
        return 1
    except (SizingError, bias_cell.BiasError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    sizes = {"gm_target_ms": nominal["bench_gm_ms"], "lo_amplitude_v": design.lo_amplitude, **sizes,
             "bias": bias.sizes}
    write_sizes(args.sizes, _round(sizes), command)
    write_csv(args.report, rows, command)
    ratio_path = Path(args.ratio_report)
    ratio_path.parent.mkdir(parents=True, exist_ok=True)
    with open(ratio_path, "w", newline="") as stream:
        stream.write(f"# generated by {command}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(("corner", "ratio", "tail_ma", "gm_ms", "flat_mv", "iip3_dbm"))
        for corner, sweep in solver.ratio_rows.items():
            for row in sweep:
                writer.writerow([corner, row["ratio"], f"{row['tail_ma']:.4g}", f"{row['gm_ms']:.4g}",
                                 f"{row['flat_mv']:.4g}", f"{row['iip3_dbm']:.4g}"])

    print_search(solver)
    worst = {}
    for sweep in solver.ratio_rows.values():
        for row in sweep:
            worst[row["ratio"]] = min(worst.get(row["ratio"], math.inf), row["iip3_dbm"])
    print("size: doublet intercept at its worst corner, same gm: "
          + ", ".join(f"K = {ratio} {value:+.1f} dBm" for ratio, value in worst.items())
          + f"; the search tried K = {', '.join(str(ratio) for ratio in solver.ratios)} and took K = {design.ratio}")
    print(f"size: tails {design.tail_current * 1e3:.2f} mA, sinks {design.sink_current * 1e3:.2f} mA, "
          f"bleed {design.bleed_current * 1e3:.3f} mA a node, locm level {design.locm_level:g} V, "
          f"load {design.load_length_um:g} um, IF capacitor {design.if_cap_side_um:g} um, "
          f"gm target {nominal['bench_gm_ms']:.3f} mS at tt, 27 C, {targets.supply.nominal:g} V (code {tt_code})")
    for name, value in solver.short.items():
        _, _, limit, unit, row = solver.limits()[name]
        print(f"size: MARGIN SHORT {name}: the chosen candidate's worst corner lies {-value:.3g} {unit.split()[0]} short "
              f"of {limit:g} {unit.split()[0]}, the {row} row with the target sheet's margin; the row itself is met")
    for line in bias.report():
        print(f"size: {line}")
    for row in rows:
        print(f"size: {row['corner']:<18} code {row['code']:>2}  gain {row['gain_db']:6.2f} dB  "
              f"IIP3 {row['iip3_dbm']:6.2f} dBm  idd {row['idd_ma']:.3f} mA  IF {row['if_corner_mhz']:5.2f} MHz  "
              f"quad {row['quad_ma']:.3f} mA  stack {row['stack_margin_v'] * 1e3:5.1f} mV ({row['stack_device']})"
              + (f"  UNMET {row['unmet']}" if row["unmet"] else ""))
    print(f"size: wrote {args.sizes}, {args.report} and {args.ratio_report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
