"""rppd and cap_cmim at the kit's resistor and capacitor corners, one ngspice process a corner."""

import csv
import io
import math
import re
from pathlib import Path

import jinja2
import numpy as np

from .. import spice
from ..kit import KitError, tech_path
from .sweep import SweepError

CORNERS = ("typ", "bcs", "wcs")
TEMPS_C = (-45.0, 27.0, 85.0)
REFERENCE_C = 27.0
CAP_TEMP_C = 27.0

# rsh and rend come from a line through R against L/W at the width of the mixer loads.
# r_ratio is taken on one load-sized resistor, ends included.
RPPD_WIDTH_UM = 2.0
RPPD_LENGTHS_UM = (4.0, 8.0, 16.0, 32.0)
RATIO_W_UM = 2.0
RATIO_L_UM = 10.0

# A 10 mV drive keeps the bias dependence of the r3_cmc body (depletion, velocity
# saturation) out of the fit.
DRIVE_V = 0.01

# three squares and a 1:4 rectangle, so that perimeter does not simply follow area
CMIM_SIZES_UM = ((10.0, 10.0), (20.0, 20.0), (40.0, 40.0), (10.0, 40.0))
FREQUENCY_HZ = 1e6

# largest relative distance of a point from its fitted line
FIT_TOLERANCE = 1e-4

COLUMNS = ("device", "corner", "temp_c", "quantity", "value", "unit", "geometry")
UNITS = {"rsh": "ohm/sq", "rend": "ohm", "r_ratio": "1", "c_area": "F/m^2", "c_fringe": "F/m"}
RPPD_QUANTITIES = ("rsh", "rend", "r_ratio")
CMIM_QUANTITIES = ("c_area", "c_fringe")


class PassivesError(SweepError):
    pass


def _um(value):
    return f"{value:g}u"


def _geometry():
    fit = f"w={_um(RPPD_WIDTH_UM)} l=" + "/".join(_um(length) for length in RPPD_LENGTHS_UM)
    sizes = "/".join(f"{_um(w)}*{_um(l)}" for w, l in CMIM_SIZES_UM)
    return {
        "rsh": fit,
        "rend": fit,
        "r_ratio": f"w={_um(RATIO_W_UM)} l={_um(RATIO_L_UM)}",
        "c_area": f"w*l={sizes}",
        "c_fringe": f"w*l={sizes}",
    }


def expected_keys():
    keys = set()
    for corner in CORNERS:
        for temp in TEMPS_C:
            keys.update(("rppd", corner, temp, quantity) for quantity in RPPD_QUANTITIES)
        keys.update(("cap_cmim", corner, CAP_TEMP_C, quantity) for quantity in CMIM_QUANTITIES)
    return keys


def fit_resistors():
    return [{"name": f"r{index + 1}", "w": RPPD_WIDTH_UM, "l": length}
            for index, length in enumerate(RPPD_LENGTHS_UM)]


def load_resistor():
    return {"name": "rload", "w": RATIO_W_UM, "l": RATIO_L_UM}


def capacitors():
    return [{"name": f"c{index + 1}", "w": w, "l": l} for index, (w, l) in enumerate(CMIM_SIZES_UM)]


def kit_sections(library, prefix):
    try:
        path = tech_path("ngspice", "models", library, what=f"the kit's {library}")
    except KitError as error:
        raise PassivesError(str(error)) from None
    text = path.read_text()
    return path, re.findall(rf"^\s*\.lib\s+{prefix}_(\w+)\s*$", text, flags=re.IGNORECASE | re.MULTILINE)


def check_corner(corner):
    for library, prefix in (("cornerRES.lib", "res"), ("cornerCAP.lib", "cap")):
        path, sections = kit_sections(library, prefix)
        if corner not in sections:
            raise PassivesError(f"corner {corner} has no section {prefix}_{corner} in {path}")


