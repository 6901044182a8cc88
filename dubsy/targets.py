"""Target sheet of the mixer, read with units and checked against the specification."""

import math
import re
import tomllib
from pathlib import Path
from typing import Annotated, Literal

import pint
import yaml
from pydantic import (
    BaseModel,
    BeforeValidator,
    ConfigDict,
    Field,
    StrictInt,
    ValidationError,
    ValidationInfo,
    field_validator,
)

units = pint.UnitRegistry()

# a sheet value this close to a specification limit counts as on it, so that
# "3000 uA" against 3 mA does not fail on rounding
SLACK = 1e-9

NUMBER = re.compile(r"^\s*([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)\s*(.*?)\s*$")

KINDS = {
    "V": "voltage",
    "mA": "current",
    "MHz": "frequency",
    "GHz": "frequency",
    "%": "fraction",
    "fF": "capacitance",
    "ohm": "resistance",
    "degC": "temperature",
}


class TargetError(ValueError):
    pass


# value parsing

def split(text):
    if isinstance(text, bool) or not isinstance(text, str):
        raise ValueError(f"expected a number with its unit, such as '1.2 V', got {text!r}")
    match = NUMBER.match(text)
    if not match or not match.group(2):
        raise ValueError(f"'{text}' is not a number followed by a unit")
    return float(match.group(1)), match.group(2)


def check_range(value, unit, low, high, low_open=False, high_open=False):
    below = value <= low if low_open else value < low - SLACK * abs(low)
    above = value >= high if high_open else value > high + SLACK * abs(high)
    if below or above:
        lower = f"above {low:g}" if low_open else f"at least {low:g}"
        upper = f"below {high:g}" if high_open else f"at most {high:g}"
        raise ValueError(f"{value:g} {unit} is outside its range ({lower} and {upper} {unit})")


def measured(unit, si, low, high, low_open=False, high_open=False):
    """A float field given as text with a unit, converted to the unit si."""
    reference = units.Quantity(1, unit)
    kind = KINDS[unit]

    def parse(text):
        number, word = split(text)

        # pint raises several unrelated types for a bad unit string
        try:
            quantity = units.Quantity(number, word)
        except Exception:
            raise ValueError(f"the unit '{word}' in '{text}' does not parse") from None

        if quantity.dimensionality != reference.dimensionality:
            raise ValueError(f"'{text}' is not a {kind} (a unit such as {unit} is needed)")
        check_range(float(quantity.to(unit).magnitude), unit, low, high, low_open, high_open)

        # drop the rounding noise of the prefix, so 2.09 GHz reads 2.09e9 Hz
        return float(f"{quantity.to(si or 'dimensionless').magnitude:.12g}")

    return Annotated[float, BeforeValidator(parse)]


def level(unit, low, high):
    """A float field in dB or dBm, which stay plain numbers."""

    def parse(text):
        number, word = split(text)
        if word != unit:
            raise ValueError(f"'{text}' must be given in {unit}")
        check_range(number, unit, low, high)
        return number

    return Annotated[float, BeforeValidator(parse)]


# sheet sections

class Section(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)


class Window(Section):
    """A nominal value with a relative tolerance either side."""

    @property
    def minimum(self):
        return self.nominal * (1 - self.tolerance)

    @property
    def maximum(self):
        return self.nominal * (1 + self.tolerance)


class Supply(Window):
    nominal: measured("V", "V", 1.0, 1.4)
    tolerance: measured("%", "", 0, 20)


class Current(Section):
    budget: measured("mA", "A", 0, 10, low_open=True)
    bias: measured("mA", "A", 0, 10, low_open=True)

    @field_validator("bias")
    @classmethod
    def below_budget(cls, bias, info: ValidationInfo):
        budget = info.data.get("budget")
        if budget is not None and bias >= budget:
            raise ValueError(f"{bias * 1e3:g} mA is not below current.budget ({budget * 1e3:g} mA)")
        return bias


