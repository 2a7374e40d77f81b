import sys

from plugrid.prims.driver import Driver
from plugrid.sizing import bridge, devices

# The high-side gate driver, sized by the bridge sizing for the drawn switch widths, its last
# pull-down on a foot as wide as itself that the low side's last-stage input gates.
chain = bridge.drivers(*bridge.DRAWN_WIDTHS, devices.load(), bridge.Design())[0]
Driver.from_chain(chain, name="driver_hs", foot=chain.nmos[-1]).write(sys.argv[1])
