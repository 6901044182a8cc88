"""python -m dubsy.benches NAME: one bench of dubsy_mixer at the corner that signoff names."""

import argparse
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

from .. import sizes, spice, targets
from . import codes, post

DECKS = Path(__file__).resolve().parents[2] / "benches"
SIZES = Path("design/sizes.yaml")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_RES")


class BenchError(RuntimeError):
    pass


def compose(path, includes, code, plan):
    """The plain deck with the included files, the trim bits and the plan's levels after its title."""
    if code not in codes.CODES:
        raise BenchError(f"trim code {code} is outside 0 to {codes.CODES[-1]}")
    try:
        title, _, body = path.read_text().partition("\n")
    except OSError as error:
        raise BenchError(f"cannot read the deck {path}: {error.strerror}") from None
    bits = " ".join(f"bit{bit}={code >> bit & 1}" for bit in range(4))
    levels = " ".join(f"{key}={value:.9g}" for key, value in plan.parameters().items())
    return "\n".join([
        title,
        *(f'.include "{include}"' for include in includes),
        f"* trim code {code}",
        f".param {bits}",
        f".param {levels}",
        body,
    ])


def plan_of(sheet, sizes_path=SIZES):
    """Levels and frequencies of the target sheet, with the gm target of the sizes."""
    return replace(post.Plan.from_targets(targets.load(sheet)), gm_target_ms=sizes.gm_target_ms(sizes_path))


def run(name, environment, sheet="targets/mixer.yaml", table=codes.TABLE, sizes_path=SIZES):
    missing = [key for key in ENVIRONMENT if not environment.get(key)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them for each corner")
    code = codes.trim_code(environment["SIGNOFF_PROCESS"], environment["SIGNOFF_RES"], table)
    plan = plan_of(sheet, sizes_path)
    folder = Path(environment["SIGNOFF_DIR"])
    includes = [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]]
    deck = compose(DECKS / f"{name}.sp", includes, code, plan)
    spice.run(deck, folder, name)
    figures = post.READERS[name](folder, plan)
    figures["trim_code"] = code
    return figures


def lines(figures):
    """name = value lines, one for each value of a figure that holds several."""
    printed = []
    for key, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            if isinstance(item, float) and not math.isfinite(item):
                raise BenchError(f"{key} is {item}")
            printed.append(f"{key} = {item:.6g}" if isinstance(item, float) else f"{key} = {item}")
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.benches")
    parser.add_argument("bench", choices=sorted(post.READERS))
    parser.add_argument("--post", metavar="DIR", help="read the files that a run left in DIR, and run nothing")
    parser.add_argument("--targets", default="targets/mixer.yaml")
    args = parser.parse_args(argv)

    try:
        if args.post:
            figures = post.READERS[args.bench](args.post, plan_of(args.targets))
        else:
            figures = run(args.bench, os.environ, args.targets)
        printed = lines(figures)
    except (BenchError, codes.CodeError, post.PostError, sizes.SizesError, spice.SpiceError,
            targets.TargetError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
