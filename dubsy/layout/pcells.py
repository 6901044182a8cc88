"""Access to the kit's SG13_dev PCell library through klayout.db."""

import os
import sys

import klayout.db as db

from ..kit import KitError, tech_path


def library():
    lib = db.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    tech = str(tech_path("klayout", "python", "sg13g2_pycell_lib", what="the SG13_dev PCell library").parents[1])
    for sub in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
        entry = os.path.join(tech, sub)
        if entry not in sys.path:
            sys.path.append(entry)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("the SG13_dev library did not register")
    return lib


def new_layout():
    library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, params):
    """Variant of a kit PCell. Parameters go in as strings ('2u'), as the kit expects."""
    library()
    params = {key: str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise KitError(f"SG13_dev has no PCell {name}")
    return cell


def boxes(layout, cell, layer_name):
    from .tech import layer_of
    layer, datatype = layer_of(layer_name)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return sorted((shape.box for shape in cell.shapes(index).each() if shape.is_box()),
                  key=lambda box: (box.left, box.bottom))