class Gain(Section):
    minimum: level("dB", 0, 30)
    aim: level("dB", 0, 30)

    @field_validator("aim")
    @classmethod
    def above_minimum(cls, aim, info: ValidationInfo):
        minimum = info.data.get("minimum")
        if minimum is not None and aim < minimum:
            raise ValueError(f"{aim:g} dB is below gain.minimum ({minimum:g} dB)")
        return aim


class Iip3(Section):
    minimum: level("dBm", -30, 20)


class IfCorner(Window):
    nominal: measured("MHz", "Hz", 1, 500)
    tolerance: measured("%", "", 0, 50, low_open=True)
    aim: measured("MHz", "Hz", 1, 500)

    @field_validator("aim")
    @classmethod
    def inside_window(cls, aim, info: ValidationInfo):
        nominal = info.data.get("nominal")
        tolerance = info.data.get("tolerance")
        if nominal is None or tolerance is None:
            return aim
        low = nominal * (1 - tolerance)
        high = nominal * (1 + tolerance)
        if not low <= aim <= high:
            raise ValueError(
                f"{aim / 1e6:g} MHz lies outside the window {low / 1e6:g} to {high / 1e6:g} MHz"
                " of if_corner.nominal and if_corner.tolerance"
            )
        return aim


class Trim(Section):
    bits: Annotated[StrictInt, Field(ge=1, le=8)]
    reach: measured("%", "", 0, 50, low_open=True)
    window: measured("%", "", 0, 20, low_open=True)


class Lo(Section):
    frequency: measured("GHz", "Hz", 0.1, 10)
    amplitude: measured("V", "V", 0.05, 0.8)


class Rf(Section):
    frequency: measured("GHz", "Hz", 0.1, 10)
    second_tone: measured("GHz", "Hz", 0.1, 10)
    source_resistance: measured("ohm", "ohm", 10, 1000)

    @field_validator("second_tone")
    @classmethod
    def apart(cls, tone, info: ValidationInfo):
        if tone == info.data.get("frequency"):
            raise ValueError("the second tone sits on rf.frequency")
        return tone


class IfOutput(Section):
    frequency: measured("MHz", "Hz", 0, 500, low_open=True)


class Wiring(Section):
    switch_source: measured("fF", "F", 0, 1000)
    if_node: measured("fF", "F", 0, 1000)


class Margins(Section):
    """What the sizer asks above each row on the schematic, for the plates and the wiring it does not have."""
    gain: level("dB", 0, 10)
    iip3: level("dB", 0, 10)
    if_corner: measured("%", "", 0, 20)
    current: measured("mA", "A", 0, 10)


class Corners(Section):
    process: Annotated[list[Literal["tt", "ss", "ff", "sf", "fs"]], Field(min_length=1)]
    res: Annotated[list[Literal["typ", "bcs", "wcs"]], Field(min_length=1)]
    cap: Annotated[list[Literal["typ", "bcs", "wcs"]], Field(min_length=1)]
    vdd: Annotated[list[measured("V", "V", 1.0, 1.4)], Field(min_length=1)]
    temp: Annotated[list[measured("degC", "degC", -55, 150)], Field(min_length=1)]

    @field_validator("process", "res", "cap", "vdd", "temp")
    @classmethod
    def distinct(cls, values):
        if len(set(values)) != len(values):
            raise ValueError("a value is listed twice")
        return values


class Targets(Section):
    supply: Supply
    current: Current
    gain: Gain
    iip3: Iip3
    if_corner: IfCorner
    trim: Trim
    lo: Lo
    rf: Rf
    if_output: IfOutput
    wiring: Wiring
    margins: Margins
    corners: Corners


# file reading

class SheetLoader(yaml.SafeLoader):
    pass


def unique_mapping(loader, node, deep=False):
    # plain YAML keeps the last of two equal keys, which would hide a typo
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"key '{key}' appears twice in one section", key_node.start_mark
            )
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


SheetLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, unique_mapping)


