"""Cells assembled from primitives with klayout.db: parts, straps, via arrays and ports."""
from pathlib import Path

import klayout.db as kdb

from plugrid.prims.base import PrimitiveError, technology
from plugrid.tech import kit

# CUT LAYERS
# cut: (lower metal, upper metal, size rule, array space rule, lower enclosure rule, upper enclosure rule)
CUTS = {
    "Via1": ("Metal1", "Metal2", "V1_a", "V1_b1", "V1_c1", "Vn_c1"),
    "Via2": ("Metal2", "Metal3", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
    "Via3": ("Metal3", "Metal4", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
    "Via4": ("Metal4", "Metal5", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
    "TopVia1": ("Metal5", "TopMetal1", "TV1_a", "TV1_b", "TV1_c", "TV1_d"),
    "TopVia2": ("TopMetal1", "TopMetal2", "TV2_a", "TV2_b", "TV2_c", "TV2_d"),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_ABOVE = {CUTS[cut][0]: cut for cut in CUTS}


class Part:
    """A placed primitive: its object, its placement, its box and its ports in the assembly's frame."""

    def __init__(self, prim, trans, box, ports):
        self.prim, self.trans, self.box, self.ports = prim, trans, box, ports

    def port(self, name):
        """The pin box of the part's one port of that name."""
        found = [box for text, box in self.ports if text == name]
        if len(found) != 1:
            raise PrimitiveError("%s has %d ports named %s" % (self.prim.name, len(found), name))
        moved = found[0].transformed(self.trans)
        return (moved.left, moved.bottom, moved.right, moved.top)


class Assembly:
    """One top cell that holds primitives as child cells and the wiring drawn between them."""

    def __init__(self, name, parts_folder, tech=None):
        self.tech = tech or technology()
        self.rules = kit.rule_table()
        self.grid = self.tech.grid
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.parts_folder = Path(parts_folder)
        self.indexes = {}
        self.ports = {}

    def layer(self, name, purpose="drawing"):
        key = self.tech.gds_layer(name, purpose)
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*key)
        return self.indexes[key]

    def nm(self, rule):
        return kit.nm(kit.rule(self.rules, rule))

    # PARTS
    def load(self, prim):
        """Write a primitive and read it back, without its labels, as a child cell, once per name."""
        found = self.layout.cell(prim.name)
        if found is not None:
            return found
        gds = self.parts_folder / ("%s.gds" % prim.name)
        prim.write(gds)
        part = kdb.Layout()
        part.read(str(gds))
        source = part.cell(prim.name)
        if source is None:
            raise PrimitiveError("part %s has no cell %s" % (gds, prim.name))
        ports = []
        for index in part.layer_indexes():
            info = part.get_info(index)
            pins = part.find_layer(info.layer, 2)
            if info.datatype != 25 or pins is None:
                continue
            for text in source.shapes(index).each(kdb.Shapes.STexts):
                at = text.text.position()
                boxes = [pin.bbox() for pin in source.shapes(pins).each_touching(kdb.Box(at, at))]
                if len(boxes) != 1:
                    raise PrimitiveError("port %s of %s sits on %d pin shapes" % (text.text_string, prim.name, len(boxes)))
                ports.append((text.text_string, boxes[0]))
        # Labels of a part would name its inner nets after its own ports at the level above.
        for index in part.layer_indexes():
            info = part.get_info(index)
            for cell in part.each_cell():
                shapes = cell.shapes(index)
                if info.datatype in (2, 25):
                    shapes.clear()
                else:
                    for shape in list(shapes.each(kdb.Shapes.STexts)):
                        shapes.erase(shape)
        target = self.layout.create_cell(prim.name)
        target.copy_tree(source)
        self.ports[prim.name] = ports
        return target

    def place(self, prim, x=0, y=0, trans=None):
        """Place a primitive's child cell with its origin at (x, y) in nm, or by a transformation."""
        cell = self.load(prim)
        trans = trans or kdb.Trans(int(x), int(y))
        self.top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        return Part(prim, trans, cell.bbox().transformed(trans), self.ports[prim.name])

    add = place

    # SHAPES
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x1 <= x0 or y1 <= y0:
            raise PrimitiveError("empty %s box (%d, %d, %d, %d)" % (layer, x0, y0, x1, y1))
        self.top.shapes(self.layer(layer)).insert(kdb.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def vias(self, cut, x0, y0, x1, y1, metals=True):
        """Fill a box with a centred array of cuts, enclosed by both metals; the metals are drawn too."""
        lower, upper, size_rule, space_rule, lower_rule, upper_rule = CUTS[cut]
        size, space = self.nm(size_rule), self.nm(space_rule)
        enclosure = max(self.nm(lower_rule), self.nm(upper_rule))
        pitch = size + space
        counts = []
        starts = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * enclosure
            count = (room - size) // pitch + 1 if room >= size else 0
            if count < 1:
                raise PrimitiveError("a %s array does not fit in %d nm" % (cut, high - low))
            used = (count - 1) * pitch + size
            start = low + (high - low - used) // 2
            starts.append(start - start % self.grid)
            counts.append(count)
        cell = self.via_cell(cut, size)
        self.top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(starts[0], starts[1]),
                                          kdb.Vector(pitch, 0), kdb.Vector(0, pitch), counts[0], counts[1]))
        if metals:
            self.box(lower, x0, y0, x1, y1)
            self.box(upper, x0, y0, x1, y1)
        return counts[0] * counts[1]

    def via_cell(self, cut, size):
        name = "cut_%s" % cut.lower()
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.shapes(self.layer(cut)).insert(kdb.Box(0, 0, size, size))
        return cell

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Cuts and landings from one metal to another over the same box; returns the cuts per layer."""
        low, high = STACK.index(bottom), STACK.index(top)
        if high <= low:
            raise PrimitiveError("a stack must climb, not from %s to %s" % (bottom, top))
        return {CUT_ABOVE[STACK[k]]: self.vias(CUT_ABOVE[STACK[k]], x0, y0, x1, y1) for k in range(low, high)}

    def label(self, text, layer, x0, y0, x1, y1):
        box = kdb.Box(int(x0), int(y0), int(x1), int(y1))
        self.top.shapes(self.layer(layer)).insert(box)
        self.top.shapes(self.layer(layer, "pin")).insert(box)
        self.top.shapes(self.layer(layer, "text")).insert(kdb.Text(text, kdb.Trans(box.center().x, box.center().y)))

    # OUTPUT
    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
