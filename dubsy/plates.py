"""Bottom-plate capacitance of a cap_cmim to substrate, from the kit's Magic extraction rules."""

import math
import re
from pathlib import Path

from .kit import KitError, tech_path

# the MIM's bottom plate is drawn on Metal5
PLATE_LAYER = "metal5"


class PlateError(ValueError):
    pass


def extraction_rules():
    try:
        return tech_path("magic", "ihp-sg13g2-extract.tech", what="the kit's Magic extraction rules")
    except KitError as error:
        raise PlateError(str(error)) from None


def plate_figures(path=None, layer=PLATE_LAYER):
    """Area (aF/um^2) and perimeter (aF/um) capacitance of a layer to substrate, first extraction style."""
    path = Path(path) if path else extraction_rules()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlateError(f"cannot read {path}: {error}") from None
    figures = {}
    for key in ("defaultareacap", "defaultperimeter"):
        # the first style of the file is the nominal one; the later ones are its corner variants
        pattern = rf"^\s*{key}\s+\S+\s+{layer}\s+(\S+)\s*$"
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise PlateError(f"{path}: no '{key} ... {layer}' line to substrate")
        try:
            value = float(match.group(1))
        except ValueError:
            raise PlateError(f"{path}: '{match.group(0).strip()}' does not end in a number") from None
        if not (math.isfinite(value) and value > 0):
            raise PlateError(f"{path}: '{match.group(0).strip()}' is not a positive capacitance (or is not finite)")
        figures[key] = value
    return figures["defaultareacap"], figures["defaultperimeter"]


def plate_farad(side_um, figures=None):
    """Bottom plate of a square cap_cmim of this side, in farad."""
    if not side_um > 0:
        raise PlateError(f"a capacitor side of {side_um} um is not positive")
    area_af, perimeter_af = figures if figures else plate_figures()
    return (area_af * side_um**2 + perimeter_af * 4 * side_um) * 1e-18
