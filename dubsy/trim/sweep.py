"""The transconductance bench over every code, supply and temperature of a trim row, in one ngspice process."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..benches import __main__ as benches
from ..benches import codes, post

DECK = benches.DECKS / "transconductance.sp"
CELLS = ("dubsy_bias", "dubsy_doublet", "dubsy_quad", "dubsy_loads", "dubsy_mixer")
SWEPT = re.compile(r"\{[^}]*\b(?:vdd|bit\d+)\b[^}]*\}")
SOURCE = re.compile(r"^(V\S+)\s+\S+\s+\S+\s+(?:dc\s+)?\{([^}]*)\}\s*$", re.IGNORECASE)
EXPRESSION = re.compile(r"^[\w\s.*+/()-]+$")
POINT_FILE = "transconductance.dat"


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """One row of the trim table: a MOS corner against a resistor corner, cap_cmim following the resistor."""

    process: str
    res: str

    @property
    def cap(self):
        return self.res

    @property
    def name(self):
        return f"{self.process}_{self.res}"


@dataclass(frozen=True)
class Point:
    vdd: float
    temp: float
    code: int


def swept_sources(deck_text):
    """(element, expression) of every source whose value follows vdd or a trim bit.

    The sweep sets these with alter, which needs no reset, so anything else that follows them would not
    move with the point and is refused.
    """
    found = []
    for line in deck_text.splitlines():
        if line.startswith("*") or not SWEPT.search(line):
            continue
        match = SOURCE.match(line)
        if not match or not EXPRESSION.match(match.group(2)):
            raise SweepError(f"{DECK.name}: '{line.strip()}' follows vdd or a trim bit but is not a plain source "
                             "that the sweep can alter")
        found.append((match.group(1).lower(), match.group(2)))
    if not found:
        raise SweepError(f"{DECK.name}: no source follows vdd or a trim bit")
    return found


def source_value(expression, point):
    names = {"vdd": point.vdd, **{f"bit{bit}": point.code >> bit & 1 for bit in range(8)}}
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except (NameError, SyntaxError, TypeError, ZeroDivisionError) as error:
        raise SweepError(f"cannot evaluate '{expression}' at {point}: {error}") from None


def header(row, first):
    return spice.corner_header(f"trim row {row.name}", row.process, row.res, row.cap, first.temp, first.vdd)


def compose(row, points, plan, includes):
    """The shipped deck with its measurement repeated for each point, each writing its own file."""
    if not points:
        raise SweepError(f"{row.name}: no points to sweep")
    text = benches.compose(DECK, includes, points[0].code, plan)
    before, start, rest = text.partition("\n.control\n")
    control, end, after = rest.partition("\n.endc\n")
    if not start or not end:
        raise SweepError(f"{DECK.name} has no .control block")
    lines = control.splitlines()
    first = next((index for index, line in enumerate(lines) if line.split()[:1] == ["ac"]), None)
    if first is None:
        raise SweepError(f"{DECK.name}: no ac analysis in its control block")
    preamble, measurement = lines[:first], lines[first:]
    if sum(POINT_FILE in line for line in measurement) != 1:
        raise SweepError(f"{DECK.name}: its measurement must write {POINT_FILE} once")
    sources = swept_sources(before)

    body = list(preamble)
    for index, point in enumerate(points):
        body.append(f"* point {index}: {point.vdd:g} V, {point.temp:g} C, code {point.code}")
        body.append(f"option temp={point.temp:g}")
        body += [f"alter {name} dc={source_value(expression, point):.9g}" for name, expression in sources]
        body += [line.replace(POINT_FILE, point_file(index)) for line in measurement]
    return "\n".join([before, ".control", *body, ".endc", after])


def point_file(index):
    return f"point{index}.dat"


def points_of(supplies, temperatures, bits):
    """Every code at every supply and temperature, temperature outermost."""
    return [Point(vdd, temp, code) for temp in temperatures for vdd in supplies for code in range(1 << bits)]


def cells_text(folder):
    parts = []
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        try:
            parts.append(path.read_text())
        except OSError as error:
            raise SweepError(f"cannot read the cell {path}: {error.strerror}") from None
    return "\n".join(parts)


def run_row(row, points, plan, cells, folder):
    """gm in mS at each point of a row, in the order of points."""
    if any(point.code not in codes.CODES for point in points):
        raise SweepError(f"{row.name}: a code outside 0 to {codes.CODES[-1]}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(row, points[0]))
    (folder / "cells.spice").write_text(cells)
    deck = compose(row, points, plan, ["header.spice", "cells.spice"])
    spice.run(deck, folder, "trim")
    readings = []
    for index, point in enumerate(points):
        try:
            gm = post.gm_figures(*post.read_gm(folder / point_file(index), plan.f_rf), plan.gm_target_ms)["gm_ms"]
        except post.PostError as error:
            raise SweepError(f"{row.name}, point {index} ({point}): {error}") from None
        if not math.isfinite(gm):
            raise SweepError(f"{row.name}, point {index}: gm is {gm}")
        readings.append(gm)
    return readings
