import sys

from plugrid.prims.switch import Switch
from plugrid.sizing import bridge

# The low-side switch at the width of the bridge sizing, in 20 um fingers.
width = bridge.DRAWN_WIDTHS[1]
Switch("sg13_lv_nmos", width, round(width / bridge.Design().finger_width), "M3,M4", name="ls_switch",
       paired=True).write(sys.argv[1])
