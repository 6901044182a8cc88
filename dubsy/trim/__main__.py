"""python -m dubsy.trim: the trim table from the transconductance bench on the whole block."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import sizes, spice, targets
from ..benches import __main__ as benches
from ..benches import codes
from . import pick, sweep, table


class TrimError(RuntimeError):
    pass


def rows_of(sheet):
    missing = [res for res in sheet.corners.res if res not in sheet.corners.cap]
    if missing:
        raise TrimError(f"corners.cap has no {', '.join(missing)}, which the rows with that res corner take")
    return [sweep.Row(process, res) for process in sheet.corners.process for res in sheet.corners.res]


def _run(job):
    row, points, plan, cells, runs = job
    return sweep.run_row(row, points, plan, cells, Path(runs) / row.name)


def simulate(rows, sheet, plan, cells, runs, workers):
    """Report rows: gm in mS of every row and code at each supply and temperature."""
    bits = sheet.trim.bits
    points = sweep.points_of(sheet.corners.vdd, sheet.corners.temp, bits)
    jobs = [(row, points, plan, cells, runs) for row in rows]
    with ProcessPoolExecutor(max(1, workers)) as pool:
        readings = list(pool.map(_run, jobs))

    report = []
    for row, gm in zip(rows, readings):
        for code in range(1 << bits):
            values = {table.point_column(point.vdd, point.temp): f"{reading:.6g}"
                      for point, reading in zip(points, gm) if point.code == code}
            report.append({"process": row.process, "res": row.res, "code": code, **values})
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.trim")
    parser.add_argument("--targets", default="targets/mixer.yaml")
    parser.add_argument("--limits", default="signoff/mixer.limits.toml")
    parser.add_argument("--sizes", default=str(benches.SIZES))
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default=str(codes.TABLE))
    parser.add_argument("--report", default="reports/trim_search.csv")
    parser.add_argument("--runs", default="build/trim")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="rows run at once (default: the cores this process may use)")
    parser.add_argument("--judge", action="store_true", help="judge the sweep of --report again, and run nothing")
    args = parser.parse_args(argv)
    command = "python -m dubsy.trim (make trim)"

    try:
        sheet = targets.load(args.targets, limits=args.limits)
        plan = benches.plan_of(args.targets, args.sizes)
        rows = rows_of(sheet)
        bits = sheet.trim.bits
        if 1 << bits != len(codes.CODES):
            raise TrimError(f"trim.bits is {bits}; the block has four trim inputs")
        supplies, temperatures = sheet.corners.vdd, sheet.corners.temp
        if not args.judge:
            report = simulate(rows, sheet, plan, sweep.cells_text(args.cells), args.runs, args.workers)
            for entry in report:
                readings = [float(value) for key, value in entry.items() if key.startswith("gm_ms_")]
                entry["worst_error_pct"] = f"{pick.worst([table.error_pct(gm, plan.gm_target_ms) for gm in readings]):.3f}"
            table.write(args.report, table.report_fields(supplies, temperatures), report, command)
        found = table.read_sweep(args.report, rows, supplies, temperatures, bits, plan.gm_target_ms)
    except (TrimError, table.TableError, sweep.SweepError, sizes.SizesError, spice.SpiceError,
            targets.TargetError, benches.BenchError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    window = 100 * sheet.trim.window
    entries = []
    for row in rows:
        entry = table.judge(row, found[row.name], bits, window)
        entries.append(entry)
        print(f"trim: {row.name:<7} code {entry['code']:>2}  gm error {entry['low_error_pct']:>7} to "
              f"{entry['high_error_pct']:>7} %  {entry['status']}; search code {entry['search_code']} "
              f"after {entry['search_evaluations']} of {1 << bits} codes")
        if entry["status"] != "inside":
            print(f"trim: OUTSIDE {row.name}: no code brings every supply and temperature inside +-{window:g} %; "
                  f"code {entry['code']} leaves {entry['worst_error_pct']} % ({entry['status']})")
        if entry["search_code"] != entry["code"]:
            print(f"trim: MISS {row.name}: the search takes code {entry['search_code']}, the exhaustive sweep "
                  f"{entry['code']}")
    table.write(args.out, table.TABLE_FIELDS, entries, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
