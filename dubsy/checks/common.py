"""Result, report, GDS loading and command line shared by the layout checks."""

from __future__ import annotations

import argparse
import os
from dataclasses import dataclass, field

import klayout.db as kdb


class CheckError(Exception):
    """Input that the check cannot evaluate."""


@dataclass
class Result:
    passed: bool
    lines: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)


class Report:
    def __init__(self, name):
        self.name = name
        self.measured = []
        self.failures = []

    def line(self, text):
        self.measured.append(text)

    def fail(self, text):
        self.failures.append(text)

    def result(self):
        return build_result(self.name, self.measured, self.failures)


def build_result(name, measured, failures):
    passed = not failures
    lines = list(measured) + [f"FAIL {failure}" for failure in failures]
    lines.append(f"{name} PASS" if passed else f"{name} FAIL")
    return Result(passed=passed, lines=lines, failures=list(failures))


def um(value, dbu):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(value * dbu, 3) + 0.0:.3f}"


def point_text(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


def load(gds_path, cell_name):
    path = os.fspath(gds_path)
    if not os.path.isfile(path):
        raise CheckError(f"GDS file not found: {path}")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise CheckError(f"cannot read GDS {path}: {reason}") from None

    top = layout.cell(cell_name)
    if top is None:
        raise CheckError(f"cell {cell_name} not found in {path}")
    return layout, top


def command(argv, prog, description, check):
    """Command line of a check that reads one cell of a GDS against a layer table."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", required=True, help="top cell")
    parser.add_argument("--layers", help="KLayout layer table (.lyp), the kit's by default")
    args = parser.parse_args(argv)

    result = check(args.gds, args.cell, args.layers)
    for line in result.lines:
        print(line)
    return 0 if result.passed else 1
