"""Shared machinery of the primitives: the laygo2 technology and the klayout.db writer."""
import functools
from pathlib import Path

import klayout.db as kdb
import laygo2
import laygo2.interface.yaml
import numpy as np
import yaml
from laygo2.object.grid import CircularMapping, OneDimGrid, RoutingGrid
from laygo2.object.technology import BaseTechnology

from plugrid.tech import kit, templates


# GATE STACK (nm)
# Distances from the active edge of a row. The PCell's gate poly ends 180 past the active, where a
# poly bar that joins the fingers starts, and the bar carries one contact per finger under a
# Metal1 bar.
POLY_NEAR, POLY_FAR = 180, 520
CONTACT_NEAR, CONTACT_FAR = 270, 430
GATE_BAR_NEAR, GATE_BAR_FAR = 220, 480


class PrimitiveError(ValueError):
    """A primitive request that cannot be drawn."""


class Technology(BaseTechnology):
    """The committed template and grid files as laygo2 objects."""

    def __init__(self, template_file=None, grid_file=None):
        self.template_file = Path(template_file or kit.TEMPLATE_FILE)
        grid_file = Path(grid_file or kit.GRID_FILE)
        for path in (self.template_file, grid_file):
            if not path.exists():
                raise kit.KitError("%s is missing; run make templates" % path)
        params = yaml.safe_load(grid_file.read_text())
        self.layers = params["layers"]
        self.finger_pitch = params["finger_pitch"]
        self.grid = params["manufacturing_grid"]
        super().__init__(params, libname=templates.GRID_LIBRARY)

    def load_tech_templates(self, libname=None):
        self.tech_templates = laygo2.interface.yaml.import_template(str(self.template_file))
        return self.tech_templates

    def gds_layer(self, name, purpose="drawing"):
        try:
            return tuple(self.layers[name][purpose])
        except KeyError as error:
            raise kit.KitError("layer %s.%s is not in the grid file" % (name, purpose)) from error


@functools.lru_cache(maxsize=1)
def technology():
    return Technology()


def track_grid(tech, base_name, name, xs, ys, vwidth, hwidth, vextension, hextension, vlayer=None):
    """A routing grid on the given track positions, with the layers and via of a committed grid.

    vlayer puts another metal on the vertical tracks, such as Metal2 strips over Metal1 columns.
    """
    base = tech.tech_grids[base_name]
    span_x = int(max(xs)) + 1 if len(xs) else 1
    span_y = int(max(ys)) + 1 if len(ys) else 1
    vertical, vertical_pin = base.vlayer, base.pin_vlayer
    if vlayer:
        vertical = CircularMapping(elements=[[vlayer, "drawing"]], dtype=object)
        vertical_pin = CircularMapping(elements=[[vlayer, "pin"]], dtype=object)
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_v", scope=[0, span_x], elements=np.array(xs, dtype=int)),
        hgrid=OneDimGrid(name=name + "_h", scope=[0, span_y], elements=np.array(ys, dtype=int)),
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([vextension]), hextension=CircularMapping([hextension]),
        vextension0=CircularMapping([vextension]), hextension0=CircularMapping([hextension]),
        vlayer=vertical, hlayer=base.hlayer, pin_vlayer=vertical_pin, pin_hlayer=base.pin_hlayer,
        viamap=base.viamap, primary_grid=base.primary_grid, xcolor=base.xcolor, ycolor=base.ycolor)


def box_of(rect):
    """The drawn box of a laygo2 Rect: its centre line grown by the extensions."""
    (x0, y0), (x1, y1) = rect.bbox
    return (min(x0, x1) - rect.hextension, min(y0, y1) - rect.vextension,
            max(x0, x1) + rect.hextension, max(y0, y1) + rect.vextension)


TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
              "MX": (0, True), "MY": (2, True)}


def write_gds(design, path, tech, extra=(), labels=()):
    """Write a laygo2 design to GDS with klayout.db, merging the template cells.

    extra holds (layer, purpose, box) shapes that laygo2 does not draw here, and labels holds
    (text, layer, box) ports, each drawn as a pin shape with its text.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.read(str(templates.ensure_template_gds()))
    library = {cell.name: cell for cell in layout.each_cell()}
    top = layout.create_cell(design.cellname)
    indexes = {}

    def layer(name, purpose):
        key = tech.gds_layer(name, purpose)
        if key not in indexes:
            indexes[key] = layout.layer(*key)
        return indexes[key]

    for inst in design.instances.values():
        if inst.cellname not in library:
            raise kit.KitError("template %s is not in %s" % (inst.cellname, templates.template_gds()))
        rotation, mirror = TRANSFORMS[inst.transform]
        trans = kdb.Trans(rotation, mirror, int(inst.xy[0]), int(inst.xy[1]))
        columns, rows = (int(v) for v in inst.shape) if inst.shape is not None else (1, 1)
        if columns == 1 and rows == 1:
            top.insert(kdb.CellInstArray(library[inst.cellname].cell_index(), trans))
        else:
            pitch = inst.pitch
            top.insert(kdb.CellInstArray(library[inst.cellname].cell_index(), trans,
                                         kdb.Vector(int(pitch[0]), 0), kdb.Vector(0, int(pitch[1])),
                                         columns, rows))
    for rect in design.rects.values():
        name, purpose = rect.layer
        top.shapes(layer(name, purpose)).insert(kdb.Box(*(int(v) for v in box_of(rect))))
    for name, purpose, box in extra:
        top.shapes(layer(name, purpose)).insert(kdb.Box(*(int(v) for v in box)))
    for text, name, box in labels:
        shape = kdb.Box(*(int(v) for v in box))
        top.shapes(layer(name, "drawing")).insert(shape)
        top.shapes(layer(name, "pin")).insert(shape)
        top.shapes(layer(name, "text")).insert(kdb.Text(text, kdb.Trans(shape.center().x, shape.center().y)))
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


class Drawn:
    """The writer that a laygo2 primitive shares: its design, klayout.db extras and labels, and its netlist."""

    def write(self, gds_path, spice_path=None):
        """Write the GDS, and the netlist where a path is given."""
        if self.design is None:
            self.place()
        gds_path = write_gds(self.design, gds_path, self.tech, self.extra, self.labels)
        if spice_path:
            spice_path = Path(spice_path)
            spice_path.parent.mkdir(parents=True, exist_ok=True)
            spice_path.write_text(self.spice())
        return gds_path, spice_path
