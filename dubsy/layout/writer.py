"""laygo2 design objects written into a klayout.db cell."""

import klayout.db as db
import numpy as np

from . import pcells, tech


def box_of(rect):
    xy = np.asarray(rect.xy)
    left, right = sorted((int(xy[0][0]), int(xy[1][0])))
    bottom, top = sorted((int(xy[0][1]), int(xy[1][1])))
    return db.Box(left - int(rect.hextension), bottom - int(rect.vextension),
                  right + int(rect.hextension), top + int(rect.vextension))


class Writer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._variants = {}

    def shapes(self, name, purpose="drawing"):
        layer, datatype = tech.layer_of(name, purpose)
        return self.cell.shapes(self.layout.layer(layer, datatype))

    def box(self, name, left, bottom, right, top, purpose="drawing"):
        self.shapes(name, purpose).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def square(self, name, x, y, size):
        half = size // 2
        self.box(name, x - half, y - half, x + half, y + half)

    def tap_ring(self, inner, width, implant, overhang, step):
        """A closed tie ring of the given width around a box: Activ and Metal1, its implant and a contact row."""
        outer = inner.enlarged(width, width)
        ring = db.Region(outer) - db.Region(inner)
        for name in ("Activ", "Metal1"):
            self.shapes(name).insert(ring)
        self.shapes(implant).insert(db.Region(outer.enlarged(overhang, overhang))
                                    - db.Region(inner.enlarged(-overhang, -overhang)))
        middle = width // 2
        for y in range(inner.bottom - middle, inner.top + middle + 1, step):
            self.square("Cont", inner.left - middle, y, tech.CONT)
            self.square("Cont", inner.right + middle, y, tech.CONT)
        for x in range(inner.left - middle + step, inner.right + middle - step + 1, step):
            self.square("Cont", x, inner.bottom - middle, tech.CONT)
            self.square("Cont", x, inner.top + middle, tech.CONT)

    def label(self, name, text, left, bottom, right, top):
        self.box(name, left, bottom, right, top, "pin")
        x, y = (left + right) // 2, (bottom + top) // 2
        self.shapes(name, "text").insert(db.Text(text, db.Trans(db.Point(x, y))))

    def rect(self, rect):
        name, purpose = [str(part) for part in rect.layer]
        self.shapes(name, purpose).insert(box_of(rect))

    def instance(self, inst):
        x, y = (int(value) for value in np.asarray(inst.xy))
        if inst.libname == "SG13_dev":
            key = (inst.cellname, tuple(sorted(inst.params.items())))
            if key not in self._variants:
                self._variants[key] = pcells.pcell(self.layout, inst.cellname, inst.params)
            trans = db.Trans(db.Trans.M0 if inst.transform == "MX" else db.Trans.R0, db.Vector(x, y))
            self.cell.insert(db.CellInstArray(self._variants[key].cell_index(), trans))
        elif inst.libname == "dubsy_via":
            getattr(self, "_" + inst.cellname)(x, y)
        else:
            raise ValueError(f"no writer for instance {inst.libname}/{inst.cellname}")

    # via stacks, centred on the routing point

    def _via1(self, x, y):
        self.square("Metal1", x, y, tech.VIA_PAD)
        self.square("Via1", x, y, tech.VIA)
        self.square("Metal2", x, y, tech.VIA_PAD)

    def _via2_pair(self, x, y):
        """Two Via2 side by side, where a whole net's current turns onto a strap."""
        offset = (tech.VIA + tech.VIA_SPACE) // 2
        for dx in (-offset, offset):
            self.square("Via2", x + dx, y, tech.VIA)
        half = offset + tech.VIA_PAD // 2
        self.box("Metal2", x - half, y - tech.VIA_PAD // 2, x + half, y + tech.VIA_PAD // 2)
        self.box("Metal3", x - half, y - tech.VIA_PAD // 2, x + half, y + tech.VIA_PAD // 2)

    def _via12(self, x, y):
        self.square("Metal1", x, y, tech.VIA_PAD)
        self.square("Via1", x, y, tech.VIA)
        self.square("Metal2", x, y, tech.LANDING_PAD)
        self.square("Via2", x, y, tech.VIA)
        self.square("Metal3", x, y, tech.VIA_PAD)

    def design(self, design):
        for rect in design.rects.values():
            self.rect(rect)
        for inst in list(design.instances.values()) + list(design.virtual_instances.values()):
            self.instance(inst)
