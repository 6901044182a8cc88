"""LVS with the kit's KLayout deck (run_lvs.py, deep mode), judged from its lvsdb."""

import argparse
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit import KitError, tech_path

# Generous guard against a hung KLayout; the quad takes about 6 s.
RUN_TIMEOUT_S = 900


@dataclass
class Result:
    cell: str
    passed: bool = False
    lines: list = field(default_factory=list)

    def fail(self, text):
        self.passed = False
        self.lines.append(f"FAIL {text}")


def deck():
    return tech_path("klayout", "tech", "lvs", "run_lvs.py", what="the kit's LVS deck")


def judge(lvsdb, cell):
    """Read the comparison back. Every circuit pair must match and none may be one-sided."""
    result = Result(cell)
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        result.fail(f"{cell}: no LVS database at {lvsdb}")
        return result
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as error:  # klayout raises RuntimeError with the parser's text
        result.fail(f"{cell}: LVS database {lvsdb} does not read: {error}")
        return result
    xref = lvs.xref()
    if xref is None:
        result.fail(f"{cell}: LVS database {lvsdb} holds no comparison")
        return result

    pairs = list(xref.each_circuit_pair())
    if not pairs:
        result.fail(f"{cell}: LVS database {lvsdb} compares no circuit")
        return result
    matched = {db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning}
    top_seen = False
    result.passed = True
    for pair in pairs:
        layout, schematic = pair.first(), pair.second()
        name = (layout or schematic).name
        top_seen |= name == cell
        if layout is None or schematic is None:
            side = "schematic" if layout is None else "layout"
            result.fail(f"{name}: circuit only in the {side}")
            continue
        devices = list(xref.each_device_pair(pair))
        nets = list(xref.each_net_pair(pair))
        pins = list(xref.each_pin_pair(pair))
        bad = [item for item in devices + nets + pins if item.status() not in matched]
        if pair.status() not in matched or bad:
            result.fail(f"{name}: netlists differ, {len(bad)} of {len(devices) + len(nets) + len(pins)} "
                        f"devices, nets and pins unmatched")
            for item in bad[:10]:
                first, second = item.first(), item.second()
                label = lambda obj: "-" if obj is None else (obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name())
                result.lines.append(f"     layout {label(first)} against schematic {label(second)}")
        else:
            result.lines.append(f"{name}: {len(devices)} devices, {len(nets)} nets and {len(pins)} pins match")
    if not top_seen:
        result.fail(f"{cell}: the top cell is not among the compared circuits")
    return result


def run(gds, netlist, cell, run_dir):
    result = Result(cell)
    gds, netlist, run_dir = Path(gds), Path(netlist), Path(run_dir)
    for path, what in ((gds, "layout"), (netlist, "schematic netlist")):
        if not path.is_file():
            result.fail(f"{cell}: {what} {path} is missing")
            return result
    try:
        script = deck()
    except KitError as error:
        result.fail(str(error))
        return result
    # run_lvs.py names its database after the layout file up to the first dot, not after the cell
    lvsdb = run_dir / f"{gds.name.split('.')[0]}.lvsdb"
    try:
        run_dir.mkdir(parents=True, exist_ok=True)
        lvsdb.unlink(missing_ok=True)
    except OSError as error:
        result.fail(f"{cell}: cannot make the run folder {run_dir} or clear its database: {error}")
        return result
    command = [sys.executable, str(script), f"--layout={gds.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", "--run_mode=deep"]
    log = run_dir / "run_lvs.log"
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as error:
        result.fail(f"{cell}: could not start the LVS deck: {error}")
        return result
    except subprocess.TimeoutExpired:
        result.fail(f"{cell}: the LVS deck ran past {RUN_TIMEOUT_S} s, see {log}")
        return result
    if done.returncode != 0:
        result.fail(f"{cell}: run_lvs.py exited {done.returncode}, see {log}")
        return result
    # run_lvs.py exits 0 on a mismatch too, so the verdict comes from the database
    judged = judge(lvsdb, cell)
    judged.lines.insert(0, f"klayout_lvs {cell}: {gds} against {netlist}, deep mode")
    return judged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.checks.klayout_lvs")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True, help="CDL view with M devices")
    parser.add_argument("--run-dir", required=True)
    args = parser.parse_args(argv)

    result = run(args.gds, args.netlist, args.cell, args.run_dir)
    for line in result.lines:
        print(line)
    print(f"klayout_lvs {args.cell} {'PASS' if result.passed else 'FAIL'}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