def read_sheet(path):
    if not path.is_file():
        raise TargetError(f"target sheet {path} is missing")
    try:
        data = yaml.load(path.read_text(), Loader=SheetLoader)
    except (yaml.YAMLError, UnicodeDecodeError, OSError) as error:
        raise TargetError(f"target sheet {path} does not parse: {error}") from None
    if not isinstance(data, dict):
        raise TargetError(f"target sheet {path} holds no mapping of sections")
    return data


def read_limits(path):
    if not path.is_file():
        raise TargetError(f"limits file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, OSError) as error:
        raise TargetError(f"limits file {path} does not parse: {error}") from None


def key_path(location):
    text = ""
    for part in location:
        text += f"[{part}]" if isinstance(part, int) else (f".{part}" if text else str(part))
    return text or "(top)"


def describe(error):
    if error["type"] == "missing":
        text = "is missing"
    elif error["type"] == "extra_forbidden":
        text = "is not a key of the target sheet"
    elif error["type"] == "value_error":
        text = str(error["ctx"]["error"])
    else:
        text = error["msg"]
    return f"{key_path(error['loc'])}: {text}"


# specification

def spec_limit(rows, path, name, bound, unit):
    """One bound of a [[spec]] row, in SI units (dB and dBm stay as they are)."""
    row = rows.get(name)
    if row is None:
        raise TargetError(f"limits file {path} has no specification row {name}")
    value = row.get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TargetError(f"limits file {path}: specification row {name} has no number for {bound}")
    word = row.get("unit")
    if not isinstance(word, str):
        raise TargetError(f"limits file {path}: specification row {name} has no unit")

    if unit in ("dB", "dBm"):
        if word != unit:
            raise TargetError(f"limits file {path}: specification row {name} is in {word}, not {unit}")
        return float(value)

    try:
        quantity = units.Quantity(value, word)
    except Exception:
        raise TargetError(f"limits file {path}: the unit '{word}' of specification row {name} does not parse") from None
    if quantity.dimensionality != units.Quantity(1, unit).dimensionality:
        raise TargetError(f"limits file {path}: specification row {name} is in {word}, not a {KINDS[unit]}")
    return float(quantity.to_base_units().magnitude)


def refuse_spec_rows(rows, path):
    """Raise on the first [[spec]] row that cannot be told apart by its name."""
    seen = set()
    for index, row in enumerate(rows, start=1):
        if not isinstance(row, dict):
            raise TargetError(f"limits file {path}: spec entry {index} is {row!r}, not a table of a [[spec]] row")
        name = row.get("name")
        if not isinstance(name, str):
            raise TargetError(f"limits file {path}: spec row {index} has no name")
        if name in seen:
            raise TargetError(f"limits file {path}: specification row {name} is given twice")
        seen.add(name)


def against_specification(targets, document, path):
    rows = document.get("spec")
    if not isinstance(rows, list):
        raise TargetError(f"limits file {path} has no [[spec]] rows")
    named = {row["name"]: row for row in rows if isinstance(row, dict) and isinstance(row.get("name"), str)}
    if len(named) < len(rows):
        refuse_spec_rows(rows, path)
    rows = named
    problems = []

    # gain and IIP3
    for key, name, unit in (("gain", "gain", "dB"), ("iip3", "iip3", "dBm")):
        limit = spec_limit(rows, path, name, "min", unit)
        value = getattr(targets, key).minimum
        if value < limit - SLACK * abs(limit):
            problems.append(
                f"{key}.minimum: {value:g} {unit} is looser than specification row {name} (min {limit:g} {unit})"
            )

    # current
    limit = spec_limit(rows, path, "current", "max", "mA")
    if targets.current.budget > limit + SLACK * abs(limit):
        problems.append(
            f"current.budget: {targets.current.budget * 1e3:g} mA is looser than"
            f" specification row current (max {limit * 1e3:g} mA)"
        )

    # IF corner window
    low = spec_limit(rows, path, "if_corner", "min", "MHz")
    high = spec_limit(rows, path, "if_corner", "max", "MHz")
    corner = targets.if_corner
    if corner.minimum < low - SLACK * abs(low) or corner.maximum > high + SLACK * abs(high):
        problems.append(
            f"if_corner.nominal and if_corner.tolerance: the window {corner.minimum / 1e6:g} to"
            f" {corner.maximum / 1e6:g} MHz reaches outside specification row if_corner"
            f" ({low / 1e6:g} to {high / 1e6:g} MHz)"
        )

    # gm window after trim
    low = spec_limit(rows, path, "gm", "min", "%")
    high = spec_limit(rows, path, "gm", "max", "%")
    window = targets.trim.window
    if -window < low - SLACK * abs(low) or window > high + SLACK * abs(high):
        problems.append(
            f"trim.window: +-{window * 100:g} % is looser than specification row gm"
            f" ({low * 100:g} to {high * 100:g} %)"
        )

    return problems


def corner_rows(document, path):
    rows = document.get("corner")
    if not isinstance(rows, list) or not rows:
        raise TargetError(f"limits file {path} has no [[corner]] rows")
    corners = []
    for index, row in enumerate(rows, start=1):
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str):
            raise TargetError(f"limits file {path}: corner row {index} has no name")
        if any(corner["name"] == name for corner in corners):
            raise TargetError(f"limits file {path}: corner {name} is given twice")
        entry = {"name": name}
        for field in ("process", "res", "cap"):
            if not isinstance(row.get(field), str):
                raise TargetError(f"limits file {path}: corner {name} has no text for {field}")
            entry[field] = row[field]
        for field in ("vdd", "temp"):
            value = row.get(field)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TargetError(f"limits file {path}: corner {name} has no number for {field}")
            entry[field] = float(value)
        corners.append(entry)
    return corners