def render(corner):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("dubsy", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    temps = [{"value": f"{temp:g}", "tag": f"t{index}"} for index, temp in enumerate(TEMPS_C)]
    sized = fit_resistors() + [load_resistor()]
    return environment.get_template("gmid_passives.sp.j2").render(
        corner=corner, libraries=spice.corner_libraries(res=corner, cap=corner),
        resistors=[dict(item, w=f"{item['w']:g}", l=f"{item['l']:g}") for item in sized],
        capacitors=[dict(item, w=f"{item['w']:g}", l=f"{item['l']:g}") for item in capacitors()],
        drive=f"{DRIVE_V:g}", temps=temps, cap_temp=f"{CAP_TEMP_C:g}", frequency=f"{FREQUENCY_HZ:g}",
    )


def _positive(found, name, source):
    if name not in found:
        raise PassivesError(f"{source} does not print {name}")
    value = found[name]
    if not math.isfinite(value) or value <= 0:
        raise PassivesError(f"{source} prints {name} = {value}, which is not a positive number")
    return value


def _line(columns, measured, what, source):
    """Least-squares fit of measured against the columns, held to FIT_TOLERANCE."""
    design = np.column_stack(columns)
    measured = np.asarray(measured)
    solution = np.linalg.lstsq(design, measured, rcond=None)[0]
    spread = float(np.max(np.abs(design @ solution - measured) / measured))
    if spread > FIT_TOLERANCE:
        raise PassivesError(f"{source}: {what} is off a straight line by {spread:.2g} (relative)")
    return solution


def measure(corner, folder):
    """One ngspice run at one corner: rppd rows at every temperature, cap_cmim rows at CAP_TEMP_C."""
    check_corner(corner)
    folder = Path(folder)
    try:
        output = spice.run(render(corner), folder, name="passives")
    except spice.SpiceError as error:
        raise PassivesError(str(error)) from None
    source = str(folder / "passives.out")

    # The temperature is changed inside one process, so every analysis must report its own.
    reported = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)]
    wanted = list(TEMPS_C) + [CAP_TEMP_C]
    if len(reported) != len(wanted) or any(abs(have - want) > 1e-6 for have, want in zip(reported, wanted)):
        raise PassivesError(f"{source} reports analyses at {reported} C, the deck asks for {wanted} C")

    found = spice.values(output)
    rows = []
    fit_devices = fit_resistors()
    load_name = load_resistor()["name"]
    squares = np.array([item["l"] / item["w"] for item in fit_devices])
    load = {}
    for index, temp in enumerate(TEMPS_C):
        measured = [_positive(found, f"{item['name']}_t{index}", source) for item in fit_devices]
        rsh, rend = _line([squares, np.ones_like(squares)], measured,
                          f"rppd R against L/W at {temp:g} C", source)
        if rsh <= 0:
            raise PassivesError(f"{source}: rppd sheet resistance at {temp:g} C is not positive ({rsh:g})")
        load[temp] = _positive(found, f"{load_name}_t{index}", source)
        rows.append(("rppd", corner, temp, "rsh", rsh))
        rows.append(("rppd", corner, temp, "rend", rend))
    for temp in TEMPS_C:
        rows.append(("rppd", corner, temp, "r_ratio", load[temp] / load[REFERENCE_C]))

    sizes = capacitors()
    area_um2 = np.array([item["w"] * item["l"] for item in sizes])
    perimeter_um = np.array([2 * (item["w"] + item["l"]) for item in sizes])
    measured = [_positive(found, f"{item['name']}_ac", source) for item in sizes]
    per_um2, per_um = _line([area_um2, perimeter_um], measured, "cap_cmim C against area and perimeter", source)
    if per_um2 <= 0:
        raise PassivesError(f"{source}: cap_cmim area capacitance is not positive ({per_um2:g} F/um^2)")
    rows.append(("cap_cmim", corner, CAP_TEMP_C, "c_area", per_um2 * 1e12))
    rows.append(("cap_cmim", corner, CAP_TEMP_C, "c_fringe", per_um * 1e6))
    return rows


def write(out, rows, command):
    geometry = _geometry()
    text = io.StringIO()
    text.write(f"# generated by {command}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for device, corner, temp, quantity, value in rows:
        writer.writerow((device, corner, f"{temp:g}", quantity, f"{value:.9g}", UNITS[quantity],
                         geometry[quantity]))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text.getvalue())
    partial.replace(out)
    return out


def build(out, run_dir, command):
    """Run every corner in its own sub-folder of run_dir and write the table to out (.csv)."""
    run_dir = Path(run_dir)
    rows = []
    for corner in CORNERS:
        rows += measure(corner, run_dir / corner)
    return write(out, rows, command)


def load(path):
    """The table as a dict keyed by (device, corner, temp_c, quantity)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PassivesError(f"no passive table {path} (python -m dubsy.gmid passives builds it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PassivesError(f"passive table {path} is unreadable ({error})") from None
    if not text.startswith("# generated by "):
        raise PassivesError(f"passive table {path} does not begin with its '# generated by' line")

    # A file cut short inside a row would still parse, so the closing newline is required.
    if not text.endswith("\n"):
        raise PassivesError(f"passive table {path} does not end with a newline, so it was cut short")
    lines = text.splitlines()[1:]
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise PassivesError(f"passive table {path}: the header is not {','.join(COLUMNS)}")

    expected = expected_keys()
    table = {}
    for number, row in enumerate(rows[1:], start=3):
        where = f"passive table {path}, line {number}"
        if len(row) != len(COLUMNS):
            raise PassivesError(f"{where} has {len(row)} fields, not {len(COLUMNS)}")
        device, corner, temp, quantity, value, unit = row[:6]
        try:
            temp = float(temp)
            value = float(value)
        except ValueError:
            raise PassivesError(f"{where}: temperature or value is not a number") from None
        if not (math.isfinite(temp) and math.isfinite(value)):
            raise PassivesError(f"{where}: temperature or value is not finite")
        key = (device, corner, temp, quantity)
        if key not in expected:
            raise PassivesError(f"{where}: {device} {corner} {temp:g} C {quantity} is not a row of this table")
        if key in table:
            raise PassivesError(f"{where} repeats {device} {corner} {temp:g} C {quantity}")
        if unit != UNITS[quantity]:
            raise PassivesError(f"{where}: {quantity} is in {unit}, not {UNITS[quantity]}")
        table[key] = value

    missing = sorted(expected - set(table))
    if missing:
        device, corner, temp, quantity = missing[0]
        raise PassivesError(f"passive table {path} lacks {len(missing)} of its {len(expected)} rows, "
                            f"the first being {device} {corner} {temp:g} C {quantity}")
    return table
