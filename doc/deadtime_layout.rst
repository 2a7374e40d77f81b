Dead-time cell layout
=====================

The dead-time cell turns PWM and EN into the two driver inputs HS and LS of the bridge. Its
circuit is the xschem schematic of the cell, unchanged, with every size drawn as the schematic
gives it. ``cells/deadtime/layout.py`` assembles the layout from the primitives of
``plugrid.prims.driver`` and one RC load, with the rows and wiring of ``plugrid.prims.row``::

    .venv/bin/python cells/deadtime/layout.py build/gds/deadtime.gds

The cell is 22.62 um wide and 28.2 um tall, 637.88 um2 by the scratch sign-off run of the common
launch (see Checks). Its origin is its lower left corner.

Placement
---------

Two rows share one VSS rail 4 um tall across the middle of the cell. The five inverters stand
upright above it, and the gates and the RC load hang below it, flipped, so that every NMOS and
the moscap sit next to the rail. Each bottom part stands under the top-row pin that feeds it or
that it feeds, and most nets cross the rails on one straight Metal3 line.

.. list-table:: Parts, left to right
   :header-rows: 1

   * - row
     - parts
   * - top, upright
     - EN1, FA, FB, then D2B and D2A mirrored left to right, all Inverter(2, 4), 0.51 um apart
   * - bottom, flipped
     - IN Nand2(2, 2), HS Inverter(4, 8), LO Nor2(2, 10), the R2 load, LS Nand2(5, 5)

IN, HS and LS are turned by 180 degrees, so that IN's and LS's B input lies on the left and HS's
input on its right. This keeps the nets planar: PWM enters IN.B straight from the left edge, and
fast joins the HS input to LO.A, which face each other across a 0.51 um gap. D2B and D2A are
mirrored so that delay2 leaves left of the R2 load and reaches LO.B without crossing it.

An RC load (``RcLoad``) is one rppd template into one moscap template over its own tapped VSS
rail. The moscap's sources and drain run on Metal1 onto the rail. A poly bar with three contacts
per finger joins the two gates on their far ends, under a Metal1 gate bar, which is OUT
(delay1_c or delay2_c). The rppd stands beyond it upside down, its B head 0.36 um past the poly bar
and tied to the gate bar by a Metal1 strap, so that delay_c is the gate bar, the strap and the
head. Its A head is IN. The rppd template is named once, in ``RESISTOR`` at the top of the script,
and the load follows its length, 0.5 um since the common launch.

Rails and wells
---------------

``Row.rails`` draws each row's VSS and VDD rails, 2 um tall, on Metal1 and Metal2 with Via1 arrays
from edge to edge. A row's VDD rail lies at the depth of its deepest part, here Nor2(2, 10), and a
shallower part's own rail is joined to it by Metal1 over the part's width. The rails of HS and LS
touch it, and the rail of IN stops 6 um short of it. A Metal3 strap 0.6 um wide at the left end
joins the two VDD rails across the VSS rails.
Where two neighbours' NWells stand closer than NW.b (0.62 um), the row fills the gap over their
common height.

The gates bring their ptap and ntap rows. Each RC load has two ptaps under its own rail, 0.9 um
from the moscap's active, which ties the moscap and the rppd well within LU.b.

Routing
-------

- Metal1 carries the primitives' own wiring, the rails, the moscap's rail straps and the load's
  gate bar and strap.
- Metal2 carries the rails over Metal1, the PWM and EN entries, FA's output into FB, and fast from
  LO.A down to the HS input.
- Metal3 carries every other net: the fan-out of pwm_e over the top row's PMOS, the rail
  crossings, EN over the upper VDD rail to LS, the outputs to the right edge, and the VDD strap.

Nets enter an input bar 0.4 um in from its rail end, where the part has no Metal2, through a
Via1 and Via2 stack whose Metal2 landing is drawn to the Mn.d area.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place, y from the cell's bottom
   * - PWM
     - Metal2
     - left edge, 13.75 to 13.95 um
   * - EN
     - Metal2
     - left edge, 12.5 to 12.7 um
   * - HS
     - Metal3
     - right edge, 4.0 to 4.2 um
   * - LS
     - Metal3
     - right edge, 9.0 to 9.2 um
   * - VDD
     - Metal1 and Metal2
     - rails from edge to edge at 0.8 to 2.8 um and 25.4 to 27.4 um; the label is on the upper one
   * - VSS
     - Metal1 and Metal2
     - rail from edge to edge at 16.6 to 20.6 um

Checks
------

``signoff run signoff/buck_phase.toml`` checks the cell on its own and inside the bridge, in drc,
lvs and pex, on every run of ``make test``. While the common launch was drawn, a scratch
configuration that lists deadtime, driver_hs, driver_ls and bridge with the same limits file ran
``--only drc,lvs``, and all four cells passed both (2026-12-20, with the 0.5 um bar). LVS of the
cell matches 26 devices: 24 MOSFETs, the moscap and the rppd bar.

The first layout of the cell, with two delay elements, had a table of its nets' wiring capacitance.
The redrawn cell's nets were not tabulated again; its capacitance is in the bridge's extracted
netlist that the benches run.
