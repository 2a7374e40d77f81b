import sys

from plugrid.prims.switch import Switch

# High-side switch, 9000 um of PMOS in 20 um fingers as in the plan's first cut.
Switch("sg13_lv_pmos", 9000, 450, "M3,M4", name="hs_switch").write(sys.argv[1])