def spec_corners(limits_path="signoff/mixer.limits.toml"):
    """The [[corner]] rows of the limits file as dicts."""
    path = Path(limits_path)
    return corner_rows(read_limits(path), path)


def uncovered(targets, corners):
    problems = []
    for corner in corners:
        for field in ("process", "res", "cap", "vdd", "temp"):
            value = corner[field]
            allowed = getattr(targets.corners, field)
            if field in ("vdd", "temp"):
                inside = any(math.isclose(value, item, rel_tol=SLACK, abs_tol=SLACK) for item in allowed)
                shown = f"{value:g}"
            else:
                inside = value in allowed
                shown = value
            if not inside:
                listed = ", ".join(f"{item:g}" if isinstance(item, float) else item for item in allowed)
                problems.append(
                    f"corners.{field}: specification corner {corner['name']} has {field} {shown},"
                    f" which is not in the sheet's set ({listed})"
                )
    return problems


# entry point

def load(path="targets/mixer.yaml", limits="signoff/mixer.limits.toml"):
    """Read the target sheet, check it, and return it with every value in SI units."""
    path = Path(path)
    limits = Path(limits)

    data = read_sheet(path)
    try:
        targets = Targets.model_validate(data)
    except ValidationError as error:
        lines = "\n".join(describe(item) for item in error.errors())
        raise TargetError(f"target sheet {path} is not valid:\n{lines}") from None

    problems = []
    difference = abs(targets.lo.frequency - targets.rf.frequency)
    if not math.isclose(targets.if_output.frequency, difference, rel_tol=1e-6):
        problems.append(
            f"if_output.frequency: {targets.if_output.frequency / 1e6:g} MHz is not the distance"
            f" between lo.frequency and rf.frequency ({difference / 1e6:g} MHz)"
        )

    # corner supplies inside the supply window
    low, high = targets.supply.minimum, targets.supply.maximum
    for index, vdd in enumerate(targets.corners.vdd):
        if vdd < low - SLACK * low or vdd > high + SLACK * high:
            problems.append(
                f"corners.vdd[{index}]: {vdd:g} V lies outside the window {low:g} to {high:g} V"
                " of supply.nominal and supply.tolerance"
            )

    document = read_limits(limits)
    problems += against_specification(targets, document, limits)
    problems += uncovered(targets, corner_rows(document, limits))
    if problems:
        lines = "\n".join(problems)
        raise TargetError(f"target sheet {path} is not valid:\n{lines}")
    return targets
