"""python -m dubsy.gmid: build the gm/ID and passive tables, and look them up."""

import argparse
import shlex
import sys
from pathlib import Path

from ..kit import KitError
from ..wiring import number
from . import check, sweep, table

UNITS = dict(table.AXIS_UNITS, **{name: unit for name, (unit, _) in sweep.QUANTITIES.items()})


def _value(text):
    try:
        return number(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None


def _command(argv):
    return "python -m dubsy.gmid " + shlex.join(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m dubsy.gmid")
    verbs = parser.add_subparsers(dest="verb", required=True)

    build = verbs.add_parser("sweep", help="run one device, corner and temperature into a table")
    build.add_argument("--device", required=True)
    build.add_argument("--corner", required=True)
    build.add_argument("--temp", type=_value, required=True, help="degrees C")
    build.add_argument("--out", required=True)
    build.add_argument("--run-dir", help="ngspice folder (default: beside the table)")

    passive = verbs.add_parser("passives", help="rppd and cap_cmim at their corners")
    passive.add_argument("--out", required=True)
    passive.add_argument("--run-dir", help="ngspice folder (default: beside the table)")

    ask = verbs.add_parser("lookup", help="interpolate the table at one point")
    ask.add_argument("--device", required=True)
    ask.add_argument("--corner", required=True)
    ask.add_argument("--temp", type=_value, required=True, help="degrees C")
    ask.add_argument("--l", type=_value, required=True, help="channel length, such as 0.13u")
    bias = ask.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=_value)
    bias.add_argument("--gm-id", type=_value, help="find VGS for this gm/ID (1/V)")
    ask.add_argument("--vds", type=_value, required=True)
    ask.add_argument("--vsb", type=_value, default=0.0)
    ask.add_argument("--tables", default=str(table.DEFAULT_FOLDER))

    held = verbs.add_parser("check", help="hold lookups against ngspice runs of sized devices")
    held.add_argument("--tables", default=str(table.DEFAULT_FOLDER))
    held.add_argument("--out", required=True)
    held.add_argument("--run-dir", help="ngspice folder (default: runs/check under the tables)")

    plot = verbs.add_parser("plot", help="gm/ID against ID/W at the three model corners")
    plot.add_argument("--tables", default=str(table.DEFAULT_FOLDER))
    plot.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        if args.verb == "sweep":
            out = Path(args.out)
            run_dir = Path(args.run_dir) if args.run_dir else out.parent / "runs" / out.stem
            sweep.build(args.device, args.corner, args.temp, out, run_dir, command=_command(argv))
            print(f"gmid: {out}")
        elif args.verb == "passives":
            from . import passives
            out = Path(args.out)
            run_dir = Path(args.run_dir) if args.run_dir else out.parent / "runs" / out.stem
            passives.build(out, run_dir, command=_command(argv))
            print(f"gmid: {out}")
        elif args.verb == "lookup":
            found = table.load(args.device, args.corner, args.temp, args.tables)
            if args.gm_id is not None:
                values = found.at_gm_id(args.gm_id, args.l, args.vds, args.vsb)
            else:
                values = found.point(args.l, args.vgs, args.vds, args.vsb)
            for name, value in values.items():
                print(f"{name} = {value:.6g}  {UNITS[name]}")
        elif args.verb == "check":
            run_dir = Path(args.run_dir) if args.run_dir else Path(args.tables) / "runs" / "check"
            passed = check.report(args.tables, run_dir, args.out, command=_command(argv))
            print(Path(args.out).read_text(), end="")
            if not passed:
                return 1
        elif args.verb == "plot":
            from . import plot as plotting
            plotting.draw(args.tables, args.out, command=_command(argv))
            print(f"gmid: {args.out}")
    except (sweep.SweepError, table.TableError, check.CheckError, KitError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
