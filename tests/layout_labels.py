"""Port labels of a drawn cell, read back for the layout tests."""

from dubsy.layout import tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def labels(layout, cell):
    """Text string to a list of (metal, x, y) for every label on Metal1 to Metal5."""
    found = {}
    for name in METALS:
        index = layout.find_layer(*tech.layer_of(name, "text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((name, shape.text_pos.x, shape.text_pos.y))
    return found
