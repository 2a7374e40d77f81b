"""Deliberate test fault: shorts the high-side driver's last gate to its output on Metal1 in the built bridge.

Usage: python tests/faults/driver_short.py build/gds/bridge.gds
The short runs from the first drain column of the last stage up to that stage's gate bar, across
the gap between the NMOS row and the gate bar. Sign-off's lvs must fail on it.
"""
import importlib.util
import sys
from pathlib import Path

import klayout.db as kdb

from plugrid.prims import base

ROOT = Path(__file__).resolve().parents[2]


def bridge_layout():
    spec = importlib.util.spec_from_file_location("bridge_layout", ROOT / "cells" / "bridge" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def short_box(gds):
    # The bridge is rebuilt in a scratch folder to learn where its high-side driver sits.
    cell = bridge_layout().Bridge(Path(gds).parent / "driver_short")
    cell.build()
    part = cell.driver_parts["high"]
    chain = part.prim
    x = chain.origins()[-1]
    drain = chain.columns(x, chain.drawn[-1].fingers)[1]
    frame = chain.frame
    gate_low, _ = frame.gap(base.GATE_BAR_NEAR, base.GATE_BAR_FAR)
    box = kdb.Box(drain - 80, frame.nmos_top - 200, drain + 80, gate_low + 100)
    return box.transformed(part.trans)


def main(argv):
    if len(argv) != 1:
        sys.stderr.write("usage: driver_short.py BRIDGE_GDS\n")
        return 2
    gds = Path(argv[0])
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("bridge")
    if top is None:
        sys.stderr.write("driver_short: %s has no cell bridge\n" % gds)
        return 2
    box = short_box(gds)
    top.shapes(layout.layer(*base.technology().gds_layer("Metal1"))).insert(box)
    layout.write(str(gds))
    print("driver_short: Metal1 short at %s in %s" % (box.to_dtype(layout.dbu), gds))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
