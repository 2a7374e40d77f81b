import sys

from plugrid.prims.switch import Switch

# Low-side switch, 2000 um of NMOS in 20 um fingers as in the plan's first cut.
Switch("sg13_lv_nmos", 2000, 100, "M3,M4", name="ls_switch").write(sys.argv[1])
