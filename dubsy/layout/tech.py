"""SG13G2 layers from the kit's layer table, and the few rule values the generators draw to."""

import os
import re
import xml.etree.ElementTree as ElementTree

from dubsy.kit import KitError, tech_path

LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell",
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
    "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
)
SOURCE = re.compile(r"^(\d+)/(\d+)$")

# drawn sizes in nm
CONT = 160
CONT_SPACE = 180
VIA = 190
VIA_SPACE = 220
VIA_PAD = 290           # 50 nm end cap on every side
LANDING_PAD = 400       # isolated Metal2 pad, above the 0.144 um2 minimum area
M1_SPACE = 180
MN_SPACE = 210

# Space beside a wide line, as (width above, parallel run above, space) in um.
# Both thresholds are strict, and a space exactly at the limit passes.
WIDE_SPACE_RULES = {
    "Metal1": ((0.30, 1.00, 0.22), (10.00, 10.00, 0.60)),
    "Metal2": ((0.39, 1.00, 0.24), (10.00, 10.00, 0.60)),
    "Metal3": ((0.39, 1.00, 0.24), (10.00, 10.00, 0.60)),
    "Metal4": ((0.39, 1.00, 0.24), (10.00, 10.00, 0.60)),
    "Metal5": ((0.39, 1.00, 0.24), (10.00, 10.00, 0.60)),
    "TopMetal2": ((5.00, 50.00, 5.00),),
}


class LayerTableError(KitError):
    pass


def kit_layer_table():
    return tech_path("klayout", "tech", "sg13g2.lyp", what="the kit's layer table")


def read_layer_table(path):
    """Map (layer name, purpose) to (GDS layer, datatype) from a KLayout .lyp file."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise LayerTableError(f"layer table not found: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LayerTableError(f"cannot read layer table {path}: {error}") from None

    table = {}
    for element in root.iter():
        name = element.findtext("name")
        source = element.findtext("source")
        if name is None or source is None:
            continue
        match = SOURCE.match(source.strip())
        if "." not in name or not match:
            raise LayerTableError(f"layer table {path}: cannot read entry {name!r} -> {source!r}")
        layer_name, purpose = name.strip().split(".", 1)
        numbers = (int(match.group(1)), int(match.group(2)))
        if table.get((layer_name, purpose), numbers) != numbers:
            raise LayerTableError(f"layer table {path}: {name} is given twice")
        table[(layer_name, purpose)] = numbers

    missing = [name for name in LAYER_NAMES if (name, "drawing") not in table]
    if missing:
        raise LayerTableError(f"layer table {path} has no drawing layer for {', '.join(missing)}")
    return table


_tables = {}


def layer_table(path=None):
    path = os.fspath(path) if path is not None else os.fspath(kit_layer_table())
    if path not in _tables:
        _tables[path] = read_layer_table(path)
    return _tables[path]


def layer_of(name, purpose="drawing", table=None):
    table = table if table is not None else layer_table()
    try:
        return table[(name, purpose)]
    except KeyError:
        raise LayerTableError(f"the layer table has no {name}.{purpose}") from None


def __getattr__(name):
    # LAYERS is read from the kit on first use, so importing this module needs no kit
    if name == "LAYERS":
        return {layer: layer_of(layer) for layer in LAYER_NAMES}
    raise AttributeError(name)
