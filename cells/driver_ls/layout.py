import sys

from plugrid.prims.driver import Driver
from plugrid.sizing import bridge, devices

# The low-side gate driver, sized by the bridge sizing for the drawn switch widths.
chain = bridge.drivers(*bridge.DRAWN_WIDTHS, devices.load(), bridge.Design())[1]
Driver.from_chain(chain, name="driver_ls", pre=True).write(sys.argv[1])
