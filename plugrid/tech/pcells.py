"""Draw the template PCells in KLayout (klayout -zz -r pcells.py -rd out=DIR, KLAYOUT_PATH at the kit)."""
import json
import os
import sys

import pya

# TEMPLATE SET
FINGER_WIDTHS_UM = [1, 2, 5, 10, 20]
LENGTH_UM = 0.13
TAP_SIZE_UM = 1.0
# Delay elements of the deadtime cell: rppd bars 0.5 um wide, and an NMOS gate of 4 um2 as capacitor.
RPPD_WIDTH_UM = 0.5
RPPD_LENGTHS_UM = [0.5]
MOS_CAPACITOR = {"w": "4u", "l": "1u", "ng": "2"}
VIA_PAIRS = [
    ("via1", "Metal1", "Metal2"),
    ("via2", "Metal2", "Metal3"),
    ("via3", "Metal3", "Metal4"),
    ("via4", "Metal4", "Metal5"),
    ("topvia1", "Metal5", "TopMetal1"),
    ("topvia2", "TopMetal1", "TopMetal2"),
]


def fail(message):
    sys.stderr.write("pcells: %s\n" % message)
    sys.exit(2)


def um(value):
    return "%gu" % value


def shapes_of(cell, layout):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            box = shape.dbbox()
            found.append([info.layer, info.datatype, box.left, box.bottom, box.right, box.top])
    return found


def main():
    target = globals().get("out")
    if not target:
        fail("no output folder, give -rd out=DIR")
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        fail("the SG13_dev PCell library is not loaded; KLAYOUT_PATH must name the kit's klayout folder")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    requests = []
    for device in ("nmos", "pmos"):
        for width in FINGER_WIDTHS_UM:
            name = "%s_%su" % (device, width)
            params = {"w": um(2 * width), "l": um(LENGTH_UM), "ng": "2"}
            requests.append((name, device, params, {"kind": "mos", "finger_um": width, "fingers": 2}))
    requests.append(("moscap", "nmos", dict(MOS_CAPACITOR), {"kind": "capacitor"}))
    for length in RPPD_LENGTHS_UM:
        name = "rppd_%s" % ("%gu" % length).replace(".", "u").rstrip("u")
        params = {"w": um(RPPD_WIDTH_UM), "l": um(length), "b": "0"}
        requests.append((name, "rppd", params, {"kind": "resistor", "w_um": RPPD_WIDTH_UM, "l_um": length}))
    for device in ("ptap1", "ntap1"):
        params = {"w": um(TAP_SIZE_UM), "l": um(TAP_SIZE_UM)}
        requests.append((device[:4], device, params, {"kind": "tap"}))
    for name, bottom, upper in VIA_PAIRS:
        params = {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1,
                  "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
        requests.append((name, "via_stack", params, {"kind": "via", "bottom": bottom, "top": upper}))

    records = {}
    for name, pcell, params, facts in requests:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            fail("PCell %s is missing from SG13_dev" % pcell)
        # Freeze the variant into a plain cell named after the template.
        frozen = layout.create_cell(name)
        frozen.copy_shapes(variant)
        layout.delete_cell(variant.cell_index())
        shapes = shapes_of(frozen, layout)
        if not shapes:
            fail("PCell %s with %s drew nothing" % (pcell, params))
        records[name] = dict(facts, pcell=pcell, params=params, shapes=shapes)
    names = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        names.append([info.name, info.layer, info.datatype])
    os.makedirs(target, exist_ok=True)
    layout.write(os.path.join(target, "sg13g2_templates.gds"))
    with open(os.path.join(target, "sg13g2_templates.json"), "w") as handle:
        json.dump({"templates": records, "layers": names}, handle, indent=1, sort_keys=True)


main()
