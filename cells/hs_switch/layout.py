import sys

from plugrid.prims.switch import Switch
from plugrid.sizing import bridge

# The high-side switch at the width of the bridge sizing, in 20 um fingers.
width = bridge.DRAWN_WIDTHS[0]
Switch("sg13_lv_pmos", width, round(width / bridge.Design().finger_width), "M3,M4", name="hs_switch",
       paired=True).write(sys.argv[1])
